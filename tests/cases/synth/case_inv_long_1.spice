* case_inv_long_1: inverter whose PMOS gate is longer than its NMOS gate
*.PININFO A:I Y:O VDD:B VSS:B
.subckt case_inv_long_1 A Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
.ends case_inv_long_1
