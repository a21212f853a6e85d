.. doc/study.rst: bench source, benches, characterisation, toggle rates and placement

Pexdiv bench source and divider study
=====================================

1. Ring source
--------------

Every bench that a specification row reads is clocked by bench/ring_source.spice, the 9-stage pseudo-differential ring of the TDC (Study of a very high precision time-to-digital converter, sections 4.5.1 to 4.5.5) re-sized for sg13_lv devices at 1.2 V. Each stage is two inverters with a cross-coupled NMOS pair between their outputs. The ring supply VRING is fed from VDDR through five parallel PMOS headers in their linear region, one for each bit of the trim code, so code 31 gives the highest frequency and code 1 the lowest. Code 0 turns every header off, and the ring stops.

The table below gives the device sizes. All gates are 0.13 µm long.

.. list-table::
   :header-rows: 1

   * - Device
     - Width
     - Role
   * - stage PMOS, two a stage
     - 3.14 µm
     - pull-up of each inverter, 3.14 times the NMOS as in the thesis (section 4.5.4)
   * - stage NMOS, two a stage
     - 1.0 µm
     - pull-down of each inverter
   * - cross-coupled NMOS, two a stage
     - 1.3 µm
     - hold the two outputs in opposite states
   * - header PMOS, bits 0 to 4
     - 2.5, 5, 10, 20 and 40 µm
     - VRING from VDDR under the trim code
   * - start clamp
     - NMOS 2.0 µm, PMOS 4.0 µm
     - hold the loop in one state while START is high

The subcircuit takes the stage count (3, 5, 7 or 9), an extra capacitive load on every stage output and a switch for the complementary output CLK_N. The ring, its squaring chain and its gate run from VDDR, which each bench feeds from a source of its own, so the cell's supply carries only the cell's current.

Each output phase reaches the cell through a squaring chain and a gated buffer. The Schmitt trigger of the chain is an XSPICE bridge pair with thresholds at 40 % and 60 % of the supply and 20 ps output ramps, followed by two inverters. A transistor Schmitt trigger was tried first. On the microsecond ramps of a ring slowed to tens of kHz, ngspice either failed to converge at its switching point or stepped over its output edge, so that the cell saw a nanosecond edge. The bridge's ramp is a breakpoint that the solver always resolves. The gate latches its two controls, EN and HI, through two latches each, clocked by the squared phase, so that CLK never carries a runt whenever a control changes. EN low holds CLK low and HI high holds it high. Three inverters of growing size then drive CLK. A single large inverter behind the gate gave a falling edge 40 % slower at kHz rates than at the top rate.

While START is high, the start clamp holds the loop input low and its complement high. The benches raise START at time zero and at every restart, so the ring always starts from one state rather than from the balanced point that a supply ramp leaves it in. A bleeder of 1 MΩ gives VRING a path to ground when every header is off, so a stop has a fixed end and ngspice keeps converging through it.

2. Benches
----------

pexdiv/benches.py holds the benches, and pexdiv/waves.py reads ngspice's raw files and counts the edges. Each bench runs on the netlist that ``signoff extract`` writes and prints its figures as ``name = value``. The table below lists them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Clock
     - Figures
   * - ring
     - the 9-stage ring at codes 31, 1 and 16, CLK loaded by pexdiv_tspc_div2_1
     - f_top_ghz, f_bottom_ghz, period_ns, td_ps, period_error_pct, ring_supply_v, ring_current_ma, edge_ps
   * - toggle_CELL
     - N = 9, 7, 5 and 3 at code 31, and N = 5 at the lowest code at or above 1.5 times the 9-stage top
     - count_ok, margin, energy_fj, edge_ps, top_ghz
   * - hold_CELL
     - N = 9 at code 31, stopped high and low in every phase of the divider
     - retention_us
   * - fmin_CELL
     - N = 3 at code 31 with a load on every stage output, at the two stage loads written in bench/fmin/CELL.toml
     - fmin_khz, below_fails, edge_ps, top_edge_ps

A count follows architecture section 7.2. The window holds 60 input cycles and starts at the first output rising edge after 12 settling cycles. Every output period in it must hold exactly M clock rising edges, and the output must reach within 10 % of each rail between its edges. Counting clock edges between output edges, rather than time, lets the clock-to-output latency exceed a clock period.

The ring's rate does not depend on the cell, which hangs behind the squaring chain's bridge. ``make ring-tops`` therefore measures each corner's rates once, before the benches and the characterisation, and writes build/ring/CORNER.toml with the ring source's digest: N = 9, 7, 5 and 3 at code 31, and the lowest code at which N = 5 runs at 1.5 times the 9-stage top, found by bisection over the codes. A bench refuses a record that is missing, garbled or made from another ring source. Every run at a known rate lasts the cycles that its count needs and four more, from the moment the ring's start clamp lets go. A ring slower than that gets one run twice as long.

The toggle bench runs the five points of its row and measures each point's frequency from the CLK edges of its own run. It fails when its 9-stage top lies more than 1 % from the record's, or when its N = 5 point runs under 1.5 times that top. margin is the highest frequency counted exactly below which every measured point was counted too, over the 9-stage top frequency. energy_fj is the charge drawn from the cell's own supply over the counted window, times VDD, over its 60 input cycles, with the stated load on Q.

The hold bench first runs the ring without a stop for 12 settling cycles and twice the modulus more, and reads from it, for each clock edge, the phase in which the divider holds after it. For every phase and both clock levels it then places a stop on such an edge. The control changes in the middle of the half period before the edge, code 0 follows 2 ns after the edge, the code returns 5 ns before the gate reopens, and START holds the ring from the stop until 1 ns after the code returns. A stop passes when Q stays within 10 % of its rail from 1 ns after the edge to the reopening, and when the output then rises after exactly the clock edges that complete the period it had begun, followed by three whole periods. The run ends four clock cycles after that. The first stop lasts 100 µs. If it fails because Q left its band, a stop 2 % shorter than that time is tried next, and otherwise a bisection of six steps on a log scale from 0.1 µs follows. retention_us is the shortest of the longest passing stops.

The minimum rate is searched outside ``signoff run``, by ``make fmin``, and written to bench/fmin/CELL.toml with the digests of the extracted netlist and of the ring source. The slow clock comes from the 3-stage ring with a load on every stage output, which has a third of the 9-stage ring's transitions in each cycle. Its period grows linearly with that load, so one slow run calibrates the load for any rate. The search first holds the clock in each stop for 100 µs and takes the shortest time in which Q left its band as the retention r. A bisection of four steps on a log scale between 1/(6r) and 3/(2r) counts a short window of 3 settling cycles and 3 output periods. A cell that still counts at the low end of that bracket gets the bracket moved down by a factor of 9 and bisected again, at most twice, because Q may leave its band long before the count slips. The lowest rate counted there is counted again over the full 60-cycle window. Where that full count slips, the rate moves up by one step of the bisection's resolution, a factor of 1.147, at most three times. The rate that counts over the full window is fmin. The stage load for 0.8·fmin comes from the calibration and is corrected, at most twice, until the measured rate lies within 0.5 % of 0.8·fmin. That rate is counted over the first 6 output periods of the full window, and over the whole window if those pass. The record holds fmin, 0.8·fmin and both stage loads for each corner and load of the rows.

The fmin bench of ``signoff run`` confirms the record. It refuses a record that is missing or garbled, or that was written for another netlist or ring source, and then runs only the two full counts. At the first stage load the ring must run within 1 % of the written fmin and the cell must count, or the bench fails. At the second the ring must run within 1 % of the written 0.8·fmin, and below_fails is 1 when the cell miscounts there. A written fmin 25 % too high therefore gives below_fails 0, and one 25 % too low fails the bench, as tests/test_benches.py shows with a stubbed cell.

Runs of the ring at GHz use a largest step of 10 ps. Runs through a stop let the step follow the waveform (trtol 3). Runs of a slowed ring also tighten reltol to 2e-4, because at the default 1e-3 the steps across a CLK edge were 20 ps to 30 ps and drew the falling edge 37 ps long at slow_1p08V_125C, 24 % over the top-speed edge. In every such run each CLK edge after the ring's start must be within 20 % of the top-speed edge of its direction at that corner, and a run that fails this or fails to converge is run again with a largest step four times shorter, twice at most, before the bench fails. The toggle and fmin benches run the ring without its gate latches, which only a stop needs and which hold 32 of the 9-stage ring source's 111 transistors.

3. Results
----------

All figures in this section come from the clean-clone CI run of commit a4cfd31 on eight cores, from the logs of ``signoff run`` (build/signoff/pexdiv/spec/BENCH/CORNER/command.log). Every row of the specification for the ring and pexdiv_tspc_div2_1 is met.

3.1 Ring
~~~~~~~~

The table below gives the ring at each corner. T and Td are taken at code 16 over whole periods, and 2·N·Td stands beside T. The edge is the mean 20 % to 80 % rising edge at CLK at code 31, with the CLK pin of pexdiv_tspc_div2_1 as the load.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at code 1
     - f at code 16
     - f at code 31
     - T
     - Td
     - 2·N·Td
     - Edge
   * - typ_1p20V_25C
     - 0.778 GHz
     - 1.244 GHz
     - 1.303 GHz
     - 804.1 ps
     - 44.67 ps
     - 804.1 ps
     - 21.8 ps
   * - slow_1p08V_125C
     - 0.498 GHz
     - 0.792 GHz
     - 0.834 GHz
     - 1262.5 ps
     - 70.15 ps
     - 1262.6 ps
     - 31.9 ps
   * - fast_1p32V_m40C
     - 1.201 GHz
     - 1.874 GHz
     - 1.955 GHz
     - 533.6 ps
     - 29.64 ps
     - 533.5 ps
     - 15.2 ps
   * - fast_1p32V_125C
     - 1.128 GHz
     - 1.697 GHz
     - 1.755 GHz
     - 589.4 ps
     - 32.75 ps
     - 589.5 ps
     - 18.4 ps

At typ the ring spans 0.778 GHz to 1.303 GHz over the codes, which covers the thesis's range of 0.85 GHz to 1.2 GHz (section 4.5.7). Its period at code 31, 0.768 ns, gives 260.5 cycles in the 200 ns conversion time, so the coarse counters need 9 bits (``make width``). The ring lies 1.8 % above the 1.28 GHz at which the width changes to 8 bits.

The edges moved by -0.4 ps to +0.7 ps from those of commit 83be398 (21.1 ps, 31.7 ps, 14.7 ps and 18.8 ps in the order of the table), because the ring bench now runs the ring source without its gate latches (section 2). Every other figure of the table moved by less than 0.1 %.

3.2 pexdiv_tspc_div2_1
~~~~~~~~~~~~~~~~~~~~~~

The table below gives the toggle bench at each corner with 20 fF on Q. The cell counted exactly at every ring setting at three corners, so the margin there is that of the 3-stage ring. At fast_1p32V_125C it counted up to the 5-stage ring at 3.128 GHz, but at the 3-stage ring's 5.218 GHz Q fell only to 0.180 V between two rising edges, outside its 10 % band, so the margin is that of the 5-stage ring. The hand-drawn layout before it counted at 5.215 GHz at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - 9-stage top
     - Highest counted
     - Margin
     - Energy a cycle
   * - typ_1p20V_25C
     - 1.303 GHz
     - 3.850 GHz
     - 2.96
     - 31.4 fJ
   * - slow_1p08V_125C
     - 0.834 GHz
     - 2.457 GHz
     - 2.95
     - 25.2 fJ
   * - fast_1p32V_m40C
     - 1.955 GHz
     - 5.799 GHz
     - 2.97
     - 38.4 fJ
   * - fast_1p32V_125C
     - 1.755 GHz
     - 3.128 GHz
     - 1.78
     - 38.5 fJ

The table below gives the hold bench and the fmin bench at the two hot corners. With the clock held low, S floats between MP4 and MN4, and with it held high, Y floats between MP3 and MN3. At fast_1p32V_125C the weakest stop is the clock held low in phase 0, 3.53 µs and 3.54 µs at 0 fF and 20 fF, then the clock held low in phase 1 after 3.91 µs and the clock held high in phase 1 after 5.2 µs to 5.3 µs. At slow_1p08V_125C the clock held low in phase 0 lasts 12.46 µs and the clock held high in phase 1 about 16.6 µs to 16.9 µs with either load. The clock held high in phase 0 behaves unlike the rest. Without load Q leaves its band after 2.87 µs, which sets the 2.81 µs retention, while with 20 fF the same stop holds for the full 100 µs. A rerun of the bench's 2.811 µs deck at commit 83be398 with the cell's nodes saved shows the chain. With the clock high and S low, X floats low and drifts up, to 0.18 V at 2.79 µs, so MN2 begins to conduct and Y, held high, discharges through MN3 and MN2 to 0.56 V. MP4 then turns on and S rises to 0.15 V, which moves Q. Why the same stop holds with 20 fF on Q was not found. Every other stop held for the full 100 µs. Every stop held as long as in the CI run of commit 83be398, to the printed digits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load on Q
     - Retention
     - fmin
     - 0.8·fmin
     - Edge at 0.8·fmin
     - Edge at top speed
   * - slow_1p08V_125C
     - 0 fF
     - 2.81 µs
     - 50.7 kHz
     - miscounts
     - 32.0 ps
     - 31.8 ps
   * - slow_1p08V_125C
     - 20 fF
     - 12.46 µs
     - 45.1 kHz
     - miscounts
     - 31.8 ps
     - 31.7 ps
   * - fast_1p32V_125C
     - 0 fF
     - 3.53 µs
     - 91.9 kHz
     - miscounts
     - 17.5 ps
     - 18.4 ps
   * - fast_1p32V_125C
     - 20 fF
     - 3.54 µs
     - 91.7 kHz
     - miscounts
     - 17.5 ps
     - 18.4 ps

The edge at 0.8·fmin lies within 10 % of the top-speed edge at both corners, so the cell fails below fmin on leakage and not on a slow clock edge (design review R1).

Three of the four fmin figures moved from commit 83be398, where the search ran on the 9-stage ring inside ``signoff run`` and gave 44.2 kHz, 39.3 kHz, 159.3 kHz and 91.6 kHz in the order of the table. The slow clock of the 3-stage ring is high for 47.0 % of its period at slow_1p08V_125C and 46.4 % at fast_1p32V_125C, against 49.0 % and 48.7 % for the 9-stage ring at those rates (CLK of the full counts at fmin in both runs). The low phase, in which S floats, is therefore about 4 % longer at one rate. At slow_1p08V_125C with 20 fF the low phase at 39.3 kHz lasts 13.5 µs on the 3-stage ring, 1.0 µs over the 12.46 µs retention of the clock-low stop, and the search miscounts there and closes on 45.1 kHz, one step of its resolution above (a factor of 1.147). At slow_1p08V_125C without load the short window counted at 44.2 kHz but the full window slipped in its fourth period, and the full count one step up, at 50.7 kHz, counts. At fast_1p32V_125C without load the search of 83be398 miscounted in its first step, at 138.8 kHz, and closed on 159.3 kHz above it. The 3-stage search counted at 138.5 kHz, miscounted at 80.0 kHz and closed on 91.9 kHz, which equals the figure with 20 fF. A short-window probe at 138 kHz counted on both rings and at both reltol settings, so the miscount at 138.8 kHz was not reproduced and its cause was not found. Near 140 kHz the low phase lasts about as long as the cell's 3.53 µs retention, and the count there is sensitive to the details of each run.

4. Cross-checks
---------------

``make crosscheck`` (the last step of ``make``) sets the figures of section 3 against hand calculations in pexdiv/handcalc.py. The retention is set against the time S takes, with the clock held low, to move from either rail to the level at which Q leaves its band, C·ΔV/I summed over eight steps of ΔV, the shorter of the two levels being taken. At fast_1p32V_125C it gives 3.63 µs from the low rail and 3.87 µs from the high rail, against 3.53 µs and 3.91 µs in the hold bench, and at slow_1p08V_125C 13.52 µs from the low rail, while the leakage holds S at the high rail. At each step, the extracted cell with that node held by a source gives I from its operating point and C from a small signal at 1 MHz. The energy is set against each switched node's extracted capacitance (its wiring and the capacitances of the device terminals on it) times VDD² times its charge cycles a clock cycle, without CLK, with the load on Q. Equation 4.24 takes C_L from the operating points of a stage's output devices and the next stage's gates, and I_bias as half the ring's measured stage current, since each stage charges both outputs once a period. The energy is also set against the typical Liberty file, whose tables give one rising CLK edge, moving Q up or down in turn, and one falling edge at the ring's CLK edge and 20 fF, with the load's C·VDD² on the rising Q. That comparison covers the energy of CLK's falling edge, which ``signoff run`` does not simulate again and which makes up nearly a third of the cycle, and fails on a factor of 2 in it. The table below gives the result of each comparison in the CI run of commit a4cfd31.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Figure
     - Hand value
     - Ratio
     - Bound
     - Result
   * - T and 2·N·Td, each corner
     - section 3.1
     - section 3.1
     - 1.000
     - 5 %
     - pass
   * - Td and equation 4.24, typ
     - 44.7 ps
     - 7.6 ps
     - 5.85
     - factor 1.5
     - miss
   * - retention and C·ΔV/I, slow_1p08V_125C, 0 fF
     - 2.81 µs
     - 13.51 µs
     - 0.208
     - factor 2
     - miss
   * - retention and C·ΔV/I, fast_1p32V_125C, 0 fF
     - 3.53 µs
     - 3.63 µs
     - 0.972
     - factor 2
     - pass
   * - fmin and 1/(2·retention), slow_1p08V_125C, 0 fF
     - 50.7 kHz
     - 177.9 kHz
     - 0.285
     - factor 2
     - miss
   * - fmin and 1/(2·retention), slow_1p08V_125C, 20 fF
     - 45.1 kHz
     - 40.1 kHz
     - 1.124
     - factor 2
     - pass
   * - fmin and 1/(2·retention), fast_1p32V_125C, 0 fF and 20 fF
     - 91.9 kHz, 91.7 kHz
     - 141.6 kHz, 141.3 kHz
     - 0.649, 0.649
     - factor 2
     - pass
   * - energy and switched C·VDD², typ, 20 fF
     - 31.4 fJ
     - 21.45 fJ
     - 1.463
     - factor 1.3
     - miss
   * - energy a cycle from Liberty's tables and the toggle bench, typ, 20 fF
     - 31.39 fJ
     - 31.39 fJ
     - 1.000
     - 10 %
     - pass
   * - counter width from the ring bench and from build/ring/period.txt
     - 9
     - 9
     - 1
     - equal
     - pass

Four comparisons miss their bound and are kept, printed as misses with their reasons, without failing ``make``. The ring's stages draw about six times the current that charges C_L, because each stage's cross-coupled pair conducts against the rising output during a transition, and equation 4.24 has no term for it. At slow_1p08V_125C without load the hold bench's shortest stop is the clock held high in phase 0, where X drifts up and discharges Y through MN2 (section 3.2) and Q leaves its band after 2.87 µs, while the hand value follows S in the stops with the clock held low. A drift through two floating nodes needs both followed at once, which the hand calculation does not do. The count goes on at 51 kHz, far below 1/(2·retention), because that stop's drift does not slip the count. The energy drawn is 1.463 times the switched-capacitance sum, which has no short-circuit current and no charge that CLK couples into nodes held by the supply. How much of the difference each part makes was not measured. The hand-drawn layout before this one missed fmin at fast_1p32V_125C without load, at 0.49 of 1/(2·retention), and that comparison now passes.

5. Bench cost
-------------

Architecture section 7.3 gives each cell a bench budget of 20 core-minutes for a divide-by-2 or flip-flop cell, 35 for a prescaler and 8 for the static cell, and every bench run a limit of 5 minutes. signoff/pexdiv.toml sets that limit as each bench's ``minutes``. Every ngspice run is one process on one thread, so a bench run's wall time is its cost in core-seconds. ``make`` prints each run's time after ``signoff run`` (pexdiv/benchcost.py, from the times at which signoff wrote each run's command.log.cmd and command.log), and .ci/run repeats the table at its end.

The table below gives every bench run of the clean-clone CI run of commit a4cfd31 on eight cores, beside the same run of commit 83be398.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner and load
     - a4cfd31
     - 83be398
   * - ring
     - typ_1p20V_25C
     - 35.1 s
     - 33.4 s
   * - ring
     - slow_1p08V_125C
     - 37.3 s
     - 57.9 s
   * - ring
     - fast_1p32V_m40C
     - 39.9 s
     - 45.6 s
   * - ring
     - fast_1p32V_125C
     - 24.4 s
     - 41.1 s
   * - toggle
     - typ_1p20V_25C, 20 fF
     - 71.5 s
     - 120.5 s
   * - toggle
     - slow_1p08V_125C, 20 fF
     - 68.4 s
     - 146.5 s
   * - toggle
     - fast_1p32V_m40C, 20 fF
     - 55.3 s
     - 141.8 s
   * - toggle
     - fast_1p32V_125C, 20 fF
     - 42.9 s
     - 127.4 s
   * - hold
     - slow_1p08V_125C, 0 fF
     - 95.9 s
     - 110.7 s
   * - hold
     - slow_1p08V_125C, 20 fF
     - 84.1 s
     - 97.5 s
   * - hold
     - fast_1p32V_125C, 0 fF
     - 92.1 s
     - 117.3 s
   * - hold
     - fast_1p32V_125C, 20 fF
     - 93.3 s
     - 115.1 s
   * - fmin
     - slow_1p08V_125C, 0 fF
     - 64.6 s
     - 578.7 s
   * - fmin
     - slow_1p08V_125C, 20 fF
     - 68.8 s
     - 413.2 s
   * - fmin
     - fast_1p32V_125C, 0 fF
     - 53.3 s
     - 336.3 s
   * - fmin
     - fast_1p32V_125C, 20 fF
     - 52.6 s
     - 344.3 s

pexdiv_tspc_div2_1 therefore costs 14.0 core-minutes of benches against its budget of 20, down from 44.2, and the ring 2.3 core-minutes against 3. The longest run took 95.9 s against the 5-minute limit, and ``signoff run`` took 134.9 s in all, down from 700.7 s.

The cuts went into unit costs and run lengths, and each row still runs the bench that it names at every corner and load. The toggle bench reads the margin point's trim code from the ring's record instead of searching it in every run, which took six ring runs, and sizes each count to the cycles it needs at the recorded rate, where a fixed guess ran 15 % to 45 % longer. The hold bench's first run lasts the settling cycles and twice the modulus instead of 72 ns, the ring restarts 5 ns before the gate reopens instead of 10 ns, and a stop's run ends four cycles after the last output period it judges. The minimum-rate search left ``signoff run`` for ``make fmin``, and the bench there repeats only its two full counts. The slow clock comes from the 3-stage ring, and the toggle, fmin and ring benches run the ring source without its gate latches.

The table below gives the unit costs, from the decks' and logs' times in the run folders of the same CI run.

.. list-table::
   :header-rows: 1

   * - Unit
     - Cost
     - Where it was taken
   * - one toggle setting, a 60-cycle count at GHz
     - 4.7 s (N = 3 at fast_1p32V_125C) to 17.8 s (N = 9 at slow_1p08V_125C)
     - 20 settings, each deck's run
   * - one hold stop, 0.1 µs to 100 µs
     - 10.2 s to 14.2 s
     - 16 stops, the last run of each case
   * - one cycle of the slowed 3-stage ring
     - 0.43 s at fast_1p32V_125C, 0.53 s to 0.55 s at slow_1p08V_125C
     - the full counts at fmin, 78 cycles each
   * - one cycle of the slowed 9-stage ring, commit 83be398
     - about 2 s
     - architecture section 7.3

A hold stop costs the same whatever its length, because the ring is stopped and the bench is static through it. Its cost lies in the 12 settling cycles before the stop and the 5 ns restart and 8 to 10 cycles after it. The time spent outside ngspice, in the benches' Python, is about a quarter of a run, 20.0 s of the typical toggle run's 71.5 s.

The table below projects the benches of all nine cells from these unit costs and each cell's fixed run count. A prescaler runs the toggle and fmin benches at both MC levels, and its hold bench tries 2·M stops at each level, so the 2/3 prescaler tries 10 stops where a divide-by-2 tries 4, and the 4/5 prescaler 18. The modulus bench counts both levels at four corners, estimated at one 9-stage toggle setting each. The static cell runs only the toggle bench.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Core-minutes each
     - Core-minutes in all
   * - dynamic divide-by-2 and flip-flop cells, as pexdiv_tspc_div2_1
     - 6
     - 14.0
     - 84.0
   * - pexdiv_tspc_pre23_1: toggle 8.0, hold 15.3, fmin 8.0, modulus 2.0
     - 1
     - 33.3
     - 33.3
   * - pexdiv_tspc_pre45_1: toggle 8.0, hold 27.5, fmin 8.0, modulus 2.0
     - 1
     - 45.5
     - 45.5
   * - pexdiv_tgms_div2r_1, toggle only
     - 1
     - 4.0
     - 4.0
   * - ring
     - 1
     - 2.3
     - 2.3

The nine cells' benches come to about 169 core-minutes, against 201 in the budget of architecture section 11. The 4/5 prescaler is over its own budget of 35 by its hold stops, and the 2/3 prescaler is within it. With the steps outside the benches at the budget's figures (unit tests 2, synthesis 15, ring 4, characterisation 33, tile flow 8, the other checks of ``signoff run`` 40, faults 12), the whole CI run comes to about 283 core-minutes. That is about 35 minutes on eight cores before the serial steps, and about 142 minutes on two, where CI cannot end within 60 minutes. The two-core time of this landing is in section 8.

6. Characterisation and Liberty
-------------------------------

pexdiv/char characterises each cell on the netlist that ``signoff extract`` writes, with the kit's models at each corner, and pexdiv/liberty.py writes lib/pexdiv_CORNER.lib from its records. Every trial drives CLK from a PULSE source with straight ramps, whose 20 % to 80 % slew is 0.6 of the full ramp, as ``signoff run`` drives its own. Each ngspice session loads the models once and steps through its trials by alterparam and reset, writing each trial's waveforms to a file of its own. A trial's largest solver step is a tenth of the clock's full ramp and at most 10 ps. A table trial's is at most 1 ps, because it also times Q's own edge, which lasts 13 ps to 36 ps at 1 fF in the tables of commit 68617f4, and a slew read from two or three solver points on a curved edge comes out long. A table point whose Q edge spans fewer than ten such steps fails. tests/test_char_corner.py runs the table trial at fast_1p32V_125C with the clock slew at max_transition and 1 fF on the schematic, at that step and at one ten times finer, and requires the two fall_transition figures to agree within 1 %. Make runs each cell and corner as a job of its own. The first step of a job uses two sessions, for its coarse and fine trials. The second uses five: one for the delays that the pulse widths are set against, one each for the coarse and fine trials, and two for the leakage states.

The characterisation runs in two steps. The first finds, at each corner, the largest clock slew at which the cell still divides with 20 fF on Q, from 16 slews between 50 ps and 4 ns and 5 more inside the bracket. The smallest of the four, less 20 %, is max_transition on CLK in every file, and the slew index of every table ends there. The second step runs the tables, the pulse widths and the minimum period at each corner with that max_transition.

The table below gives the first step for pexdiv_tspc_div2_1 from the CI run of commit a4cfd31, whose ``make liberty`` rebuilt the committed Liberty files equal. The fast hot corner sets the limit. A slow edge there lets the clocked PMOS and NMOS of a stage conduct together long enough for the state to race through, so Q moves twice on one edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest working slew
     - First failing slew
   * - typ_1p20V_25C
     - 1665.1 ps
     - 1759.3 ps
   * - slow_1p08V_125C
     - 2986.7 ps
     - 3155.6 ps
   * - fast_1p32V_m40C
     - 732.3 ps
     - 771.5 ps
   * - fast_1p32V_125C
     - 353.8 ps
     - 370.1 ps

max_transition is therefore 283.0 ps at every corner. The tables start from a grid of 6 slews, geometric from 10 ps to max_transition, and 6 loads from 1 fF to 20 fF. A grid point is dropped where linear interpolation from the points kept beside it reproduces every delay and slew within 1 % or 0.5 ps and every energy within 2 % or 0.05 fJ. The files keep 4 or 5 slews and 5 loads at every corner.

The Liberty cell is an ff group whose next state is IQN, clocked on the rising edge of CLK, and Q is IQ. Q has cell_rise, cell_fall, rise_transition and fall_transition tables against CLK slew and load, and internal_power tables for the energy of a rising edge of CLK that makes Q rise or fall. The energy of a rising Q excludes the load's C·VDD², which the supply delivers to the load, and the falling edge of CLK carries its energy on the CLK pin. max_capacitance on Q is the stated 20 fF, at which the load index ends. The cell is dont_use.

The table below gives the clock limits and a few entries at each corner, from the Liberty files that ``make characterisation liberty`` built for commit 68617f4. The pulse widths are searched at the first slew index, 10 ps, each with one short pulse between long phases, as the width at which the cell still divides and the delay after the short phase grows by no more than 5 % over that after long phases. The delays are at 10 ps and 20 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - High pulse
     - Low pulse
     - Q rise delay
     - Q fall delay
     - CLK capacitance
   * - typ_1p20V_25C
     - 83.4 ps
     - 83.4 ps
     - 123.8 ps
     - 179.5 ps
     - 5.4 fF
   * - slow_1p08V_125C
     - 119.9 ps
     - 139.4 ps
     - 193.5 ps
     - 280.3 ps
     - 5.3 fF
   * - fast_1p32V_m40C
     - 56.5 ps
     - 56.5 ps
     - 84.1 ps
     - 123.4 ps
     - 5.6 fF
   * - fast_1p32V_125C
     - 65.1 ps
     - 74.2 ps
     - 94.5 ps
     - 145.0 ps
     - 5.6 fF

At max_transition the shortest pulse tried, one full ramp of 471.7 ps plus 5 ps, already divides at every corner, and so does the shortest period tried, two full ramps plus 5 ps. min_period is therefore 948.5 ps at every corner, and both pulse widths at that slew are 476.7 ps. These limits are set by the ramp that max_transition allows and not by the cell. A block that clocks the cell faster than 1.05 GHz must hold its clock slew well under max_transition, which OpenSTA cannot check against one min_period.

Leakage is taken from the DC operating point of each state, solved from the node voltages that a clocked run leaves in it, because the floating nodes of a TSPC stage still move a nanosecond after an edge. In DC a floating node settles where its leakage currents balance, near mid-rail, and the stage it drives then conducts from VDD to VSS. The states keep Q in DC only at one level a corner and clock level, and they draw between 1.9 nW (slow_1p08V_125C) and 120 µW (fast_1p32V_125C). That is what a cell draws once its clock has stopped for longer than its retention. A clocked cell draws far less between edges, but Liberty has no place for that figure. ``signoff run`` compares the states that DC keeps with its own operating points.

Verilog's specify block, written by pexdiv/verilog.py from the typical Liberty, gives the CLK to Q delays at the middle entry of each table, both pulse widths at 10 ps, and min_period.

6.1 Sign-off of the views
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run`` passes logic, liberty, arcs and rebuilt for pexdiv_tspc_div2_1 at all four corners. Its arcs check simulates every delay and slew table again at a grid point, both pulse widths at 10 ps (the cell works at each and is disturbed 30 % short of it), the CLK capacitance, the energy of Q and the leakage of the states that its own operating point keeps. It does not simulate the energy of CLK, which no quiet clock edge shows in a toggle cell, nor min_period, max_transition or max_capacitance.

6.2 Cross-checks of the clock limits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The last step of ``make`` (pexdiv/char/crosscheck.py) reads max_transition, min_period and max_capacitance as written in lib/ and runs each once more for 16 clock cycles. It fails on a factor of 2 in either direction. A max_transition written too large fails to divide at the worst corner, and one written too small divides beyond 1.25 times the worst corner's limit. The table below gives its runs in the CI run of commit a4cfd31.

.. list-table::
   :header-rows: 1

   * - Corner
     - At max_transition, 283.0 ps
     - At 1.25 times the worst corner's limit, 442.3 ps
     - At min_period, 948.5 ps
   * - typ_1p20V_25C
     - divides
     - divides
     - divides
   * - slow_1p08V_125C
     - divides
     - divides
     - divides
   * - fast_1p32V_m40C
     - divides
     - divides
     - divides
   * - fast_1p32V_125C
     - divides
     - fails, Q moves twice after the first edge
     - divides

7. Maximum toggle rate
----------------------

pexdiv/char/toggle.py finds each cell's maximum toggle rate to 1 % with 20 fF on each output, as architecture section 7.4 plans it. It counts with the same 60-cycle window as the benches. It first counts with the 3-stage ring at code 31, the ring's reach. A cell that counts there is then clocked by a PULSE source whose 20 % to 80 % edge is that of the ring buffer in the same run and which swings rail to rail as the buffer does. A full-swing pulse needs a period of two full ramps, which sets the pulse source's ceiling. A cell that counts at the ceiling is reported as above it, and a request past the ceiling fails with a message rather than clipping the pulse. Between the reach and the ceiling the search bisects on a log scale until the bracket is 1 % wide. A cell that fails at the ring's reach is bisected with the ring itself, whose stage load slows it smoothly, until the fastest counting and the slowest failing runs lie within 1 % of each other.

The kit's sg13g2_dfrbp_1 runs through the same search on the netlist that ``signoff extract`` writes for it, with D tied to Q_N, RESET_B tied high and 20 fF on Q and Q_N. The decks include no cell library of the kit, so its subcircuit is defined once and is the extracted one.

The table below is doc/toggle_rates.rst, which the search writes. The energy is that of the counting run at the ring's reach, per input cycle, with the load on Q.

.. include:: toggle_rates.rst

pexdiv_tspc_div2_1 toggles 1.49 to 1.92 times as fast as the kit's flip-flop wired as a toggle, on 0.31 of its area (16.33 µm² against 52.62 µm²). Both exceed 1.5 times the 9-stage ring's top at every corner, the kit's flip-flop by the least margin at slow_1p08V_125C, 1.456 GHz against 1.251 GHz. The TSPC cell's rate lies above the ring's reach at three corners and just under it at fast_1p32V_125C, 5.142 GHz against 5.214 GHz, where the ring itself found it. The hand-drawn layout before this one lay above the reach there, at 5.353 GHz. The kit's flip-flop lies below the reach at every corner.

A search takes 6 to 10 runs at each corner. For the TSPC cell at three corners one of them is a ring run and the others are short pulse runs. At fast_1p32V_125C, and for the kit's flip-flop at every corner, every run is a ring run. ``make study`` runs the searches, outside CI, and doc/toggle_rates.rst names the commit that it ran on. The cross-check of ``make`` counts each cell with the ring at its reach at typ_1p20V_25C once more and requires it to count where the written rate lies at or above the reach and to fail where it lies below. Above the reach that bounds the figure only from below, so a rate written twice too high would pass it. The ring cannot test such a rate, and the second simulation there is the pulse source itself.

8. CI time
----------

The table below gives the step times that ``.ci/run`` printed for commit a4cfd31 on a clean clone with an empty HOME, once on the machine's eight cores and once pinned with ``taskset -c 0,1`` to two. Make runs the ring, characterisation and tile jobs side by side, so their wall times overlap. A step that runs as several jobs shows the range of their times.

.. list-table::
   :header-rows: 1

   * - Step
     - Eight cores
     - Two cores
   * - Python packages
     - 20.1 s
     - 19.0 s
   * - unit tests
     - 40.7 s
     - 43.5 s
   * - place and route, GDS and LEF
     - 4.4 s
     - 4.8 s
   * - ring rates, four jobs
     - 22.4 s to 45.5 s
     - 25.6 s to 49.8 s
   * - counter width
     - 0.0 s
     - 0.1 s
   * - largest working clock slew, four jobs
     - 7.5 s to 10.2 s
     - 9.1 s to 11.4 s
   * - tables and clock limits, four jobs
     - 32.7 s to 34.6 s
     - 27.8 s to 45.0 s
   * - routed tile
     - 83.0 s
     - 125.8 s
   * - tile timing report
     - 0.6 s
     - 0.5 s
   * - ``signoff run``
     - 134.9 s
     - 410.8 s
   * - hand calculations
     - 7.6 s
     - 4.5 s
   * - clock-limit and toggle-rate cross-checks
     - 28.8 s
     - 20.9 s
   * - whole run
     - 5 minutes 39 seconds
     - 12 minutes 8 seconds

The clean-clone run of commit 83be398 took 14 minutes 49 seconds on eight cores, with ``signoff run`` at 700.7 s, and 54 minutes 39 seconds with two cores pinned in the run recorded when it landed. On eight cores ``signoff run`` started eight bench runs at once, beside its other checks, and on two cores two at a time. The same bench runs took less time on two cores, 9.9 core-minutes for pexdiv_tspc_div2_1 against 14.0, while the ring's runs, which overlapped the other checks there, took 3.6 core-minutes against 2.3.

9. Placement
------------

The cell synthesiser starts from the schematic. pexdiv/synth/fingers.py folds each transistor wider than its row's room into the least count of equal fingers on the grid. The NMOS row has room from 0.71 µm to 1.44 µm and the PMOS row from 2.06 µm to 3.07 µm, which leaves the channel between them for the poly contacts and one Metal1 track. Both placers then order the fingers of each row, turn each finger's source left or right, and let neighbours share diffusion only where their touching terminals are on one net. Shared diffusion between two gates needs a contact unless its net joins just those two terminals, as N1, N2 and N3 do in pexdiv_tspc_div2_1.

Every strip keeps 0.11 µm from the cell side. That is half of Act.b (0.105 µm) rounded up to the PMOS need, where pSD.c asks 0.18 µm of pSD around Activ and the template's pSD reaches only 0.07 µm past the side.

pexdiv/synth/euler.py is the baseline. It walks each row as a graph of nets joined by fingers, from a net of odd degree, and breaks the diffusion where the walk runs out. pexdiv/synth/cpsat.py models the same choices in CP-SAT. The successors in each row form a circuit, and each spacing rule is a named constraint (Cnt.f between a contact and its gates, Gat.b between gates on uncontacted diffusion, Act.b across a break, the cell edge, and the three clearances of a width step below). A bound keeps at most four other nets across any gate column, and the order of each gate and each terminal of another net is a literal of its own.

Three solves follow, each on one worker with seed 1, CP-SAT's strategies taken in turns on that worker, and a limit of 30 deterministic seconds; the limit was 20 until the central cells' trial cases needed more room. The first minimises the width in sites and stops as soon as its bound proves them. The bound starts from each row's odd-degree nets: a strip is one trail through the row's graph, so a part of it with 2k nets of odd degree needs k strips at least, and the cheapest gaps that so few strips allow give a least width, 8 sites for pexdiv_tspc_div2_1. A cut tells the solver that a row is as wide as the sum of its gaps. Twin fingers, those of one folded device or of devices with the same nets and size, keep their name order, and two fingers without a twin fix the cell's orientation against its mirror image. The Euler placement is a hint only once the model, with every variable that it fixes, accepts it. The second solve, in the proven sites, minimises the breaks and then the raw width, and the third aligns as many gates of one net across the channel as it can at that width. A solve that ends at the limit, or an infeasible or invalid model, fails the cell with a message that names the cell, the step and the limit. The placement keeps the deterministic time of each solve, and ``make synth`` writes them to report.json.

A row may hold fingers of several widths. Each finger keeps its device's width, NMOS diffusion growing up from 0.71 µm and PMOS down from 3.07 µm, and the row spans its widest finger. Where two neighbours that share diffusion differ in width, the strip steps down beside the narrower one, as the kit's sg13g2_nand2b_1 does, Gat.d beside its narrow gate. The step keeps Gat.d (0.07 µm) from the narrow gate's end cap (step narrow gate) and Act.c (0.23 µm) from the wide gate (step wide gate). Where the node is contacted, the contact lies on the wide side of the step, Cnt.c clear of it and Cnt.f from the wide gate, 0.34 µm from the step to that gate in all (step contact), and within the narrower finger's span. The 0.84 µm and 0.3 µm PMOS of case_pair_1 and case_pair_2 thus lie 0.30 µm apart at their gate edges over the uncontacted N1 and 0.41 µm over the contacted Z, against 0.18 µm and 0.38 µm at one width. The kit's DRC deck found layouts of both pairs at these limits clean of Act.c, Gat.d and Cnt.c, and flagged each rule once the step or the contact moved one grid step under its limit. An unrouted 0.3 µm gate holds 0.086 µm² of GatPoly, under Gat.e; its poly to the channel adds the rest.

The trial cases of the central cells' size place as below on commit 8cf6326, plain, with the Euler width beside CP-SAT's and the deterministic time of the width and packing solves. The alignment solve and the check of the Euler hint take under 0.002 s each. Only the smallest three accept the Euler placement as a hint; the larger Euler placements let more than four nets cross a gate column. tests/test_synth.py fails when a solve of one of the four larger cases, or of pexdiv_tspc_div2_1 under the placer_spacing patch, needs more than half its limit.

.. list-table::
   :header-rows: 1

   * - Case
     - Fingers
     - Euler: sites, breaks, raw µm
     - CP-SAT: sites, breaks, raw µm
     - Width solve, s
     - Packing solve, s
   * - case_pair_1
     - 4
     - 4, 0, 1.540
     - 4, 0, 1.540
     - 0.000
     - 0.000
   * - case_pair_2
     - 5
     - 6, 1, 2.560
     - 5, 0, 2.050
     - 0.002
     - 0.000
   * - case_tspc_div2r_1
     - 13
     - 11, 3, 4.980
     - 10, 2, 4.470
     - 0.091
     - 0.033
   * - case_tgms_div2r_1
     - 24
     - 17, 3, 7.840
     - 17, 3, 7.780
     - 3.070
     - 11.206
   * - case_tspc_pre23_1
     - 26
     - 18, 7, 8.640
     - 18, 7, 8.640
     - 2.837
     - 1.090
   * - case_tspc_pre45_1
     - 33
     - 23, 9, 10.660
     - 23, 9, 10.660
     - 7.862
     - 4.242

Each of these widths in sites is the odd-net bound, so the width solve ends when it finds a placement that keeps the crossing bound at that width. Routable, case_tspc_div2r_1 places in 11 sites with 2 breaks (3.313 s and 0.355 s), one site above the bound. The routable master-slave divider and both prescalers reach the limit unproven, the divider and the 2/3 prescaler with a placement found and the 4/5 prescaler without one, and tests/test_synth.py lists them as misses. At the bound, 17 and 18 sites, the routable models of the divider and the 2/3 prescaler were still undecided after 600 deterministic seconds, so no limit within the synthesis budget proves them with this model.

For routing, CP-SAT places the cell a second time with three more named rules. Gates of two nets that face each other across the channel keep a poly contact's reach apart (facing). Each gate net that reaches Metal1 keeps room for one poly contact in the channel, at one of its gates or 0.105 µm to either side, clear of every gate of another net (pad reach). Pads of two nets keep Gat.b between them (pad space). The second solve then keeps the aligned pairs and draws each net short. This routable placement may take up to the stretch that the designer's hints give, two sites by default, past the Euler width.

pexdiv/placement_check.py reads a placement back without any solver and checks the gate pitch, overlaps, the nets on shared diffusion, the room for end contacts, the diffusion breaks and the width in sites, which it recomputes on its own. It holds each finger to its device's name, length and width, the diffusion drawn under each gate to that width, and each width step to its three clearances. ``make check`` runs it on the routed layout description of each cell and, with the width required to match, on both plain placements. On a routed description it also checks the three routing rules. Every NMOS gate keeps the reach from every PMOS gate of another net (facing). Each poly contact that the router drew in the channel keeps the reach from the gates of other nets (pad reach), and the contacts of two nets keep Gat.b between them (pad space). A gate net without a drawn contact in the channel must have a pad choice, at one of its gates or a shift aside, that keeps both rules, found by a search of at most 100 000 tries. The routed pexdiv_tspc_div2_1 meets each rule exactly at its limit, 0.440 µm facing, 0.395 µm pad reach and 0.480 µm pad space, and the hand-drawn layout of tests/cases/layout/ breaks facing in three places, as its routing failure in section 10 shows.

The table below gives the placements that ``make synth`` and ``make route`` print, both of which ``make`` runs, beside the hand-drawn layout that the cell came from before, which tests/cases/layout/ keeps as a case. The figures are those of ``make synth route`` on commit 6d0d042, and the synthesiser places the cell the same way on every machine, because both solvers run on one worker with a fixed seed and a deterministic limit. The raw width counts the 0.11 µm edge on both sides.

.. list-table::
   :header-rows: 1

   * - Cell
     - Placement
     - Width
     - Area
     - Raw width
     - Breaks
     - Solver work
   * - pexdiv_tspc_div2_1
     - Euler baseline
     - 8 sites
     - 14.52 µm²
     - 3.690 µm
     - 2
     - none
   * - pexdiv_tspc_div2_1
     - CP-SAT, optimal
     - 8 sites
     - 14.52 µm²
     - 3.690 µm
     - 2
     - 0.175 deterministic s
   * - pexdiv_tspc_div2_1
     - CP-SAT, routable
     - 9 sites
     - 16.33 µm²
     - 3.940 µm
     - 2
     - 0.657 deterministic s
   * - pexdiv_tspc_div2_1
     - hand-drawn, earlier
     - 10 sites
     - 18.14 µm²
     - 4.570 µm
     - 2
     - none

Both plain placers reach 8 sites for the divider, whose rows each fall into two chains, so CP-SAT is no wider than the baseline. Neither of the 8-site placements routes, because a gate of one net faces a gate of another across the channel and leaves no poly contact room. The routable placement takes one site more and aligns three pairs of gates. It is one site narrower than the hand-drawn layout, whose description set room for the poly contacts and Metal1 routes apart itself.

The model holds the cell side as two named constraints at each end of a strip. The strip lies inside the cell (end), and keeps the cell-edge spacing of 0.11 µm from the side (edge). tests/faults/placer_spacing.patch deletes the edge constraint at the left end of each strip. The strips still lie inside the cell, but the PMOS diffusion moves up to the left side, where the template's pSD reaches only 0.07 µm past the side. tests/test_synth.py applies the patch to a copy, places, routes and draws pexdiv_tspc_div2_1 there, and measures in the GDS the pSD enclosure of the PMOS Activ at the left side: 0.18 µm unpatched and 0.07 µm patched, against pSD.c of 0.18 µm. The enclosure stays positive, so no two shapes merge and LVS still matches. The patched placement routes at 9 sites, as wide as the clean cell, on its third routing try (section 10): z3 found the least width, 8 sites, and the right side one site wider unsatisfiable, and a free column at 2.098 µm routes.

The [[fault]] entry placer_spacing of signoff/pexdiv.toml applies the patch in sign-off's copy of the project and remakes only pexdiv_tspc_div2_1's layout description and GDS (``python -m pexdiv.synth pexdiv_tspc_div2_1 --route``, then ``python -m pexdiv.layout pexdiv_tspc_div2_1``), so no other cell's routing can stop the build, and the committed LEF, Liberty and Verilog stay. It names drc:pexdiv_tspc_div2_1/pSD.c, which the kit's DRC finds inside the cell. The patched GDS now has the committed 9 sites, and the abutment check fails on it as well, with pSD.c, NW.c, Act.b, Cnt.b and M1.b where the PMOS strip meets the next cell, in a run of drc, lvs and abutment of ``signoff run`` outside the repository on commit 1fc012e. The entry names drc, which judges the cell alone.

The table below gives every candidate that was tried, each in a copy of commit 6d0d042, whose model still held the strip's end and the cell edge as one constraint. Each was placed and routed with ``python -m pexdiv.synth pexdiv_tspc_div2_1 --route``, and each that routed was drawn and run through drc, abutment and lvs of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Constraint deleted
     - Placement
     - Routing
     - Checks
   * - Cnt.f, the patch of commit 83be398
     - 8 sites, contacted gates 0.18 µm apart against 0.38 µm
     - no way to join VDD at 8, 9 or 10 sites
     - not reached
   * - Act.b across a break
     - strips overlap and leave the cell, 2 sites
     - no way to join VSS at 2 to 10 sites
     - not reached
   * - Act.b spacing, the strip's end kept
     - strips touch, gap 0 against 0.21 µm, S and X merged, 8 sites
     - unsatisfiable at 8, 9 and 10 sites
     - not reached
   * - Gat.b
     - gates lose their order, a strip from -0.405 µm, 2 sites
     - unsatisfiable at 2 to 10 sites
     - not reached
   * - strip end and cell edge, both sides
     - no lower bound on the width, 1 site
     - unsatisfiable at 1 to 10 sites
     - not reached
   * - strip end and cell edge, right side
     - 1 site
     - unsatisfiable, or no way to join CLK, at 1 to 10 sites
     - not reached
   * - strip end and cell edge, left side
     - a strip from -0.405 µm, outside the cell
     - routes at 9 sites
     - the layout writer refuses a strip outside the cell
   * - cell edge alone, right side
     - unchanged, since the right side has 0.49 µm to spare
     - routes at 9 sites
     - drc, abutment and lvs pass, no catch
   * - cell edge alone, left side, the patch
     - PMOS Activ 0.000 µm and NMOS Activ 0.045 µm from the left side, raw width 3.83 µm against 3.94 µm
     - routes at 10 sites
     - drc fails pSD.c and NW.c, lvs passes
   * - cell edge alone, PMOS row, left side
     - PMOS Activ 0.02 µm from the left side
     - routes at 10 sites
     - drc fails pSD.c and NW.c, lvs passes

Deleting a whole rule lets the fingers overlap or leave the cell, because the spacing rules are what keeps them apart and inside it, and no such placement routes. Only the cell edge, which the end constraint backs up, can go alone. Its left side was taken over the PMOS-row variant because it is one constraint of the model as it stands. Between two abutted copies of the patched cell the PMOS strips would touch, which a regenerated LEF showed in a copy as Cnt.b and M1.b faults of the abutment check, besides NW.c, pSD.c and Act.b.

10. Routing
-----------

pexdiv/synth/route.py routes a placement in Metal1 and GatPoly. Its resources lie on columns (gate centres, every place a diffusion contact fits, the Metal2 tracks and the gaps between strips) and on levels (the contact rows, one channel track, and a poly lane beside each tie). Poly runs both ways, a contact is drawn only at the levels its net uses, and a pin is a Metal1 box where a Metal2 track crosses a level. No Metal2 is drawn. The rule table turns into pairs of resources that may not carry two nets, or one net without filling the gap between them. Each gate spans its own finger's width and each strip steps as the placer draws it. A diffusion contact lies in the placer's window for its node: within the narrower finger's span where two fingers share the node, and within its finger's span at a strip end. Metal1 crosses the diffusion of another net at any contact level where that net has no contact within M1.b; in the routed pexdiv_tspc_div2_1, X runs over the diffusion of VDD, S and VSS, and Y over that of VSS.

Each net grows as one tree from its rail or first terminal to the nearest terminal not yet joined, and then to a pin. In each of at most forty rounds a net first looks for a way around what the other nets hold, and only where there is none crowds them at a price that grows with the round. A crowded resource also gains a history price. A path that breaks a rule within its own net is tried again up to eight times, and a pin out of the designer's order is priced like a crowded one. Every legal tree seen becomes a candidate, and z3 picks one tree a net so that no two picks clash and the pins keep their order.

Where that pick is unsatisfiable, the same try negotiates a second time, loosened in three ways. A diffusion contact may take its Metal1 pad across, with the endcaps left and right, which leaves the contact levels above and below it free for other nets; in the PMOS row the levels lie 0.355 µm apart, and a pad with its endcaps up and down comes within M1.b of a wire on the next level. A gate longer than Gat.a may reach the channel through a piece as wide as itself, so a poly contact under it leaves no notch. A path that leaves a gap under a spacing rule within its own net takes the piece that fills the gap. A cell that routes in the plain negotiation keeps its routing, so pexdiv_tspc_div2_1 is drawn exactly as before.

z3 runs with seed 1 and an rlimit of 50 000 000 for each try, over all its checks. An unsatisfiable pick is minimised: each net of the core, and each pin order, is dropped in turn while the rest stays unsatisfiable, with VDD and VSS always assumed and never named. z3 counts its rlimit across a process, so each check records the difference of that count before and after it, and a try sums its checks. A check with no rlimit left, or one that ends undecided, fails the cell at once.

``python -m pexdiv.synth CELL --route`` reads the designer's hints in layout/CELL.toml, the pin order and the stretch, and makes five tries, each within the stretch past the Euler width. The first routes the routable placement at its least width, or its mirror image where that puts more of the hinted pins' nets in order, because the placer does not know the pin order. The second takes the same placement one site wider at its right side. Each of the last three opens one free column, a site wide, at the cut between two gate columns that most nets of the last try's core cross, then most nets of all, then the nearest the middle of the cell; a core that crosses no cut, or names none, thus takes the densest cut. The cut may lie at either side of the cell but never between two gates of one net that a poly piece joins. Every finger right of the cut moves a site to the right, and a strip across it grows, so no spacing shrinks and the columns add up from try to try. The placement check of section 9 confirms that the wider placement adds no fault to the placer's, and a cut that adds one is passed over; a fault that the placer left stays, so the placer_spacing fault still reaches the kit's DRC. In each negotiation of a try after an unroutable one, the nets of that try's core are regrown for ten rounds more at four times the history price, while the other nets keep their trees. An unroutable try moves on to the next, an undecided one fails the cell, and when no try routes, the last try made gives the cell's failure. Every try is printed with its outcome, rounds, candidate trees, rlimit and message, then the cell's CP-SAT deterministic time and z3 rlimit in total, and a failed cell leaves no build/synth/CELL/layout.toml behind. ``make`` draws every cell from the description that this writes.

The table below gives the results of ``make route`` for pexdiv_tspc_div2_1 and of ``python -m pexdiv.synth CASE --route --schematics tests/cases/synth --hints tests/cases/synth`` for the cases of tests/cases/synth, with the hints there, all on commit 1fc012e. The hand-drawn placement's row is the router's result in tests/test_route.py. Each row comes from a run of its own. The first cell's routing on its routable placement is unchanged from commit 6d0d042 but for the rlimit, which that run took as z3's count across the process.

.. list-table::
   :header-rows: 1

   * - Cell
     - Placement
     - Tries
     - Result
     - Work
   * - pexdiv_tspc_div2_1
     - routable CP-SAT, 9 sites
     - 1
     - routed, CLK left of Q
     - CP-SAT 0.146 deterministic s; 8 rounds, 24 candidate trees, 2247 rlimit
   * - pexdiv_tspc_div2_1
     - hand-drawn, 10 sites
     - one route, no tries
     - routed in the second negotiation
     - 40 rounds and 9 loosened, 90 candidate trees, 56 535 rlimit
   * - case_inv_1
     - routable CP-SAT, 3 sites
     - 1
     - routed
     - 2 rounds, 6 candidate trees, 274 rlimit
   * - case_inv_spare_1
     - routable CP-SAT, 3 sites
     - 1
     - routed
     - 11 rounds, 17 candidate trees, 1071 rlimit
   * - case_pair_1
     - routable CP-SAT, 4 sites
     - 1
     - routed in 4 sites
     - CP-SAT 0.000 deterministic s; 11 rounds, 15 candidate trees, 735 rlimit
   * - case_pair_2
     - routable CP-SAT, 5 sites
     - 2
     - unsatisfiable at 5 sites (core A, B, Z); routed in 6 sites, the right side one site wider
     - CP-SAT 0.001 deterministic s; 40 rounds and 40 loosened, 49 trees, 13 074 rlimit; then 2 rounds and 10 regrown, 8 trees, 309 rlimit
   * - case_tspc_div2r_1, pins CLK, RESET_B, Q
     - routable CP-SAT, 11 sites
     - 5
     - unsatisfiable at 11, 12, 12, 13 and 14 sites; a listed miss
     - CP-SAT 2.876 deterministic s; z3 1 787 425 rlimit in all, 127 s
   * - case_tspc_div2r_1, no pin order
     - routable CP-SAT, 11 sites
     - 4
     - routed in 13 sites, with two free columns at the same cut
     - CP-SAT 2.876 deterministic s; z3 1 587 626 rlimit in all
   * - case_tgms_div2r_1, case_tspc_pre23_1, case_tspc_pre45_1
     - none
     - 0
     - the routable CP-SAT placement reaches its limit of 30 deterministic s unproven
     - no routing try made

pexdiv_tspc_div2_1 is drawn from its routed description, and ``signoff run`` judges that layout (sections 2 and 11). case_inv_spare_1 is the inverter with a port B that no device uses, and its pin gets a Metal1 wire of its own. The hand-drawn placement, which breaks the facing rule in three places (section 9), was a listed miss before the second negotiation; its routing now uses two turned pads and one wide piece under MP4 and is drawn by the layout writer in tests/test_route.py. The routed hand placement, case_pair_1, case_pair_2 and case_tspc_div2r_1 without a pin order were drawn by pexdiv/layout.py, and drc, lvs and, for the three cases, abutment of ``signoff run`` passed on a configuration outside the repository that lists only those layouts. case_tspc_div2r_1's layout holds three turned pads. In case_pair_2 the contact on Z, the node that the 0.84 µm MP1 shares with the 0.3 µm MP2, lies within MP2's span.

case_tspc_div2r_1 with its pins in the order CLK, RESET_B, Q does not route in its five tries, and tests/test_route.py keeps it as a listed miss with the message of its last try. The minimised cores of the first four tries name RESET_B, X and Y, and that of the fifth CLK, RESET_B, Y and the order of CLK and RESET_B. With no pin order the same sequence routes at 13 sites on its fourth try, and the mirrored placement fails with the order as well, so the pin order of CLK and RESET_B is what the negotiation does not meet. The cell places in 11 sites, its Euler width; the divider with reset of design review R24, at one width a row, placed in 9. The master-slave divider and both prescalers stop before any routing try, where the routable CP-SAT placement reaches its limit; tests/test_synth.py lists those misses.

11. Routed tile
---------------

block/tile/tile.v is the block that proves the cells in a real OpenROAD flow. pexdiv/tile.py generates it from the cell list of signoff/pexdiv.toml. A kit sg13g2_buf_4 drives a ripple chain of eight stages, each cell of the list at least once, and eight kit sg13g2_dfrbp_1 sample the stage outputs on the read-out clock. An input of a cell other than CLK becomes a port of the block, and an output other than Q stays open. tests/test_tile.py fails when a configured cell has no instance in the committed block, and when the committed block differs from what the generator writes.

block/tile/config.mk runs the ORFS ihp-sg13g2 platform with the committed LEF and Liberty and the GDS of the build, timed at the typical and the slow corner. The die is 150 µm on a side with a core of 110 µm, because the kit's power ring needs at least 100 µm. Rows are filled with sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap cells break M1.b. The counter clock buffer is kept dont_touch, except while the power grid connects its supply pins. The library's cells are dont_use and have no equivalents, so the resizer cannot swap them, and pexdiv/tile_timing.py fails when the routed block does not hold each of them as given. The flow's work lies under build/block/tile/flow and ``make tile`` copies 6_final.odb and 6_final.gds to build/block/tile, where the routed check of ``signoff run`` reads them.

block/tile/constraint.sdc clocks the chain at 1.5 times the ring top that ``make width`` measures, 0.5119 ns from a ring period of 0.7679 ns. Each stage's Q is a generated clock of half the rate, and the read-out clock of 10 ns is asynchronous to all of them. ``make tile-timing`` runs OpenSTA on the routed block with its SPEF at typ and slow and writes block/tile/timing.rst. It sets the clock period of every stage, the Liberty min_period and the max_transition limit against a hand calculation from the ring period, and fails at a difference larger than the SDC's rounding. Every minimum period and slew check of the block that fails must be listed, with its reason, in block/tile/misses.toml, or ``make tile-timing`` fails, and so it does on a listed check that passes and on a negative setup or hold slack. The report prints the list's misses with their reasons.

The table below gives the results of ``make`` at commit e2940c6 with six cores (JOBS=6, pinned to six cores), whose timing report is block/tile/timing.rst. The CI run of commit a4cfd31 gave the same figures to the report's last digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Routed check of ``signoff run``
     - uses, drc and lvs pass
     - uses, drc and lvs pass
   * - Worst setup slack
     - 7.556 ns
     - 7.295 ns
   * - Worst hold slack
     - 2.196 ns
     - 2.314 ns
   * - Minimum period at stage_0/CLK, 0.5119 ns against 0.9485 ns
     - violated by 0.4366 ns, a listed miss
     - violated by 0.4366 ns, a listed miss
   * - Largest slew on a library pin, at stage_4/CLK
     - 27.0 ps against a max_transition of 283.0 ps
     - 42.3 ps against a max_transition of 283.0 ps

The flow took 109 s in that run, and 147.2 s in the CI run of commit 8692b76 with two cores pinned, where it shared them with the characterisation jobs (section 8).

The first stage runs at 0.5119 ns against a Liberty min_period of 0.9485 ns at both corners. The characteriser finds min_period with clock edges at max_transition, where the clock's own ramps set it (section 6), while the routed clock reaches the library pins with edges under 45 ps. At typ the toggle bench counts the cell up to 3.848 GHz, about twice the tile's counter clock of 1.953 GHz, so the miss lies in the single figure that Liberty has for min_period and not in the cell.
