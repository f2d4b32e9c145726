# yolt_macro: the ring with its divided pin, the chain and the adder stage, on a core sized from its cells

set block yolt_macro
set netlist $::env(MACRO_DIR)/yolt_macro.v
set utilisation 0.5

# Margins of whole sites and whole rows keep the rows on our track grid.
set margin_sites 10
set margin_rows 2

# met4 straps at the central block's pitch
set strap_pitch 14.40
set strap_offset 3.60

# FILL cells close every gap (design review R1), widest first. Signoff's routed check wants every cell of the
# library in this block, so every size must be placed.
set fillers {yolt_fill_8 yolt_fill_4 yolt_fill_2 yolt_fill_1}
set fill_every_size 1

# The stated pad and probe load on every output pin, in fF. It lies about 50 times past the largest load of the
# Liberty tables, so OpenSTA extrapolates the output drivers' delays.
set output_load 5000

source [file join [file dirname [info script]] block.tcl]
