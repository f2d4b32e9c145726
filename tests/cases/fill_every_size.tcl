# Gaps of 8, 4, 2 and 1 sites take one filler of each size.
set picture {
    ........#....#..#.
}
set fill_every_size 1
source [file join [file dirname [info script]] fill_rows.tcl]
