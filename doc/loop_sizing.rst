Loop sizing of rr_sync2_1
=========================

A loop of two inverters left at its balanced state leaves it with the time constant

.. math::

   \tau \approx \sqrt{\frac{C_0 C_1}{G_{fwd} G_{fb}}}

where C0 and C1 are the capacitances of the two loop nodes and G_fwd and G_fb the transconductances of the forward inverter and of the clocked feedback inverter at the balance. Widening a device lowers tau only where its transconductance grows faster than the capacitance that it adds to the loop's nodes. In each latch of rr_sync2_1 the forward inverter also drives the next transmission gate, and through it the slave latch or the next stage, so that load sits on the loop's output node whatever the loop's own devices are. In the flip-flop's sizing the feedback is the weak side: at ss_100C_1v60 the hand calculation gives G_fb of 14.8 uS against 39.7 uS for G_fwd in the master, where the kit's dfxtp_1 has 20.5 and 55.9 uS.

The layer plan fixes how far a device can grow. Every poly contact of a stage stands on one of a few rows, and a device's diffusion must keep licon.14 (0.19 um, 0.235 um for a pfet by licon.9) from the contacts of its own column and of its neighbours, and the well edges by diff/tap.8 and diff/tap.9.

.. list-table::
   :header-rows: 1

   * - devices
     - contact row (um)
     - widest nfet / pfet (um)
     - rule that ends it
   * - forward inverters (XMNMF, XMPMF, XMNSF, XMPSF)
     - 1.03
     - 0.52 / 1.0
     - licon.14 at the row, diff/tap.8 for the pfet; XMPSF of the last stage 0.93, by licon.14 and licon.9 at the output inverter's contact across the strip end
   * - feedback data devices (XMNMB1, XMPMB1, XMNSB1, XMPSB1)
     - 1.51
     - about 0.73 / 0.655
     - diff/tap.9 for the nfet, licon.9 at the row for the pfet
   * - clock devices under the clkn and clkp drops
     - 0.87, 1.61 and 1.74
     - 0.36 / 0.425 to 0.555
     - licon.14 and licon.9 at the rows

The forward nfets are held at 0.52 um unless their contact row moves. A wider device also widens the node beside it. Where two neighbouring gates differ in width, the wider one's diffusion runs at full width for 0.25 um (poly.7) into the node, and the compiler places the node so that this step keeps licon.14, licon.9 and poly.4 from the narrower gate's contacts. A poly contact moved toward a node keeps poly.2 from the gate across it in the same way. The compiler does not refuse a width past the limits above; signoff's drc judges each drawn variant.

Variants
--------

Every variant below is drawn by the compiler from the cell's own stick with the widths of cells/rr_sync2_1/sizing.toml, judged by signoff's drc and lvs, extracted by ``signoff extract`` with wiring resistance, and measured by the tau bench (both methods, with stage 2's loops by divergence) and by the hand calculation, at tt_025C_1v80 and ss_100C_1v60. ``make study`` runs them in build/study/ and writes the tables below, which name the commit they were measured on. Widths are in um, as nfet/pfet, the master's devices first and the slave's second. A load is C1 of the hand calculation, the capacitance of the loop's output node (mb1 for the master, stage1_q for the slave) at 1 GHz, which holds the next transmission gate and what lies behind it. Each tau is given by bisection slope and by divergence. Stage 2 is the worse of its two loops by divergence. A ratio is tau of the worse loop of stage 1 (the mean of its two methods) over the per-period tau of sky130_fd_sc_hd__dfxtp_1 at the same corner.

.. include:: loop_sizing_table.rst

The clock devices of the feedback paths were left at their least widths. In runs of the hand calculation on the extracted netlist of commit 85f281d (the flip-flop sizing) with the devices resized in place, widening them to 0.52/0.55 um with the feedback data nfets at 0.42 um raised the hand calculation's tau at tt from 61.8 to 67.8 ps for the master and lowered it at ss only from 141.2 to 138.2 ps, so no variant was drawn with them.

Choice
------

rr_sync2_1 takes the variant light, the one of least tau within 31 sites at both corners. It differs from wide only in the slave gate's nfet (0.36 against 0.42 um), and the two ratios lie 0.01 to 0.02 apart, less than the 4 to 7 percent between the two methods on those loops, so the choice rests on that figure alone. Its tau is under the kit's by either method alone at both corners.

Stage 2 takes the same devices as stage 1. Its slave loop, whose node sb2 drives the output inverter, is the slowest loop of the cell at ss in every variant, so the study gives no case for sizing stage 2 with less and one for giving its slave loop more (``project:tau_later_stages``). The hand calculation puts that loop faster than stage 1's slave and so cannot show it.

rr_dfxtp_tg_1 keeps the sizing of Design of Memory Elements for High-Speed Applications, section 3c, and its tau is a reported figure.

The divergence of the variants feedback and even at tt starts from a balance that an operating point of the free loop puts 26 to 54 mV away, because the hand calculation holds one piece of a net that wiring resistance splits. Their divergence figures at tt are therefore less sure than the others (``project:hand_balance``). For light and wide the two balances agree within 0.1 mV.
