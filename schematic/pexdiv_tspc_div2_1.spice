* ----------------------------------------------------------------------------
* pexdiv_tspc_div2_1.spice: TSPC divide-by-2 with output inverter
* ----------------------------------------------------------------------------
* Stage 1 is a clocked inverter on the state node S and is transparent while
* CLK is low. Stage 2 precharges Y while CLK is low and evaluates on the rising
* edge. Stage 3 drives S from Y while CLK is high and holds S while CLK is low.
* S therefore inverts on every rising edge. Q buffers S so that the load on Q
* stays out of the feedback loop.
*
* MP3 and MP4 are drawn at 0.22 um. With the clock stopped, Y (clock high)
* and S (clock low) float between one of them and an off NMOS, and at
* minimum length the PMOS leaks about twice the NMOS current at mos_ff and
* 125 C. The longer gates bring the two close, so neither stored level is
* pulled off its rail within the 1 us dead time.

*.PININFO CLK:I Q:O VDD:B VSS:B
.subckt pexdiv_tspc_div2_1 CLK Q VDD VSS

* stage 1
XMP1 N1 S   VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP2 X  CLK N1  VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN1 X  S   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* stage 2
XMP3 Y  CLK VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN3 Y  CLK N2  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN2 N2 X   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* stage 3
XMP4 S  Y   VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN4 S  CLK N3  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN5 N3 Y   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* output
XMP5 Q  S   VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN6 Q  S   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

.ends pexdiv_tspc_div2_1
