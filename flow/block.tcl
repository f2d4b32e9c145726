# Place and route of one YOLT block. The block's own file sets block, netlist, margin_sites, margin_rows,
# strap_pitch, strap_offset, fillers and output_load, either rows and row_sites or utilisation, and may set
# compared_path and fill_every_size, then sources this one.

set out $::env(OUT)
set lef_dir $::env(LEF_DIR)
set lib_dir $::env(LIB_DIR)
set platform $::env(FLOW_HOME)/platforms/sky130hd
source $::env(TEMPLATE)
if {![info exists fill_every_size]} {
    set fill_every_size 0
}

file mkdir $out
set_thread_count $::env(JOBS)

set clock_start [clock milliseconds]
set clock_stage $clock_start
proc stage_done {name} {
    global clock_stage
    set now [clock milliseconds]
    puts [format "flow stage %s: %.1f s" $name [expr {($now - $clock_stage) / 1000.0}]]
    set clock_stage $now
}

proc um {value} {
    return [format %.3f $value]
}

# Views
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $lef_dir/yolt_site.lef
foreach lef [lsort [glob $lef_dir/yolt_*.lef]] {
    if {[file tail $lef] ne "yolt_site.lef"} {
        read_lef $lef
    }
}
define_corners tt ss
read_liberty -corner tt $lib_dir/yolt_tt_0p50v_25c.lib
read_liberty -corner ss $lib_dir/yolt_ss_0p50v_n40c.lib

# Netlist
# link_design drops a connection to a pin that the cell lacks with only warning STA-0201, and the linked database
# keeps no trace of it, so no later comparison with the cells' terminals could find it. We keep the reader's own
# messages and stop on that warning.
utl::teeStringBegin
set failed [catch {
    read_verilog $netlist
    link_design $block
} result]
set messages [utl::teeStringEnd]
if {$failed} {
    error $result
}
set missing {}
foreach line [split $messages \n] {
    if {[string first STA-0201 $line] < 0} {
        continue
    }
    if {![regexp {^\[WARNING STA-0201\] (.+) line (\d+), instance (\S+) port (\S+) not found\.$} $line -> file number \
            instance pin]} {
        error "netlist: unreadable warning: $line"
    }
    lappend missing "netlist: instance $instance has no pin $pin, [file tail $file] line $number"
}
if {[llength $missing] > 0} {
    error [join $missing \n]
}
stage_done read

# Core size
# A block that gives a utilisation rather than its rows gets a core near square, in whole rows and sites, that holds
# its cells at that utilisation before the taps go in.
set site_units [expr {round($site_width * [[ord::get_db_tech] getDbUnitsPerMicron])}]
set cell_sites 0
foreach inst [[ord::get_db_block] getInsts] {
    incr cell_sites [expr {[[$inst getMaster] getWidth] / $site_units}]
}
if {![info exists rows]} {
    set core_sites [expr {int(ceil($cell_sites / $utilisation))}]
    set rows [expr {max(1, round(sqrt($core_sites * $site_width / $row_height)))}]
    set row_sites [expr {int(ceil(double($core_sites) / $rows))}]
}

# Floorplan
set core_left [expr {$margin_sites * $site_width}]
set core_bottom [expr {$margin_rows * $row_height}]
set core_right [expr {$core_left + $row_sites * $site_width}]
set core_top [expr {$core_bottom + $rows * $row_height}]
set die_right [expr {$core_right + $core_left}]
set die_top [expr {$core_top + $core_bottom}]
initialize_floorplan -site yolt_site \
    -die_area [list 0 0 [um $die_right] [um $die_top]] \
    -core_area [list [um $core_left] [um $core_bottom] [um $core_right] [um $core_top]]
puts [format "floorplan: %d rows of %d sites, core %s by %s um, die %s by %s um (%.1f um2)" $rows $row_sites \
    [um [expr {$core_right - $core_left}]] [um [expr {$core_top - $core_bottom}]] [um $die_right] [um $die_top] \
    [expr {$die_right * $die_top}]]
puts [format "cells: %d sites, %.1f um2, %.1f%% of the core" $cell_sites \
    [expr {$cell_sites * $site_width * $row_height}] [expr {100.0 * $cell_sites / ($rows * $row_sites)}]]

# Tracks
# Vertical tracks sit in the middle of each site and met1 tracks half a pitch above each row edge, where the cells'
# pins have their access points. The upper layers keep the kit's pitches.
foreach layer {li1 met1 met2} {
    make_tracks $layer -x_offset $vertical_offset -x_pitch $vertical_pitch -y_offset $met1_offset -y_pitch $met1_pitch
}
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
stage_done floorplan

# Taps
# A tap at each row end and then at most one span apart, so that no point of a cell between two taps lies farther
# than half a span from a tap's centre. OpenROAD's tapcell staggers its taps over two rows and leaves the row ends
# open (design review R10), so we place them ourselves.
proc place_taps {limit} {
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster yolt_tap_1]
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set width [$master getWidth]
    set span [expr {int(floor(2.0 * $limit * $dbu / $width))}]
    set count 0
    foreach row [$block getRows] {
        set last [expr {[$row getSiteCount] - 1}]
        set gaps [expr {max(1, int(ceil(double($last) / $span)))}]
        lassign [$row getOrigin] x y
        set placed {}
        for {set k 0} {$k <= $gaps} {incr k} {
            set site [expr {int(round(double($k) * $last / $gaps))}]
            if {$site in $placed} {
                continue
            }
            lappend placed $site
            set tap [odb::dbInst_create $block $master tap_$count]
            $tap setOrient [$row getOrient]
            $tap setLocation [expr {$x + $site * $width}] $y
            $tap setPlacementStatus FIRM
            incr count
        }
    }
    puts "taps: $count, at most $span sites apart"
}
place_taps $tap_distance
stage_done taps

# Power grid
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid core -layers {met1 met4}
pdngen
stage_done power

source [file join [file dirname [info script]] fill.tcl]

# Placement density
# The target density is the cells' share of the core that the taps leave free, rounded up to a hundredth, plus one
# hundredth for the placer's own rounding. OpenROAD replaces a target below its own figure for that share with warning
# GPL-0302. By default it first grows or shrinks each cell of more than two signal pins by up to 20% each way for pin
# density, which no small margin covers, so we turn that adjustment off.
proc placement_density {cell_sites free_sites} {
    if {$free_sites <= 0 || $cell_sites > $free_sites} {
        error "placement: the cells take $cell_sites sites, but the taps leave $free_sites of the core free"
    }
    set hundredths [expr {(100 * $cell_sites + $free_sites - 1) / $free_sites + 1}]
    return [format %.2f [expr {min(100, $hundredths) / 100.0}]]
}

set free_sites [expr {$rows * $row_sites}]
foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst isFixed]} {
        incr free_sites [expr {-([[$inst getMaster] getWidth] / $site_units)}]
    }
}
set density [placement_density $cell_sites $free_sites]
puts [format "placement: density %s, cells in %d of the %d sites that the taps leave free (%.1f%%)" $density \
    $cell_sites $free_sites [expr {100.0 * $cell_sites / $free_sites}]]

# Placement
global_placement -skip_io -density $density -disable_pin_density_adjust
place_pins -hor_layers met3 -ver_layers met2
detailed_placement
check_placement
write_def $out/placed.def
fill_gaps $fillers $fill_every_size
check_placement
stage_done placement

# Routing
set_routing_layers -signal met1-met3
global_route
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -or_seed 1

# Antennas
# The ratios come from the kit's technology LEF that the flow read first. yolt/antennas.py gives the verdict from the
# counts in the log and this report, and the Makefile stops on a violation.
check_antennas -report_file $out/antenna.rpt

# Results
write_db $out/$block.odb
write_def $out/$block.def
write_verilog $out/$block.v
stage_done routing

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/$block.spef
read_spef -corner tt $out/$block.spef
read_spef -corner ss $out/$block.spef
stage_done parasitics

# Timing
source [file join [file dirname [info script]] timing.tcl]
timing_report $out/timing.rpt $output_load
if {[info exists compared_path]} {
    path_report {*}$compared_path $out/path.rpt
}
stage_done timing

puts [format "flow total: %.1f s" [expr {([clock milliseconds] - $clock_start) / 1000.0}]]
