* yolt_th33_1: TH33 with hysteresis, Y rises when A, B and C are all high and falls when all are low
.SUBCKT yolt_th33_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
* GOTO DATA: A, B and C in series pull Z low
MN1 Z A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN3 n2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* HOLD DATA: Y in series with A, B or C keeps Z low
MN4 Z Y h VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN5 h A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN6 h B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN7 h C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* GOTO NULL: A, B and C low in series pull Z high
MP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP2 p2 B p1 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP3 Z C p2 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* HOLD NULL: Y low in series with A, B or C low keeps Z high
MP4 q A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP5 q B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP6 q C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP7 Z Y q VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* output inverter
MN0 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP0 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
.ENDS yolt_th33_1
