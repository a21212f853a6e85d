* ----------------------------------------------------------------------------
* case_tgms_div2r_1.spice: static master-slave divide-by-2 with reset
* ----------------------------------------------------------------------------
* The local inverter makes CLK_B. While CLK is low the master gate passes
* Q_N onto A, and the NAND of A and RESET_B drives B. While CLK is high the
* master gate is off and a clocked inverter holds A from B. The slave gate
* passes B onto C while CLK is high; E inverts C, and while CLK is low a weak
* NAND of E and RESET_B holds C. Q inverts C and Q_N inverts E, so both
* outputs carry their loads outside the loops. Q_N fed back to the master
* makes Q toggle on every rising edge.
*
* RESET_B low drives B high and, through the weak NAND, C high, so Q falls at
* either clock level. The master agrees with B high: A is low while CLK is
* high and follows Q_N, which is high, while CLK is low. RESET_B may rise at
* either clock level; the first rising edge after it makes Q high.
*
* The slave keeper is not clocked. Its devices are narrow and long so that the
* slave gate overrides it on each rising edge. The master keeper is clocked:
* while RESET_B and CLK are low, A and B are both high, and a keeper that is
* always on would fight the master gate. Its devices are narrow, as it only
* holds A.

*.PININFO CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
.subckt case_tgms_div2r_1 CLK RESET_B Q Q_N VDD VSS

* clock inverter
XMP1  CLK_B CLK     VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN1  CLK_B CLK     VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* master gate
XMP2  A     CLK     Q_N VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN2  A     CLK_B   Q_N VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* master NAND
XMP3  B     A       VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP4  B     RESET_B VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN3  B     A       N1  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN4  N1    RESET_B VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* master keeper
XMP5  N2    B       VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMP6  A     CLK_B   N2  VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMN5  A     CLK     N3  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN6  N3    B       VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* slave gate
XMP7  C     CLK_B   B   VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN7  C     CLK     B   VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* slave inverter
XMP8  E     C       VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN8  E     C       VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* slave keeper
XMP9  C     E       VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
XMP10 C     RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
XMN9  C     E       N4  VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMN10 N4    RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1

* outputs
XMP11 Q     C       VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN11 Q     C       VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP12 Q_N   E       VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN12 Q_N   E       VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

.ends case_tgms_div2r_1
