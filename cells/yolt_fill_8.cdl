* yolt_fill_8: eight empty sites, no devices
.SUBCKT yolt_fill_8 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS yolt_fill_8
