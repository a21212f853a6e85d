.. doc/design_review.rst: findings against the plan and what covers them

Design review of the Pexdiv plan
================================

1. Scope
--------

This table lists each finding against the library's plan with its failing case in one line, its severity, the fix taken into the design, and the test or run that covers it. A finding that nothing covers yet says "not covered yet" and names the issue that will cover it. Issues are numbered as in the project's tracker. Issue 2 was the first cell and the template, and issue 7 the second review of the plan. Issue 9 copies the changed lock, with four corners and the stated load, and redesigns the first cell for the fast hot corner. Issue 10 brought the ring bench source and the counting benches, and issue 11 the characteriser and Liberty. This edition of the table describes the project after issue 26. Issue 5 brings the cell synthesiser with the fault placer_spacing, and issue 12 the routed tile. Issues 13 to 15 bring the other three central cells. A finding that needs an issue not filed yet says "not covered yet; a later issue".

2. Findings R1 to R13
---------------------

The first review of the plan found the thirteen faults below, and the plan was fixed before any issue was filed.

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 7 27 22

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The minimum-rate bench measured the clock edge, not leakage.
     - At slow_1p08V_125C a ring slowed towards fmin has edges near 1 µs, so the cell fails on the slow edge near 1 MHz and fmin describes the buffer.
     - high
     - The ring drives every cell through a squaring chain that keeps the CLK edge within 20 % of the top-speed edge, and the fmin bench prints that edge. A hold bench measures retention with the clock stopped, and fmin is bracketed from it.
     - The ring source drives every cell through a squaring chain, an XSPICE Schmitt bridge and inverters, and a three-inverter buffer. The fmin bench in ``signoff run`` prints the CLK edge at 0.8·fmin beside the top-speed edge, 32.0 ps against 31.8 ps at slow_1p08V_125C and 17.5 ps against 18.4 ps at fast_1p32V_125C without load, in the CI run of commit a4cfd31 (doc/study.rst, section 3.2). Every slow run is refined until its CLK edges lie within 20 % of the top-speed edge.
   * - R2
     - The low-rate bound was set against the wrong clock.
     - The old row accepted any fmin up to 360 MHz, although a stopped counter and the last ripple stage behind the slowest ring hold a level for 0.5 µs or more.
     - high
     - A retention row of at least 1 µs at the slow corner, with the clock stopped high and then low. fmin stays a reported figure with its below-fmin failure row.
     - The hold bench hold_tspc_div2_1 and the row tspc_div2_1_retention, met in ``signoff run`` at both hot corners and both loads. The shortest retentions are 3.53 µs at fast_1p32V_125C and 2.81 µs at slow_1p08V_125C, both without load, in the CI run of commit a4cfd31. fmin stays a reported figure, and its below-fmin row is met.
   * - R3
     - A 64-cycle window could not judge a prescaler.
     - 64 input cycles hold 21 or 22 periods of a divide-by-3, and a slip to divide-by-2 gives 22 edges as well.
     - high
     - A 60-cycle window started at the first output rising edge after settling, in which every output period equals M input periods, at both levels of MC.
     - Partly. pexdiv/waves.py counts 60 input cycles from the first output rise after 12 settling cycles and requires every period to hold exactly M clock edges. tests/test_waves.py passes clean divide-by-2 and divide-by-3 waveforms and fails a slipped period. Both MC levels come with the 2/3 prescaler (issue 15).
   * - R4
     - Three of the four planted faults would crash or slip through.
     - A patched schematic without a rebuild fails LVS instead of logic, a full rebuild crashes the characteriser, and a cut MC port or a spacing that costs no site goes unnoticed.
     - high
     - A fault build remakes only the touched cell's GDS and keeps the committed Liberty and Verilog. The synthesiser writes a pin for a port with no device terminal. placer_spacing deletes Cnt.f under an objective that ends with the raw width. A unit test shows each patch changing the design.
     - Partly. tests/faults/placer_spacing.patch deletes the cell-edge spacing constraint at the left end of each strip from the CP-SAT placer, and tests/test_synth.py shows on a copy that the patched cell routes, at 9 sites on its third routing try, and draws with a pSD enclosure of 0.07 µm at its left side against 0.18 µm unpatched and pSD.c of 0.18 µm. Its [[fault]] entry remakes only pexdiv_tspc_div2_1's layout description and GDS through the patched synthesiser, keeps the committed LEF, Liberty and Verilog, and is caught by drc:pexdiv_tspc_div2_1/pSD.c in the faults check of ``signoff run`` (issue 20, doc/study.rst, section 9). The Cnt.f deletion of the plan left no room for a contact, so its build stopped before DRC. pexdiv/synth/route.py writes a pin beside a Metal1 track for a port with no device terminal, as tests/test_route.py shows for an inverter with a spare port. The other three faults come with their cells (issues 13, 15 and 24).
   * - R5
     - Adding a cell would turn CI red with no way to list it.
     - A locked list that accepts only new tool: rows cannot list a new cell's first misses, and a row written ahead of its cell fails the run.
     - high
     - The locked list starts with pexdiv:* and the plan: rows, and the lock is narrowed as cells pass.
     - signoff/pending, where the locked row pexdiv:* has been replaced by one row per miss of the first cell, and the lock check of ``signoff run``, which passes.
   * - R6
     - The 4/5 prescaler cannot have two state bits, and spare states went unchecked.
     - Five states need three bits, and a cell without reset can power up in a loop off the count cycle, such as 010 and 101, and never count.
     - medium
     - Three state bits, a start entry for every cell without reset, and a unit test that walks each prescaler's state graph at both levels of MC, with a lock-up case that must fail.
     - Not covered yet; a later issue (the 4/5 prescaler).
   * - R7
     - Metal1 with vertical poly alone cannot route a TSPC divide-by-2.
     - Each stage output strap closes the one free Metal1 track inside the span of CLK, so the router is unsatisfiable for every device order.
     - high
     - GatPoly runs in both directions, contact stacks cover only the part of a diffusion that a net needs, the placement bounds the nets crossing each column, and the router reports unsat apart from unknown.
     - Partly. pexdiv_tspc_div2_1 is drawn from its routed description, and its layout passes drc and lvs in ``signoff run`` (CI run of commit a4cfd31). pexdiv/synth/route.py runs GatPoly both ways, so CLK runs in the lanes beside both ties and S in the lane beside the VSS tie, draws contacts only at the levels a net uses, and reports unsatisfiable, undecided and unsettled routing apart, as tests/test_route.py shows. The CP-SAT placer bounds the nets that cross each gate column at four, and its routable placement keeps gates of two nets apart across the channel and room for a poly contact on each gate net (doc/study.rst, sections 9 and 10). Cells larger than the first are issue 25.
   * - R8
     - The toggle search had no ceiling for its pulse source.
     - With the ring buffer's 25 ps edge no full-swing pulse exists above about 12 GHz at typ and 8 GHz at slow, so the fastest cells tie at the ceiling or get a clipped pulse.
     - medium
     - Specification rows use only the ring's reach. The study reports a cell that counts at the ceiling as above it, and a request past the ceiling fails with a message and a test.
     - pexdiv/char/toggle.py bisects the study's maximum toggle rate to 1 % with the ring up to its reach and a PULSE source with the ring buffer's edge above it, reports a cell that counts at that source's ceiling as above it, and refuses a request past the ceiling with a message, which tests/test_char_toggle.py shows. No specification row uses the pulse source. The table is doc/toggle_rates.rst, from ``make study``.
   * - R9
     - The counter width was typed before it was measured.
     - W changes at 256 cycles (1.28 GHz), which lies between the 1.2 GHz floor and the 1.55 GHz planning estimate, so the counters may need 8 or 9 bits.
     - medium
     - A make step runs the ring at typ before any block is built, and the counters' Verilog is generated from the W it gives, with a test against the ring bench and tests on each side of 256 cycles.
     - Partly. ``make width`` runs the ring at typ and code 31 before any block and writes build/ring/period.txt, and pexdiv/width.py computes W, with tests on each side of 256 cycles and of a garbled period file. ``make crosscheck`` compares that W with the one from the ring row of report.json, 9 bits in the CI run of commit a4cfd31. Since issue 26 the period comes from the ring's record at typ, build/ring/typ_1p20V_25C.toml, which ``make ring-tops`` writes. Counter Verilog generated from W comes with the counter comparison (a later issue).
   * - R10
     - CI missed 60 minutes on 2 cores.
     - The plan's own 2-core total was 77 minutes before the repeated toggle searches, the ring-driven fmin search and whole-library fault builds were counted.
     - high
     - The budget is kept in core-minutes against 2 cores. The 1 % searches run once, in characterisation, benches use four ring settings, fault builds remake one cell, the tile flow runs from the committed views, and every step is timed with two cores pinned.
     - Partly. .ci/run prints the wall time of each step and of each bench run, and doc/study.rst, section 8, gives the run of commit a4cfd31 on eight cores and with two cores pinned, 5 minutes 39 seconds and 12 minutes 8 seconds. The characterisation runs once, in ``make``, as one job for each cell and corner, the 1 % toggle-rate searches run once, in ``make study``, and the minimum-rate search in ``make fmin``, both outside CI. The tile flow runs from the committed views (issue 12). The one-cell fault builds come with the faults' issues. R20 replaces the two-core budget with one kept against eight cores.
   * - R11
     - Clock-pin limits were taken under the wrong conditions.
     - A 50 % duty search gives both phases the worse limit, so a 30 % short pulse on the better phase disturbs nothing, and clocks repaired against the typical Liberty can exceed max_transition at slow by 1.5 times.
     - medium
     - Each pulse width is searched on its own, and the tile and study flows are timed at the slow corner too.
     - Partly. pexdiv/char/corner.py searches the high and the low pulse width each on its own, with one short pulse between long phases, and the arcs check of ``signoff run`` finds the cell working at each and disturbed 30 % short of it at every corner. ``make tile-timing`` times the routed tile at typ and at slow with OpenSTA (block/tile/timing.rst). The routing flow itself repairs against both corners (CORNERS = typ slow in block/tile/config.mk).
   * - R12
     - The energy cross-check was off by two on a correct cell.
     - Summing C·VDD² over every node of a correct divide-by-2, CLK included, gives the factor of 2 that the check must catch.
     - medium
     - Each node is weighted by its transitions per input cycle, the CLK pin is left out, the tolerance is 1.3, and the check is tested with a doubled load and with halved activity.
     - pexdiv/handcalc.py weights each node by its transitions per input cycle and leaves CLK out, and tests/test_handcalc.py shows the 1.3 bound failing with a doubled load and with halved activity. In the CI run of commit a4cfd31 the cell drew 1.463 times the sum, which stays a listed miss (doc/study.rst, section 4). The miss's reason gives only the cause, and the ratio is printed from the run.
   * - R13
     - The central cells were not kept first.
     - A tile holding every cell from the start lets one unroutable rest-of-core cell fail the routed check for the central cells too.
     - medium
     - The configuration's cell list and the tile start with the central cells, and a cell joins both once it is drawn.
     - signoff/pexdiv.toml, whose cell list holds only the drawn central cell pexdiv_tspc_div2_1, and block/tile/tile.v, which pexdiv/tile.py generates from that list. tests/test_tile.py fails for a configured cell that the block does not use. The tile is placed and routed in every CI run, and the routed check of ``signoff run`` passes it (doc/study.rst, section 11).

3. Cases from the second review
-------------------------------

The second review of the plan (issue 7) found five further cases. The table below lists them with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 7 27 22

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The hold bench can pass a divider that lost its stored bit while stopped, and it stops the clock only at its two levels.
     - A divide-by-2 recovers its period from either state, so a count that flipped during the stop still looks correct after the restart.
     - high
     - The hold bench requires Q to keep a valid, unchanged level for the whole stop and the first edges after the restart to continue the expected sequence. It repeats the stop for every count state and both clock levels and reports the shortest retention.
     - The hold bench keeps Q within 10 % of its rail through each stop and requires the output edges after it to continue the count (``continues`` in pexdiv/waves.py, whose tests include a lost bit that the divider recovers from). It stops in both phases at both clock levels, and its retention row is met in ``signoff run``.
   * - C2
     - Retention and the minimum rate are judged only at mos_ss, 1.08 V and 125 °C.
     - Subthreshold leakage at 125 °C is larger at mos_ff and mos_tt, so a fast hot chip can lose a stopped count before the 1 µs dead time of the TDC's requirement list ends (Progress of TDC developments at IPNL, slides).
     - high
     - A fast hot corner (mos_ff, 1.32 V, 125 °C) in the specification's limits, where the retention and below-fmin rows are judged as well. pexdiv_tspc_div2_1 is redesigned with 0.22 µm gates on MP3 and MP4, which leak most at that corner.
     - The locked limits hold fast_1p32V_125C since issue 9, and the lock check of ``signoff run`` passes. The hold probe of section 6 (``make hold-probe`` on the netlist of ``signoff extract``) gives 3.83 µs for the redesigned long-gate layout of commit 78cf40f at that corner, the shortest over both stored levels, both clock levels and both loads, against 0.38 µs for the minimum-length layout before it, and 3.63 µs for the synthesised layout (``make hold-probe`` on commit 6d0d042). The retention rows themselves are judged by the hold bench in ``signoff run`` since issue 10 and are met at both hot corners.
   * - C3
     - No output load is defined for the counting, margin and minimum_period runs.
     - In a compact TSPC divider the output node is the feedback node, so an unstated load on Q changes the figures that the runs report.
     - high
     - pexdiv_tspc_div2_1 drives Q through an output inverter, so a load on Q stays out of the feedback loop. The locked counting rows carry the stated maximum load (20 fF for a drive of 1, 40 fF for a drive of 2) as the deck parameter cload, and Liberty writes it as max_capacitance.
     - The output inverter is in schematic/pexdiv_tspc_div2_1.spice and passes LVS, the locked rows carry cload since issue 9, and the toggle, hold and fmin benches load Q with it in ``signoff run``. Every Liberty file gives Q a max_capacitance of 20 fF, where its load index ends, and the cross-check of minimum_period runs at that load (doc/study.rst, section 6.2).
   * - C4
     - Synthesis can map static registers onto a dynamic flip-flop.
     - A dynamic cell whose Liberty reads as an ordinary ff is a legal choice for any register that synthesis maps.
     - high
     - The Liberty writer marks every dynamic cell dont_use, and the counter comparison lifts the mark explicitly.
     - Partly. pexdiv/liberty.py marks every dynamic cell dont_use, and tests/test_liberty.py checks the mark. The Yosys test that a register with asynchronous reset maps only to kit flip-flops comes with the TSPC flip-flop and stays in the reason of the row plan:views:liberty.
   * - C5
     - The clock max_transition is taken at the slow corner, where a TSPC stage tolerates slow edges best, and at the point of failure.
     - A clock slew that still divides at slow can fail at a faster corner, and the limit leaves no margin at any corner.
     - medium
     - The largest working clock slew is found at every corner including a fast one, and the smallest of them, less a stated margin, is written as max_transition in every Liberty file.
     - pexdiv/char/corner.py finds the largest working clock slew at each of the four corners, and every Liberty file gives CLK 0.8 times the smallest, 283.0 ps from 353.8 ps at fast_1p32V_125C, as committed in lib/ since commit e2940c6 and rebuilt equal in the CI run of commit a4cfd31. The cross-check of ``make`` divides at that slew at every corner and fails at 1.25 times the worst corner's limit (doc/study.rst, section 6.2).

4. Cases from the review of the changed plan
--------------------------------------------

The changed plan (four corners, the stated load, the hold bench, dont_use, max_transition from every corner and the narrowed lock) went to one more review, which found the five cases below. The table lists them with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 7 27 22

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - A ring that keeps running through a stop broke the CI budget.
     - With the ring oscillating behind a gated buffer, ngspice steps at 5 to 10 ps through the whole stop, about 3 to 5 core-minutes per microsecond, so the retention bisection needs thousands of core-minutes.
     - high
     - Trim code 0 turns the ring's header off, so the ring stops and the bench is static through the stop. The hold bench's step times are measured with two cores pinned before more cells join it.
     - Trim code 0 turns every header off, and the hold bench and the minimum-rate search stop the ring with it. A stop of 0.1 µs to 100 µs costs 10.2 s to 14.2 s, whatever its length, in the CI run of commit a4cfd31 (doc/study.rst, section 5), and that run's two-core time is in doc/study.rst, section 8.
   * - R15
     - Retention measured at the stated load was the most favourable case.
     - A TSPC output node that floats with the clock low held 0.32 µs unloaded and 2.74 µs with 20 fF at mos_ff, 1.32 V and 125 °C, so a bench at 20 fF passes a cell that loses its bit in a block.
     - high
     - The retention and below-fmin rows run at cload 0 and at the stated load, and both must hold.
     - The retention and below-fmin rows run at cload 0 fF and 20 fF in ``signoff run`` and are met at both, 3.53 µs and 3.54 µs at fast_1p32V_125C in the CI run of commit a4cfd31.
   * - R16
     - max_transition and minimum_period could not hold together.
     - A minimum_period from a 25 ps edge and a max_transition of 200 ps let OpenSTA accept a 2.3 GHz clock whose full ramp is longer than its half period.
     - high
     - minimum_period is searched with the clock slew at max_transition and the load at max_capacitance, and a run at that point must divide at every corner.
     - pexdiv/char/corner.py searches minimum_period with the clock slew at max_transition and 20 fF on Q, and the cross-check of ``make`` divides at that point at every corner (doc/study.rst, section 6.2). At max_transition the period is set by two full ramps and 5 ps, 948.5 ps, as committed in lib/ since commit e2940c6 and rebuilt equal in the CI run of commit a4cfd31.
   * - R17
     - The margin figure could take only four values.
     - The ring at code 31 gives margins of 1.00, 1.28, 1.76 or 2.92 for N = 9, 7, 5 and 3, so a cell that counts to 1.66 times the top reports 1.28 and fails a row that asks for 1.5.
     - medium
     - The toggle bench adds N = 5 at the lowest trim code whose frequency is at least 1.5 times the 9-stage top, and margin is the measured frequency over the top.
     - The toggle bench adds N = 5 at the lowest code at or above 1.5 times the 9-stage top, and margin is the measured frequency over the top. Since issue 26 ``make ring-tops`` finds that code once a corner, code 3 at fast_1p32V_125C and code 4 at the other corners in the CI run of commit a4cfd31, and the bench fails when its point runs under 1.5 times its own top. Tests cover a margin on each side of 1.5, the code search at its bound, and a point under 1.5 times the top.
   * - R18
     - A prescaler's minimum rate took the better MC level.
     - A 2/3 prescaler that counts down to 220 kHz with MC low and fails below 400 kHz with MC high is reported at 220 kHz and passes its below-fmin row.
     - medium
     - A prescaler's minimum rate is the higher of the two MC levels and its retention the lower, with tests in both orders, and fmin is compared with retention level by level.
     - Partly. pexdiv/waves.py takes a prescaler's maximum rate and retention from the lower MC level and its minimum rate from the higher, with tests in both orders, and the benches apply it to any cell with MC. The 2/3 prescaler itself is issue 15.

5. Cases from the review after the first cell
---------------------------------------------

The plan changed after the first cell passed its benches, Liberty and the routed tile, and one more review found the cases below. R19 and R20 came in with issue 26 (bench cost) and R22 with issue 20 (the placer_spacing fault). R21 and R23 are covered by the issue on the Liberty clock limits and the study's wiring, and join this table with it. The table lists them with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 7 27 22

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The bench budget could not be met by the means it listed.
     - The first cell's toggle and hold runs alone cost 16.1 core-minutes against 12, a confirming fmin run still counts 72 cycles at about 2 s each, and the slowest toggle run took 181 s against a 3-minute limit.
     - high
     - A budget from measured unit costs, 20 core-minutes for a divide-by-2 or flip-flop cell, 35 for a prescaler and 8 for the static cell, with at most 5 minutes a run. The cuts go into unit costs: a slow clock from a shorter ring with stage load, a retention bisection from the hand estimate, and an fmin searched outside ``signoff run`` with a bench that confirms it.
     - In the CI run of commit a4cfd31 on eight cores the benches of pexdiv_tspc_div2_1 cost 14.0 core-minutes, the ring 2.3, and the longest run took 95.9 s, each bench run limited to 5 minutes by its ``minutes`` in signoff/pexdiv.toml (doc/study.rst, section 5). The slow clock comes from the 3-stage ring with stage load, at 0.43 s to 0.55 s a cycle. The search runs in ``make fmin`` and writes bench/fmin/CELL.toml, which the fmin bench confirms by counting at fmin and miscounting at 0.8·fmin, and refuses for another netlist or ring source. tests/test_benches.py shows a written fmin 25 % too high and 25 % too low both failing, and tests/test_fminrecord.py a missing, garbled or foreign record failing. The retention bisection still starts from the 100 µs stop, whose failing run gives the time Q left its band, so it needs no hand estimate.
   * - R20
     - The CI budget did not fit two cores.
     - The bench budget alone comes to about 200 core-minutes for nine cells and the other steps to about 100, so a two-core machine needs about 150 minutes.
     - high
     - The budget is kept against this project's eight-core machine, the table is rebuilt with bench rows per cell, and each landing records its two-core time.
     - doc/study.rst, section 5, projects the nine cells' benches at about 169 core-minutes from the unit costs of commit a4cfd31, and the whole run at about 35 minutes on eight cores and 142 on two. .ci/run prints every step's time and every bench run's time, and doc/study.rst, section 8, gives the landing's times on eight cores and with two cores pinned.
   * - R22
     - The cell-edge candidate for placer_spacing could escape the named check, and a full rebuild could crash.
     - An NMOS strip moved to the cell side breaks nothing in the cell alone, so a fault that names drc is missed, and remaking every cell under the patched model lets another cell's routing stop the build, which is no catch.
     - medium
     - The fault's build remakes the named central cell only. Its unit test shows a gap or enclosure that is positive and below its rule. The entry names drc where the broken rule shows inside the cell, as pSD.c does for a PMOS strip at the edge, and abutment where it shows only between abutted cells.
     - The build of placer_spacing runs the patched synthesiser and the layout writer on pexdiv_tspc_div2_1 alone. tests/test_synth.py (test_placer_spacing_fault_leaves_the_pmos_short_of_psd) measures the PMOS strip's pSD enclosure at the cell's left side in the drawn GDS, 0.07 µm patched against 0.18 µm unpatched and pSD.c of 0.18 µm, and the patched cell routes. The patch moves the PMOS strip as well as the NMOS strip, so the entry names drc:pexdiv_tspc_div2_1/pSD.c, which the faults check of ``signoff run`` catches, while drc, abutment and lvs pass on the clean cell (doc/study.rst, section 9).

6. Probe runs on the first cell
-------------------------------

Two probes ran on pexdiv_tspc_div2_1 with the kit's models and 20 fF on Q unless another load is named, on the schematic and on the netlist that ``signoff extract`` writes. They are no part of sign-off. The benches of doc/study.rst, which ``signoff run`` calls, judge the same cases from a ring-driven clock.

The hold probe (``make hold-probe``) clocks the cell at 1 GHz for 8 or 9 rising edges, so that each stored state is tried, then stops the clock high or low for 20 µs. It runs at all four corners, with 0 fF and with 20 fF on Q, and fails when both edge counts leave Q at the same level. Retention is the time until Q leaves the band within 10 % of its rail. The table below lists the hot corners, each figure being the shorter of the two loads, for three layouts and the schematic. The minimum-length layout is the hand-drawn one of commit cd53091 and the long-gate layout the hand-drawn one of commit 78cf40f, both probed with the probe of 78cf40f. The schematic and the synthesised layout columns come from ``make hold-probe`` on commit 6d0d042, whose schematic is that of 78cf40f. The loads gave times within 0.1 µs of each other on the synthesised layout. At typ_1p20V_25C and fast_1p32V_m40C every state of every layout held for the whole window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock stopped
     - Stored Q
     - Minimum-length gates, cd53091, extracted
     - Schematic
     - Long gates, 78cf40f, extracted
     - Synthesised, 6d0d042, extracted
   * - slow_1p08V_125C
     - low
     - low
     - more than 19.9 µs
     - more than 19.9 µs
     - more than 19.9 µs
     - more than 19.9 µs
   * - slow_1p08V_125C
     - low
     - high
     - 12.57 µs
     - 15.70 µs
     - 14.59 µs
     - 13.00 µs
   * - slow_1p08V_125C
     - high
     - low
     - 13.33 µs
     - 18.42 µs
     - 16.71 µs
     - 16.55 µs
   * - slow_1p08V_125C
     - high
     - high
     - more than 19.9 µs
     - more than 19.9 µs
     - more than 19.9 µs
     - more than 19.9 µs
   * - fast_1p32V_125C
     - low
     - low
     - more than 19.9 µs
     - 4.57 µs
     - 4.15 µs
     - 4.02 µs
   * - fast_1p32V_125C
     - low
     - high
     - 0.38 µs
     - 4.23 µs
     - 3.83 µs
     - 3.63 µs
   * - fast_1p32V_125C
     - high
     - low
     - 0.45 µs
     - 6.30 µs
     - 6.15 µs
     - 5.49 µs
   * - fast_1p32V_125C
     - high
     - high
     - more than 19.9 µs
     - more than 19.9 µs
     - more than 19.9 µs
     - more than 19.9 µs

The probe does not show the weakest stop of the hold bench at slow_1p08V_125C without load, the clock held high with Q high, where the bench's Q leaves its band after 2.87 µs and the probe's holds for the whole window. The probe clocks the cell from a 1 GHz pulse source and the bench from the ring, and why the two differ in this stop was not looked into.

With the clock stopped low the state node S floats between MP4 and MN4, and with the clock stopped high after a high S has been written, the precharge node Y floats low between MP3 and the MN3 and MN2 stack. In the minimum-length layout the minimum-length PMOS on each node leaked about twice the current of the NMOS opposite it at mos_ff and 125 °C (15.1 nA against 7.1 nA for a 1 µm wide device, from an ngspice operating point with the gate at the source and 1.32 V across the device), so a low S or a low Y rose within half a microsecond. The hold probe run with ``--netlist`` on copies of the schematic with MP3 and MP4 at lengths from 0.13 µm to 0.24 µm gave, at that corner, a shortest retention of 0.42 µs at 0.13 µm, 2.59 µs at 0.20 µm, 4.23 µs at 0.22 µm and 2.47 µs at 0.24 µm, where the NMOS leakage takes over and the opposite states become the weak ones. 0.22 µm lies near the balance, so a shift of the leakage ratio either way costs little.

The division check (``python -m pexdiv.prelayout CELL --frequency F``) clocks the cell with 25 ps edges and requires twelve output periods of two clock periods each. Its results for both layouts are in the README, section 1.1.

7. How rows are closed
----------------------

A row changes to covered only when the named test or ``signoff run`` check has passed on the landing that closes it. The change to the row names that run.
