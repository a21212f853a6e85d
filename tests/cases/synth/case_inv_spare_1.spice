* case_inv_spare_1: inverter with a spare port that no device uses
*.PININFO A:I Y:O B:I VDD:B VSS:B
.subckt case_inv_spare_1 A Y B VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
.ends case_inv_spare_1
