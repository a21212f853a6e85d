* ----------------------------------------------------------------------------
* case_fold_1.spice: inverter whose devices fold into two fingers
* ----------------------------------------------------------------------------

*.PININFO A:I Y:O VDD:B VSS:B
.subckt case_fold_1 A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=1.46u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=2.02u l=0.13u ng=1 m=1
.ends case_fold_1
