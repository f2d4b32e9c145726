# yolt_fill_4 is left unused, yolt_fill_8 is placed once, and the yolt_fill_2 placed twice is too narrow to cut.
set picture {
    ........#..#..#.
}
set fill_every_size 1
source [file join [file dirname [info script]] fill_rows.tcl]
