* rr_sync2_1 without its output port
.subckt rr_sync2_1 CLK D VGND VNB VPB VPWR
R1 D VGND 1k
.ends rr_sync2_1
