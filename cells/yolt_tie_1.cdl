* yolt_tie_1: HI = 1 and LO = 0, each driven through a device, with no gate on a rail
.SUBCKT yolt_tie_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O
* the pfet gated by LO holds HI at VPWR, the nfet gated by HI holds LO at VGND
MP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
MN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ENDS yolt_tie_1
