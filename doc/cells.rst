Cells
=====

Resolve-Row cells are placed in sky130_fd_sc_hd rows beside the kit's own cells. Each cell is 2.72 um high and a whole number of unithd sites wide, contains no well taps, and relies on sky130_fd_sc_hd__tapvpwrvgnd_1. Every stage is a master-slave pair clocked on the rising edge of CLK. A multi-stage cell shares one clock buffer between its stages, and its loops are sized for resolution rather than for delay.

Every synchroniser must occupy fewer sites than the chain of kit flip-flops it replaces. Chain widths are read from the kit's LEF when the library is built.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - kit chain replaced
     - chain sites
     - column budget
     - release
   * - rr_dfxtp_tg_1
     - D flip-flop, transmission-gate master-slave pair
     - sky130_fd_sc_hd__dfxtp_1
     - 16
     - 12
     - 1
   * - rr_sync2_1
     - two-stage synchroniser
     - 2 x dfxtp_1
     - 32
     - 20
     - 1
   * - rr_sync2r_1
     - two-stage synchroniser, asynchronous RESET_B
     - 2 x dfrtp_1
     - 40
     - about 26
     - 1
   * - rr_sync3_1
     - three-stage synchroniser
     - 3 x dfxtp_1
     - 48
     - 28
     - 1
   * - rr_sync2_c2_1
     - two-stage synchroniser, C2MOS latches
     - 2 x dfxtp_1
     - 32
     - 23
     - 1
   * - rr_sync2s_1
     - two-stage synchroniser, asynchronous SET_B
     - 2 x dfstp_1
     - 42
     - about 26
     - 2
   * - rr_sync3r_1
     - three-stage synchroniser, asynchronous RESET_B
     - 3 x dfrtp_1
     - 60
     - about 37
     - 2
   * - rr_sync2r_2
     - rr_sync2r_1 with double output drive
     - 2 x dfrtp_2
     - 42
     - about 27
     - 2

Ports
-----

Ports carry the kit's names and come in the kit's order. A cell has RESET_B or SET_B only where its function names it.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - CLK
     - input
     - clock, every stage captures on its rising edge
   * - D
     - input
     - data, asynchronous to CLK in a synchroniser
   * - RESET_B
     - input
     - asynchronous reset, active low
   * - SET_B
     - input
     - asynchronous set, active low
   * - VGND
     - supply
     - ground rail
   * - VNB
     - supply
     - p-well bias
   * - VPB
     - supply
     - n-well bias
   * - VPWR
     - supply
     - power rail
   * - Q
     - output
     - output of the last stage

Devices
-------

Transistors are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt at L 0.15 um, nfet W 0.36 um and pfet W 0.42 um by default. The kit's models have no nfet_01v8 bin below W 0.42 um, so a narrower nfet is written as sky130_fd_pr__special_nfet_01v8 in the CDL, as in the kit's cells. A device is made wider only where a loop or a critical charge path needs it, and the CDL states the reason in a one-line comment above it.

rr_dfxtp_tg_1
-------------

rr_dfxtp_tg_1 is the transmission-gate master-slave pair of the PowerPC 603 (Design of Memory Elements for High-Speed Applications, section 2a and Fig. 1a), and Q takes D at the rising edge of CLK. It contains an input inverter, a master transmission gate, a master latch of one inverter and one clocked-inverter feedback, a slave transmission gate and latch of the same form, an output inverter and a two-inverter clock buffer. It is sized as that document's section 3c describes: every feedback path at minimum size first, then the critical charge and discharge paths widened. It has no acceptance test on area. The Gray registers of the routed proof block are rr_dfxtp_tg_1 instances.

Synchronisers
-------------

A synchroniser is a chain of stages of the rr_dfxtp_tg_1 form with one clock buffer (rr_sync2_c2_1 replaces the transmission gates, as described below). Q is the output of the last stage, so D reaches Q at the rising edge of CLK one cycle after stage 1 captures it. The following rules hold for every synchroniser, except where rr_sync2_c2_1 below states otherwise.

* Stage 1 has the input inverter and no output inverter. The last stage has the output inverter.
* A later stage's master transmission gate is driven directly by the previous stage's slave latch node, with no inverter pair between stages.
* The node between stage 1 and stage 2 is ``stage1_q`` in the CDL and in the layout, and the node between stages 2 and 3 is ``stage2_q``. Each reaches the next stage through exactly one contact, which serves both devices of that stage's input. A fault that removes this contact must then fail both LVS and a logic simulation.
* The master and slave loops of every stage are sized for the resolution time constant, because a stage still metastable at the falling edge of CLK hands the unresolved level to its slave latch, which resolves with its own time constant.
* The clock buffer drives every clocked device of all stages. It is sized so that the internal clock slew at the ss corner keeps the stage-to-stage hold margin positive with the shortest internal path, on the extracted netlist at every corner.

rr_sync2_1 and rr_sync3_1
^^^^^^^^^^^^^^^^^^^^^^^^^

rr_sync2_1 has two stages and rr_sync3_1 has three. rr_sync2_1 saves a site on its chain with 20 columns at a pitch of 0.71 um or less, and rr_sync3_1 with 28 columns at 0.77 um or less. The read pointer of the proof block crosses through rr_sync3_1.

rr_sync2_1 is drawn by the stick compiler in the flip-flop's layer plan, 14.26 um wide (31 sites against 32 for two dfxtp_1). Its stages keep the flip-flop's devices except in the loops, which are sized for resolution as the loop sizing study describes: the feedback data devices are 0.52 um (nfet) and 0.65 um (pfet), the forward pfets 0.75 um (master) and 0.85 um (slave), and the slave gate's nfet 0.36 um. The flip-flop's own sizing, 28 sites, left tau above the kit's at both corners. It has three diffusion strips. The first holds the first clock inverter, the input inverter and stage 1, and ends at the stage1_q island. The second starts at stage 2's input island and holds stage 2. The third holds the output inverter and the second clock inverter, as in rr_dfxtp_tg_1. The clkn and clkp tracks on met1 (rows at 1.19 and 1.87 um) run through both stages. stage1_q leaves stage 1 by an mcon in the middle of its slave feedback run and crosses to stage 2's input island on the met1 row at 1.53 um, where a single mcon joins it to the island that carries the diffusion contacts of both devices of stage 2's master gate. Removing that mcon (tests/faults/sync2_drop_stage_contact.patch) leaves both devices without a source. The mcon cannot stand on the stage1_q island itself, because the two islands are 0.34 um apart and two mcons would come closer than 0.19 um.

rr_sync2r_1, rr_sync3r_1 and rr_sync2r_2
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

These cells reset as the kit's dfrtp_1 does. RESET_B acts on the master's feedback gate and on the slave's forward gate of every stage. Q and every stage output read 0 for either level of CLK while RESET_B is low, and stay 0 when RESET_B is released with CLK high. A reset made of NAND gates inside the loop is not allowed, because released with CLK high it passes a 1 to Q with no clock edge.

rr_sync2r_2 is rr_sync2r_1 with the output inverter doubled and nothing else changed. The write pointer of the proof block crosses through rr_sync2r_1.

rr_sync2s_1
^^^^^^^^^^^

rr_sync2s_1 sets as the kit's dfstp_1 does, with SET_B acting in the same places as RESET_B above. Q and every stage output read 1 while SET_B is low and stay 1 when it is released with CLK high.

rr_sync2_c2_1
^^^^^^^^^^^^^

rr_sync2_c2_1 uses clocked inverters (C2MOS) in place of the transmission gates, with minimum-size clocked-inverter feedback that makes each latch pseudo-static (Design of Memory Elements for High-Speed Applications, Fig. 1b). It has no input inverter, because its first clocked inverter already isolates D. The cell needs 23 columns (four latches of 5, clock buffer 2, output inverter 1) at a pitch of 0.62 um or less, which is the kit's own density.

Every clocked inverter has its own clock devices, and no two clocked inverters share them, even when they conduct in the same phase. A shared clock device leaves a node common to both inverters, and while the phase is off that node joins their outputs whenever both data devices on that side are on. With stage 1's input and its slave feedback sharing, a D that rises while CLK is high joins the master node to the slave node. The stored bit is pulled toward data that arrived after the edge, and static current flows until CLK falls. A test that changes D only while CLK is low does not see this, so the cell's own bench changes D while CLK is high. The effect on a pair of latches is shown by ``pytest tests/test_c2mos_shared_clock.py``.

Metastability figures
---------------------

Each cell carries its metastability figures in Liberty as user attributes declared with ``define`` at cell level. Times are in the library's time unit.

.. list-table::
   :header-rows: 1

   * - attribute
     - meaning
   * - synchronizer_stages
     - number of stages
   * - metastability_tau
     - tau, the larger of the master and slave loop values of stage 1
   * - metastability_window
     - T0 of the failure model below
   * - resolution_time
     - the part of the clock period not available for resolution, so that t_r = period - resolution_time

MTBF follows from these figures, the clock rate and the data rate as

.. math::

   \mathrm{MTBF} = \frac{e^{t_r/\tau}}{T_0 \, f_{clk} \, f_{data}}

T0 and t_r share one time origin, the 50 percent point of the capturing edge of CLK. T0 is the width of the data window that leaves stage 1 unresolved a time t after that point, extrapolated to t = 0 along the bisection-slope fit of tau. It is not the window at the normal clock-to-Q delay. resolution_time is measured from the same point, so t_r is the time after the 50 percent point of CLK within which stage 1 must resolve. A window read at the normal clock-to-Q delay and used with t_r counted from the edge overstates MTBF by e to the power of that delay over tau. The three Liberty figures are tested together against one simulated failure window.

Tau and the kit
^^^^^^^^^^^^^^^

tau of every loop is measured two ways on the extracted netlist at each corner: by the slope of clock-to-Q against ln of the offset from the capture boundary, and by divergence from a balanced state set with ``.ic``. Each tau bench prints these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - tau_bisect_ps
     - tau of the worse loop of stage 1, by bisection slope
   * - tau_ic_ps
     - tau of the worse loop of stage 1, by divergence from a balanced state
   * - agree_pct
     - the larger disagreement of the two methods over the master and slave loops of stage 1
   * - tau_ps
     - the worse loop of stage 1, as the mean of its two values
   * - kit_tau_ps
     - 2 / (1/tau_master + 1/tau_slave) of the kit's sky130_fd_sc_hd__dfxtp_1 at the same corner
   * - ratio_to_kit
     - tau_ps / kit_tau_ps

kit_tau_ps is taken from both loops of dfxtp_1, each measured as the cells' loops are. At 50 percent duty the master resolves while CLK is high and the slave while CLK is low, so over one period the kit resolves for period / kit_tau_ps time constants. A kit figure taken as the worse loop alone would let a cell pass that resolves for fewer time constants per period than the kit, whenever the kit's two loops differ.

Synchroniser constraints
------------------------

Setup, hold, recovery and removal of a multi-stage cell are measured at stage1_q, as the offset at which its clock-to-Q is pushed out by 10 percent against the rising edge of CLK, because Q moves a cycle later. For every synchroniser and corner the bench ``constraints_SHORT`` applies each Liberty setup, hold, recovery and removal value at one grid point, and again at its short point

.. math::

   t_{short} = t - 0.3\,|t|

and checks stage1_q after the edge and Q two edges later. At the Liberty value stage1_q and Q must be correct, and at the short point the cell must fail. A wrong result at the value, or a correct one at the short point, counts as a miss. The short point lies on the failing side of every constraint, including a negative one (a hold of -40 ps is tried at -52 ps).

The bench prints ``checked`` and ``misses``. It exits non-zero unless ``checked`` equals the number of setup, hold, recovery and removal constraints in the cell's Liberty, so that no constraint the Liberty holds goes unchecked.
