Design review
=============

The architecture of Resolve-Row was examined before design work began, and twelve faults were found, each with a failing case. A later review of the layer plan added R13 to R15. Every fault changed the architecture. The table below keeps, for each one, the case that fails without the fix, the fix adopted, and what covers it on the current tree. A key such as ``resolve_row:spec:...`` or ``project:...`` is a row of ``signoff/pending``, which stands until the test or run that covers the fault exists and passes.

rr_dfxtp_tg_1 and rr_sync2_1 are drawn by the stick compiler in the layer plan of the kit's dfxtp_1 and characterised at tt_025C_1v80 and ss_100C_1v60. Both pass drc, abutment, lvs, pex, lef, original, logic, liberty and arcs in ``signoff run signoff/resolve_row.toml`` (``make check``), and the faults check catches the planted wrong-edge characterisation and the removed stage contact of rr_sync2_1.

Architecture faults
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Each tau bench measured its own cell and the kit's dfxtp_1 by both methods, about 90 CPU minutes for 5 cells at 2 corners, so CI on 2 cores would run 80 to 100 minutes against a limit of 60.
     - The kit's tau is measured once per corner by ``make`` and read by every cell bench. A bisection runs in one ngspice process with a fixed step count. Characterisation and tau are held to 3 CPU minutes each per cell and corner, CI prints the time of each step, and a 2-core run (``taskset -c 0,1``) is timed before each release.
     - The build prints the CPU seconds of every characterisation and reference bench run, and their sum for each cell and corner (``make``, resolve_row.char.cost). Each search runs in one ngspice process with a fixed step count (resolve_row/char/search.py, tests/test_char.py, tests/test_tau.py). The kit's tau is measured once per corner by ``make tau`` (build/tau/kit_CORNER.json) and read by the bench tau_dfxtp_tg, which prints its own CPU seconds: 47.8 at tt and 52.8 at ss in the ``signoff run`` of .ci/run on a clean clone of commit 9f7e601, within the 180 CPU seconds (206.8 and 403.7 before the fit points halted at the rails, 83.3 and 105.9 at commit 25768e0 before the data lead left its node). ``make`` runs the same deck for each cell's Liberty figures, so the cell's tau is simulated twice in CI. The 2-core timing run is still open (``project:ci_two_core_timing``).
   * - R2
     - high
     - Magic has no mask hint for nwell. A .mag that carried the n-well only as a hint would write GDS without it, so every pdiff would break diff/tap.8, VPB would have no shape and LVS would fail on every cell.
     - nwell and pwell are drawn as Magic layers from the rule table, with VPB and VNB labelled on them. Mask hints are written only for psdm, nsdm, hvtp and npc.
     - signoff drc, abutment and lvs on rr_dfxtp_tg_1 (``make check``)
   * - R3
     - high
     - The proof block passed one Gray pointer through cells of different stage counts. With bit 0 through rr_sync3_1 and bits 1 to 3 through two-stage cells, the read side saw pointer 5 (0111), which was never written, and then pointer 4.
     - Every bit of a pointer crosses through the same kind of cell: the write pointer through rr_sync2r_1 and the read pointer through rr_sync3_1. Single-bit flags cross through the other cells, so every cell is still placed.
     - ``resolve_row:routed``
   * - R4
     - medium
     - Q charged its load inverters from the cell's own VPWR. At alpha 1 with 4 loads (9.2 fF) this added 29.8 fJ per rising edge, so internal power read 1.25 times (4 loads) to 3 times (32 loads) the figure of Design of Memory Elements for High-Speed Applications, section 3c, and Liberty energy from it would fail the arcs check.
     - A zero-volt source in series with the Q load measures the energy delivered through Q, which is subtracted from the cell's supply energy before the rest is reported as internal.
     - tests/test_reference.py, the power split on an inverter driving a known capacitor, compared with C V^2 for each rising edge, and clock and data power compared with the pin capacitance times V^2 times the toggle rate. The Liberty energies are simulated again by signoff arcs (``make check``).
   * - R5
     - medium
     - Bisection of the data-to-clock offset brings only stage 1's master loop to balance, while tau_ps and the Liberty figure are the worse loop. The 10 percent agreement then compared different loops or left the shipped figure unchecked.
     - Method 1 measures the master loop with a long clock-high phase and the slave loop with a short one. agree_pct is the worse of the two loops, and tau_ps is the worse loop measured both ways. Later stages are measured by method 2 and must not be worse than stage 1.
     - The bench tau_dfxtp_tg prints both methods for both loops (tau_master_bisect_ps, tau_master_ic_ps, tau_slave_bisect_ps, tau_slave_ic_ps, agree_master_pct, agree_slave_pct) and leaves out a figure that a method could not measure. In the last ``signoff run`` agree_pct read 7.9 percent at tt (the master loop) and 7.7 percent at ss (the slave loop), and tau_agree_dfxtp_tg passed at both corners. Several fits rest on three points (``project:tau_noise_floor``).
   * - R6
     - high
     - rr_sync2_c2_1 drawn with an input inverter and a four-device clocked inverter in place of each transmission gate has 48 devices in 24 columns, as many as 2 x dfxtp_1, so it cannot fit in fewer than 32 sites.
     - The C2MOS cell has no input inverter, and its first clocked inverter takes D. Every cell has a column budget, and rr_sync2_c2_1 must fit 23 columns at a pitch of 0.62 um or less. The sharing of clock devices allowed with this fix was withdrawn after case 1 below.
     - ``resolve_row:spec:sites_sync2_c2``
   * - R7
     - high
     - A reset made of NAND gates in the loop forces the master to 1. Released with CLK high, the slave passes it and Q rises with no clock edge, while Liberty keeps Q at 0.
     - Reset acts as in the kit's dfrtp_1, on the master's feedback gate and on the slave's forward gate of every stage. Q and every stage output read 0 for either level of CLK while RESET_B is low and after its release.
     - ``project:reset_release_bench``
   * - R8
     - high
     - signoff's arcs check simulates only a constraint whose two event orders give different outputs. Q of a multi-stage cell belongs to the last stage, so its setup, hold, recovery and removal were only noted. A 10 percent push-out measured at Q is a step at the capture boundary, which makes setup plus hold about zero.
     - Constraints of multi-stage cells are measured at stage1_q. A project bench for each synchroniser and corner applies each Liberty constraint and its short point and checks stage1_q and Q two edges later. It has its own wrong-edge fault.
     - ``resolve_row:spec:constraints_sync2``, ``project:fault_sync_wrong_edge``
   * - R9
     - medium
     - The hand calculation of tau as the loop node's capacitance over the sum of both inverters' transconductances gives C/2G, half the true value, so a correct 70 ps simulation would fail a comparison within a factor of 1.5.
     - tau = sqrt(C0 C1 / (G_fwd G_fb)), with G_fb the transconductance of the stacked feedback degenerated by its clock device at the balanced state. For a symmetric loop this is C/G.
     - tests/test_tau_hand.py, the formula on a symmetric and an asymmetric loop. resolve_row.tau.hand finds the balance, G and C of each loop on the extracted netlist (``make tau``), and tests/test_tau_second_measures.py compares each loop of both cells at both corners with the simulated tau within a factor of 1.5. In the records of ``make`` on commit fbbc631 it holds at tt (1.17 to 1.38), for the slave loop of rr_dfxtp_tg_1 at ss (1.46) and for both loops of rr_sync2_1 at ss (1.46 and 1.37), and misses for the master of rr_dfxtp_tg_1 at ss (1.54) and both loops of dfxtp_1 at ss (1.58 and 1.52, ``project:tau_hand_calculation_ss``).
   * - R10
     - high
     - stage1_q reached stage 2's transmission gate through two diffusion contacts. With only the pfet's contact removed, the same structure simulated on the kit's dfxtp_1 still captured every bit at tt and ss (the nfet passed 1.09 V and 0.77 V), so the fault failed LVS and no simulation.
     - stage1_q reaches stage 2 through exactly one contact, which serves both devices of stage 2's transmission gate, and the fault patch removes that contact.
     - The [[fault]] entries sync2_drop_stage_contact_lvs and sync2_drop_stage_contact_logic (tests/faults/sync2_drop_stage_contact.patch, which drops the one mcon of the met1 link on stage 2's input island) in signoff faults (``make check``). On a copy the patched cell failed lvs with the island as a net of its own, and in ngspice Q stayed at 0 for 10 of 17 cycles that needed a 1 (review row S1).
   * - R11
     - medium
     - A fault build that runs ``signoff extract`` stops on a layout that no longer matches its schematic, and a failed build catches nothing. A wrong-edge patch whose bisection bracket follows the edge never straddles the boundary and stops the run. A fault without a build leaves the old views in the copy.
     - Each fault entry has a build that remakes only what its patch touches. Bisection brackets are fixed in absolute time around the rising edge of CLK, so a wrong-edge run gives wrong numbers and not an error. Every entry is confirmed on a copy before it lands.
     - The [[fault]] char_wrong_edge (tests/faults/char_wrong_edge.patch, built by ``make recharacterise`` for rr_dfxtp_tg_1 at tt_025C_1v80) is caught by arcs in signoff faults. ``project:fault_sync2r_swap_d_reset``, ``project:fault_sync2_drop_stage_contact`` and ``project:fault_sync_wrong_edge`` are open.
   * - R12
     - medium
     - The combined models have no nfet_01v8 bin below W 0.42 um, so a W 0.36 nfet in a schematic stops ngspice with "could not find a valid modelname". Magic extracts such a device as special_nfet_01v8.
     - nfets narrower than 0.42 um are written as sky130_fd_pr__special_nfet_01v8 in the CDL, as in the kit's cells.
     - tests/test_schematics.py, an operating point on every schematic
   * - R13
     - high
     - One straight li1 strap per node cannot reach 16 sites. Around m the four clock gates of the master transmission gate and the master feedback cross, so the transmission gate's pad needs its own slot between the straps of dn and m. Pad and two straps need 0.68 um between strap centres against the kit's 0.613 um column pitch, and the p row grows to 7.79 um (17 sites). The kit's m and s joins leave their contacts along the contact rows and rise 0.5 to 0.6 um away, with the clock pads over the contacts.
     - A node's join is one li1 island that may run along the contact rows before it rises. The one-contact property needs one island, not a straight strap.
     - Open at 17 sites. rr_dfxtp_tg_1 is drawn in this plan with islands that leave their contacts where a pad needs the room, and places in 7.82 um (17 sites) with the compiler keeping 0.68 um between the contacts of two strapped nodes on either side of a gate and 0.42 um beside a split gate's pads. With aligned p and n rows no arrangement reached 16 sites (``project:stick_style``).
   * - R14
     - high
     - Chains of rr_dfxtp_tg_1 as placeholder synchronisers in the proof block drop RESET_B and SET_B and count 16 sites a stage where the replaced chains count 20 or 21. The write pointer's four rr_sync2r_1 places read 128 sites against 160 for dfrtp_1 chains, so merged cells at 35 sites would read 12 sites worse than the baseline while saving 20 against the chain they replace, and the testbench would change with the reset.
     - The placeholder is the chain of kit flip-flops of the same function (dfxtp_1, dfrtp_1, dfstp_1, dfrtp_2).
     - Open until the proof block is built (``resolve_row:routed``).
   * - R15
     - medium
     - Pin access was counted at met1 grid points in the cell's own frame, but the platform's met1 columns start at the die origin and shift 0.12 um a site, so a pin that holds two points in one row at x 0.17 and 0.51 um holds one when placed a site to the right. The kit's CLK of dfxtp_1 fails that count and is still routable, because it spans two rows.
     - A signal pin spans two met1 rows, each holding an mcon wholly inside the pin and clear of other met1 at some x, and the compiler tests exactly that.
     - Fixed. The compiler applies the rule to every pin (resolve_row/layout/pins.py), with cases just past each limit in tests/test_pins.py. CLK and D of rr_dfxtp_tg_1 have three rows and Q four. An OpenROAD pin access run on a row of cells is still open (``project:pin_access``).

Second reading
--------------

Four further cases were raised in a second reading of the architecture and specification. Each was worked through and each held. The rule adopted for a cell is stated with that cell in the cell descriptions.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - case
     - held
     - rule adopted
     - covered by
   * - 1. In rr_sync2_c2_1, stage 1's input clocked inverter shares its clock devices with the slave feedback. After D=0 is captured, D rises while CLK is still high. The input nfet and the feedback nfet then join the master node (1) and the slave node (0) through the shared node, and the master's pull-up fights four series nfets to ground.
     - Yes. The bit did not flip at tt, but the master node fell to 1.03 V, the slave node rose to 0.58 V and 22.7 uA flowed until CLK fell. The pair with separate clock devices stayed at 1.80 V and 0.00 V and drew 2.3 nA, the decay of the D edge (``pytest tests/test_c2mos_shared_clock.py``, tt, 1.8 V, 25 C).
     - Every clocked inverter has its own clock devices. The 23-column budget already counts them (four latches of 5 columns, clock buffer 2, output inverter 1). The cell's bench changes D while CLK is high.
     - tests/test_c2mos_shared_clock.py, ``project:sync2_c2_clock_high_bench``
   * - 2. kit_tau_ps taken as the kit's worse loop lets a cell that resolves more slowly than dfxtp_1 pass ratio_to_kit.
     - Yes. With a kit master loop of 70 ps and a slave loop of 140 ps, a cell of 130 ps in both loops reads 130/140 = 0.93 and passes. Over a 2 ns period at 50 percent duty the kit resolves for 1000/70 + 1000/140 = 21.4 time constants and the cell for 2000/130 = 15.4, so the cell's MTBF is e^6.0, about 420 times, lower. The new kit figure is 93.3 ps and the ratio 1.39, which fails.
     - Both loops of dfxtp_1 are measured, and kit_tau_ps = 2 / (1/tau_master + 1/tau_slave).
     - resolve_row/tau/fit.py kit_tau with tests/test_tau.py, build/tau/kit_CORNER.json from ``make tau``, read by the bench tau_dfxtp_tg. Since the bisection takes a largest step of 1 ps, both loops of the kit are measured by both methods at both corners (tests/test_tau_second_measures.py), and tau_vs_kit_sync2 passed in the signoff run of commit fbbc631. The other synchronisers' rows wait for their cells.
   * - 3. The constraint bench counted every correct negative hold as a miss, and a Liberty with no hold still passed the checked row.
     - Yes. For a hold of -40 ps, 70 percent is -28 ps, which keeps D stable longer, so a correct cell works there and counts a miss. A Liberty with setup only gives checked = 2, which meets the row's minimum of 2.
     - The short point is value - 0.3 x abs(value), -52 ps in this example. The bench fails unless checked equals the count of setup, hold, recovery and removal constraints in the cell's Liberty.
     - ``project:constraint_bench``, ``resolve_row:spec:constraints_sync2``
   * - 4. metastability_window and resolution_time had no common time origin, so the MTBF read from them could be far too high.
     - Yes. A window read at a normal clock-to-Q delay of 300 ps, used with a resolution time counted from the clock edge, overstates MTBF by e^(300/70), about 73 times, for a tau of 70 ps.
     - MTBF = exp(t_r / tau) / (T0 x f_clk x f_data), with T0 extrapolated to zero time after the 50 percent point of CLK and t_r = period - resolution_time counted from the same point. The three Liberty figures are tested together against one simulated failure window.
     - The Liberty files carry the three figures for rr_dfxtp_tg_1 (resolve_row/liberty.py, tests/test_liberty.py). tests/test_tau_second_measures.py counts late outputs over 40 offsets spread across four windows centred on the capture boundary at ss. A first T0 that counted both sides of the boundary predicted 10 late outputs where the run found 6, all with D ahead of the boundary, so T0 now counts the capture side only. The tt Liberty has no window yet (``project:metastability_window_tt``), and resolution_time has no simulation of its own (``project:resolution_time_check``).

Layout scheme of rr_dfxtp_tg_1
------------------------------

This section reviews the first drawing of rr_dfxtp_tg_1, which the layer plan below has replaced. That drawing was not in the 12-column form of the architecture. Its gate contacts lay on three li1 levels (clkn at 0.93 um, other gates at 1.27 um, clkp at 1.61 um), both clocks cross the cell as li1 tracks, and the p and n contacts of each internal node are joined on met1. A clocked device whose row partner needs the other clock stands alone in its column, so the cell has 14 columns in 9.20 um (20 sites) against 12 columns in 7.36 um (16 sites) for sky130_fd_sc_hd__dfxtp_1, and XMNTM, XMNCK2, XMPMF, XMPSF and the output inverter were resized with it. The cases below were worked on the cell as built by ``make``, which passes ``signoff run signoff/resolve_row.toml --only drc,abutment,lvs,logic``, on its netlists from ``signoff extract`` with C and with RC parasitics, in ngspice at tt_025C_1v80 and ss_100C_1v60, and with OpenROAD ``pin_access`` on the sky130hd platform. CDL variants were built on a copy of the tree and put through the same four checks. No synchroniser is drawn, so synchroniser widths come from column counts and from the stick compiler run on two- and three-stage sticks of this form without wires. Their clock figures come from a netlist assembled from the CDL with the junction areas and node capacitances of the extracted flip-flop, which matches the extracted cell's clock slews and clock-to-Q within 6 percent.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - id
     - severity
     - failing case
     - suggested fix
     - test or run
   * - L1
     - high
     - A split column can carry clkn in its lower half and clkp in its upper half, but not the reverse, because the clkn contacts lie on the low level and the clkp contacts on the high one. Every latch holds one clocked pair in the reverse order (XMPMB2 and XMNMB2 in the master, XMPTS and XMNTS in the slave), so a latch takes 5 columns and a stage 10, against 4 and 8 in the column budget. At the drawn pitch of 0.657 um (9.20 um over 14 columns) every synchroniser needs more sites than its kit chain: rr_sync2_1 24 columns and 35 sites (chain 32), rr_sync2r_1 about 30 and 43 (40), rr_sync3_1 34 and 49 (48), rr_sync2_c2_1 27 and 39 (32), rr_sync2s_1 about 30 and 43 (42), rr_sync3r_1 about 43 and 62 (60), rr_sync2r_2 about 31 and 45 (42). The stick compiler places stages of this form, still without wires, in 14.72 um for rr_sync2_1 (32 sites, saved 0) and 19.78 um for rr_sync3_1 (43 sites, ratio 0.90). sites_sync2 fails, and no cell meets a stretch ratio of 0.8.
     - Carry the two clocks on met1 and join the p and n contacts of each node on li1, the way the kit's dfxtp_1 uses the two layers (in its Magic extraction the clock nets are its only nets on met1 besides the rails). A split column can then take the clocks in either order, and a stage keeps its 8 columns. rr_sync2_1 should be drawn only once a two-stage stick compiles to 31 sites or fewer.
     - ``resolve_row:spec:sites_sync2`` and the other sites rows, a stick-compiler placement of rr_sync2_1 before it is routed
   * - L2
     - high
     - The clock tracks run through every stage, so no li1 strap can join the p and n contacts of a node. stage1_q would reach stage 2's transmission gate through one diffusion contact in each row, each with its own mcon to the met1 link, and no single contact would serve both devices. The drawn dn node has the same structure, an inverter output in diffusion shared with the master gate. With either row cut from the met1 link of dn, the extracted cell still captured all 19 bits of a pseudo-random D at a 4 ns period at tt_025C_1v80 and at ss_100C_1v60 (ngspice), because the p half passes every 1 and the n half every 0. The fault patch of R10 would again fail lvs and not logic.
     - Join nodes on li1 as in L1, so that stage1_q drops from met1 through one mcon onto the li1 strap of stage 2's gate input, and the fault patch removes that mcon.
     - ``project:stage_contact``, ``project:fault_sync2_drop_stage_contact`` (lvs and logic entries, confirmed on a copy)
   * - L3
     - high
     - The met1 link of every internal node stands from y 0.475 to 2.245 um, 0.235 um from each rail, and the li1 between the levels holds gate pads and the clock tracks. In the compiled shapes of rr_dfxtp_tg_1 no horizontal met1 corridor (0.42 um with its spacing) or li1 corridor (0.51 um) is free at any height between x 4.0 and 6.8 um, the span from the master feedback to the slave forward inverter. RESET_B of rr_sync2r_1 must reach the master feedback and slave forward gates of both stages, so it has no route on li1 or met1. The kit's dfrtp_1 carries RESET_B on met1 (x 3.745 to 7.635 um, y 0.78 to 0.92 um), and only the probe cells of the kit's LEF have met2. rr_sync2r_1, rr_sync3r_1, rr_sync2r_2 and rr_sync2s_1 cannot be drawn in this form.
     - As L1. Met1 then holds the clocks and RESET_B, and node joins move to li1.
     - signoff lvs and logic on rr_sync2r_1, ``project:reset_release_bench``
   * - L4
     - high
     - magic/views.tcl writes the LEF with ``-hide``. views/lef/rr_dfxtp_tg_1.lef therefore obstructs met1 across the whole cell from y 0.365 to 2.355 um and li1 everywhere but the pins, and gives VPWR and VGND as 0.17 um squares with the rails under obstruction. OpenROAD ``pin_access`` on 17 abutted instances with the sky130hd track file stops with DRT-0073 (no access point) for CLK, D and Q. The LEF that Magic writes without ``-hide`` passes ``signoff run signoff/resolve_row.toml --only lef`` (3 of 3 items), and OpenROAD finds access on all three pins.
     - Drop ``-hide`` from ``lef write``.
     - an OpenROAD ``pin_access`` run on a row of each cell in ``make check``, then ``resolve_row:routed``
   * - L5
     - medium
     - Q is an li1 strap from x 8.705 to 8.875 um, between the met1 grid columns at 8.67 and 9.01 um, so it covers no access point. CLK (x 0.765 to 1.275 um) and D (x 1.785 to 2.295 um) span y 1.185 to 1.355 um and reach the grid row at y 1.19 um only 0.005 um inside their lower edge, so an mcon there stands 0.08 um out of the pin. The clkn track 0.17 um below and the clkp track 0.17 um above leave no room to widen them, and an mcon at the grid points x 1.19 and 2.21 um would overlap the met1 links of clkn and dn. On the LEF without ``-hide``, OpenROAD places its preferred access for CLK and D at y 1.27 um, off the met1 rows.
     - Give Q an li1 tab over x 8.67 um above and below the sb gate pad. Place the CLK and D input columns outside the span of the clock tracks, so that each pin can be a vertical li1 strap across two met1 rows as the kit's are (CLK of dfxtp_1 spans y 0.975 to 1.625 um).
     - a test in tests/test_layout.py that counts, for every signal pin, the met1 grid points where an mcon fits inside the pin and clear of other met1, and requires two
   * - L6
     - medium
     - The smaller sizes move tau the wrong way, though only slightly. By tau = sqrt(C0 C1 / (G_fwd G_fb)) at the balanced state (ngspice on the extracted netlist, the balance found by sweeping m (or s) with the other loop node free, G from 1 mV steps with both nodes held, C from the node current at 1 GHz with the other node held), the master loop goes from 56.6 to 57.2 ps at tt and from 142.6 to 145.4 ps at ss, and the slave loop from 49.7 to 50.9 ps and from 154.1 to 158.1 ps. The same calculation gives dfxtp_1 106.2 ps (master) and 120.6 ps (slave) at ss, a kit figure of 112.9 ps, so the worse drawn loop reads 1.40 against the limit of 1.0 in tau_vs_kit of every synchroniser (1.11 at tt). The cuts are not needed by the levels. With XMPMF and XMPSF at 0.75 um and XMNTM and XMNCK2 at 0.42 um nfet_01v8 the stick still compiles to 9.20 um and passes drc, abutment, lvs and logic.
     - Restore the four sizes and size the loops against the kit's. With the forward inverters at 0.64/0.75 um (master) and 0.65/0.75 um (slave) and XMNMB1 and XMNSB1 at 0.42 um nfet_01v8, the cell also passes at 9.20 um, and the loops read 123.4 and 128.3 ps at ss (ratio 1.14). The rest is node capacitance (mb 4.56 fF against 3.48 fF in dfxtp_1 at ss).
     - tests/test_tau_second_measures.py, ``project:tau_hand_calculation_ss``, the benches tau_dfxtp_tg and tau_sync2
   * - L7
     - low
     - li1 is 12.2 ohm/sq in the kit's ngspice models (rl1 in r+c/res_typical__cap_typical.spice, 14.02 ohm/sq in r+c/res_high__cap_high.spice) and 12.8 ohm/sq in the kit's tech LEF. The clkn track (5.45 um) is 32 squares or 391 ohm, and the clkp track (6.16 um) 36 squares or 442 ohm, each with about 0.5 fF to the substrate by the LEF's li1 figures. The extracted wiring capacitance is 2.33 fF on clkn and 2.25 fF on clkp, 0.58 fF of it between the two tracks. With RC parasitics Magic gives 0.61 to 1.17 kohm from the buffer to the clocked gates, and clock-to-Q rises from 539 to 580 ps at ss and from 337 to 370 ps at tt, the clkp rise from 168 to 188 ps at ss (ngspice, C against RC netlist). The C-only extraction that characterisation reads does not see this, and the tracks of a three-stage cell are about three times as long.
     - Set ``parasitics = "rc"`` for the cells in signoff/resolve_row.toml, so that characterisation, arcs and the hold simulation read the track resistance. Clocks on met1 (0.125 ohm/sq) as in L1 remove most of it.
     - signoff pex and arcs on the RC netlist
   * - L8
     - none
     - clkn drives XMNTM (0.36 um), XMPMB2 (0.42), XMPTS (0.42), XMNSB2 (0.36) and the buffer's second stage (XMNCK2 0.36, XMPCK2 0.64), 2.56 um of gate in all. clkp drives XMPTM (0.42), XMNMB2 (0.36), XMNTS (0.42) and XMPSB2 (0.42), 1.62 um. Each further stage adds 1.56 and 1.62 um, so the CDL's reason "drives four clock gates of each phase" holds only for rr_dfxtp_tg_1. In the assembled netlist at ss the clkn rise (10 to 90 percent) is 243, 391 and 567 ps for one, two and three stages, and the clkp rise 169, 297 and 445 ps (the extracted dfxtp_1 has 311 and 179 ps). The hold margin stays positive. Stage 2's clocks can arrive 506 ps late (two stages) and stage 3's 553 ps late (three stages) before that stage takes the value of the same edge, and a slave gate can close 447 ps (one stage) and 581 to 591 ps (three stages) late before the master's next value passes. XMNCK2 at 0.36 um slows the clkp fall from 111 to 118 ps with one stage and from 300 to 324 ps with three.
     - None for hold, because the margins exceed the slews at ss. The CDL reason should name the synchroniser loads when those cells are drawn, and XMNCK2 returns to 0.42 um with L6.
     - the bench hold_sync2 on the extracted rr_sync2_1 at every corner (spec rows hold_sync2 and hold_race_sync2 of signoff/resolve_row.toml); rr_sync3_1 is not drawn

The findings above were worked on the 20-site cell of commit 318a0f9. The cell was then compacted in the same scheme to 7.82 um (17 sites, 0.559 um per drawn column), so the site counts of L1 move down by about 15 percent. At that pitch rr_sync2_1 (24 columns) fits 30 sites against 32, while rr_sync2_c2_1 (27 columns, 33 sites) still fails, and L2 and L3 are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - id
     - state
     - covered by
   * - L1
     - Fixed in the drawing. rr_dfxtp_tg_1 carries the clocks on met1 and joins nodes on li1, and a latch takes its four columns. rr_sync2_1 and rr_sync3_1 place in 28 and 39 sites without wires. The synchronisers are not drawn yet.
     - ``make place``, tests/test_layout.py, ``project:stick_style``, the sites rows in signoff/pending
   * - L2
     - Fixed. Every internal node is one li1 island, and in the drawn rr_sync2_1 stage 2 starts its own strip at an island that a met1 link on the row at 1.53 um reaches through one mcon (P6, S1).
     - the [[fault]] entries sync2_drop_stage_contact_lvs and sync2_drop_stage_contact_logic
   * - L3
     - Open. With clkn and clkp on the rows at 1.19 and 1.87 um the rows at 0.51, 0.85, 1.53 and 2.21 um stay free of met1 (P7), but the latches' li1 runs leave RESET_B no landing (D1), and a track across the whole cell works on the row at 0.51 um only (D5).
     - ``project:reset_release_bench``, ``project:reset_landing``
   * - L4
     - Fixed. magic/views.tcl writes the LEF without ``-hide``, so the abstract keeps the rails as pins and obstructs only the metal that is drawn. signoff lef passes on it. No pin access run is part of ``make check`` yet.
     - signoff lef (``make check``), ``project:pin_access``
   * - L5
     - Fixed in the redrawing. CLK and D are vertical li1 pins over the rows at 0.85, 1.53 and 1.87 um and Q is its island, and the compiler requires two rows of access for every pin by the rule of R15 (CLK and D have three rows, Q four).
     - tests/test_layout.py, tests/test_pins.py, ``project:pin_access``
   * - L6
     - Met for the synchroniser. The loop sizing study sizes the loops of rr_sync2_1, whose tau reads 0.96 (tt) and 0.73 (ss) times the kit's per-period tau in the signoff run of commit fbbc631. rr_dfxtp_tg_1 keeps the sizing of the reference, with its master forward pfet at 0.55 um, and its ratio (1.04 and 1.35 in that run) is a reported figure.
     - the loop sizing study (``make study``), the benches tau_sync2 and tau_dfxtp_tg
   * - L7
     - Fixed. signoff/resolve_row.toml sets ``parasitics = "rc"``, and pex, logic and every later simulation read the resistance of the li1 tracks.
     - signoff pex and logic (``make check``)
   * - L8
     - None needed.
     - the hold simulation of each synchroniser

Layer plan of the kit's dfxtp_1
-------------------------------

The layer plan carries the two clock phases on met1 tracks and joins the p and n contacts of each node with one li1 island. The stick compiler places the columns of this plan without wires (``make place``, cells/CELL/placement.py, resolve_row/layout/stages.py). The flip-flop has one diffusion strip from the first clock inverter through the input inverter and both latches, and a second strip for the second clock inverter and the output inverter. A synchroniser starts a new strip for each later stage at an island of the previous stage's slave node, so that a met1 link reaches stage 2 through exactly one contact (P6 below). The compiler keeps 0.68 um between the contacts of two strapped nodes on either side of a gate, for the gate's pad (R13), and 0.42 um between a split clock gate and the next gate across an uncontacted node, for the split gate's pad (P4 below). The widths below are those printed by ``make place`` on the tree that carries this table.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 20 25

   * - cell
     - columns
     - placed width
     - sites
     - against
   * - rr_dfxtp_tg_1
     - 12
     - 7.82 um
     - 17
     - 16 (dfxtp_1), goal 15
   * - rr_sync2_1
     - 20
     - 12.88 um
     - 28
     - 31 (two dfxtp_1 less one)
   * - rr_sync3_1
     - 28
     - 17.94 um
     - 39
     - 47 (three dfxtp_1 less one)

Both synchronisers fit. The flip-flop does not reach 16 sites with its p and n rows aligned. For the review of the layer plan, the whole flip-flop was drawn in it as a sketch outside the compiler, with aligned rows, clkn on the met1 row at 1.19 um and clkp two rows above at 1.87 um, and the islands, pads, bent gate and drops all placed. That sketch passed the kit's KLayout decks (sky130A_mr.drc and sky130A.lydrc with the FEOL rules) and netgen found it equal to the schematic. Its contents span 7.395 um, 0.035 um more than 16 sites, and with licon.11a (0.05 um from contact to gate in the standard-cell area) at the four strip ends 7.375 um. No arrangement with aligned rows was found at 16 sites. The kit's dfxtp_1 reaches 7.36 um with three strips, because the p and n contacts of its nodes need not share an x (its bent gates move up to 0.63 um between the rows) and its clock pads sit over the contacts of the neighbouring node. 16 sites therefore needs the compiler to place the p and n rows apart, which it does not yet do (``project:stick_style``).

The compiler now draws the flip-flop in this plan from the sketch's scheme (resolve_row/layout/stages.py, called by cells/rr_dfxtp_tg_1/layout.py): clkn on the met1 row at 1.19 um and clkp at 1.87 um, one bent clkp gate in each latch, the islands and li1 runs of the sketch, and CLK, D and Q with three or more access rows each by the compiler's own pin rule. It is 17 sites, as the first drawing was, and it has replaced that drawing. Before it did, two checks failed on it in a copy of the tree, and both were fixed in the flow rather than in the cell:

* arcs, on the minimum pulse width of CLK low at ss_100C_1v60 (368.1 ps in its table, a failure at 386.5 ps in ngspice), because the pulse searches moved Q one way only (C7);
* tau_agree_dfxtp_tg at tt_025C_1v80, because the master's bisection slope had no three decades that agree with a largest step of 5 ps (39.1, 77.3 and 63.7 ps a unit of ln), where 2.5 ps gives 39.3, 77.9, 73.7 and 74.3. With KLU, as sign-off runs ngspice, one bisection trial had also stopped 49 ps in with "timestep too small", which came from the node that carried the data edge's position and went when three parameters took its place.

The findings of that review, made without any part in the layer plan, follow. Figures marked as sketch come from the drawn sketch, and the others are arithmetic on the rule table's numbers or compiler runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 17

   * - id
     - severity
     - failing case
     - fix
     - state and coverage
   * - P1
     - medium
     - The vertical stack of a split clock pair (low pad, bent-gate jog, high pad) needs 1.435 um of the 1.47 um between the 0.36 um nfets and 0.42 um pfets with pads 0.27 um tall, but one pad of the unbent pair may be 0.33 um tall and 0.27 um wide (1.465 um). In the slave the bent half must be XMNTS, because a low pad over the 0.42 um XMNTS leaves 1.41 um.
     - Keep the clock devices at 0.36 um (n) and 0.42 um (p) under unbent pads.
     - Taken into the placement rule of P4. No drawn cell yet.
   * - P2
     - medium
     - An earlier count here gave 7.57 um for aligned rows. It left out the bent gate's own pad, the drops to the track rows and the runs from m to XMPMF, mb to XMPMB1, s to XMPSF and sb to XMPSB1, and it counted 0.07 um at XMPSF that an island rising between the strips makes unneeded. The sketch with all of them drawn spans 7.395 um.
     - Quote the sketch.
     - Fixed in the text above.
   * - P3
     - medium
     - With the second strip as placed (clkp, CK2, VPWR, Q inverter, Q), sb cannot reach the output inverter's gate, because the clkp island blocks every li1 path and CK2's poly every poly path.
     - Reverse the second strip and run the output gate's poly under the Q island to a pad on sb's island, at no cost in width (sketch).
     - Fixed. The second strip runs Q, the output inverter, VPWR, the second clock inverter and clkp, and the output gate's poly reaches a pad on the sb island.
   * - P4
     - high
     - The 0.68 um rule alone let XMPMB1 stand 0.36 um from XMPMB2 (and XMPSB1 from XMPSB2), 0.15 um of poly from the split gate's pad where 0.21 um is needed, so ``make place`` reported 16 sites for a placement that cannot be wired.
     - Keep half the pad, the poly spacing and half the gate between a split gate and the next gate across an uncontacted node (0.42 um from the rule numbers, 0.425 um with XMPMB1's own pad in the sketch).
     - Fixed. tests/test_layout.py checks 0.42 um, and the flip-flop places in 17 sites.
   * - P5
     - low
     - Every strapped contact is centred in its node, so dn stays 0.34 um from the input gate where 0.26 um is enough, 0.055 um lost.
     - Apply the 0.68 um rule side by side, only toward a gate whose pad lies level with the strap.
     - Open. It does not reach 16 sites alone.
   * - P6
     - high
     - With diffusion shared between stage 1's slave inverter and stage 2's master gate, each device of that gate is fed through the diffusion of its own row, so no single contact serves both. A fault that removes one contact would fail LVS and not logic, as L2 found for dn.
     - Break the strip there and feed stage 2's input island from stage1_q by a met1 link on a free row. The mcon on the island is the single contact.
     - Fixed in the placement (tests/test_layout.py). rr_sync2_1 places in 27 sites and rr_sync3_1 in 38 by the rules alone, and in 28 and 39 with the widening of single nodes that the drawn stage needs. The link's mcon clears stage 2's clock pads on the row at 0.51 um only (D4).
   * - P7
     - low
     - In the sketch the master gate and slave feedback columns each carry a clkn and a clkp mcon at the same x, so the clock tracks must lie two rows apart (1.19 and 1.87 um). On adjacent rows those mcons stand 0.17 um apart against 0.19 um. The rows at 0.51, 0.85, 1.53 and 2.21 um remain for RESET_B.
     - Put clkn on the row at 1.19 um and clkp on the row at 1.87 um.
     - Fixed in the drawn cell (resolve_row/layout/stages.py).
   * - P8
     - none
     - With the clock tracks of the sketch, CLK and D have the rows at 0.85, 1.53 and 1.87 um and Q four rows (resolve_row/layout/pins.py on the sketch). With a RESET_B track across the whole cell at 0.85 or 1.53 um, CLK and D keep two rows only if their li1 reaches 1.955 um.
     - Draw CLK and D up to the row at 1.87 um.
     - Done. CLK and D reach the row at 1.87 um and have three rows by the compiler's pin rule. With a RESET_B track across the whole cell only the row at 0.51 um works (D5).
   * - P9
     - none
     - A C2MOS latch of five columns fits in 0.604 um a column by the same numbers, and rr_sync2_c2_1 comes to about 14.02 um (31 sites against 31), while the devices under unbent pads stay 0.36 um (n) and 0.42 um (p).
     - Keep those sizes.
     - A placement of rr_sync2_c2_1 when its schematic exists.

Review of the layer-plan drawing
--------------------------------

The drawn rr_dfxtp_tg_1 of commit 9f7e601, the tau bench's new starts and the pulse search over both data edges were examined in part, by working concrete cases, without any part in the work. The review ran make views, place and extract on a clone, ``signoff run signoff/resolve_row.toml --only drc,lvs,abutment,lef,pex,logic`` (all passed), KLayout scans of the GDS, compiler placements of its own C2MOS sticks, OpenROAD pin access with global and detailed routing on 14 instances beside dfxtp_1, inv_1 and buf_2 in four orientations (every pin reached, no violations), the hand calculation at tt and ss, one full tau deck and ten divergence searches at tt, and two small ngspice checks. It did not run characterisation, pytest, tau at ss or the faults check, and drew no synchroniser.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 27 20

   * - id
     - severity
     - failing case
     - state
     - covered by
   * - D1
     - high
     - RESET_B of rr_sync2r_1 has met1 rows but no li1 landing. Across the latches the rows at 0.51, 0.85, 1.53 and 2.21 um are free, but in the master feedback the m run tops out at 0.935 um and the mb run starts at 1.425 um, 0.49 um where a pad needs 0.51, and in the slave forward 0.31 um. One mcon with its own landing was found, on the row at 0.85 um over the slave gate column (GDS scan).
     - Open. L3 is open again. The stage's runs must move, or RESET_B must arrive on poly from a pad outside the latch, when rr_sync2r_1 is drawn.
     - ``project:reset_release_bench``, ``project:reset_landing``
   * - D2
     - medium
     - The divergence searched along the line on which both loop nodes move together, which lies close to the separatrix. The master's boundary lay 21.7 mV from the hand balance and moved 9.9 mV for each mV of error in it, the slave's 13 mV a mV, and a 4 mV error left the 40 mV bracket without a straddle.
     - Fixed. The search now moves the loop across its separatrix from the balance, and the boundaries lie within 1 mV of it (tests/test_tau.py). A method that fails is still only a warning in ``make tau``, and the row tau_agree_dfxtp_tg then fails in signoff.
     - tests/test_tau.py, the bench tau_dfxtp_tg
   * - D3
     - medium
     - The placement rules are too loose for a C2MOS latch. The 0.68 um rule widens a node between two split clock columns only when the node beyond is strapped too, and the pad rule takes 0.135 um for every pad where a wide pad needs 0.165. A two-stage C2MOS stick places in 28 sites where 31 are needed (arithmetic on compiler placements).
     - Open. The flip-flop and the placed synchronisers are not affected, because their split columns stand between strapped nodes or beside tall pads.
     - ``project:placement_rules_c2mos``
   * - D4
     - low
     - The island that starts stage 2 stands 0.34 um from stage 2's first column, so an mcon pad for the stage1_q link clears that column's clock pads only on the row at 0.51 um.
     - Closed differently. On the row at 0.51 um the link's mcon half covered the island's n diffusion contact, which the compiler refuses. The drawn cell moves the island 0.095 um toward stage 1 and runs the link on the row at 1.53 um, where its pads clear the clock drops. The link leaves stage 1 from the middle of the slave feedback run, because an mcon on the stage1_q island would stand 0.17 um from the one on stage 2's island. The fault patch removes the mcon on stage 2's island.
     - the [[fault]] entries sync2_drop_stage_contact_lvs and sync2_drop_stage_contact_logic
   * - D5
     - low
     - A RESET_B track across the whole cell works on the row at 0.51 um only, because the vertical drop pads at the end islands stand 0.125 um from a track on the other free rows.
     - Open, with D1. P8 overstated the free rows.
     - ``project:reset_landing``
   * - D6
     - low
     - CLK and D stand 0.34 um apart, so their mcon pads on one row come 0.05 um (horizontal) or 0.11 um (vertical) apart, and the pin rule judges each pin alone. OpenROAD reached every pin in its run, CLK on the row at 1.53 um and D on 0.85 um.
     - Open. The rule should ask for distinct rows for neighbouring pins.
     - ``project:pin_access``
   * - D7
     - none
     - The three-parameter lead keeps full precision (the sum's error was at most 2.2e-26 s over six values), and several ``stop when`` conditions are all required.
     - Held.
     - tests/test_tau.py
   * - D8
     - none
     - Each of the four pulse searches is checked before the wider is kept. A glitch of Q that crosses half the supply and returns is scored by its first crossing, which is older than this change.
     - Held.
     - tests/test_char.py
   * - D9
     - low
     - The tau review's state quoted the divergence of the first drawing's slave at tt. The slave's bisection at tt reads 64.8, 67.5, 112.2 and -50.0 ps a unit of ln, and the upward jump at its floor is not flagged.
     - Fixed in the text. The jump stays with the noise floor.
     - ``project:tau_noise_floor``

Review of the characterisation flow
-----------------------------------

The characterisation flow of commits 40aa3db to c66e17b was read against the Characterisation, Build, Tests and CI sections of the architecture: resolve_row/char, resolve_row/liberty.py, resolve_row/verilog.py, the Makefile, .ci/run, signoff/resolve_row.toml, signoff/pending, the README, doc/rr_dfxtp_tg_1.rst, the records and views in build/, and the arcs report of the clean copy in the last ``signoff`` faults run. Figures quoted from the views are those of c66e17b. Commit 0565dc5 (eight search steps, a Liberty table on the datasheet) landed during the review and was not read, apart from a comparison of its constraint entries with the converged values (C2). Every run was made on a copy of the tree at c66e17b with the project's own code and the netlists of build/extracted, with at most two ngspice processes at a time. The tt grid ran ``resolve_row.char.timing.constraint_deck`` for setup and hold at clock and data slews of 0.01, 0.04, 0.15, 0.5 and 1.5 ns with chgtol 1e-16 and 12 steps (575 CPU seconds), and the ss grid did the same at 0.01, 0.5 and 1.5 ns (214 CPU seconds). Values called converged below come from these two runs. The tolerance runs repeated the shipped 2 by 2 grid at chgtol 1e-14, with 6 steps at tt and with 12 steps at tt and ss. The energy run drove CLK and D with 40 ps ramps at a 4 ns period with 8 fF on Q at tt. The cost runs were ``python3 -m resolve_row.char`` at tt alone and beside one other ngspice. OpenSTA 3.1.0 was run on one instance of the cell (``report_checks``, ``report_check_types -max_slew`` and ``write_sdf`` at set input slews), ``signoff run signoff/resolve_row.toml --only rebuilt`` was run with two edits of views/lib, and one deck measured the off current of a 1 um nfet_01v8 and pfet_01v8_hvt.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - id
     - severity
     - failing case
     - suggested fix
     - test or run
   * - C1
     - high
     - The setup and hold tables have two points on each axis (0.01 and 0.5 ns), while CLK and D carry max_transition 1.5 ns, so STA interpolates between distant points and extrapolates past 0.5 ns without a slew violation. Inside the grid at tt the table gives a setup of 147.6 ps for D rising at CLK 10 ps and D 150 ps where the converged value is 161.6 ps, and a hold of -2.0 ps for D falling at CLK 150 ps and D 10 ps where it is 7.5 ps (D rising -11.6 against -2.9 ps). Past 0.5 ns the shortfall reaches 200 ps. With CLK at 1.5 ns and D falling at 0.15 ns, OpenSTA's ``report_checks`` uses a library setup of -139.5 ps against a converged 11.5 ps (D rising -161.5 against 42.7 ps). With CLK at 0.15 ns and D rising at 1.5 ns it uses a library hold of -314.6 ps against -146.8 ps. At ss the setup of D rising at CLK 1.5 ns and D 10 ps reads -291.8 ps against -64.0 ps, and the hold of D rising at CLK 10 ps and D 1.5 ns reads -557.1 ps against -413.0 ps. ``report_check_types -max_slew -violators`` lists nothing for either pair of slews. Inside the grid other points are up to 35 ps pessimistic (setup of D falling at CLK 150 ps and D 40 ps).
     - Index both axes at 0.01, 0.15, 0.5 and 1.5 ns. Built from the converged tt values, that table stays within -3.3 to +4.8 ps of every point of the 5 by 5 grid, but it would take tt to about 200 CPU seconds a cell and corner, past the budget. The cheaper form is 0.01, 0.15 and 0.5 ns with max_transition 0.5 ns on CLK and D, which stays within -2.9 to +4.8 ps up to 0.5 ns for about 33 CPU seconds more a corner.
     - A release run of the constraint grid at each corner that fails where a value interpolated from the Liberty lies more than 2 ps below the converged one, as the tt and ss grids above
   * - C2
     - low
     - The searches run at chgtol 1e-14 and stop after 6 steps. Seven shipped entries are smaller than the converged values: at tt the setup of D falling at CLK 10 ps and D 500 ps (335.9 against 340.4 ps), of D rising at the same slews (221.4 against 225.7 ps), the hold of D falling at CLK 500 ps and D 10 ps (64.3 against 68.7 ps), of D rising at the same slews (20.7 against 21.5 ps) and of D rising at CLK and D 500 ps (-76.3 against -74.3 ps), and at ss the setup of D rising at CLK and D 10 ps (200.6 against 202.7 ps) and at CLK 10 ps and D 500 ps (370.4 against 372.7 ps). Searched for 12 steps at chgtol 1e-14, entries fall up to 6.8 ps below the converged value (ss setup of D rising at CLK 10 ps and D 500 ps, 365.9 against 372.7 ps), so the looser tolerance moves the boundary to the failing side. The comment in resolve_row/char/spice.py gives the 7 ps of agreement without its sign. The 6 steps leave other entries up to 41.0 ps pessimistic (ss hold of D falling at CLK 500 ps and D 10 ps, 149.0 against 108.0 ps). The tables of 0565dc5, searched for 8 steps, have twelve entries below the converged values, by up to 5.2 ps at tt and 6.2 ps at ss (setup of D rising at CLK 10 ps and D 500 ps, 366.5 against 372.7 ps), because more steps converge on the boundary of the looser tolerance.
     - End every search with one trial at chgtol 1e-16 at the offset found, and move the offset out by the last bracket width until that trial passes. The final trials cost about 10 CPU seconds a corner.
     - A slow test that runs one search of each kind and direction at chgtol 1e-16 and 12 steps at one grid point of each corner and requires the table entry to be no smaller, as the tolerance runs above
   * - C3
     - medium
     - views/verilog/rr_dfxtp_tg_1.v has one ``$setuphold(posedge CLK, D, 0.1451395195, -0.0244791667, notifier)`` with no edge on D and no delayed nets, and its always block clocks D itself on CLK. OpenSTA's ``write_sdf`` for one instance with D at 0.5 ns writes ``(HOLD (posedge D) (posedge CLK) (-0.126))`` followed by ``(HOLD (negedge D) (posedge CLK) (-0.217))``. An annotator matches both entries to the one check and keeps one value (the last one, in the ModelSim user's manual, Standard Delay Format timing annotation, optional edge specifications), so D rising is held to -217 ps where its own entry is -126 ps and the converged hold of D rising at CLK 10 ps and D 500 ps is -137.0 ps. Six of the eight hold entries at tt are negative. Where negative limits are honoured, a D rise 10 ps before CLK lies outside the window of the specify values (setup 145.1 ps, hold -24.5 ps) and raises no violation, and the model clocks in 1 while the cell keeps 0 (converged hold of D rising -27.4 ps at CLK and D 10 ps). Where they are not, the hold is taken as 0 and the model writes x.
     - Write ``$setuphold(posedge CLK, posedge D, ...)`` and ``$setuphold(posedge CLK, negedge D, ...)`` from the rise and fall entries, with delayed nets CLK_delayed and D_delayed, and clock D_delayed on CLK_delayed, as the kit's model of sky130_fd_sc_hd__dfxtp_1 does.
     - tests/test_verilog.py, the two edge checks with their entries and the delayed nets. The tests set the notifier themselves because Icarus Verilog does not evaluate timing checks, so the SDF case needs a simulator with negative timing checks.
   * - C4
     - low
     - The D energy is taken while CLK is high (``pin_deck``, data edges after the third rising clock edge) and the CLK energy with D still, so the switching of the master latch on a new D value is in no Liberty entry. In the energy run the supplies less the load's C V^2 give 76.0 fJ a cycle when D toggles every cycle while CLK is high and 74.1 fJ when it toggles while CLK is low, against 61.3 fJ from the Liberty entries at that grid point (clock rise and fall 37.7 fJ, half of Q's rise and fall power 20.8 fJ, half of D's 2.8 fJ). With D held the run gives 37.7 fJ, equal to the clock entries. Power taken from the Liberty is therefore 17 to 19 percent low at activity 1, which the reference bench confirms (internal power 18.79 uW for alpha1 at 4 loads against about 15.3 uW from the entries at the bench's slews). The kit's dfxtp_1 has D entries of the same size (5.47 and -0.43 fJ at tt), so the comparison with the kit is unaffected.
     - Take the D energy with CLK low, where the master follows D, so that its switching is counted once on every D edge.
     - The energy run as a test, comparing the supplies over four cycles at activity 1 with the Liberty entries within 5 percent
   * - C5
     - low
     - resolve_row.char.cost prints "over" and still exits 0 (tests/test_cost.py expects 0 at 190 CPU seconds), so no CI run stops on the budget. The kit's reference runs (29.0 and 29.3 CPU seconds) are counted in no row of the budget. The records are written in the ``make -j2`` step on an 8-CPU machine, the lightest load of the CI run, while the README reports up to twice that under ``make -j8`` and a 2-core runner is fully loaded at ``-j2``. The readings themselves repeat: the tt characterisation took 71.1 CPU seconds alone and 77.9 beside one other ngspice, against 66.6 in the build.
     - Exit with an error when a cell and corner is over the budget, give the kit's reference runs a row, and set the per-cell figure from the 2-core timing run.
     - tests/test_cost.py with exit 1 just over the budget, ``project:ci_two_core_timing``
   * - C6
     - low
     - Q's max_transition is the largest table entry, 1.83 ns at tt and 2.45 ns at ss, with max_capacitance 0.128 pF at both corners, while CLK and D and every input of the kit allow 1.5 ns. The kit's dfxtp_1 gives 1.498 ns and 0.1025 pF at ss. A Q net of 100 fF at ss (about 1.9 ns) meets the cell's own limits and is reported only at load pins that carry a limit.
     - Set max_transition 1.5 ns on Q and max_capacitance at the load where the slower edge reaches 1.5 ns (about 0.105 pF at tt and 0.078 pF at ss).
     - tests/test_char.py, in place of test_q_max_transition_is_the_greatest

Checked and held:

* The rebuilt check bites. On a copy, the setup of D falling at CLK and D 10 ps in views/lib/resolve_row__tt_025C_1v80.lib moved from 0.1451 to 0.1441 ns (0.7 percent) passed, and to 0.1421 ns (2.1 percent) failed. The Liberty is held to signoff's 1 percent, and views/verilog copies six Liberty numbers exactly.
* The ramp-driven delay tables stand for a placement. At the reference bench's CLK slew of 33 ps and 9.2 fF they give clock-to-Q of 408.5 ps rising and 388.1 ps falling against 415.2 and 389.7 ps on the inverter-driven bench, and setup and hold 14 to 24 ps larger than the bench's.
* Every search's reference delay agrees between setup and hold at each clock slew within 2.5 ps, so no push-out was measured against a delay that was already pushed out. The shipped searches, run again, gave the shipped tables exactly.
* Leakage at gmin 1e-15 matches signoff's arcs, which reads 9.945 pW at gmin 1e-15 for CLK&!D&Q against 9.946 pW in the Liberty (53.42 pW at its own gmin). The ss figure of 27 pW against 14.65 nW for the kit's dfxtp_1 follows from the device models, in which a 1 um nfet_01v8 that is off draws 3.6 pA at ss and 100 C against 2.0 pA at tt and 25 C.
* The narrowest CLK pulse at 0.5 ns slew (0.85 ns) is the floor that the ramps allow. The kit's dfxtp_1 gives the same kind of floor (0.833 and 2.5 ns at 0.5 and 1.5 ns).
* ``project:reference_timing_loads`` holds. A cell and corner takes 117 CPU seconds, and four further loads at 24 CPU seconds each pass 180.
* Every item of the Characterisation and Tests sections that applies to rr_dfxtp_tg_1 is built or pending. EDP is computed (edp_fj_ps in each reference report), though the datasheet shows PDP only.

The findings were then taken up as follows. Figures are those of ``make`` and ``signoff run signoff/resolve_row.toml`` on the tree that carries this table.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - id
     - state
     - covered by
   * - C1
     - Fixed in the cheaper form. The setup and hold tables are indexed at 0.01, 0.15 and 0.5 ns on both axes, and CLK and D carry max_transition 0.5 ns, so STA flags a slower input instead of extrapolating. The characterisation of rr_dfxtp_tg_1 then read 95.6 and 96.8 CPU seconds at tt and ss, and 157 and 150 with the reference bench, within the budget of 180. The release run over the full grid is not built.
     - signoff arcs (one grid point), ``project:constraint_grid_release``
   * - C2
     - Open. Searches still run at chgtol 1e-14, so an entry can lie up to about 7 ps below the strict value. This is inside the margin that signoff arcs allows, and it is listed.
     - ``project:search_tolerance``
   * - C3
     - Partly fixed. The model carries one ``$setuphold`` for each edge of D with that edge's own setup and hold, so an SDF annotator no longer keeps one hold for both. The delayed nets that a simulator needs to honour a negative limit are not written.
     - tests/test_verilog.py, ``project:verilog_negative_limits``
   * - C4
     - Open. D's internal energy is taken with CLK high, the state in which signoff's arcs check simulates it, as the kit's dfxtp_1 does. The master's switching on new data is in no entry.
     - ``project:data_energy_state``
   * - C5
     - Kept as it is. The cost line is a report, because no gate of the project is set in seconds. The kit's reference runs are printed by the build with their CPU seconds and are not counted against a cell. The figure for a 2-core runner comes with the timing run of ``project:ci_two_core_timing``.
     - the build log, ``project:ci_two_core_timing``
   * - C6
     - Fixed. Q carries max_transition 1.5 ns and max_capacitance where the slower edge at the fastest clock reaches 1.5 ns, interpolated between grid points.
     - tests/test_char.py
   * - C7
     - Found later, when the flip-flop drawn in the layer plan failed signoff's arcs on the low pulse of CLK at ss (368.1 ps in its table, a failure at 386.5 ps in ngspice from CLK=1 D=0 Q=1). The pulse searches moved Q from 0 to 1 only. They now run for D rising and for D falling and keep the wider pulse. The first drawing's low pulse rose from 383.8 to 448.8 ps at ss and from 235.4 to 245.2 ps at tt, and the layer-plan drawing's from 368.1 to 432.8 ps at ss, in runs of ``make``.
     - tests/test_char.py, signoff arcs
   * - C8
     - Found later: setup and hold trials began about 0.4 ns (tt) after D's first move, before the master had settled, which put entries up to 58 ps off. Trials and their reference delays now start from a settled cell.
     - tests/test_settled_constraints.py, tests/test_char.py


Review of the tau measurement
-----------------------------

The tau measurement of commit fc37804 was read against the Metastability, Sign-off configuration, Tests and CI sections of the architecture and rows R1, R5 and R9: resolve_row/tau, the boundary search in resolve_row/char/search.py, the metastability attributes of resolve_row/liberty.py, the Makefile, the bench tau_dfxtp_tg, the tau tests, the README and the datasheet section. The runs were made on a copy of that tree with the netlists of build/extracted: sweeps of fixed offsets around a recorded boundary, one divergence search with reltol 1e-5, two slave-phase runs that print the loop nodes at the falling edge of CLK, and checks of the fit in Python. pytest, the window test, ``signoff`` and the kit's searches were not run in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - id
     - severity
     - failing case
     - suggested fix
     - test or run
   * - T1
     - high
     - Near the boundary the outcome of a trial is not monotonic in the offset. For the master divergence of rr_dfxtp_tg_1 at ss, offsets of +1e-6, -3e-8 and -3e-7 V from the recorded boundary resolved low while their neighbours resolved high, and the time still rose out to -1e-5 V, so the search had stopped on a flip some 2e-5 to 5e-5 V from the real boundary and every deep point read about 3287 ps. The bisection trials ran without ``reset``, so a transient halted by ``stop`` was resumed by the next ``tran`` (112 warnings of a breakpoint in the past at ss), and the slave's bisection points read 1042.7 ps against 1099.7 ps at 1e-14 s at tt when run again in a fresh process. A search with reltol 1e-5 moved the boundary by 1.29 mV and left decade slopes of 231.5, 198.4, 105.3 and 25.1 ps.
     - Start every trial from a reset. Find the noise floor and fit only above it.
     - Fit points run again in a fresh process, a sweep about each boundary
   * - T2
     - high
     - The longest agreeing run could be a flat floor. With the two deepest decades of the slave divergence at ss set to 1.00 and 0.95 ps the fit gave tau 0.97 ps, and with three floor decades of 3.0, 2.9 and 2.8 ps it gave 2.90 ps.
     - Take the plateau and end the series where the slope collapses.
     - tests/test_tau.py
   * - T3
     - medium
     - A fit point on the wrong side of the boundary was dropped, but deeper points, no better placed, were kept (1e-7 to 1e-9 V in the master divergence at ss).
     - Drop every point past the first one on the wrong side.
     - tests/test_tau.py
   * - T4
     - medium
     - At the boundary of the slave's bisection search the master has already swung 76 percent of the supply at tt (m 0.045 V, mb 1.413 V at the falling edge) and 75 percent at ss. The slave lands at its threshold because the closing gate cuts off a decided master, and 1 fs moves the slave by about 1e-5 V, inside the floor of T1. The README and a comment in bench.py said the master was still undecided.
     - Shorten the clock-high phase until the master's spread at the falling edge is small, or derive it from the master's own points. Correct the text.
     - a print of the master's spread at the falling edge, with a limit
   * - T5
     - medium
     - The window count of 20 trials within 40 percent accepted a window twice too large (about 2.5 late trials against 3 allowed).
     - 40 trials within 30 percent.
     - tests/test_tau_second_measures.py
   * - T6
     - low
     - The datasheet gives per-period tau over the kit's per-period tau (1.06 and 1.39), while the spec row reads the worse loop over the kit's per-period tau (1.08 and 1.41).
     - Print the spec figure, or label both.
     - tests/test_datasheet_tau.py
   * - T7
     - low
     - The CPU seconds in project:tau_budget were not those of the records.
     - Quote the records.
     - signoff/pending
   * - T8
     - low
     - agree_pct was tested with the slave disagreeing more in both cases.
     - Add the other order.
     - tests/test_tau.py
   * - T9
     - low
     - The master loops at ss are compared with the hand calculation through one method each.
     - Revisit after T1.
     - tests/test_tau_second_measures.py

The reviewer found sound the time of a fit point at 90 percent spread, the stop of a trial at the rails, abstol 1 pA, the .ic on every piece of a loop net, the handling of a method without a fit, and T0 with the worse loop's tau turned about the centre of the deep points (2 x 1e-13 x exp(1737 ps / 238.7 ps) = 0.289 ns, as then shipped). The count of late outputs with 40 trials later found T0 twice too large: 6 of 40 trials were late where 10 were expected, none of them with D after the boundary, and T0 now counts the capture side only (11 of 40 late, 10 expected).

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - id
     - state
     - covered by
   * - T1
     - Partly fixed. Every bisection trial and fit point now starts from a reset, as the divergence trials already did. The divergence runs take their largest time step near a hundredth of tau (1 ps at tt, 2 ps at ss), which kept the master divergence of rr_dfxtp_tg_1 at ss within 5 percent over four decades (237.6, 236.9, 242.0 and 248.5 ps) where a step written as 25 ps had read 201.1, 95.2 and 9.2, and the bisection runs take 5 ps at tt and 30 ps at ss. Until the deck printed its steps in full it rounded them to one digit, so the steps written as 2.5 and 25 ps ran as 2 and 30 ps; the figures here are from the steps that ran, and the table now holds those. Fit points now halt at the rails as the search trials do and then run on for the settling time. This cut the deck of rr_dfxtp_tg_1 from 201.6 to 95.6 CPU s at ss and from 104.5 to 79.7 at tt (the whole deck run alone before the change, and four decks at once after it, on this 8-core machine). The halt's condition on the time had made ngspice put a time point on it in the middle of the hang, in the search trials only; it now reads the time from a source whose voltage is the time, so that trials and points integrate alike. The bisection figures are unchanged, and the divergence figures moved by up to 2 percent (rr_dfxtp_tg_1's slave at ss, 254.2 to 249.4 ps). The divergence searches then started both nodes at one voltage over the whole supply, and on the flip-flop drawn in the layer plan that line met the separatrix far from the balance (1.31 V against 0.79 V at tt), where the decades scattered. They now start at each loop's balanced state, from the hand calculation, moved across the separatrix with the latch node up and the other node down, within 40 mV. Along the line on which both nodes move together, which lies close to the separatrix, the boundary had moved 10 to 13 mV for each mV of error in the balance (review row D2); across it the boundaries lie within 1 mV of the balance. In the last ``make tau`` every divergence of the drawn cell and of dfxtp_1 has its first three decades within 0.4 ps (from 1 mV down), and only the drawn cell's master falls off deeper, at the noise floor (72.2, 72.6, 72.6, 41.9, 13.2 and 1.4 ps a unit of ln at tt). The deepest bisection points still scatter, so several fits rest on three points, and no floor is measured yet.
     - tests/test_tau.py, ``project:tau_noise_floor``
   * - T2
     - Fixed. The deep region is the longest run of decades whose slopes lie within 10 percent of the run's largest, the run of larger slopes on a tie, and the series ends at the first decade whose slope is less than half of a wider one.
     - tests/test_tau.py
   * - T3
     - Fixed.
     - tests/test_tau.py
   * - T4
     - Partly fixed. The clock-high phase of the slave's search is 180 ps at tt and 360 ps at ss, the shortest tried on rr_dfxtp_tg_1 that still held a capture (150 ps at tt did not). Its bisection slope then reads 68.9, 69.6, 36.9 and 18.7 ps a unit of ln(offset), decade by decade, at tt and 243.9, 238.1, 225.0 and -18.9 at ss, against 72.4 and 254.2 ps by divergence. The phase is not derived from the master's points, and the master's spread at the falling edge is not printed.
     - ``project:tau_slave_phase``
   * - T5
     - Fixed before the review's report arrived, and the count then found T0 twice too large, as above.
     - tests/test_tau_second_measures.py
   * - T6
     - Fixed. The datasheet gives both figures, per-period over per-period and the cell's tau over the kit's per-period tau (ratio_to_kit).
     - tests/test_datasheet_tau.py
   * - T7
     - Fixed. The row quoted the records of the last ``make``, and was removed once the bench met its budget (83.3 and 105.9 CPU seconds in the ``signoff run`` of commit 25768e0).
     - signoff/pending, the bench tau_dfxtp_tg
   * - T8
     - Fixed.
     - tests/test_tau.py
   * - T9
     - Open with T1.
     - ``project:tau_hand_calculation_ss``


Review of the drawn rr_sync2_1
------------------------------

The drawn rr_sync2_1 of commits 9fca706 and 2c78255 was examined by working concrete cases, without any part in the work. The runs were made on a copy of commit 2c78255 (``git archive`` into /tmp/rr_review), where ``make build/gds/rr_sync2_1.gds`` gave the same .mag and LEF as build/, and on a second copy with tests/faults/sync2_drop_stage_contact.patch applied. The review ran:

* ``signoff run build/scratch_review/resolve_row.toml --only drc,lvs,abutment,lef,original,pex -v`` on the first copy (all six passed, as in build/scratch_layout/run1.txt) and ``--only lvs`` with rr_sync2_1 alone on the patched copy (failed);
* a Magic extraction with resistance of the patched GDS, in the form of signoff's own script;
* ngspice, one thread and one folder a run, on the RC netlist written by signoff pex and on the patched extraction, at tt_025C_1v80 and ss_100C_1v60: a 20-cycle data pattern with 17 checked outputs, CLK slews up to 6 ns, the internal clock edges, a late copy of stage 2's clocks, and the moves of m2 and stage1_q at each clock edge, with 5 fF on Q and the chain of two dfxtp_1 from build/extracted beside it;
* OpenROAD with the LEFs and tracks of the sky130hd platform: pin access, global and detailed routing of 13 abutted instances in two rows;
* a reading of resolve_row/layout/stages.py, the cell's CDL and LEF, the fault patch, resolve_row/sites.py with its bench, and the lines of resolve_row/hold.py (commit 7d7159a) that define its margin.

pytest, characterisation, Liberty, the logic, arcs, spec and faults checks of signoff (the commits under review had no Liberty for the cell), the tau bench, the hand calculation, minimum pulse widths and every corner other than tt and ss were not run. Commits 7d7159a (XMPCK2 widened to 0.86 um) and abc1b49 landed during the review, and every figure below is for the cell of 2c78255, with XMPCK2 at 0.64 um. The scripts and logs are in build/scratch_review/scripts.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 27 20

   * - id
     - severity
     - failing case
     - state
     - covered by
   * - S1
     - none
     - No li1, poly or diffusion path survives the fault patch. In the patched extraction the input island is a net of its own, which holds the source and drain of XMNTM2 and XMPTM2 and 0.46 fF to the substrate, with no coupling capacitance to stage1_q. signoff lvs on the patched copy reports that net at (6.185, 0.235) um with 1 nfet and 1 pfet source/drain. In ngspice on the patched netlist Q stayed at 0 for all 17 checked cycles at tt (4 ns period) and at ss (6 ns), 10 of them wrong, while the unpatched cell gave all 17 right at both corners.
     - Held. The contact is the one mcon of the link on the input island, and it serves both devices of stage 2's gate through the island.
     - ``project:stage_contact``, ``project:fault_sync2_drop_stage_contact``
   * - S2
     - low
     - The committed sign-off does not cover the drawn cell. At 2c78255 (and still at abc1b49) signoff/resolve_row.toml and the Makefile list rr_dfxtp_tg_1 alone, so ``make check`` neither builds nor signs off rr_sync2_1, and the pass rests on build/scratch_layout/resolve_row.toml. The two [[fault]] entries of the stage-contact patch exist only as uncommitted edits, and signoff/pending still says that the contact and its patch come with rr_sync2_1 (``project:stage_contact``, ``project:fault_sync2_drop_stage_contact``) and that rr_sync2_1 is not drawn (``project:cells``).
     - Fixed. rr_sync2_1 is in the cells of the Makefile and of signoff/resolve_row.toml, with the [[fault]] entries sync2_drop_stage_contact_lvs and sync2_drop_stage_contact_logic, and the three pending rows are gone or reworded. D4 is closed, because the drawn cell reaches the island on the row at 1.53 um with the island moved 0.095 um toward stage 1.
     - signoff faults (lvs and logic entries), signoff/pending
   * - S3
     - low
     - The link takes the row at 1.53 um from x 5.35 to 6.38 um, between the stages. Over the span of both stages the rows at 0.51, 0.85, 1.53 and 2.21 um had been free of met1, and 0.51, 0.85 and 2.21 um remain. A track across the whole cell still works on 0.51 um only, because the clkn drop at x 0.07 to 0.30 um and the clkp drop at x 12.21 to 12.44 um stand 0.125 um from a track on the other rows (D5). D1 is unchanged in both stages. The drawn row leaves 0.51 um to RESET_B, which the row at 0.51 um named by D4 would have taken. A RESET_B track on 0.51 um would leave Q three rows (0.85, 1.53 and 2.21 um).
     - Open with D1 and D5. Keep the link on 1.53 um in rr_sync2r_1 and rr_sync3_1, and plan RESET_B on 0.51 um across the cell, or on 0.85 or 2.21 um over the stages, when the landing of D1 is found.
     - ``project:reset_landing``, ``project:reset_release_bench``
   * - S4
     - none
     - Pin access holds. CLK and D have the rows at 0.85, 1.53 and 1.87 um and Q the rows at 0.51, 0.85, 1.53 and 2.21 um, none of them touched by the link. OpenROAD placed 7 rr_sync2_1 (N, FN, S and FS) abutted with 4 dfxtp_1, one inv_1 and one buf_2 in two rows, completed pin access with no DRT-0073, and routed all 15 nets with no violations after detailed routing. At every instance CLK and D took different rows (0.85 and 1.87 um), and Q took 0.51 or 2.21 um.
     - Held. D6 still stands for the compiler's rule.
     - ``project:pin_access``
   * - S5
     - low
     - The clkn drop on the end island stands 0.07 um from the cell's left side (met1 x 0.07 to 0.30 um, y 1.045 to 1.335 um), where the kit's dfxtp_1 keeps its met1 0.57 um or more from either side. To the right of a dfxtp_1, that cell's Q (li1 at x 7.105 to 7.275 um, y 0.865 to 1.445 um) cannot take an mcon on the row at 1.19 um, because the mcon's met1 pad comes 0.095 to 0.125 um from the drop. Two cells whose drops face each other (FN beside N) stand exactly 0.14 um apart. Q of that dfxtp_1 was still reached on another row in the OpenROAD run, and rr_dfxtp_tg_1 has the same drop.
     - Open. Keep met1 at least 0.21 um inside each side, for example by joining the end clkn island to the track on li1 from the next clock column. Otherwise record the edge in the cell description.
     - the OpenROAD run of ``project:pin_access``
   * - S6
     - low
     - The clock buffer is that of rr_dfxtp_tg_1 (XMNCK1 0.42, XMPCK1 0.64, XMNCK2 0.36 and XMPCK2 0.64 um), while the CDL gives "wider: drives eight clock gates of each phase" for three of those devices. At ss with a 50 ps CLK edge, clkn falls in 170 ps and rises in 444 ps and clkp rises in 334 ps and falls in 248 ps (10 to 90 percent), against 111, 277, 177 and 143 ps in rr_dfxtp_tg_1 and 103, 275, 157 and 120 ps in dfxtp_1. clkp crosses half the supply 363 ps after CLK rises and 460 ps after it falls (227 and 296 ps in the flip-flop). CLK to Q is 657 ps rising and 737 ps falling, against 607 and 585 ps for rr_dfxtp_tg_1 and 515 and 530 ps for dfxtp_1. The tracks add little: clkn is 12.06 um and clkp 10.91 um of met1 (7.07 and 5.92 um in the flip-flop), with 5.01 and 4.46 fF of wiring, and the farthest clock gate lags the buffer output by at most 7 ps at ss. No case failed (S7).
     - Partly fixed. XMPCK2 is 0.86 um (for the stage-to-stage hold, S7) and XMNCK2 0.42 um (nfet_01v8, for the clkp fall), each with its own reason in the CDL. XMNCK1 and XMPCK1 keep the flip-flop's 0.42 and 0.64 um, because at 0.52 and 0.86 um the first column's diffusion came within licon.14 and poly.4 of the CLK and D pads (signoff drc on a copy), so a wider first inverter needs those pads moved (``project:sync2_clock_buffer``).
     - the Liberty characterisation of rr_sync2_1 (clock-to-Q and pulse widths), the bench hold_sync2
   * - S7
     - none
     - The stage-to-stage hold margin is positive with room to spare. With both stages on the same clocks, m2 moved at most 132 mV (tt) and 107 mV (ss) when stage1_q fell after a rising edge and 31 mV when it rose, at CLK edges of 10 and 500 ps. The data pattern gave Q exactly two edges after D at CLK slews of 0.5, 1.5, 3 and 6 ns at ss and 0.5 and 1.5 ns at tt, as did the chain of two dfxtp_1 at ss. With the eight clocked devices of stage 2 driven by an ideal late copy of clkn and clkp (their gates kept on the nets as 0.8 fF each), stage 2 took the value of the same edge only at a delay of 400 ps at tt (300 ps held) and 600 ps at ss (500 ps held). The margin of 7d7159a (-1.8 ps at tt with XMPCK2 at 0.64 um) takes the time at which stage1_q has moved 10 percent less the time at which the master gate's current falls below 100 nA a square, so it marks no failure.
     - Held. The bench hold_sync2 keeps the stricter margin of 7d7159a as a spec row of the project's own (hold_sync2, at least 0 ps), because it needs no late copy of the clocks, and prints the margin of the device that passes the new level fully beside it. With XMPCK2 at 0.86 um the stricter margin is positive at both corners. Its second measure is the data pattern of the same bench (hold_race_sync2, no Q one edge early).
     - the bench hold_sync2, tests/test_hold.py
   * - S8
     - none
     - When stage 2's master gate opens on new data at the falling edge, m2 still holds the last cycle's level and pulls stage1_q by up to 230 mV at ss and 391 mV at tt, while s1 and s2 move by 84 mV at most and Q by 20 mV. No bit flipped at CLK slews of 10 ps, 0.5 and 1.5 ns. Stage 1's slave loop therefore resolves with m2 on its node and a kick of that size toward the old level at every falling edge after a change, which shifts its capture boundary but not its tau.
     - Held. The tau bench of rr_sync2_1 must read the slave loop on the whole extracted cell, with stage 2 attached, as it is planned.
     - the bench tau_sync2 (tau_agree_sync2 and tau_vs_kit_sync2 passed in the signoff run of commit fbbc631)
   * - S9
     - none
     - The antenna figures of build/lef/rr_sync2_1.lef hold. CLK has 0.159 um2, the gates of XMNCK1 and XMPCK1 ((0.42 + 0.64) x 0.15), D has 0.126 um2 ((0.42 + 0.42) x 0.15), and Q 0.43035 um2 of diffusion, the drains of XMNQ (0.18525) and XMPQ (0.2451) in the extraction. dfxtp_1 gives 0.159, 0.126 and 0.429 um2, so CLK loads a router with half the gate area of the kit chain. Every internal net on met1 (clkn, clkp and stage1_q) reaches a drain through li1 before met1 is patterned, and signoff runs no antenna rules.
     - Held.
     - signoff lef
   * - S10
     - none
     - The cell abuts itself, rr_dfxtp_tg_1 and the kit's cells in every flip. signoff abutment, which places every pair of row cells in every flip with three kit cells, passed on 34 junctions in 10 rows, and in its array (abutment/placed.gds) rr_sync2_1 stands in all four orientations, found from the end of its clkn track. The OpenROAD run of S4 abutted it with dfxtp_1, inv_1 and buf_2 in all four.
     - Held.
     - signoff abutment
   * - S11
     - low
     - The cell is 28 sites against 32 for two dfxtp_1, so sites_sync2 passes with 4 saved, but the ratio is 0.875 against the stretch goal of 0.8, which needs 25 sites (11.50 um, 0.575 um a column). The sites bench of 2c78255 prints 28, 32, 4 and 0.875 from the LEFs.
     - Open. Three sites need the compiler to place the p and n rows apart (``project:stick_style``), because P5 gives at most 0.055 um a node.
     - sites_ratio_sync2_stretch, ``project:stick_style``


Review of the loop sizing
-------------------------

The loop sizing of commits d05a894, 649e520, dee5b0b and 9221481 (on 85f281d) was examined by working concrete cases, without any part in the work. The bench, compiler, study and schematic changes were read in ``git show``, with the uncommitted text of the loop sizing study and its table. The runs were made on copies under build/scratch_review15 while ``make -j8 all study`` ran on the tree of 9221481:

* the stick compiler on 19 width combinations of rr_sync2_1 (cases c1 to c17 from the variant light of cells/rr_sync2_1/sizing.toml, ck1 and ck2 with the first clock inverter or the input inverter widened), each cell that the compiler drew judged by ``signoff run CONFIG --only drc,lvs``;
* ``signoff run --only drc,lvs,abutment,lef`` on the light cell beside rr_dfxtp_tg_1, and OpenROAD with the LEFs and tracks of the sky130hd platform, placing and routing 13 instances in two rows (7 rr_sync2_1 in N, FN, S and FS);
* an ngspice operating point of each free stage 1 loop, started by ``.nodeset`` at the hand calculation's balance, for all six variants at both corners, on the extracted netlists and records of build/study as the study run labelled 85f281d-dirty left them (copied to build/scratch_review15/snap before ``make study`` rewrote them);
* four runs of the master divergence of the light cell at tt_025C_1v80 with the committed bench, from the hand calculation's balance and from starting states moved off it;
* ``python3 -m resolve_row.hold rr_sync2_1`` at tt_025C_1v80 and ss_100C_1v60 on build/extracted/rr_sync2_1.spice (the light cell);
* ``pytest tests/test_study.py tests/test_layout.py`` (69 passed).

The tau records (build/tau) and the Liberty characterisation (build/char) of the light cell were read from the ``make -j8 all study`` run on 9221481, and the clock-to-Q of the 28-site cell from the Liberty files of the build before it. The full pytest suite, ``make check``, signoff pex, logic, liberty, arcs, spec, rebuilt and faults, the tau bench run alone, corners other than tt and ss, and the final table of the ``make study`` run (still running when this was written) were not run or read.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 27 20

   * - id
     - severity
     - failing case
     - state
     - covered by
   * - Z1
     - medium
     - The committed views describe the 28-site cell while the committed schematic is the light one. At 9221481 views/lef/rr_sync2_1.lef gives SIZE 12.880 BY 2.720, views/mag/rr_sync2_1.mag differs from the light cell drawn from HEAD, and the Liberty files in views/lib were characterised on the old devices. ``make check`` on a clean clone therefore fails the rebuilt check, and a user who takes views/ places a 28-site abstract over a 31-site cell. The README still gives 12.88 um, 28 sites, rr_sync2_1.area_um2 = 35.034 and the sites bench figures 28, 32, 4 and 0.875 (the light cell gives 14.26 um, 31 sites, 38.787 um2, 1 site saved and 0.969). Suggested fix: Run ``make update`` once the study run has finished, and commit views/ with the README figures in the same commit as the schematic.
     - Fixed. The views, the datasheet and the README figures of the 31-site cell were committed in fbbc631, and the rebuilt check passed in the signoff run of that commit.
     - signoff rebuilt
   * - Z2
     - medium
     - Stage 2's slave loop is the slowest loop of the cell at ss_100C_1v60 in every variant, so the rule of row R5 that later stages are not worse than stage 1 still fails. For light, in the study run labelled 85f281d-dirty, it reads 140.6 ps by divergence against 132.6 ps for stage 1's slave by divergence and 128.7 ps for stage 1's worse loop (later_over_stage1 1.09). The flip-flop sizing gave 237.2 against 220.6 ps. The hand calculation cannot see it: it puts stage 2's slave faster than stage 1's (C1 6.26 against 7.64 fF, 52.4 against 58.0 ps at tt), so the load column of the study cannot either. The node sb2 drives the output inverter (0.65/0.86 um), whose gain near mid-rail the 1 GHz capacitance leaves out. That is the likely cause, not shown. The study text says that it shows no case for sizing stage 2 with fewer devices, and ``project:tau_later_stages`` still quotes the flip-flop sizing. Suggested fix: Size stage 2's slave loop or the output inverter against later_over_stage1, or give that figure a spec row. Until then reword the study's last paragraph and update the pending row with the light figures. The stated goal covers stage 1 only, so this does not block it.
     - Open. The loop sizing study now says that stage 2's slave loop is the slowest at ss and that the study gives a case for more, not less, in that loop, and the pending row carries the figures of the variant that the cell takes. The specification's tau rows read stage 1 only.
     - ``project:tau_later_stages``
   * - Z3
     - medium
     - The hand calculation's balance is exact for the light cell but not for every resized loop, and the widened bracket only catches an error across the separatrix. The free-loop operating point agreed with the hand calculation within 0.1 mV for both loops of light and wide at both corners. For feedback at tt it lay 53.6 mV (mb1) and 25.6 mV (stage1_q) away, and for even at tt 30.0 mV (stage1_q). Those divergence boundaries lay 29.8, 14.2 and 17.0 mV from the balance, inside the first bracket of 40 mV, so nothing flagged them. The simulated tau of feedback's master at tt is 0.99 of its hand tau, where every other loop at tt reads 1.08 to 1.20. On the light master at tt the committed bench read 62.6 ps from the balance. Started 100 mV off across the separatrix it doubled the bracket twice (0.16 V) and read 64.7 ps. Started 30 and 60 mV off along the line on which both nodes move together, it found the boundary 3.0 and 5.8 mV away without widening and read 66.6 and 73.3 ps. Suggested fix: Take the balance from an operating point of the free loop started at the hand calculation's state (one op a loop), and fail the loop when the two differ by more than a few mV or when the divergence boundary lies more than a few mV from the balance. Print bracket_v and the boundary in the study table. The light figures stand, because its balance was confirmed.
     - Open. The figures of rr_sync2_1 as drawn stand, because its two balances agree within 0.1 mV. The loop sizing study says that the divergence of the variants feedback and even at tt is less sure.
     - ``project:hand_balance``
   * - Z4
     - medium
     - The bisection step of 1 ps at ss raises the tau bench's cost past the budget of row R1. In the ``make -j8 all study`` run on 9221481 the bench read 263.0 CPU s at tt and 318.9 at ss for rr_sync2_1, and 133.4 and 197.9 for rr_dfxtp_tg_1. The clean-clone CI run of a17e68b read 172.2, 185.5, 86.8 and 90.3. The new readings were taken under -j8 load, which the README says can double them, and the bench was not timed alone. Suggested fix: Time tau_sync2 and tau_dfxtp_tg alone and on two cores before the step is kept, and update ``project:tau_budget_sync2``. If the cost stands, keep 1 ps for the ss bisection of the loop that needs it only.
     - Open. In the signoff run of commit fbbc631 tau_sync2 printed 261.2 and 302.2 CPU seconds and tau_dfxtp_tg 129.3 and 195.6, beside other simulations. The step is kept, because the kit's master at ss has no bisection fit with 10 or 30 ps.
     - ``project:tau_budget_sync2``, ``project:ci_two_core_timing``
   * - Z5
     - low
     - The compiler draws widths past the layer plan's limits without complaint, and the table of widest devices in the study text is wrong in three places. Forward pfets at 1.1 um (c13) broke diff/tap.8 and nwell.1, so their limit is 1.0 um, not 1.135. Feedback nfets at 0.8 um (c15) and 1.0 um (c14) broke diff/tap.9, so their limit is about 0.73 um, not 1.0. XMPSF2 at 1.0 um (c8) broke licon.14 and licon.9 at (12.54, 1.50) um against XMPQ's pad, which is moved 0.51 um onto the sb2 island of the strip before (0.92 um was clean). Neither new rule sees that pad, because it stands across a strip end. Past their own pad rows, XMPMB1 at 0.75 um (c1), XMPTS at 0.55 um (c3), XMPMB2 at 0.55 um (c4), and XMNMB2 and XMNSB2 at 0.42 um (c5) failed licon.14, licon.9 or poly.4, as the table predicts, and so did the first clock inverter at 0.52/0.86 um against its CLK pad (ck1), as row S6 found. signoff drc caught every case, so no bad cell ships, but the study accepts any width from 0.36 to 2.0 um. Suggested fix: Correct the table (forward pfets 1.0 um by diff/tap.8, XMPSF of the last stage 0.93 um by XMPQ's pad, feedback nfets 0.73 um by diff/tap.9). Have the compiler refuse a diffusion that comes within licon.14, licon.9 or poly.4 of any pad, its own, a neighbour's or one across a strip end, and the well rules. Check the sizing table against the same limits.
     - Fixed in the text. The table of widest devices in the loop sizing study gives the three limits found here. The compiler keeps no design-rule checks of its own, because signoff's drc is the only judge of design rules, so it does not refuse a width; every variant of the study passes signoff drc before it is measured.
     - ``make study`` (signoff drc of each variant)
   * - Z6
     - low
     - The study table does not show all that it is said to show. Loads are C1 at tt alone, and C1 depends on the corner: the master load of light is 6.88 fF at tt and 3.67 fF at ss. From wide to light it rose from 6.76 to 6.88 fF at tt and fell from 4.06 to 3.67 fF at ss, while the CDL comment says that the 0.36 um slave gate nfet takes load off that node. The hand tau and agree_pct are read into each row but not printed. Light was chosen over wide, which also meets the goal, on ratios 0.01 (tt) and 0.02 (ss) apart, within the 4.1 to 6.5 percent between the two methods on those loops, and the Choice section gives no reason. Suggested fix: Print the loads at both corners or drop the claim, print the hand tau and agree_pct, and give the reason for light (or take wide, whose slave gate keeps 0.42 um).
     - Fixed. The study's table gives the loads at both corners, the CDL comment of XMNTS states the measured effect (the master's tau at ss), and the study's choice section gives the reason for light and says that it rests on a margin within the methods' disagreement. The hand tau and agree_pct are in each variant's records and are not printed.
     - ``make study``
   * - Z7
     - low
     - The table's run label cannot name the code that made its rows. It is ``git describe`` at the time the table is written, and the records carry no revision. The uncommitted table labelled 85f281d-dirty holds flip-flop, feedback and even from a bench without the widened bracket (no bracket_v in their records) and forward, wide and light from a later one. The master divergence of light at tt read 64.7 ps in that run and 62.6 ps with the committed bench (``make -j8 all study`` on 9221481, and the review copy), with its boundary the same to eight digits. Suggested fix: Write the revision and a hash of the bench into every record, and have the table fail when its rows differ.
     - Fixed. Each tau record of the study is stamped with ``git describe`` of the tree it was measured on, and the table fails where a stamp differs from the tree that writes it. Every row of the committed table was measured again on fab169a.
     - tests/test_study.py, ``make study``
   * - Z8
     - none
     - The divergence of light's master at tt rests on three points whose decade slopes fall (65.4, 59.7 and 54.6 ps a unit of ln, then the floor). That loop sets agree_pct at tt (6.7 percent in the record, 66.7 ps by bisection against 62.6 ps). The worse loop is the slave (66.2 and 68.9 ps, seven divergence points), so ratio_to_kit stays below 1.0 by either method alone (0.937 and 0.974 at tt, 0.709 and 0.754 at ss, against 70.7 and 175.9 ps for the kit in the same run).
     - Held. The goal holds at both corners in the ``make -j8 all study`` run on 9221481 (ratio_to_kit 0.955 and 0.731, agree_pct 6.7 and 6.3 percent). The falling slope belongs to ``project:tau_noise_floor``.
     - ``project:tau_noise_floor``
   * - Z9
     - none
     - The new spacing rules hold on every case tried. Steps between unequal gates and the moved feedback pads were drawn clean by drc and lvs with the feedback nfets at 0.42 beside 0.52 um forward nfets (c6), the slave gate at 0.52/0.42 um (c7), forward nfets at 0.36 um (c10), feedback pfets at 0.55 beside 0.64 um forward pfets (c11), forward pfets at 0.9 um (c16) and at 0.95/0.92 um (c17), and the input inverter at 0.52/0.64 um (ck2, 32 sites). The compiler refused c2, c9 and c12 with poly across diffusion outside a gate. The light cell passed drc, lvs, abutment (34 junctions in 10 rows) and lef beside rr_dfxtp_tg_1. OpenROAD completed pin access with no DRT-0073 and routed all nets with no violations.
     - Held. The clkp drop now stands 0.20 um from the right side (0.44 um in the 28-site cell), which the abutment and routing runs accepted. The left clkn drop of row S5 is unchanged.
     - signoff abutment, ``project:pin_access``
   * - Z10
     - none
     - The wider devices cost no clock-to-Q and little hold margin. At a CLK slew of 40 ps with 2 and 8 fF on Q, cell_rise reads 369.1 and 432.0 ps at tt and 614.6 and 700.7 ps at ss (369.3, 431.9, 617.1 and 702.7 for the 28-site cell), and cell_fall 403.1 and 433.7 ps at tt and 664.9 and 709.4 ps at ss (412.9, 445.0, 658.3 and 705.2). The hold bench gave a margin of 24.7 ps at tt and 98.6 ps at ss (strong margin 77.6 and 176.4 ps, no Q or stage misses), against 27.1 and 104.75 ps for the 28-site cell in the last full signoff run.
     - Held.
     - the bench hold_sync2, the Liberty characterisation of rr_sync2_1
