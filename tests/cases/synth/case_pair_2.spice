* ----------------------------------------------------------------------------
* case_pair_2.spice: NOR2 and inverter sharing a contacted pull-up node
* ----------------------------------------------------------------------------
* MP1 and MP2 are the pull-up pair of case_pair_1, at 0.84 um and 0.3 um, but
* their shared node is the port Z. With MN1, MP1 inverts A onto Z; MP2 then
* pulls Y up from Z, and MN2 and MN3 pull it down, so Y is A NOR B. While A
* is high, Z and Y are both low and MP2 joins two low nodes.

*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
.subckt case_pair_2 A B Y Z VDD VSS
XMP1 Z A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP2 Y B Z   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN1 Z A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN2 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN3 Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends case_pair_2
