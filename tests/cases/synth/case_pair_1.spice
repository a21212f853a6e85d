* ----------------------------------------------------------------------------
* case_pair_1.spice: NOR2 whose pull-up pair shares an uncontacted node
* ----------------------------------------------------------------------------
* MP1 and MP2 pull Y up in series through N1, which touches no other device
* and no port. MP2 is drawn at 0.3 um against 0.84 um for MP1 on purpose: the
* shared diffusion then joins two devices of unequal width. The narrow MP2
* sets the rise time of Y.

*.PININFO A:I B:I Y:O VDD:B VSS:B
.subckt case_pair_1 A B Y VDD VSS
XMP1 N1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP2 Y  B N1  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN1 Y  A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN2 Y  B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends case_pair_1
