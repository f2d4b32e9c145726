* Stand-in for yolt_th22d_1 whose Y follows A through a slow RC and ignores RST, so that every pulse width ends high
.subckt yolt_th22d_1 A B RST VGND VNB VPB VPWR Y
R1 A Y 4.5e6
C1 Y VGND 1p
R2 B VGND 1e9
R3 RST VGND 1e9
.ends yolt_th22d_1
