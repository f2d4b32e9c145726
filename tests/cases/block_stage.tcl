# block_stage on the block flow, for a case that sets netlist and either utilisation or rows and row_sites. It is no
# test macro, so it leaves fill_every_size unset.

set block block_stage
set margin_sites 10
set margin_rows 2
set strap_pitch 14.40
set strap_offset 3.60
set fillers {yolt_fill_8 yolt_fill_4 yolt_fill_2 yolt_fill_1}
set output_load 3.4

source [file join [file dirname [info script]] .. .. flow block.tcl]
