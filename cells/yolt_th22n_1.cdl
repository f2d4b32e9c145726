* yolt_th22n_1: TH22 with hysteresis whose RST, active high, forces Y low (NULL)
.SUBCKT yolt_th22n_1 A B RST VGND VNB VPB VPWR Y
*.PININFO A:I B:I RST:I VGND:I VNB:I VPB:I VPWR:I Y:O
* GOTO DATA: A and B in series pull Z low
MN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 Z A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* HOLD DATA: Y in series with A or B keeps Z low
MN3 Z Y n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* GOTO NULL: A and B low in series pull Z high
MP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP2 Z A p1 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* HOLD NULL: Y low in series with A low or B low keeps Z high
MP3 Z Y p2 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* output inverter, its pull-up cut by RST
MN0 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP0 Y Z q VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP6 q RST VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* reset: RST pulls Y low
MN6 Y RST VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ENDS yolt_th22n_1
