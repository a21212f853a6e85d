* ----------------------------------------------------------------------------
* case_inv_continued.spice: the inverter with continuation lines
* ----------------------------------------------------------------------------

*.PININFO A:I Y:O
+ VDD:B VSS:B
.SUBCKT case_inv A Y
+ VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos
+ w=730n
+ l=130n
XMP1 Y A VDD VDD sg13_lv_pmos w=1.01e-6 l=1.3e-7
.ENDS
