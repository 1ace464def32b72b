* rr_sync2_1: two-stage synchroniser, transmission-gate stages sharing one clock buffer (Design of Memory Elements for High-Speed Applications, section 2a, Fig. 1a)
.subckt rr_sync2_1 CLK D VGND VNB VPB VPWR Q

* clock buffer
* wider: drives clkn onto both stages, held to the flip-flop's size by the CLK and D pads beside it
XMNCK1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* wider: drives clkn onto both stages, held to the flip-flop's size by the CLK and D pads beside it
XMPCK1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* wider: pulls clkp down on both stages, which shortens the overlap of master and slave gates at the falling edge
XMNCK2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* wider: clkp must shut stage 2's master gate before stage1_q moves, the stage-to-stage hold
XMPCK2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15

* input inverter
* wider: charges the first master node through the open gate, the setup path
XMNIN dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPIN dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 1 master gate, open while CLK is low
XMNTM1 dn clkn m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPTM1 dn clkp m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 1 master latch
* wider: drives the slave node through the open slave gate
XMNMF1 mb1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* wider: drives the slave node through the open slave gate, and the loop's forward gain for resolution
XMPMF1 mb1 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* feedback data devices widened for resolution (loop sizing study, variant light)
XMPMB11 mfb1_p mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPMB21 m1 clkn mfb1_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNMB21 m1 clkp mfb1_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNMB11 mfb1_n mb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15

* stage 1 slave gate, open while CLK is high
* least nfet: the master loop's tau at ss read 4 percent less than with 0.42 um (loop sizing study)
XMNTS1 mb1 clkp s1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPTS1 mb1 clkn s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 1 slave latch, whose node stage1_q drives the stage 2 master gate
* wider: drives stage 2 through its open master gate
XMNSF1 stage1_q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* wider: drives stage 2 through its open master gate, and the loop's forward gain for resolution
XMPSF1 stage1_q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
* feedback data devices widened for resolution (loop sizing study, variant light)
XMPSB11 sfb1_p stage1_q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPSB21 s1 clkp sfb1_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSB21 s1 clkn sfb1_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNSB11 sfb1_n stage1_q VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15

* stage 2 master gate
XMNTM2 stage1_q clkn m2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPTM2 stage1_q clkp m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 2 master latch
* wider: drives the slave node through the open slave gate
XMNMF2 mb2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* wider: drives the slave node through the open slave gate, and the loop's forward gain for resolution
XMPMF2 mb2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* feedback data devices widened for resolution (loop sizing study, variant light)
XMPMB12 mfb2_p mb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPMB22 m2 clkn mfb2_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNMB22 m2 clkp mfb2_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNMB12 mfb2_n mb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15

* stage 2 slave gate
* least nfet: the master loop's tau at ss read 4 percent less than with 0.42 um (loop sizing study)
XMNTS2 mb2 clkp s2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPTS2 mb2 clkn s2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 2 slave latch
* wider: drives the output stage, the clock-to-Q path
XMNSF2 sb2 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* wider: drives the output stage, the clock-to-Q path, and the loop's forward gain for resolution
XMPSF2 sb2 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
* feedback data devices widened for resolution (loop sizing study, variant light)
XMPSB12 sfb2_p sb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPSB22 s2 clkp sfb2_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSB22 s2 clkn sfb2_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNSB12 sfb2_n sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15

* output inverter
* wider: output drive of a strength-1 cell
XMNQ Q sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* wider: output drive of a strength-1 cell
XMPQ Q sb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
.ends rr_sync2_1
