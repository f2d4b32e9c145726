* yolt_th22d_1: TH22 with hysteresis whose RST, active high, forces Y high (DATA)
.SUBCKT yolt_th22d_1 A B RST VGND VNB VPB VPWR Y
*.PININFO A:I B:I RST:I VGND:I VNB:I VPB:I VPWR:I Y:O
* GOTO DATA: A and B in series pull Z low
MN1 Z A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* HOLD DATA: Y in series with A or B keeps Z low
MN3 Z Y n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* reset: RST pulls Z low
MN6 Z RST VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* reset header: RST cuts VPWR from both pull-up networks
MP6 t RST VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* GOTO NULL: A and B low in series pull Z high
MP1 p1 A t VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP2 Z B p1 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* HOLD NULL: Y low in series with A low or B low keeps Z high
MP3 Z Y p2 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP4 p2 A t VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP5 p2 B t VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* output inverter
MN0 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP0 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
.ENDS yolt_th22d_1
