* yolt_th12_1: TH12, Y = A or B; as the ring's completion gate it needs no hold
.SUBCKT yolt_th12_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* NOR2: A or B pulls Z low, A and B low in series pull Z high
MN1 Z A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 Z B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP2 Z B p1 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* output inverter
MN0 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP0 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
.ENDS yolt_th12_1
