# As in fill_one_unused.tcl, but the yolt_fill_8 in ROW_2 exists before the gap fill places the one in ROW_1. The
# cut must still take ROW_1's, which comes first in row order though not in the database.
set picture {
    FFFFFFFF########
    ........########
    ....#.##########
}
set fill_every_size 1
source [file join [file dirname [info script]] fill_rows.tcl]
