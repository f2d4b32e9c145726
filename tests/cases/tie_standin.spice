* Stand-in for yolt_tie_1 whose outputs settle a set distance from their rails, through 0.1 us with the heaviest load
.subckt yolt_tie_1 VGND VNB VPB VPWR HI LO hi_off=0 lo_off=0
vhi VPWR hi_source dc {hi_off}
rhi hi_source HI 1meg
vlo lo_source VGND dc {lo_off}
rlo lo_source LO 1meg
.ends yolt_tie_1
