# block_stage with link_design giving warning STA-0201 in a form that the flow cannot read
rename link_design link_design_as_built
proc link_design {args} {
    link_design_as_built {*}$args
    utl::warn STA 201 "a pin is missing somewhere"
}
set netlist [file join [file dirname [info script]] block_stage.v]
set utilisation 0.5
source [file join [file dirname [info script]] block_stage.tcl]
