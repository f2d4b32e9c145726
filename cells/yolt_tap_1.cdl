* yolt_tap_1: well and substrate tie, one site wide
.SUBCKT yolt_tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS yolt_tap_1
