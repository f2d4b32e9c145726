# The case sets picture, one line a row and the top row first. A dot is a free site and a hash is a yolt_tap_1 that
# stands in for a placed cell. Eight F in a row are a yolt_fill_8 made before the gap fill, so that the database holds
# it ahead of the fillers that the gap fill makes in lower rows. The case also sets fill_every_size, on for the test
# macro's rule.

# Views
set lef_dir $::env(LEF_DIR)
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $lef_dir/yolt_site.lef
foreach cell {yolt_tap_1 yolt_fill_8 yolt_fill_4 yolt_fill_2 yolt_fill_1} {
    read_lef $lef_dir/$cell.lef
}
read_verilog [file join [file dirname [info script]] fill_empty.v]
link_design fill_case

# Floorplan
set lines {}
foreach line [split [string trim $picture] \n] {
    set line [string trim $line]
    if {[llength $lines] > 0 && [string length $line] != [string length [lindex $lines 0]]} {
        error "fill case: the rows of the picture differ in length"
    }
    set lines [linsert $lines 0 $line]
}
set width [format %.3f [expr {0.48 * [string length [lindex $lines 0]]}]]
set height [format %.3f [expr {3.33 * [llength $lines]}]]
initialize_floorplan -site yolt_site -die_area [list 0 0 $width $height] -core_area [list 0 0 $width $height]

# Blockers
set block [ord::get_db_block]
set tap [[ord::get_db] findMaster yolt_tap_1]
set fill_8 [[ord::get_db] findMaster yolt_fill_8]
set row_index 0
foreach row [$block getRows] line $lines {
    lassign [$row getOrigin] x y
    set site_width [[$row getSite] getWidth]
    for {set site 0} {$site < [string length $line]} {incr site} {
        set mark [string index $line $site]
        if {$mark eq "#"} {
            set blocker [odb::dbInst_create $block $tap blocker_${row_index}_$site]
            $blocker setOrient [$row getOrient]
            $blocker setLocation [expr {$x + $site * $site_width}] $y
            $blocker setPlacementStatus FIRM
        } elseif {$mark eq "F" && ($site == 0 || [string index $line [expr {$site - 1}]] ne "F")} {
            if {[string range $line $site [expr {$site + 7}]] ne "FFFFFFFF"} {
                error "fill case: a run of F in row $row_index is not eight sites long"
            }
            set early [odb::dbInst_create $block $fill_8 FILLER_EARLY_${row_index}_$site]
            $early setOrient [$row getOrient]
            $early setLocation [expr {$x + $site * $site_width}] $y
            $early setPlacementStatus PLACED
        }
    }
    incr row_index
}

# Listing
# One line a filler in row order, giving its row and first site.
proc list_fillers {stage args} {
    set block [ord::get_db_block]
    set site [[lindex [$block getRows] 0] getSite]
    set found {}
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {[string match yolt_fill_* $master]} {
            lassign [$inst getLocation] x y
            set row [expr {$y / [$site getHeight]}]
            set first [expr {$x / [$site getWidth]}]
            lappend found [list $row $first [$inst getName] $master [$inst getOrient] [$inst getPlacementStatus]]
        }
    }
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $found]] {
        lassign $entry row first name master orient status
        puts "$stage $name $master $row $first $orient $status"
    }
}

# Fill
# fill_gaps places the fillers and cuts them in one call, so a trace lists the gap fill before the cut.
source [file join [file dirname [info script]] .. .. flow fill.tcl]
trace add execution filler_placement leave {list_fillers placed}
fill_gaps {yolt_fill_8 yolt_fill_4 yolt_fill_2 yolt_fill_1} $fill_every_size
check_placement
list_fillers filled
