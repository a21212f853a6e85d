* case_div_reset_1: ripple stage with a reset input, for the tile generator
*.PININFO CLK:I R:I Q:O QN:O VDD:B VSS:B
.subckt case_div_reset_1 CLK R Q QN VDD VSS
XMN1 Q CLK VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN2 QN R VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
.ends case_div_reset_1
