* ----------------------------------------------------------------------------
* case_tspc_div2r_1.spice: TSPC divide-by-2 with asynchronous reset
* ----------------------------------------------------------------------------
* Stages 1 to 3 and the output are those of pexdiv_tspc_div2_1: S inverts on
* every rising edge of CLK and Q buffers S.
*
* RESET_B low forces S high through MP6 at either clock level, so Q falls.
* MN7 breaks the pull-down path of S at the same time, which would otherwise
* fight MP6 while CLK and Y are high. During reset X is low, so the first
* rising edge after RESET_B rises keeps Y high and pulls S low: Q rises.
*
* Release RESET_B while CLK is low. With CLK high, Y is high and MN4 and MN5
* are on, so S falls and Q rises as soon as MN7 turns on, without a clock
* edge.
*
* MP3 and MP4 keep the 0.22 um gates of the first cell for retention. MP6 is
* 0.3 um wide and 0.5 um long for the same reason: with the clock stopped low
* it leaks onto S beside MP4 while S holds a low level. In a schematic probe
* at mos_ff, 1.32 V and 125 C, a low S held 4.2 us without MP6, 1.4 us with
* MP6 at 0.42 by 0.22 um and 2.4 us at 0.3 by 0.5 um. The weak MP6 sets the
* reset time, up to about 0.55 ns from RESET_B to Q at typ.

*.PININFO CLK:I RESET_B:I Q:O VDD:B VSS:B
.subckt case_tspc_div2r_1 CLK RESET_B Q VDD VSS

* stage 1
XMP1 N1 S       VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP2 X  CLK     N1  VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN1 X  S       VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* stage 2
XMP3 Y  CLK     VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN3 Y  CLK     N2  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN2 N2 X       VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* stage 3
XMP4 S  Y       VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN4 S  CLK     N3  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN5 N3 Y       N4  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* reset
XMP6 S  RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
XMN7 N4 RESET_B VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* output
XMP5 Q  S       VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN6 Q  S       VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

.ends case_tspc_div2r_1
