# block_stage with both BUF_2 outputs wired as Y
set netlist [file join [file dirname [info script]] block_missing_pin.v]
set utilisation 0.5
source [file join [file dirname [info script]] block_stage.tcl]
