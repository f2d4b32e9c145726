# As fill_none_twice.tcl, in a block other than the test macro, which may leave yolt_fill_4 unused.
set picture {
    ........#..#..#.
}
set fill_every_size 0
source [file join [file dirname [info script]] fill_rows.tcl]
