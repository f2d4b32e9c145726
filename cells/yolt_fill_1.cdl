* yolt_fill_1: one empty site, no devices
.SUBCKT yolt_fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS yolt_fill_1
