* rr_sync2_1 loops alone, for the netlist copy and the pieces of each loop net
.subckt rr_sync2_1 CLK D VGND VNB VPB
+ VPWR Q
X0 mb1 m1__a_350_47t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 s1 clkp mb1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 stage1_q__a_992_269t1 s1__a_802_47t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X3 m2 clkn stage1_q__a_992_269t0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X4 mb2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X5 s2 clkp mb2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 sb2 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X7 Q sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X8 s10 s10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 m1 m1__a_350_47t0 512.4
Rw1 s1 s1__a_802_47t0 617.069
Rw2 stage1_q stage1_q__a_992_269t0 104.2
Rw3 stage1_q stage1_q__a_992_269t1 88.7
Cw0 m2 VGND 1e-15
.ends
