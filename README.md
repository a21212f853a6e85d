# Pexdiv

Pexdiv is a small standard-cell library for the IHP SG13G2 process. It holds the divider cells behind the coarse counters of a Vernier ring-oscillator TDC that reads out resistive-plate chambers, and a post-extraction study of the divider topologies. The TDC's rings run near 1 GHz, so every counter stage must count at ring speed at every corner. The cells sit in the same rows as the kit's sg13g2_stdcell cells, abut them and route in an OpenROAD block.

## 1. Cells

The library holds one cell so far. The project's cell synthesiser places and routes it from its schematic, the layout writer draws it, and it passes the kit's DRC and LVS in `signoff run` and routes in an OpenROAD block. It has LEF, Liberty at four corners and Verilog views.

| Cell | Function | Ports | Width | Area |
|---|---|---|---|---|
| pexdiv_tspc_div2_1 | TSPC divide-by-2, Q toggles on every rising CLK | CLK, Q, VDD, VSS | 9 sites (4.32 um) | 16.33 um² |

The kit's sg13g2_dfrbp_1, which the library's counters replace, is 29 sites wide with 52.6 um². Both areas are those of the cell boundary (prBoundary), the sites times the 3.78 um row, on which cells abut in a row. The specification's area row judges the figure `pexdiv_tspc_div2_1.area_um2` of `signoff run`, which is the layout's bounding box, 21.07 um² (4.80 um by 4.39 um) in the CI run of commit a4cfd31. The bounding box is larger because the NWell reaches 0.24 um past each side of the cell and 0.39 um above its top, and the Metal1 rails 0.22 um past its top and bottom, as in the kit's cells, where neighbours share those shapes. Both figures meet the row's bound of 26.3 um², half of sg13g2_dfrbp_1's boundary area.

pexdiv_tspc_div2_1 is a true single-phase-clock divider of nine transistors with an output inverter, so a load on Q stays out of its feedback loop. It has no reset and is dynamic. With the clock stopped high the precharge node Y floats, and with the clock stopped low the state node S floats. Each of them sits between an off PMOS (MP3 for Y, MP4 for S) and an off NMOS. MP3 and MP4 have a gate length of 0.22 um, which brings their leakage close to that of the NMOS opposite them at mos_ff and 125 °C, where a minimum-length PMOS leaks about twice as much. The schematic is schematic/pexdiv_tspc_div2_1.spice.

### 1.1 Retention and its cost

Two hand-drawn layouts came before the synthesised one. The first (commit cd53091) had minimum-length gates throughout and was 9 sites wide. The second (commit 78cf40f) had the schematic of this revision, with 0.22 um gates on MP3 and MP4, and was 10 sites wide. The synthesised layout has the same schematic in 9 sites. The table below compares the three. Every figure comes from the netlist that `signoff extract` writes, with the hold probe (`make hold-probe`) for retention. The hand-drawn layouts were probed at commit 78cf40f and the synthesised one at commit 6d0d042.

| Figure | Minimum-length gates, cd53091 | Long gates, 78cf40f | Synthesised, 6d0d042 |
|---|---|---|---|
| Width | 9 sites (4.32 um) | 10 sites (4.80 um) | 9 sites (4.32 um) |
| Boundary area | 16.33 um² | 18.14 um² | 16.33 um² |
| Shortest retention at slow_1p08V_125C, 0 fF and 20 fF on Q | 12.57 us | 14.59 us | 13.00 us |
| Shortest retention at fast_1p32V_125C, 0 fF and 20 fF on Q | 0.38 us | 3.83 us | 3.63 us |

Retention is the time after the clock stops until Q leaves the band within 10 % of its rail, taken over both stored levels and both clock levels. Both loads gave times within 0.25 us of each other on every layout. At typ_1p20V_25C and fast_1p32V_m40C every state held for the whole 20 us window. doc/design_review.rst, section 6, lists every probe case. Sign-off judges retention with the ring-clocked hold bench instead, which also restarts the clock after each stop. It gave the long-gate hand-drawn layout 3.73 us at fast_1p32V_125C and 14.05 us at slow_1p08V_125C (commit 78cf40f). In the CI run of commit a4cfd31 the synthesised layout gets 3.53 us at fast_1p32V_125C, and at slow_1p08V_125C 12.46 us with 20 fF and 2.81 us without load, where in one stop with the clock held high the floating node X drifts up until MN2 discharges Y and Q moves after 2.87 us (doc/study.rst, section 3.2). The hold probe does not show that stop. Both meet the 1 us of the specification.

The division check clocks the extracted netlist with 25 ps edges and 20 fF on Q and requires twelve output periods of two clock periods each. The table below gives its result at the three corners where speed matters, with the minimum-length layout first, the long-gate hand-drawn layout second and the synthesised layout third in each cell. The third entries come from `python -m pexdiv.prelayout pexdiv_tspc_div2_1 --frequency F --netlist build/extracted/pexdiv_tspc_div2_1.spice` on commit 6d0d042.

| Clock | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| 2 GHz | divides, divides, divides | divides, divides, divides | divides, divides, divides |
| 3 GHz | divides, divides, divides | divides, divides, divides | divides, divides, divides |
| 4 GHz | divides, divides, divides | divides, fails, fails | divides, divides, divides |
| 5 GHz | divides, divides, divides | fails, fails, fails | divides, divides, divides |
| 6 GHz | divides, fails, fails | fails, fails, fails | divides, divides, divides |
| 8 GHz | fails, fails, fails | fails, fails, fails | divides, fails, fails |

The longer gates cost one site and about one step of the rate table at each corner. The synthesised layout has the long gates in 9 sites and divides where the long-gate hand-drawn layout divides. These are checks at fixed rates. The study's maximum toggle rate, searched to 1 % with 20 fF on Q, is in section 1.2. The specification asks for 1.5 times the ring's top frequency, which the ring bench measures at 1.303 GHz at typ in the CI run of commit a4cfd31, so 1.95 GHz. In the same run the toggle bench counts the cell exactly at every ring setting at three corners, up to 2.95 to 2.97 times that top, the fastest setting the ring reaches. At fast_1p32V_125C it counts up to 1.78 times the top and misses the 3-stage ring's 5.22 GHz, which the long-gate hand-drawn layout still counted (doc/study.rst, section 3.2).

### 1.2 Timing views

lib/pexdiv_CORNER.lib holds the cell at each of the four corners of the specification, characterised by pexdiv/char on the netlist that `signoff extract` writes. verilog/pexdiv_tspc_div2_1.v carries a specify block taken from the typical file. `signoff run` passes its logic, liberty, arcs and rebuilt checks at every corner. The table below gives the clock limits written in every file, as committed at commit e2940c6 and rebuilt equal by `make liberty` in the CI run of commit a4cfd31.

| Limit | Value | How it is found |
|---|---|---|
| max_transition on CLK | 283.0 ps | 0.8 times the largest working clock slew of the worst corner, 353.8 ps at fast_1p32V_125C |
| min_period on CLK | 948.5 ps | the shortest period that divides with the slew at max_transition and 20 fF on Q, two full ramps and 5 ps, the shortest period tried |
| max_capacitance on Q | 20 fF | the stated load of a drive of 1 |
| dont_use | true | the cell is dynamic |

At max_transition the clock's own ramp sets min_period, so the cell runs far faster with a sharp clock. The study's maximum toggle rate uses the ring buffer's edge and gives 4.427 GHz at typ_1p20V_25C and 2.799 GHz at slow_1p08V_125C (`make study` at commit e2940c6, doc/study.rst, section 7). The kit's sg13g2_dfrbp_1 wired as a toggle reaches 2.392 GHz and 1.456 GHz in the same search, on about three times the area.

Liberty's leakage is the DC operating point of each state. In DC a floating node of the cell settles near mid-rail and the stage behind it conducts, so the figures reach 120 µW at fast_1p32V_125C, which is what a cell draws once its clock has stopped for longer than its retention (doc/study.rst, section 6).

## 2. Set-up

Two commands do all the set-up on a machine that has the tools of section 3.

| Command | What it does |
|---|---|
| `make` | builds the library from source (GDS, LEF), measures the ring period for the counter width, characterises the cells and writes Liberty and Verilog, places and routes the tile, runs `signoff run signoff/pexdiv.toml`, the main job, and sets its figures against hand calculations and second simulations |
| `make test` | runs the unit tests, then `make` |

The Python packages of requirements.txt are installed into build/venv on the first run, without a cache. `.ci/run` installs the Debian packages it uses, then calls `make test`, prints signoff/pending and prints the wall time of each step.

The plan names KLayout's Python module, OR-Tools and z3 as the project's Python packages. PyPI serves all three (klayout, ortools, z3-solver), so none is replaced. OR-Tools and z3-solver are in requirements.txt, for the CP-SAT placer and the router.

## 3. Tools

The project needs the tools below. They are used where they are installed and none of their files is copied into the repository.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs the kit's DRC, abutment, LVS, extraction, LEF, logic, Liberty and specification checks |
| IHP SG13G2 kit under `$PDK_ROOT` | models, cells, DRC deck (default `/opt/pdk`) |
| ngspice, with its XSPICE bridges | pre-layout checks, benches and hand calculations |
| KLayout (Python module `klayout`) | layout writer, LEF writer, kit measurement |
| Magic, Netgen | extraction and LVS inside `signoff run` |
| OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), with OpenROAD and Yosys | the routed tile and its OpenSTA report |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and the list also names every cell, bench, study and fault of the plan that is not built yet. No release is cut while the list holds a row.

## 4. Build flow

Each cell starts as a hand-written SPICE schematic in schematic/ and a few designer's hints in layout/ (the pin order and how many sites past the Euler width the placement may take). The cell synthesiser places and routes the schematic into build/synth/CELL/layout.toml (doc/study.rst, sections 9 and 10). The layout writer draws build/gds/CELL.gds from that description, the schematic and the rule table, and the LEF writer writes build/lef/CELL.lef from the GDS. The characteriser then runs on the extracted netlist at each corner, pexdiv/liberty.py writes build/lib/pexdiv_CORNER.lib, and pexdiv/verilog.py rewrites the specify block of each cell's Verilog from the typical file. The committed lef/, lib/ and verilog/ views must equal the built ones, which the rebuilt check of `signoff run` judges. Make runs each cell and corner of the characterisation as a job of its own, as many at once as the machine has cores.

tech/sg13g2_rules.toml is generated by tech/measure_kit.py from the kit's sg13g2_stdcell GDS and LEF and the rule values of the kit's KLayout deck. It holds the row template that makes a cell abut the kit's cells, and the layout rules under their names in the SG13G2 layout rules.

Every bench that a specification row reads is clocked by the TDC's own ring, bench/ring_source.spice, and runs on the netlist that `signoff extract` writes. `signoff run` calls them through `python -m pexdiv.benches BENCH CELL`, once for each corner and load that the rows name, and the same command with `--corner` and `--cload` runs one outside sign-off into build/bench/. The ring's rates at each corner are measured once, before the benches, by `make ring-tops`. Each cell's minimum rate is searched by `make fmin`, outside the main job, and committed in bench/fmin/CELL.toml with the digest of the extracted netlist, so that a change of layout needs `make fmin` again before sign-off passes. doc/study.rst describes the ring source and the benches and gives their results.

The make targets are listed below.

| Target | Result |
|---|---|
| `gds`, `lef`, `library` | build/gds and build/lef for every cell in layout/ |
| `check` | committed LEF against the built LEF, and every placement against the rules without a solver |
| `synth` | build/synth/CELL/euler.toml and cpsat.toml, each cell folded and placed by the Euler baseline and by CP-SAT, with their widths in report.json |
| `route` | build/synth/CELL/layout.toml, the routable CP-SAT placement routed by z3 with the hints in layout/ in at most five tries, from which `gds` draws each cell; each try and the cell's solver work printed |
| `prelayout` | each schematic clocked at 2 GHz at every corner, with its output periods checked |
| `extracted` | build/extracted/CELL.spice from `signoff extract`, the netlist that sign-off simulates |
| `ring-tops` | build/ring/CORNER.toml, the ring's rates at each corner and the trim code of the toggle bench's margin point |
| `width` | build/ring/period.txt from the ring's record at typ and code 31, and the coarse counter width from it |
| `fmin` | bench/fmin/CELL.toml, the minimum rate of each dynamic cell at the corners and loads of its rows, searched outside the main job and confirmed by the fmin bench of `signoff run` |
| `crosscheck` | the figures of the last `signoff run` against hand calculations (doc/study.rst, section 4) |
| `characterisation`, `liberty`, `verilog` | build/char records of each cell and corner, build/lib/pexdiv_CORNER.lib and build/verilog/CELL.v |
| `views` | the built LEF, Liberty and Verilog copied over the committed views |
| `study` | the maximum toggle rate of each cell and of the kit's sg13g2_dfrbp_1 at every corner, and doc/toggle_rates.rst from them |
| `hold-probe` | retention of each stored state with the clock stopped high and low, at every corner with 0 fF and 20 fF on Q, on the schematic and the extracted netlist |
| `tile` | build/block/tile/6_final.odb and 6_final.gds, the tile placed and routed by ORFS on the ihp-sg13g2 platform |
| `tile-timing` | block/tile/timing.rst, OpenSTA's worst slack, minimum period and max_transition checks of the routed tile at typ and slow; fails on a violation that block/tile/misses.toml does not list, on a listed one that passes, and on negative setup or hold slack |
| `block/tile/tile.v` | the tile's Verilog regenerated from the cell list of signoff/pexdiv.toml |
| `rules` | the rule table regenerated from the kit |
| `signoff` | `signoff run` on the built library |
| `unit` | the unit tests |

## 5. Placement and routing description

A description (build/synth/CELL/layout.toml, written by the synthesiser) gives the cell width in sites, the NMOS and PMOS diffusion rows, and then the following entries, all in um on the 5 nm grid from the cell's lower left corner.

| Entry | Fields | Meaning |
|---|---|---|
| `[[strip]]` | row, left, right | one diffusion strip; devices on one strip share diffusion |
| `[[device]]` | name, x, source | a schematic device, its gate centre and the side of its source |
| `[[contact]]` | net, on, x, y, endcap | Cont on Activ or GatPoly, with the Metal1 endcap along x or y |
| `[[wire]]` | net, layer, path, width | a GatPoly or Metal1 centre line |
| `[[pin]]` | net, box | a Metal1 pin that a Metal2 track reaches with a Via1 |

The writer checks the description before it draws. A device must lie on a strip of its row at the schematic's width, neighbours on one strip must touch on one net, gates keep the GatPoly spacing, every contact on Activ sits on its own net's diffusion, and every pin holds a Via1 landing on a Metal2 track. The placers of the cell synthesiser write the [rows], [[strip]] and [[device]] tables (doc/study.rst, section 9), and the router adds the contacts, wires and pins (doc/study.rst, section 10). The hand-drawn description that the first cell came from before stays in tests/cases/layout/ as a case for the writer.

## 6. Repository

The folders follow the views of a cell library.

| Folder | Contents |
|---|---|
| schematic/ | hand-written SPICE, the source of LVS and layout |
| layout/ | the designer's hints to the cell synthesiser, one file a cell |
| tech/ | the rule table and its generator |
| bench/ | the ring source netlist that clocks every bench, and the written minimum rates in bench/fmin/ |
| pexdiv/ | the Python package: layout, LEF, Liberty and Verilog writers, rule table, schematic reader, ngspice helpers, benches, counting code, hand calculations, the tile generator and its timing report |
| pexdiv/char/ | the characteriser, its clock-limit searches, the toggle-rate search and the clock-limit cross-checks |
| pexdiv/synth/ | the cell synthesiser: folding, the Euler and CP-SAT placers, the z3 router |
| lef/, lib/, verilog/ | committed views |
| block/tile/ | the routed tile's generated Verilog, its ORFS configuration, SDC and timing report |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the study and its generated toggle-rate table |
| tests/ | unit tests, with inputs in tests/cases/, tool output in tests/fixtures/ and the patches of planted faults in tests/faults/ |
