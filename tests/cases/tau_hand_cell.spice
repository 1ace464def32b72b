* rr_dfxtp_tg_1 loops alone, for the netlist copy
.subckt rr_dfxtp_tg_1 CLK D VGND VNB VPB
+ VPWR Q
X0 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X2 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X3 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X4 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Rw0 s s__a_795_47t0 617.069
Cw0 m VGND 1e-15
.ends
