* ----------------------------------------------------------------------------
* case_tspc_pre23_1.spice: TSPC 2/3 dual-modulus prescaler
* ----------------------------------------------------------------------------
* Each bit is the three-stage TSPC flip-flop of pexdiv_tspc_div2_1, and its
* state node takes on each rising edge of CLK the level of its stage-1 output.
* Stage 1 of bit 1 is a clocked AOI gate: S1 becomes NOT (S1 OR (S2 AND MC)).
* An inverter makes S1_N, and stage 1 of bit 2 inverts it, so S2 follows S1
* one cycle later. Q buffers S2 outside the loops.
*
* With MC low, S1 toggles on every edge and S2 follows it: divide by 2 over
* states 01 and 10 (S1 S2). With MC high the count runs 00, 10, 01: divide
* by 3. Every state off a count cycle enters it on the next edge, at both
* levels of MC, so the cell needs no reset.
*
* MP5, MP6, MP10 and MP11 are drawn at 0.22 um for retention, as MP3 and MP4
* of the first cell.

*.PININFO CLK:I MC:I Q:O VDD:B VSS:B
.subckt case_tspc_pre23_1 CLK MC Q VDD VSS

* bit 1, stage 1
XMP1  N1   S2   VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP2  N1   MC   VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP3  N2   S1   N1  VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP4  X1   CLK  N2  VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN1  X1   S1   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN2  X1   S2   N3  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN3  N3   MC   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* bit 1, stages 2 and 3
XMP5  Y1   CLK  VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN5  Y1   CLK  N4  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN4  N4   X1   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP6  S1   Y1   VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN6  S1   CLK  N5  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN7  N5   Y1   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* S1 inverter
XMP7  S1_N S1   VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN8  S1_N S1   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* bit 2, stage 1
XMP8  N6   S1_N VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMP9  X2   CLK  N6  VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN9  X2   S1_N VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* bit 2, stages 2 and 3
XMP10 Y2   CLK  VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN11 Y2   CLK  N7  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN10 N7   X2   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMP11 S2   Y2   VDD VDD sg13_lv_pmos w=1.01u l=0.22u ng=1 m=1
XMN12 S2   CLK  N8  VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XMN13 N8   Y2   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

* output
XMP12 Q    S2   VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMN14 Q    S2   VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1

.ends case_tspc_pre23_1
