* ----------------------------------------------------------------------------
* case_buf_1.spice: stand-in extracted netlist of an unclocked cell
* ----------------------------------------------------------------------------

.subckt case_buf_1 A Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
.ends case_buf_1
