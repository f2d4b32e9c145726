* TH22 as drawn, with Z in two pieces joined by a resistor as an RC extraction gives it
.subckt yolt_th22_1 A B VGND VNB VPB VPWR Y
Xgo1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xgo2 Z A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xhold1 Z Y n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xhold2 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xhold3 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnull1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
Xnull2 Z A p1 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
Xkeep1 Z Y p2 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
Xkeep2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
Xkeep3 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
Xout1 Y Z.1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xout2 Y Z.1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
R1 Z Z.1 12.5
C1 Z VGND 1e-16
.ends yolt_th22_1
