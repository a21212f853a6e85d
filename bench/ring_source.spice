* ----------------------------------------------------------------------------
* ring_source.spice: the TDC's pseudo-differential ring as a bench clock
* ----------------------------------------------------------------------------
* The ring re-sizes the 9-stage ring of the thesis (Study of a very high
* precision time-to-digital converter, sections 4.5.1 to 4.5.5) for sg13_lv
* devices at 1.2 V. The ring and everything behind it run from VDDR, which
* the bench feeds from a source of its own, so the cell's supply carries only
* the cell's current.

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------
* Two inverters with a cross-coupled NMOS pair between their outputs, PMOS
* 3.14 times the NMOS as in the thesis (section 4.5.4)

.subckt ring_stage in in_n out out_n vring vss
XMP1 out   in    vring vring sg13_lv_pmos w=3.14u l=0.13u ng=1 m=1
XMN1 out   in    vss   vss   sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1
XMP2 out_n in_n  vring vring sg13_lv_pmos w=3.14u l=0.13u ng=1 m=1
XMN2 out_n in_n  vss   vss   sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1
XMN3 out   out_n vss   vss   sg13_lv_nmos w=1.3u  l=0.13u ng=1 m=1
XMN4 out_n out   vss   vss   sg13_lv_nmos w=1.3u  l=0.13u ng=1 m=1
.ends ring_stage

* ----------------------------------------------------------------------------
* Logic for the squaring chain and the gate
* ----------------------------------------------------------------------------

.subckt ring_inv a y vdd vss wn=0.5u wp=1.0u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends ring_inv

* Static latch, transparent while g is high
.subckt ring_latch d q g g_n vdd vss
XMN1 x  g   d  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 x  g_n d  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XINV1 x x_n vdd vss ring_inv wn=0.3u wp=0.6u
XINV2 x_n q vdd vss ring_inv wn=0.3u wp=0.6u
XMN2 x  g_n q  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP2 x  g   q  vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends ring_latch

* y = !((a & b) | c). The series PMOS sits at the supply, so the node
* between it and the parallel pair stays charged through a long phase and
* every rising output edge starts from the same state.
.subckt ring_aoi21 a b c y vdd vss
XMP3 p1 c vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMP1 y  a p1  vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMP2 y  b p1  vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMN1 y  a n1  vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMN2 n1 b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMN3 y  c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends ring_aoi21

* ----------------------------------------------------------------------------
* Ring source
* ----------------------------------------------------------------------------
* TRIM4_N..TRIM0_N is the trim code, each bit low for on. Code 31 gives the
* highest frequency, code 1 the lowest, and code 0 turns every header off,
* so the ring stops and the bench becomes static. START holds the ring
* while it starts or restarts. EN low stops CLK low, HI high
* stops it high. Each control is taken through two latches clocked by the
* squared phase, so it may change at any time and CLK never carries a runt.
* With gated=0 the latches are left out and the gate stays open, which
* takes 32 of 111 transistors out of the benches that never stop the clock.

.subckt ring_source CLK CLK_N EN HI START TRIM0_N TRIM1_N TRIM2_N TRIM3_N TRIM4_N VDDR VSS
+ stages=9 load=0 complement=0 gated=1

* header: five binary-weighted PMOS in their linear region
XMH0 VRING TRIM0_N VDDR VDDR sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XMH1 VRING TRIM1_N VDDR VDDR sg13_lv_pmos w=5u   l=0.13u ng=1 m=1
XMH2 VRING TRIM2_N VDDR VDDR sg13_lv_pmos w=10u  l=0.13u ng=1 m=1
XMH3 VRING TRIM3_N VDDR VDDR sg13_lv_pmos w=20u  l=0.13u ng=1 m=1
XMH4 VRING TRIM4_N VDDR VDDR sg13_lv_pmos w=40u  l=0.13u ng=1 m=1
CBYPASS VRING VSS 1p

* the stages' current, for the delay equation's check
VSENSE VRING VSTAGES 0

* With every header off the ring supply only leaks, and ngspice can lose it
* in a stop. The bleeder gives it a path to ground and the stop a fixed end.
RBLEED VRING VSS 1Meg

* Start clamp. While START is high the loop input is held low and its
* complement high, so the ring starts from one state when START falls,
* never from the balanced point that a supply ramp leaves it in.
XSTART START START_N VDDR VSS ring_inv
XMS1 P0   START   VSS   VSS   sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMS2 P0_N START_N VRING VRING sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1

* stages; the loop closes straight, since an odd count of
* pseudo-differential stages already inverts
XS1 P0 P0_N P1 P1_N VSTAGES VSS ring_stage
XS2 P1 P1_N P2 P2_N VSTAGES VSS ring_stage
XS3 P2 P2_N P3 P3_N VSTAGES VSS ring_stage
.if (stages == 3)
RLOOP   P3   P0   1m
RLOOP_N P3_N P0_N 1m
.else
XS4 P3 P3_N P4 P4_N VSTAGES VSS ring_stage
XS5 P4 P4_N P5 P5_N VSTAGES VSS ring_stage
.if (stages == 5)
RLOOP   P5   P0   1m
RLOOP_N P5_N P0_N 1m
.else
XS6 P5 P5_N P6 P6_N VSTAGES VSS ring_stage
XS7 P6 P6_N P7 P7_N VSTAGES VSS ring_stage
.if (stages == 7)
RLOOP   P7   P0   1m
RLOOP_N P7_N P0_N 1m
.else
XS8 P7 P7_N P8 P8_N VSTAGES VSS ring_stage
XS9 P8 P8_N P9 P9_N VSTAGES VSS ring_stage
RLOOP   P9   P0   1m
RLOOP_N P9_N P0_N 1m
.endif
.endif
.endif

* extra load on every stage output, for the slow clocks of the fmin bench
.if (load > 0)
CL1 P1 VSS {load}
CL1_N P1_N VSS {load}
CL2 P2 VSS {load}
CL2_N P2_N VSS {load}
CL3 P3 VSS {load}
CL3_N P3_N VSS {load}
.if (stages > 3)
CL4 P4 VSS {load}
CL4_N P4_N VSS {load}
CL5 P5 VSS {load}
CL5_N P5_N VSS {load}
.endif
.if (stages > 5)
CL6 P6 VSS {load}
CL6_N P6_N VSS {load}
CL7 P7 VSS {load}
CL7_N P7_N VSS {load}
.endif
.if (stages > 7)
CL8 P8 VSS {load}
CL8_N P8_N VSS {load}
CL9 P9 VSS {load}
CL9_N P9_N VSS {load}
.endif
.endif

* Squaring chain of the phase P1. The Schmitt trigger is an XSPICE bridge
* pair with 40 % and 60 % thresholds and 20 ps output ramps, followed by
* inverters. A transistor Schmitt trigger on the microsecond ramps of a
* loaded ring either failed to converge or let ngspice step over its edge,
* so the cell saw a nanosecond clock edge; the bridge's ramp is a fixed
* breakpoint that the solver always resolves.
ASQ1 [P1]  [SQD] ring_threshold
ASQ2 [SQD] [SQA] ring_level
XSQ1 SQA S1 VDDR VSS ring_inv wn=1.0u wp=2.0u
XSQ2 S1  SQ VDDR VSS ring_inv wn=1.0u wp=2.0u
.model ring_threshold adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model ring_level dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* gate controls, each through two latches; ENL moves only while SQ is low
* and HIL only while SQ is high; without them EN and HI are not read
.if (gated == 1)
XENA EN  ENA SQ S1 VDDR VSS ring_latch
XENB ENA ENL S1 SQ VDDR VSS ring_latch
XHIA HI  HIA S1 SQ VDDR VSS ring_latch
XHIB HIA HIL SQ S1 VDDR VSS ring_latch
.else
RENL ENL VDDR 1m
RHIL HIL VSS  1m
.endif

* Gated output. Three inverters grow the drive by two at a time; one
* large inverter on the gate gave a falling edge 40 % slower at kHz rates
* than at the top rate.
XGATE SQ ENL HIL CLKG_N VDDR VSS ring_aoi21
XOUT1 CLKG_N CLKB1 VDDR VSS ring_inv wn=0.5u wp=1.0u
XOUT2 CLKB1  CLKB2 VDDR VSS ring_inv wn=1.0u wp=2.0u
XOUT3 CLKB2  CLK   VDDR VSS ring_inv wn=2.0u wp=4.0u

* Complementary output from P1_N, six stages from the bridge as CLK is. Only
* a cell with a CLK_N pin needs it, so it is left out unless asked for.
.if (complement == 1)
ASQ1_N  [P1_N] [SQD_N] ring_threshold
ASQ2_N  [SQD_N] [SQA_N] ring_level
XSQ1_N  SQA_N  S1_N   VDDR VSS ring_inv wn=1.0u wp=2.0u
XGATE_N S1_N   ENL    HIL CLKG VDDR VSS ring_aoi21
XOUT1_N CLKG    CLKB1_N VDDR VSS ring_inv wn=0.5u wp=1.0u
XOUT2_N CLKB1_N CLKB2_N VDDR VSS ring_inv wn=0.5u wp=1.0u
XOUT3_N CLKB2_N CLKB3_N VDDR VSS ring_inv wn=1.0u wp=2.0u
XOUT4_N CLKB3_N CLK_N   VDDR VSS ring_inv wn=2.0u wp=4.0u
.else
RCLK_N CLK_N VSS 1k
.endif
.ends ring_source
