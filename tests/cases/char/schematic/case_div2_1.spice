* ----------------------------------------------------------------------------
* case_div2_1.spice: clocked cell read by load_cell
* ----------------------------------------------------------------------------

*.PININFO CLK:I Q:O VDD:B VSS:B
.subckt case_div2_1 CLK Q VDD VSS
XMP1 Q CLK VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN1 Q CLK VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
.ends case_div2_1
