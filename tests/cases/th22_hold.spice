* TH22 with hysteresis, schematic names, for the HOLD DATA cut
.subckt th22_hold A B VGND VNB VPB VPWR Y

* goto data
MN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 Z A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* hold data
MN3 Z Y n2 VNB sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 l=0.15
MN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* hold null
MP3 Z Y p2 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15

* output inverter
MN0 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP0 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
Cw0 Y Z 2.6e-16
.ends th22_hold
