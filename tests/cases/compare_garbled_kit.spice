* a kit netlist whose inverter has lost the model and sizes of its pfet
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=500000u l=150000u
X1 VPWR A Y VPB
.ends
