* yolt_fill_2: two empty sites, no devices
.SUBCKT yolt_fill_2 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS yolt_fill_2
