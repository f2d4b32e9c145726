# yolt_fill_2 is left unused and yolt_fill_4 is placed once, so a yolt_fill_8 is cut. Its first in row order lies in
# ROW_1, to the right of the one in ROW_2.
set picture {
    ........########
    ########........
    ....#.##########
}
set fill_every_size 1
source [file join [file dirname [info script]] fill_rows.tcl]
