* An inverter of three stages: n2 gates the output stage and is taken as Z, and n1 gets no level
.subckt yolt_inv_1 A VGND VNB VPB VPWR Y
Xn1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xp1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
Xn2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xp2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
Xn3 Y n2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xp3 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
.ends yolt_inv_1
