* ----------------------------------------------------------------------------
* case_tspc_pre45_1.spice: TSPC 4/5 dual-modulus prescaler
* ----------------------------------------------------------------------------
* Each bit is the three-stage TSPC flip-flop of pexdiv_tspc_div2_1, and its
* state node takes on each rising edge of CLK the level of its stage-1 output.
* Stage 1 of bit 1 inverts S2 and stage 1 of bit 2 inverts S3. Stage 1 of
* bit 3 is a clocked gate: S3 becomes S2 AND NOT (S1 AND MC).
*
* With MC low, bit 3 copies S2 and the three bits form a twisted ring of
* four states: 001, 100, 110, 011 (S1 S2 S3). With MC high, state 110 goes
* to 010 instead, which adds one state: divide by 5. Every state off a count
* cycle enters it within two edges at both levels of MC, so the cell needs no
* reset; in particular 010 and 101 do not form a loop of their own.
*
* Bit 3 needs NOT S2, which Q provides. Q therefore carries its load inside
* the loop of bit 3, but it changes while CLK is high, and stage 1 of bit 3
* only has to settle by the next rising edge.
*
* MP3, MP4, MP7, MP8, MP13 and MP14 are drawn at 0.22 um for retention, as
* MP3 and MP4 of the first cell.

*.PININFO CLK:I MC:I Q:O VDD:B VSS:B
.subckt case_tspc_pre45_1 CLK MC Q VDD VSS

* bit 1
XMP1  N1 S2  VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP2  X1 CLK N1  VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN1  X1 S2  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP3  Y1 CLK VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN3  Y1 CLK N2  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN2  N2 X1  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP4  S1 Y1  VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN4  S1 CLK N3  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN5  N3 Y1  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* bit 2
XMP5  N4 S3  VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP6  X2 CLK N4  VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN6  X2 S3  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP7  Y2 CLK VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN8  Y2 CLK N5  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN7  N5 X2  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP8  S2 Y2  VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN9  S2 CLK N6  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN10 N6 Y2  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* bit 3, stage 1
XMP9  N7 S1  VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP10 N7 MC  VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP11 N8 Q   N7  VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP12 X3 CLK N8  VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN11 X3 Q   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN12 X3 S1  N9  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN13 N9 MC  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* bit 3, stages 2 and 3
XMP13 Y3 CLK VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN15 Y3 CLK N10 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN14 N10 X3 VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP14 S3 Y3  VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN16 S3 CLK N11 VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN17 N11 Y3 VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* output
XMP15 Q  S2  VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN18 Q  S2  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

.ends case_tspc_pre45_1
