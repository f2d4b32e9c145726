* TH22 with a diode on its A pin
.subckt yolt_th22_1 A B VGND VNB VPB VPWR Y
X0 z A n1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X1 VGND z Y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X3 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X4 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.18315 pd=1.44 as=0.18315 ps=1.44 w=1.11 l=0.15
X5 z A p1 VPB sky130_fd_pr__pfet_01v8 ad=0.18315 pd=1.44 as=0.18315 ps=1.44 w=1.11 l=0.15
X6 VPWR A p2 VPB sky130_fd_pr__pfet_01v8 ad=0.18315 pd=1.44 as=0.18315 ps=1.44 w=1.11 l=0.15
X7 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.29415 pd=2.75 as=0.18315 ps=1.44 w=1.11 l=0.15
X8 VGND A n2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X9 p2 Y z VPB sky130_fd_pr__pfet_01v8 ad=0.18315 pd=1.44 as=0.18315 ps=1.44 w=1.11 l=0.15
X10 n2 Y z VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X11 VPWR z Y VPB sky130_fd_pr__pfet_01v8 ad=0.18315 pd=1.44 as=0.29415 ps=2.75 w=1.11 l=0.15
D0 VNB A sky130_fd_pr__diode_pw2nd_05v5 area=0.2
Cw0 A B 2.9599e-16
Cw1 Y z 2.5872e-16
.ends yolt_th22_1
