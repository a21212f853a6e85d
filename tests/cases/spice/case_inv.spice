* ----------------------------------------------------------------------------
* case_inv.spice: inverter read by test_spice.py
* ----------------------------------------------------------------------------

*.PININFO A:I Y:O VDD:B VSS:B
.subckt case_inv A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
.ends case_inv
