# Resolve-Row

Resolve-Row is a library of synchroniser cells for SKY130 that sit in sky130_fd_sc_hd rows beside the kit's own cells. A multi-stage cell shares one clock buffer between its stages, sizes its regenerative loops for resolution, and carries its metastability figures in Liberty. The first cell is rr_dfxtp_tg_1, the transmission-gate master-slave flip-flop of the PowerPC 603 (Design of Memory Elements for High-Speed Applications, section 2a and Fig. 1a), from which the synchronisers are built. The first synchroniser is rr_sync2_1, two such stages on one clock buffer.

## Cells

| cell | function | width | sites | gate columns | pitch per column | state |
|---|---|---|---|---|---|---|
| rr_dfxtp_tg_1 | rising-edge D flip-flop | 7.82 um | 17 | 12 | 0.652 um | drawn in the kit's layer plan and characterised at tt and ss, passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs, and tau_agree_dfxtp_tg; it keeps the sizing of the reference, and its tau is 1.04 (tt) and 1.35 (ss) times the kit's per-period tau (ratio_to_kit of the bench tau_dfxtp_tg in `signoff run signoff/resolve_row.toml`) |
| rr_sync2_1 | two-stage synchroniser | 14.26 um | 31 | 20 | 0.713 um | drawn in the same plan with its loops sized for resolution (the loop sizing study in doc/) and characterised at tt and ss, passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs, sites_sync2, tau_agree_sync2, tau_vs_kit_sync2 and the project's hold rows; its constraint bench is not built (signoff/pending) |
| sky130_fd_sc_hd__dfxtp_1 (kit) | rising-edge D flip-flop | 7.36 um | 16 | 12 | 0.613 um | reference |
| 2 x sky130_fd_sc_hd__dfxtp_1 (kit) | the chain that rr_sync2_1 replaces, each flop with its own clock buffer | 14.72 um | 32 | 24 | 0.613 um | reference |

The widths come from `make` (the layout generator prints each cell's width and sites) and agree with the figures rr_dfxtp_tg_1.area_um2 = 21.27 um2 and rr_sync2_1.area_um2 = 38.787 um2 of `signoff run signoff/resolve_row.toml`. The kit's width is read from its GDS by `resolve_row/template.py` (kit_dfxtp_1_width in resolve_row/rules.toml). rr_dfxtp_tg_1 is one site wider than the kit's flip-flop. The sites bench (`python3 -m resolve_row.sites`) reads every synchroniser's width and its kit chain's from the LEFs, and prints rr_sync2_1_sites = 31, rr_sync2_1_chain_sites = 32, rr_sync2_1_saved = 1 and rr_sync2_1_ratio = 0.969. The synchronisers that follow (rr_sync2r_1, rr_sync3_1, rr_sync2_c2_1, then rr_sync2s_1, rr_sync3r_1 and rr_sync2r_2) are not drawn yet. The schematic of rr_sync3_1 exists, and `make place` places its columns in the same plan without wires, in 39 sites against 47 for the kit's chain less one site.

rr_sync2_1 against the kit's flip-flop, from the `signoff run signoff/resolve_row.toml` of commit fbbc631 and the views it checks (clock-to-Q from the Liberty tables at a CLK slew of 0.04 ns and 8 fF, the kit's from its own Liberty, which comes from a different extraction, see `project:extraction_parity`; tau from the benches tau_sync2 and tau_dfxtp_tg):

| figure | corner | rr_sync2_1 | rr_dfxtp_tg_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|---|---|
| sites | | 31 | 17 | 16 (32 for two) |
| CLK to Q rise / fall | tt | 432 / 434 ps | 407 / 387 ps | 332 / 311 ps |
| CLK to Q rise / fall | ss | 701 / 709 ps | 652 / 610 ps | 667 / 599 ps |
| tau of the worse loop of stage 1 | tt | 67.6 ps | 73.4 ps | 70.7 ps (per period) |
| tau of the worse loop of stage 1 | ss | 128.7 ps | 238.1 ps | 175.9 ps (per period) |
| ratio_to_kit | tt, ss | 0.96, 0.73 | 1.04, 1.35 | |
| stage-to-stage hold margin (hold_sync2) | tt, ss | 24.7, 98.6 ps | | |

Ports follow the kit's names and order.

| port | direction | use |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| VGND, VNB | inout | ground rail and p-well |
| VPB, VPWR | inout | n-well and supply rail |
| Q | output | data out |

## Layout

Every cell is generated. `resolve_row/template.py` reads the well, implant, threshold and marker edges of the kit's dfxtp_1 from its GDS and the design-rule numbers from the kit's KLayout decks and Magic's tech file, and writes `resolve_row/rules.toml`. Each cell has a stick description in `cells/CELL/layout.py`: strips of diffusion with their gate columns, the gate contacts, and the wires of every net on li1 or met1. The stick compiler (`resolve_row/layout`) reads device widths from the cell's CDL, places the columns with the rule table's numbers, rejects a stick whose devices, nodes, contacts or pins do not fit together, and writes a Magic .mag with the rails, wells, port labels, LEF properties and mask hints (psdm, nsdm, hvtp and npc) that give the written GDS the kit's edges at the cell's sides. `magic/views.tcl` writes the GDS and the LEF, with antenna figures on the pins. Design rules are judged by the kit's DRC in `signoff` alone; the compiler keeps no rule checks of its own.

rr_dfxtp_tg_1 follows the layer plan of the kit's dfxtp_1. The two internal clocks cross the cell as met1 tracks, clkn on the routing row at 1.19 um and clkp on the row at 1.87 um, and drop through mcon onto li1 pads over the gates. The p and n contacts of each internal node are joined by one li1 island, and the latches close on li1 runs below and above the pads. In each latch one clkp pair is a single bent gate whose poly jogs between the rows (the master gate's pfet with the master feedback nfet, the slave gate's nfet with the slave feedback pfet), so that the two clkn halves keep pads of their own, one low and one high. The cell has one diffusion strip from the first clock inverter through the input inverter and both latches, and a second for the output inverter and the second clock inverter, whose gate poly runs under the Q island to a pad on sb. CLK and D are vertical li1 pins over the routing rows at 0.85, 1.53 and 1.87 um, and Q is the output island. The stage's pads, runs and bent gates are placed by `resolve_row/layout/stages.py`, so a synchroniser repeats them for each stage, and the compiler requires of every signal pin two routing rows, each with an mcon inside the pin and its met1 clear of other met1 at some x.

## Characterisation

Every cell is characterised at tt_025C_1v80 and ss_100C_1v60 on the netlist that `signoff extract` writes, with the kit's combined device models and the simulator options of sign-off. The Liberty tables come from straight input ramps at the cell's pins, with thresholds at 50 percent for delay and 20 and 80 percent for slew, which is also how `signoff`'s arcs check simulates them again.

| figure | index | definition |
|---|---|---|
| CLK-to-Q delay and slew, rise and fall | 5 clock slews (0.01 to 1.5 ns) by 5 loads (0.5 to 128 fF) | 50 percent of CLK to 50 percent of Q, 20 to 80 percent of Q |
| setup and hold, D rising and falling | 3 clock slews by 3 data slews (0.01, 0.15 and 0.5 ns) | offset at which clock-to-Q is pushed out by 10 percent, searched against the rising edge of CLK on a cell that has settled, against a reference clock-to-Q with D at the level to capture from well ahead of the edge to the end of the run |
| minimum pulse width, high and low | 2 clock slews | narrowest CLK pulse that keeps clock-to-Q within the same push-out, or the narrowest that the ramps allow |
| max_transition, max_capacitance | | 0.5 ns on CLK and D, where the constraint tables end, and 1.5 ns on Q with the load at which its slower edge reaches it |
| pin capacitance | | charge over swing at 50 ps slew |
| internal energy | clock slew (and load for Q) | supply energy less leakage and the load's C V^2, and for Q less the energy of the same clock edge with Q still |
| leakage | 8 states of CLK, D and Q, and both levels of each stage node | power from all sources at an operating point, gmin 1e-15 |

A synchroniser is characterised by the same command. Its stage count is read from its schematic, which names the slave latch node of every stage before the last (stage1_q, stage2_q). Its Liberty cell has one ff group per stage, IQ1 from D and IQ2 from IQ1, and Q reads the last. In the delay runs D takes the other level after every rising edge, so every stage toggles on the measured edge and the output energy holds every stage's share, and the fixed clock phases are 0.2 ns longer for each stage after the first. Setup and hold are searched at stage1_q with the same push-out, because Q moves a cycle later, and the pulse widths are searched at the node of every stage, the widest kept. Because a `when` names pins only, each leakage state of CLK, D and Q is written as the mean over the levels of the stage nodes. signoff's logic check walks such a cell through the `vectors` of its [[cell]] entry, and its arcs check then notes the cell's setup, hold and pulse widths as not simulated.

Each search runs in one ngspice process with a bracket fixed around the rising edge of CLK, which must hold the boundary or the run fails, and stops after a fixed count of steps. A setup trial first sets the cell with a fast CLK pulse and leaves it still for at least 2 ns at tt (4 ns at ss) before its data edge; a hold trial sets it the same way, moves D to the level to capture, and leaves it still as long before its data edge moves D back. The reference clock-to-Q comes from a run of its own, in which D has stood at the level to capture for that time plus the upper end of the bracket (setup) or does not leave it before the run ends (hold). The Verilog model in build/verilog takes its function from the Liberty ff groups and its specify delays and timing checks from the typical Liberty file.

rr_dfxtp_tg_1 and the kit's sky130_fd_sc_hd__dfxtp_1 are also run on the bench of Design of Memory Elements for High-Speed Applications, section 3c, with inverter-driven inputs, loads of 4 to 32 inverters and four data patterns. doc/rr_dfxtp_tg_1.rst holds its tables. The build prints the CPU seconds of every characterisation and bench run, and their sum for each cell and corner against the budget of 3 CPU minutes. The readings rise when other simulations share the cores: under `make -j8`, with both corners and the kit's reference runs at once, the same work has read up to twice what it reads alone. `.ci/run` therefore characterises with `make -j2 lib docs` before the rest of the build, and each characterisation runs its decks one after another.

## Metastability

The resolution time constant tau of each loop is measured on the extracted netlist at every corner, two ways, by `python3 -m resolve_row.tau` (`make tau`, which writes build/tau/CELL_CORNER.json and build/tau/kit_CORNER.json for sky130_fd_sc_hd__dfxtp_1).

| method | loop | search | fit points |
|---|---|---|---|
| bisection slope | master | data-to-clock offset against the rising edge of CLK, which then stays high for the whole window | offset t* + delta, delta 10 ps to 1 fs |
| bisection slope | slave | the same with CLK high for 180 ps (tt, 200 ps for rr_sync2_1) or 360 ps (ss), the slave's outcome after the falling edge | as above |
| divergence from a balanced state | master, slave | the loop started by .ic at its balanced state, which the hand calculation finds, moved across its separatrix by x (latch node up, the other node down), with CLK holding the loop closed; x bisected within 40 mV, widened by doubling to at most 320 mV where that bracket holds no boundary | .ic offset 1 mV to 1 nV |

Every search runs in one ngspice process, all four in one deck, with a fixed count of steps and a bracket that must hold the boundary. Every trial starts from a reset and ends once its loop stands at the rails either way. A fit point halts at the rails in the same way and then runs on for the settling time (0.15 ns at tt, 0.3 ns at ss), so that Q follows its master; a fit point that resolves to the other side of the boundary is dropped with every deeper one. The time of a fit point is the time at which the loop's two nodes stand 90 percent of the supply apart, because a balanced state need not lie at equal node voltages and Q can stand past its threshold while the loop still hangs. Tau is minus the slope of that time against ln(offset) over the deep region, the longest run of decades whose slopes lie within 10 percent of the run's largest, cut at the first decade whose slope is less than half of a wider one (the simulator's noise floor), and a fit with fewer than three points fails. The data edge is a smooth tanh edge of 40 ps (20 to 80 percent) whose position is set by three parameters of full precision, so that no breakpoint of the simulator moves with it and no node carries it (a node did, and gave KLU matrix entries near 1e-19 that stopped one trial of the layer-plan cell). The largest time step is about a hundredth of tau in the divergence runs (1 ps at tt, 2 ps at ss) and 1 ps at both corners in the bisection runs, where 30 ps left the kit's master at ss without three decades that agree, and abstol is ngspice's own 1 pA, because the sign-off's 1.8 nA moves a loop node near balance by microvolts in each step. With a fiftieth of tau (5 ps at ss) the deepest decades of the divergence stopped growing.

The signoff bench tau_dfxtp_tg runs the same deck on the netlist and models that signoff supplies and prints tau_bisect_ps, tau_ic_ps, agree_pct, tau_ps, kit_tau_ps and ratio_to_kit, with the loop figures and its CPU seconds. A figure that a method could not measure is left out, so the row that reads it fails. In the `signoff run` of commit fbbc631 the bench printed 129.3 CPU seconds at tt and 195.6 at ss, the hand calculation that finds the balanced states included, against the budget of 3 CPU minutes a cell and corner (`project:tau_budget_sync2`). The Liberty files carry synchronizer_stages, metastability_tau (the worse loop), metastability_window (T0, from the clock-to-Q points of the master's bisection slope, on the capture side of the boundary only, because a count of late outputs at ss found none with D after it) and resolution_time (the larger setup of D at the sharpest slews), declared with define().

A synchroniser is measured on stage 1, whose slave loop is s1 and stage1_q, with stage 2 attached as in the cell. Its clock-to-output points, and so its metastability_window, are timed on stage1_q, because Q moves only a cycle later, and the record names that node as window_output. The loops of later stages are measured by divergence alone with `--later-stages`, which prints tau_stage2_master_ic_ps, tau_stage2_slave_ic_ps and later_over_stage1; the bench tau_sync2 leaves them out, because they take about 110 CPU seconds a corner beyond the budget. In the `signoff run` of commit fbbc631, tau_sync2 printed 261.2 CPU seconds at tt and 302.2 at ss.

## Stage-to-stage hold

At the rising edge of CLK stage 1's slave gate opens as clkn falls, and stage 2's master gate must be shut before stage1_q moves, or stage 2 takes the value of the same edge. The bench hold_sync2 (`python3 -m resolve_row.hold`) runs the extracted cell at CLK slews of 0.01 and 0.5 ns and prints margin_ps, the least time from the instant both devices of stage 2's master gate are off to the instant stage1_q has moved 10 percent of the supply. A device counts as off below 100 nA a square with the full supply across it, a gate level that a DC sweep of the model finds at each corner. The same run changes D every cycle and counts the edges after which Q differs from D of two edges before (q_misses). The spec rows hold_sync2 (at least 0 ps) and hold_race_sync2 (no miss) are the project's own, in signoff/resolve_row.toml.

## Building

The build needs Python 3.11 with the `klayout` and `liberty-parser` modules, Magic 8.3, Netgen, ngspice, the sky130A kit under `$PDK_ROOT` (default /opt/pdk) and the sign-off command `signoff`.

| command | what it does |
|---|---|
| `make` | builds every view in build/: rule table in use, .mag, GDS, LEF, extracted netlists, characterisation, Liberty, Verilog and the datasheet tables |
| `make check` | runs the tests (pytest), then `signoff run signoff/resolve_row.toml`, then prints signoff/pending |
| `make update` | copies the built views to views/ and the datasheet to doc/, for a commit |
| `make rules` | regenerates resolve_row/rules.toml from the kit |
| `make extract` | writes build/extracted/CELL.spice with `signoff extract`, kit cells too |
| `make place` | places the columns of rr_dfxtp_tg_1, rr_sync2_1 and rr_sync3_1 in the kit's layer plan, without wires, and prints their widths in sites |
| `make tau` | measures tau of every cell and of the kit's flip-flop, and the hand calculation of each loop |
| `make study` | draws, judges, extracts and measures every loop sizing variant of rr_sync2_1 (cells/rr_sync2_1/sizing.toml) in build/study/, and writes doc/loop_sizing_table.rst; about 10 CPU minutes a variant, not part of `make check` |

`signoff` is the library's sign-off. Only a last line of SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason, and no release is cut while that list holds a row. `make` does not write views/, so the rebuilt check of `signoff` compares the committed views with the ones just built. `.ci/run` installs what it uses, runs the characterisation, `make` and `make check`, and prints the time of each step.

## Repository

| path | contents |
|---|---|
| cells/CELL/ | schematic (CDL) and stick description; cells/rr_sync2_1/sizing.toml holds the loop sizing variants |
| resolve_row/ | rule table and its generator, CDL reader, stick compiler, Liberty and Verilog writers, the sites bench (sites.py), the stage-to-stage hold bench (hold.py) and the loop sizing study (study.py) |
| resolve_row/char/ | ngspice runner, searches, Liberty characterisation, reference bench and datasheet tables |
| resolve_row/tau/ | tau by both methods, the fits and the hand calculation |
| magic/views.tcl | GDS and LEF from the .mag |
| views/ | committed views (mag, lef, lib, verilog), equal to the ones just built |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, cell descriptions, the loop sizing study of rr_sync2_1 and the datasheet of rr_dfxtp_tg_1 |
| tests/ | pytest tests; their own inputs are in tests/cases, planted faults in tests/faults |
