# block_stage at a quarter of its core
set netlist [file join [file dirname [info script]] block_stage.v]
set utilisation 0.25
source [file join [file dirname [info script]] block_stage.tcl]
