* yolt_th23_1: TH23 with hysteresis, Y rises when two of A, B and C are high and falls when all are low
.SUBCKT yolt_th23_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
* GOTO DATA: A.B or C.(A + B) pulls Z low
MN1 Z A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN3 Z C n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* HOLD DATA: Y in series with A, B or C keeps Z low
MN6 Z Y h VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN7 h A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN8 h B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN9 h C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* GOTO NULL: A, B and C low in series pull Z high
MP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP2 p2 B p1 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP3 Z C p2 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* HOLD NULL: Y low in series with at most one input high keeps Z high
MP4 q1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP5 q1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP6 r C q1 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP7 q2 A q1 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP8 r B q2 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP9 Z Y r VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* output inverter
MN0 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP0 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
.ENDS yolt_th23_1
