* yolt_th34w2_1: TH34w2 with hysteresis, A weighted 2; Y rises when 2A + B + C + D reaches 3 and falls when all are low
.SUBCKT yolt_th34w2_1 A B C D VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Y:O
* GOTO DATA: A.(B + C + D) or B.C.D pulls Z low
MN1 Z A k VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 k B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN3 k C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN4 k D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN5 Z B m1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN6 m1 C m2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN7 m2 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* HOLD DATA: Y in series with any input keeps Z low
MN8 Z Y h VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN9 h A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN10 h B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN11 h C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN12 h D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* GOTO NULL: all four low in series pull Z high
MP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP2 p2 B p1 VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP3 p3 C p2 VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP4 Z D p3 VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
* HOLD NULL: Y low in series with the threshold missed, (A' + B'.C'.D').(B' + C' + D'), keeps Z high
MP5 s A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP6 s1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP7 s2 C s1 VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP8 s D s2 VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP9 u B s VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP10 u C s VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP11 u D s VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
MP12 Z Y u VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
* output inverter
MN0 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP0 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
.ENDS yolt_th34w2_1
