* rr_sync3_1: three-stage synchroniser, transmission-gate stages sharing one clock buffer (Design of Memory Elements for High-Speed Applications, section 2a, Fig. 1a)
.subckt rr_sync3_1 CLK D VGND VNB VPB VPWR Q

* clock buffer
* wider: drives twelve clock gates of each phase
XMNCK1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* wider: drives twelve clock gates of each phase
XMPCK1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNCK2 clkp clkn VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* wider: drives twelve clock gates of each phase
XMPCK2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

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
* wider: drives the slave node through the open slave gate
XMPMF1 mb1 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPMB11 mfb1_p mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPMB21 m1 clkn mfb1_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNMB21 m1 clkp mfb1_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNMB11 mfb1_n mb1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15

* stage 1 slave gate, open while CLK is high
XMNTS1 mb1 clkp s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPTS1 mb1 clkn s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 1 slave latch, whose node stage1_q drives the stage 2 master gate
* wider: drives stage 2 through its open master gate
XMNSF1 stage1_q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* wider: drives stage 2 through its open master gate
XMPSF1 stage1_q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPSB11 sfb1_p stage1_q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPSB21 s1 clkp sfb1_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSB21 s1 clkn sfb1_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNSB11 sfb1_n stage1_q VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15

* stage 2 master gate
XMNTM2 stage1_q clkn m2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPTM2 stage1_q clkp m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 2 master latch
* wider: drives the slave node through the open slave gate
XMNMF2 mb2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* wider: drives the slave node through the open slave gate
XMPMF2 mb2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPMB12 mfb2_p mb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPMB22 m2 clkn mfb2_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNMB22 m2 clkp mfb2_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNMB12 mfb2_n mb2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15

* stage 2 slave gate
XMNTS2 mb2 clkp s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPTS2 mb2 clkn s2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 2 slave latch, whose node stage2_q drives the stage 3 master gate
* wider: drives stage 3 through its open master gate
XMNSF2 stage2_q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* wider: drives stage 3 through its open master gate
XMPSF2 stage2_q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPSB12 sfb2_p stage2_q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPSB22 s2 clkp sfb2_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSB22 s2 clkn sfb2_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNSB12 sfb2_n stage2_q VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15

* stage 3 master gate
XMNTM3 stage2_q clkn m3 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPTM3 stage2_q clkp m3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 3 master latch
* wider: drives the slave node through the open slave gate
XMNMF3 mb3 m3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* wider: drives the slave node through the open slave gate
XMPMF3 mb3 m3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPMB13 mfb3_p mb3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPMB23 m3 clkn mfb3_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNMB23 m3 clkp mfb3_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNMB13 mfb3_n mb3 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15

* stage 3 slave gate
XMNTS3 mb3 clkp s3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPTS3 mb3 clkn s3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 3 slave latch
* wider: drives the output stage, the clock-to-Q path
XMNSF3 sb3 s3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* wider: drives the output stage, the clock-to-Q path
XMPSF3 sb3 s3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPSB13 sfb3_p sb3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPSB23 s3 clkp sfb3_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSB23 s3 clkn sfb3_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNSB13 sfb3_n sb3 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15

* output inverter
* wider: output drive of a strength-1 cell
XMNQ Q sb3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* wider: output drive of a strength-1 cell
XMPQ Q sb3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
.ends rr_sync3_1
