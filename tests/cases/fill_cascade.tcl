# Only yolt_fill_8 is placed, once in each of ROW_1 and ROW_2. The cut for yolt_fill_4 gives the pieces that the cuts
# for yolt_fill_2 and then yolt_fill_1 need.
set picture {
    ........
    ........
    ########
}
set fill_every_size 1
source [file join [file dirname [info script]] fill_rows.tcl]
