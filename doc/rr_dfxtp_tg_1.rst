rr_dfxtp_tg_1 against the kit flip-flop
=======================================

rr_dfxtp_tg_1 and sky130_fd_sc_hd__dfxtp_1 are compared on the bench of Design of Memory Elements for High-Speed Applications, section 3c. Both cells are simulated from their extracted netlists. CLK and D are each driven by a sky130_fd_sc_hd__inv_1, which an ideal ramp of 40 ps drives, so the inputs have real transition times. D also carries 3 inv_1 inputs, and Q carries 4, 8, 12, 16 or 32, whose outputs are left free. The load inverters on a node are simulated as one inv_1 whose input current is copied by a current-controlled source, which is exact because their free outputs follow the same waveform. The clock driver, the data driver, the cell and the load inverters each have a supply of their own, and the clock runs at a period of 4 ns at every corner.

Clock power and data power are drawn from the supplies of the two drivers. A zero-volt source in series with the Q load measures the charge that flows into the load while Q rises. That charge times VDD is subtracted from the energy of the cell's supply, and the rest is reported as internal power, so internal power excludes the switching of the external load. Total power is the sum of clock, data and internal power.

Setup and hold are the offsets between the 50 percent points of D and CLK at which clock-to-Q is pushed out by 10 percent, found by bisection against the rising edge of CLK for D rising and for D falling. The larger of the two is given. Clock-to-Q runs from 50 percent of CLK to 50 percent of Q and is the larger of Q rising and Q falling. PDP is total power times clock-to-Q. The timing searches run at the 4-inverter load.

Patterns
--------

Each pattern is repeated end to end, and its energy is taken over one repetition. One clock edge ahead of that window sets the state, and two for a pattern without toggles, because Q may still be settling from the operating point. D takes its next bit a quarter period after each rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 70

   * - pattern
     - bits
     - activity
     - definition
   * - alpha1
     - ``10``
     - 1
     - ...0101..., D toggles every cycle
   * - random
     - ``11100010``
     - 0.5
     - 4-bit LFSR a(n+4) = a(n) xor a(n+1), seed 0111, first 8 output bits
   * - ones
     - ``1``
     - 0
     - D held high
   * - zeros
     - ``0``
     - 0
     - D held low

Reference table
---------------

The table has the layout of Table 1 of Design of Memory Elements for High-Speed Applications, section 3c, at the 4-inverter load and the pseudo-random pattern (activity 0.5). Note that the product that Table 1 names EDP is the PDP here.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - setup (ps)
     - hold (ps)
     - clock-to-Q (ps)
     - data (uW)
     - clock (uW)
     - internal (uW)
     - total (uW)
     - PDP (fJ)
   * - rr_dfxtp_tg_1
     - tt_025C_1v80
     - 124.5
     - -50.0
     - 424.7
     - 2.24
     - 3.14
     - 14.41
     - 19.79
     - 8.40
   * - rr_dfxtp_tg_1
     - ss_100C_1v60
     - 232.0
     - -83.4
     - 676.7
     - 1.76
     - 2.56
     - 11.44
     - 15.76
     - 10.67
   * - sky130_fd_sc_hd__dfxtp_1
     - tt_025C_1v80
     - 124.0
     - -48.5
     - 355.1
     - 2.25
     - 3.16
     - 15.34
     - 20.76
     - 7.37
   * - sky130_fd_sc_hd__dfxtp_1
     - ss_100C_1v60
     - 230.9
     - -75.2
     - 571.4
     - 1.77
     - 2.58
     - 12.08
     - 16.43
     - 9.39

Timing
------

Setup and hold are given for each direction of D at the 4-inverter load. The optimum setup is the offset of least D-to-Q delay, found by a golden-section search around the setup of the same direction.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - setup, D rising (ps)
     - setup, D falling (ps)
     - hold, D rising (ps)
     - hold, D falling (ps)
     - optimum setup, D rising (ps)
     - optimum setup, D falling (ps)
     - least D-to-Q, worse direction (ps)
   * - rr_dfxtp_tg_1
     - tt_025C_1v80
     - 109.5
     - 124.5
     - -67.7
     - -50.0
     - 105.0
     - 134.0
     - 583.9
   * - rr_dfxtp_tg_1
     - ss_100C_1v60
     - 212.5
     - 232.0
     - -127.6
     - -83.4
     - 221.7
     - 263.7
     - 956.0
   * - sky130_fd_sc_hd__dfxtp_1
     - tt_025C_1v80
     - 92.1
     - 124.0
     - -61.6
     - -48.5
     - 110.0
     - 133.5
     - 490.2
   * - sky130_fd_sc_hd__dfxtp_1
     - ss_100C_1v60
     - 188.2
     - 230.9
     - -121.6
     - -75.2
     - 183.8
     - 249.3
     - 841.6

Power against pattern
---------------------

Total power in uW at the 4-inverter load.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - alpha1 (activity 1)
     - random (activity 0.5)
     - ones (activity 0)
     - zeros (activity 0)
   * - rr_dfxtp_tg_1
     - tt_025C_1v80
     - 26.47
     - 19.79
     - 13.07
     - 13.11
   * - rr_dfxtp_tg_1
     - ss_100C_1v60
     - 21.03
     - 15.76
     - 10.46
     - 10.50
   * - sky130_fd_sc_hd__dfxtp_1
     - tt_025C_1v80
     - 27.78
     - 20.76
     - 13.73
     - 13.72
   * - sky130_fd_sc_hd__dfxtp_1
     - ss_100C_1v60
     - 21.91
     - 16.43
     - 10.95
     - 10.94

PDP against load
----------------

PDP in fJ with the pseudo-random pattern, against the count of inv_1 inputs on Q. Clock-to-Q at each load is given in ps in brackets.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - 4 loads
     - 8 loads
     - 12 loads
     - 16 loads
     - 32 loads
   * - rr_dfxtp_tg_1
     - tt_025C_1v80
     - 8.40 (424.7)
     - 10.34 (524.7)
     - 12.43 (632.6)
     - 14.70 (749.3)
     - 24.16 (1236.2)
   * - rr_dfxtp_tg_1
     - ss_100C_1v60
     - 10.67 (676.7)
     - 12.59 (801.6)
     - 14.56 (928.6)
     - 16.56 (1056.8)
     - 25.19 (1607.8)
   * - sky130_fd_sc_hd__dfxtp_1
     - tt_025C_1v80
     - 7.37 (355.1)
     - 8.90 (428.8)
     - 10.49 (505.7)
     - 12.20 (588.0)
     - 19.72 (950.8)
   * - sky130_fd_sc_hd__dfxtp_1
     - ss_100C_1v60
     - 9.39 (571.4)
     - 10.93 (665.2)
     - 12.50 (761.4)
     - 14.10 (858.5)
     - 20.72 (1262.3)

Liberty views
-------------

The Liberty files views/lib/resolve_row__CORNER.lib hold rr_dfxtp_tg_1 characterised with straight input ramps at its pins, on the same extracted netlist. The table quotes them at one grid point of each table.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - CLK to Q rising (ps), CLK slew 40 ps, load 8 fF
     - 406.6
     - 651.9
   * - CLK to Q falling (ps), same point
     - 387.4
     - 609.6
   * - Q rise transition (ps), same point
     - 136.6
     - 186.0
   * - Q fall transition (ps), same point
     - 63.5
     - 93.0
   * - setup, D rising (ps), CLK and D slews 10 ps
     - 98.2
     - 176.9
   * - setup, D falling (ps), same slews
     - 117.3
     - 224.2
   * - hold, D rising (ps), same slews
     - -35.9
     - -74.6
   * - hold, D falling (ps), same slews
     - -35.2
     - -47.9
   * - CLK high pulse (ps), CLK slew 10 ps
     - 178.9
     - 312.2
   * - CLK low pulse (ps), same slew
     - 242.4
     - 432.8
   * - CLK capacitance (fF)
     - 2.01
     - 1.97
   * - D capacitance (fF)
     - 1.77
     - 1.72
   * - leakage, mean of the 8 states (pW)
     - 15.1
     - 27.3

Metastability
-------------

The resolution time constant tau is measured on the master loop and on the slave loop of both cells, from their extracted netlists, by two methods. The bisection slope method finds the lead of D over CLK at which the loop captures neither value, moves D earlier than that boundary by 10 ps down to 1 fs, and times the resolution of the loop from the clock edge. The divergence method starts the loop nodes at the level that balances the loop, raised by 1 mV down to 1 nV, and times the resolution from the start. A loop has resolved when its two nodes stand 90 percent of VDD apart. Tau is minus the slope of resolution time against ln(offset), fitted over the longest run of decades whose slopes lie within 10 percent of the run's largest. The series ends at the first decade whose slope is less than 50 percent of a wider one, where the simulator's noise floor is reached, and a method with fewer than 3 points in its run has no fit.

A loop takes the mean of the methods that fit, and the tau of a cell is that of its worse loop, which is named in brackets. The per-period tau, 2 / (1/tau_master + 1/tau_slave), describes a flip-flop whose loops resolve one after the other, and its ratio is taken to that of sky130_fd_sc_hd__dfxtp_1 at the same corner. The ratio of the cell's tau to the per-period tau of sky130_fd_sc_hd__dfxtp_1 is the figure ratio_to_kit that the specification limits. The area of rr_dfxtp_tg_1 is that of its characterisation record, and the area of sky130_fd_sc_hd__dfxtp_1 is its SIZE in the LEF of the PDK.

The figures come from ``make tau``, which runs resolve_row.tau on the extracted netlist of each cell at each corner and writes the records build/tau/rr_dfxtp_tg_1_CORNER.json and, for sky130_fd_sc_hd__dfxtp_1, build/tau/kit_CORNER.json.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - master, bisection (ps)
     - master, divergence (ps)
     - slave, bisection (ps)
     - slave, divergence (ps)
     - tau, worse loop (ps)
     - per-period tau (ps)
     - per-period tau over sky130_fd_sc_hd__dfxtp_1
     - tau over the per-period tau of sky130_fd_sc_hd__dfxtp_1 (ratio_to_kit)
     - area (um^2)
   * - tt_025C_1v80
     - rr_dfxtp_tg_1
     - 74.4
     - 72.5
     - 68.5
     - 70.7
     - 73.4 (master)
     - 71.5
     - 1.01
     - 1.04
     - 21.27
   * - tt_025C_1v80
     - sky130_fd_sc_hd__dfxtp_1
     - 72.8
     - 71.9
     - 70.0
     - 68.2
     - 72.4 (master)
     - 70.7
     - 1.00
     - 1.02
     - 20.02
   * - ss_100C_1v60
     - rr_dfxtp_tg_1
     - 217.1
     - 218.7
     - 237.8
     - 238.4
     - 238.1 (slave)
     - 227.6
     - 1.29
     - 1.35
     - 21.27
   * - ss_100C_1v60
     - sky130_fd_sc_hd__dfxtp_1
     - 167.9
     - 167.7
     - 184.5
     - 185.2
     - 184.8 (slave)
     - 175.9
     - 1.00
     - 1.05
     - 20.02

The plot gives clock-to-Q in the bisection runs of the master loop against the offset of D from the boundary, with 2 fF on Q.

.. image:: rr_dfxtp_tg_1_tau.svg
   :alt: clock-to-Q of rr_dfxtp_tg_1 and sky130_fd_sc_hd__dfxtp_1 against the offset of D from the capture boundary

Runs
----

The figures come from ``make docs``, which extracts the netlists with ``signoff extract``, runs each cell at each corner by ``python3 -m resolve_row.char.reference CELL --corner CORNER --netlist build/extracted/CELL.spice --inverter build/extracted/sky130_fd_sc_hd__inv_1.spice --run-dir build/char/CORNER/CELL.reference --out build/char/CORNER/CELL.reference.json`` in one ngspice process, and generates this page from those reports and from the characterisation records build/char/CORNER/CELL.json of ``python3 -m resolve_row.char`` and the tau records of ``make tau`` with resolve_row.char.datasheet. ``make update`` copies the page and its plot to doc/.

Note that ``signoff extract`` gives rr_dfxtp_tg_1 its wiring resistance as well as its capacitance, while sky130_fd_sc_hd__dfxtp_1 carries capacitance only, so the comparison favours the kit's cell in delay.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - report
   * - rr_dfxtp_tg_1
     - tt_025C_1v80
     - ``build/char/tt_025C_1v80/rr_dfxtp_tg_1.reference.json``
   * - rr_dfxtp_tg_1
     - ss_100C_1v60
     - ``build/char/ss_100C_1v60/rr_dfxtp_tg_1.reference.json``
   * - sky130_fd_sc_hd__dfxtp_1
     - tt_025C_1v80
     - ``build/char/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.reference.json``
   * - sky130_fd_sc_hd__dfxtp_1
     - ss_100C_1v60
     - ``build/char/ss_100C_1v60/sky130_fd_sc_hd__dfxtp_1.reference.json``
