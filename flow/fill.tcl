# Fill
# Signoff's routed check asks for every row cell in the test macro, which therefore sets fill_every_size. Where the
# gaps leave a filler unused anywhere in that block, the first filler in row order of the next larger size that is
# placed more than once is cut into fillers of the unused size, so that the result depends only on the placement.
# Other blocks may leave a size unused.
proc instances_of {block master} {
    set found {}
    foreach inst [$block getInsts] {
        if {[$inst getMaster] eq $master} {
            lassign [$inst getLocation] x y
            lappend found [list $y $x $inst]
        }
    }
    set ordered {}
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $found]] {
        lappend ordered [lindex $entry 2]
    }
    return $ordered
}

proc use_every_filler {fillers} {
    set block [ord::get_db_block]
    set db [ord::get_db]
    set masters {}
    foreach name $fillers {
        set master [$db findMaster $name]
        lappend masters [list [$master getWidth] $master]
    }
    set narrowest {}
    foreach entry [lsort -integer -index 0 $masters] {
        lappend narrowest [lindex $entry 1]
    }

    set cut 0
    foreach master [lreverse $narrowest] {
        if {[llength [instances_of $block $master]] > 0} {
            continue
        }
        set width [$master getWidth]
        set source {}
        foreach larger $narrowest {
            set wider [$larger getWidth]
            set placed [instances_of $block $larger]
            if {$wider > $width && $wider % $width == 0 && [llength $placed] > 1} {
                set source [lindex $placed 0]
                break
            }
        }
        if {$source eq ""} {
            error "fill: [$master getName] is unused and no filler placed twice can be cut into it"
        }
        lassign [$source getLocation] x y
        set orient [$source getOrient]
        set status [$source getPlacementStatus]
        set pieces [expr {[[$source getMaster] getWidth] / $width}]
        puts "fill: [$source getName] ([[$source getMaster] getName]) cut into $pieces [$master getName]"
        odb::dbInst_destroy $source
        for {set k 0} {$k < $pieces} {incr k} {
            set piece [odb::dbInst_create $block $master FILLER_CUT_$cut]
            $piece setOrient $orient
            $piece setLocation [expr {$x + $k * $width}] $y
            $piece setPlacementStatus $status
            incr cut
        }
    }
}

proc fill_gaps {fillers every_size} {
    if {![string is boolean -strict $every_size]} {
        error "fill: fill_every_size is '$every_size', not a boolean"
    }
    set block [ord::get_db_block]
    set db [ord::get_db]
    filler_placement $fillers
    if {$every_size} {
        use_every_filler $fillers
    }

    set counts {}
    foreach name $fillers {
        set count 0
        foreach inst [instances_of $block [$db findMaster $name]] {
            if {[string match FILLER_* [$inst getName]]} {
                incr count
            }
        }
        lappend counts "$name $count"
    }
    puts "fill: [join $counts {, }]"
}
