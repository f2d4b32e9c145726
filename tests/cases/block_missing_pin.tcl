# block_stage with both BUF_2 outputs wired as Y, a pin that the cell lacks. The netlist is written from block_stage.v
# so that the two stay the same stage.
set stage [open [file join [file dirname [info script]] block_stage.v]]
set text [read $stage]
close $stage
set wired [string map {".X(z0)" ".Y(z0)" ".X(z1)" ".Y(z1)"} $text]
if {$wired eq $text} {
    error "block_missing_pin: block_stage.v has no BUF_2 output to rewire"
}

file mkdir $::env(OUT)
set netlist [file join $::env(OUT) block_missing_pin.v]
set copy [open $netlist w]
puts -nonewline $copy $wired
close $copy

set utilisation 0.5
source [file join [file dirname [info script]] block_stage.tcl]
