* yolt_inv_4: Y = !A, four fingers of each device
.SUBCKT yolt_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
.ENDS yolt_inv_4
