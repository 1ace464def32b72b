* reference_cell, the ports of the flip-flops for runs that never reach a simulator
.subckt reference_cell CLK D VGND VNB VPB VPWR Q
R1 D Q 1k
.ends reference_cell
