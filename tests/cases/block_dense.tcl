# block_stage's 76 sites of cells in two rows of 45 sites, of which the four end taps leave 86 free
set netlist [file join [file dirname [info script]] block_stage.v]
set rows 2
set row_sites 45
source [file join [file dirname [info script]] block_stage.tcl]
