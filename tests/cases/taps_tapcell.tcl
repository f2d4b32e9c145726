# The tap placement that design review R10 warns of: OpenROAD's own tapcell at -distance 14, with the central block's
# cells packed from the left end of each row in turn. The flow never places taps this way.

read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(LEF_DIR)/yolt_site.lef
foreach cell {yolt_inv_1 yolt_tap_1 yolt_th22_1 yolt_th22n_1 yolt_th23_1 yolt_th34w2_1} {
    read_lef $::env(LEF_DIR)/$cell.lef
}
read_verilog $::env(NETLIST)
link_design yolt_central

initialize_floorplan -site yolt_site -die_area {0 0 57.6 33.3} -core_area {4.8 6.66 52.8 26.64}
tapcell -distance 14 -tapcell_master yolt_tap_1

# Packing
# Each cell goes at the leftmost free site of the lowest row that has room, clear of the taps.
set block [ord::get_db_block]
set taps {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "yolt_tap_1"} {
        set box [$inst getBBox]
        lappend taps [list [$box yMin] [$box xMin] [$box xMax]]
    }
}
set rows [$block getRows]
set free {}
foreach row $rows {
    lappend free [lindex [$row getOrigin] 0]
}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "yolt_tap_1"} {
        continue
    }
    set width [[$inst getMaster] getWidth]
    set placed 0
    for {set index 0} {$index < [llength $rows] && !$placed} {incr index} {
        set row [lindex $rows $index]
        set y [lindex [$row getOrigin] 1]
        set right [[$row getBBox] xMax]
        set x [lindex $free $index]
        while {!$placed && $x + $width <= $right} {
            set clear 1
            foreach tap $taps {
                lassign $tap tap_y tap_left tap_right
                if {$tap_y == $y && $x < $tap_right && $x + $width > $tap_left} {
                    set x $tap_right
                    set clear 0
                }
            }
            if {$clear} {
                $inst setOrient [$row getOrient]
                $inst setLocation $x $y
                $inst setPlacementStatus PLACED
                lset free $index [expr {$x + $width}]
                set placed 1
            }
        }
    }
    if {!$placed} {
        error "no room for [$inst getName]"
    }
}
check_placement
write_def $::env(OUT)
