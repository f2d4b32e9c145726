* yolt_buf_2: X = A, an INV_1-sized stage into an output stage of two fingers
.SUBCKT yolt_buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
* first stage
MN1 Z A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
* output stage
MN2 X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MN3 X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP2 X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MP3 X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
.ENDS yolt_buf_2
