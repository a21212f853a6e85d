.. doc/design_review.rst: findings against the plan and what covers them

Design review of the Pexdiv plan
================================

1. Scope
--------

This table lists each finding against the library's plan with its failing case in one line, its severity, the fix taken into the design, and the test or run that covers it. A finding that nothing covers yet says "not covered yet" and names the issue that will cover it. Issues are numbered as in the project's tracker. Issue 2 is the first cell and the template, which this edition of the table describes. Issue 3 brings the ring bench source and the counting benches, and issue 4 the characteriser and Liberty. Issue 5 brings the cell synthesiser with the Euler and CP-SAT placers, the z3 router, the placement checker and the fault placer_spacing. Issue 7 is the second review of the plan. A finding that needs an issue not filed yet says "not covered yet; a later issue".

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
     - Not covered yet; issue 3.
   * - R2
     - The low-rate bound was set against the wrong clock.
     - The old row accepted any fmin up to 360 MHz, although a stopped counter and the last ripple stage behind the slowest ring hold a level for 0.5 µs or more.
     - high
     - A retention row of at least 1 µs at the slow corner, with the clock stopped high and then low. fmin stays a reported figure with its below-fmin failure row.
     - Not covered yet; issue 3.
   * - R3
     - A 64-cycle window could not judge a prescaler.
     - 64 input cycles hold 21 or 22 periods of a divide-by-3, and a slip to divide-by-2 gives 22 edges as well.
     - high
     - A 60-cycle window started at the first output rising edge after settling, in which every output period equals M input periods, at both levels of MC.
     - Not covered yet; issue 3.
   * - R4
     - Three of the four planted faults would crash or slip through.
     - A patched schematic without a rebuild fails LVS instead of logic, a full rebuild crashes the characteriser, and a cut MC port or a spacing that costs no site goes unnoticed.
     - high
     - A fault build remakes only the touched cell's GDS and keeps the committed Liberty and Verilog. The synthesiser writes a pin for a port with no device terminal. placer_spacing deletes Cnt.f under an objective that ends with the raw width. A unit test shows each patch changing the design.
     - Not covered yet. The placer_spacing fault comes with the CP-SAT placer (issue 5). The one-cell fault build that keeps the committed Liberty and Verilog is not covered yet (issue 5, with the first fault). The pin for a port with no device terminal is not covered yet (issue 5, router).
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
     - Partly. pexdiv_tspc_div2_1 carries CLK in a GatPoly lane between the NMOS row and the VSS tie and S in one between the PMOS row and the VDD tie, places contact stacks only where a net needs them, and passes the drc and lvs checks of ``signoff run``. The router's unsat and unknown reports are not covered yet (issue 5).
   * - R8
     - The toggle search had no ceiling for its pulse source.
     - With the ring buffer's 25 ps edge no full-swing pulse exists above about 12 GHz at typ and 8 GHz at slow, so the fastest cells tie at the ceiling or get a clipped pulse.
     - medium
     - Specification rows use only the ring's reach. The study reports a cell that counts at the ceiling as above it, and a request past the ceiling fails with a message and a test.
     - Not covered yet; issue 4.
   * - R9
     - The counter width was typed before it was measured.
     - W changes at 256 cycles (1.28 GHz), which lies between the 1.2 GHz floor and the 1.55 GHz planning estimate, so the counters may need 8 or 9 bits.
     - medium
     - A make step runs the ring at typ before any block is built, and the counters' Verilog is generated from the W it gives, with a test against the ring bench and tests on each side of 256 cycles.
     - Not covered yet; issue 3.
   * - R10
     - CI missed 60 minutes on 2 cores.
     - The plan's own 2-core total was 77 minutes before the repeated toggle searches, the ring-driven fmin search and whole-library fault builds were counted.
     - high
     - The budget is kept in core-minutes against 2 cores. The 1 % searches run once, in characterisation, benches use four ring settings, fault builds remake one cell, the tile flow runs from the committed views, and every step is timed with two cores pinned.
     - Partly. .ci/run prints the wall time of each step. The characterisation part is not covered yet (issue 4), and the two-core measurement is recorded in doc/study.rst from issue 4 on.
   * - R11
     - Clock-pin limits were taken under the wrong conditions.
     - A 50 % duty search gives both phases the worse limit, so a 30 % short pulse on the better phase disturbs nothing, and clocks repaired against the typical Liberty can exceed max_transition at slow by 1.5 times.
     - medium
     - Each pulse width is searched on its own, and the tile and study flows are timed at the slow corner too.
     - Not covered yet; issue 4.
   * - R12
     - The energy cross-check was off by two on a correct cell.
     - Summing C·VDD² over every node of a correct divide-by-2, CLK included, gives the factor of 2 that the check must catch.
     - medium
     - Each node is weighted by its transitions per input cycle, the CLK pin is left out, the tolerance is 1.3, and the check is tested with a doubled load and with halved activity.
     - Not covered yet; issue 3.
   * - R13
     - The central cells were not kept first.
     - A tile holding every cell from the start lets one unroutable rest-of-core cell fail the routed check for the central cells too.
     - medium
     - The configuration's cell list and the tile start with the central cells, and a cell joins both once it is drawn.
     - signoff/pexdiv.toml, whose cell list holds only the drawn central cell pexdiv_tspc_div2_1. The routed tile is not built yet (a later issue).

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
     - Not covered yet; issue 3. The rule stands in the reason of the pending row plan:bench:counting. The hold probe of section 4 shows the case for pexdiv_tspc_div2_1, where each stop level has one stored state that is lost far sooner than the other.
   * - C2
     - Retention and the minimum rate are judged only at mos_ss, 1.08 V and 125 °C.
     - Subthreshold leakage at 125 °C is larger at mos_ff and mos_tt, so a fast hot chip can lose a stopped count before the 1 µs dead time of the TDC's requirement list ends (Progress of TDC developments at IPNL, slides).
     - high
     - A fast hot corner (mos_ff, 1.32 V, 125 °C) in the specification's limits, which the project does not change itself.
     - Open. The row plan:bench:counting names it, and the specification's limits have to add the corner. The hold probe of section 4 shows the case for pexdiv_tspc_div2_1, which holds a state for 0.46 µs at that corner after extraction against 13.74 µs at slow_1p08V_125C, so the corner will also need a keeper on the floating nodes or another topology.
   * - C3
     - No output load is defined for the counting, margin and minimum_period runs.
     - In a compact TSPC divider the output node is the feedback node, so an unstated load on Q changes the figures that the runs report.
     - high
     - pexdiv_tspc_div2_1 drives Q through an output inverter, so a load on Q stays out of the feedback loop. Still to build is a stated maximum load on each output, applied in every count, margin and minimum_period run and written to Liberty as max_capacitance (issues 3 and 4).
     - Partly. The output inverter is in schematic/pexdiv_tspc_div2_1.spice and passes LVS, and the load probe of section 4 shows the state node dividing with 200 fF on Q while Q itself misses edges. The load rule is not covered yet (issues 3 and 4).
   * - C4
     - Synthesis can map static registers onto a dynamic flip-flop.
     - A dynamic cell whose Liberty reads as an ordinary ff is a legal choice for any register that synthesis maps.
     - high
     - The Liberty writer marks every dynamic cell dont_use, and the counter comparison lifts the mark explicitly.
     - Not covered yet; issue 4.
   * - C5
     - The clock max_transition is taken at the slow corner, where a TSPC stage tolerates slow edges best, and at the point of failure.
     - A clock slew that still divides at slow can fail at a faster corner, and the limit leaves no margin at any corner.
     - medium
     - The largest working clock slew is found at every corner including a fast one, and the smallest of them, less a stated margin, is written as max_transition in every Liberty file.
     - Not covered yet; issue 4.

4. Probe runs on the first cell
-------------------------------

Two probes ran on pexdiv_tspc_div2_1 with the kit's models and 5 fF on Q unless a load is named, on the schematic and on the netlist that ``signoff extract`` writes. They show the cases C1 to C3 for this cell. They are no part of sign-off, and the benches of issue 3 replace them.

The hold probe (``make hold-probe``) clocks the cell at 1 GHz for 8 or 9 rising edges, so that each stored state is tried, then stops the clock high or low for 20 µs and reports when Q first crosses half the supply. The table below lists its result at the three hot corners of the probe, with the two stored levels of Q in the order low, high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock stopped
     - Schematic
     - Extracted
   * - mos_ss, 1.08 V, 125 °C
     - low
     - more than 19.9 µs, 19.21 µs
     - more than 19.9 µs, 17.32 µs
   * - mos_ss, 1.08 V, 125 °C
     - high
     - 14.63 µs, more than 19.9 µs
     - 13.74 µs, more than 19.9 µs
   * - mos_tt, 1.20 V, 125 °C
     - low
     - more than 19.9 µs, 3.62 µs
     - more than 19.9 µs, 3.20 µs
   * - mos_tt, 1.20 V, 125 °C
     - high
     - 2.86 µs, more than 19.9 µs
     - 2.60 µs, more than 19.9 µs
   * - mos_ff, 1.32 V, 125 °C
     - low
     - more than 19.9 µs, 0.66 µs
     - more than 19.9 µs, 0.57 µs
   * - mos_ff, 1.32 V, 125 °C
     - high
     - 0.51 µs, more than 19.9 µs
     - 0.46 µs, more than 19.9 µs

With the clock stopped low the state node S floats, and a low S leaks high. With the clock stopped high after a high S has been written, X is held low, the precharge node Y floats low, and when Y leaks high it discharges S.

The load probe (``python -m pexdiv.prelayout pexdiv_tspc_div2_1 --frequency F --load 200``, on the schematic) puts 200 fF on Q at slow_1p08V_125C. Q divides by 2 at 1 GHz, and at 1.5 GHz it misses crossings of half the supply within the twelve output edges that the check measures. A copy of the 3 GHz deck that measures S instead of Q found every S period equal to two clock periods, so the load stays out of the loop and only the output inverter's drive limits Q.

5. How rows are closed
----------------------

A row changes to covered only when the named test or ``signoff run`` check has passed on the landing that closes it. The change to the row names that run.
