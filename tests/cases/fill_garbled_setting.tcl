# As fill_every_size.tcl, with a setting that is no boolean.
set picture {
    ........#....#..#.
}
set fill_every_size maybe
source [file join [file dirname [info script]] fill_rows.tcl]
