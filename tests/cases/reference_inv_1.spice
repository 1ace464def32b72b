* sky130_fd_sc_hd__inv_1 ports for runs that never reach a simulator
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
R1 A Y 1k
.ends sky130_fd_sc_hd__inv_1
