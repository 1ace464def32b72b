* rr_sync2_1, the ports of the synchroniser for the sites bench, which simulates nothing
.subckt rr_sync2_1 CLK D VGND VNB VPB
+ VPWR Q
R1 D Q 1k
.ends rr_sync2_1
