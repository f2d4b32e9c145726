* yolt_fill_4: four empty sites, no devices
.SUBCKT yolt_fill_4 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS yolt_fill_4
