namespace eval sdf {
    # ns, the largest slew change in a settled pass
    variable tolerance 1e-6
    variable passes 20
}

# delay and driver slew of one arc from the text of sta::report_delay_calc_cmd; where the
# calculator prints a driver waveform slew, that one and not the table's is the slew of the graph
proc sdf::arc_figures {text where} {
    set names {Delay delay Slew table {Driver waveform slew} waveform}
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^(Delay|Slew|Driver waveform slew)\s*=} $line -> name]} continue
        if {![regexp {^[A-Za-z ]+ = (-?[0-9]+(\.[0-9]+)?(e[-+]?[0-9]+)?)$} $line -> value]} {
            error "$where, line $number: cannot read '$line'"
        }
        set key [dict get $names $name]
        if {[dict exists $figures $key]} {
            error "$where, line $number: a second '$name' line"
        }
        dict set figures $key $value
    }
    foreach {name key} {Delay delay Slew table} {
        if {![dict exists $figures $key]} {
            error "$where: no '$name' line in '[string trim $text]'"
        }
    }
    set slew [dict get $figures [expr {[dict exists $figures waveform] ? "waveform" : "table"}]]
    return [list [dict get $figures delay] $slew]
}

# the slowest slew for max and the fastest for min, as OpenSTA merges them at a pin
proc sdf::merge {min_max values} {
    if {[llength $values] == 0} {
        return ""
    }
    set sorted [lsort -real $values]
    return [expr {$min_max eq "max" ? [lindex $sorted end] : [lindex $sorted 0]}]
}

proc sdf::edges {} {
    set edges {}
    foreach instance [get_cells *] {
        foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
            if {[sta::timing_role_is_check [$edge role]]} continue
            lappend edges $edge
        }
    }
    return $edges
}

proc sdf::arc_name {edge arc} {
    return "[get_full_name [$edge from_pin]] [$arc from_edge_name] -> [get_full_name [$edge to_pin]] [$arc to_edge_name]"
}

proc sdf::figures {edge arc scene min_max} {
    set text [sta::report_delay_calc_cmd $edge $arc $scene $min_max 7]
    return [arc_figures $text "report_dcalc of [arc_name $edge $arc] ($min_max)"]
}

# OpenSTA gives the arc at which it breaks a loop no delay, and the pins after it no slew, so
# write_sdf alone writes 0. Each broken arc is timed through report_dcalc once the slews at its
# driver have settled, and annotated before the file is written.
proc sdf::write {path} {
    variable tolerance
    variable passes
    set scene [sta::cmd_scene]

    # the loops are broken when the graph is levelled, which delay calculation does first
    sta::find_delays
    set all [edges]
    set broken {}
    set drivers {}
    foreach edge $all {
        if {[$edge is_disabled_loop]} {
            lappend broken $edge
            set driver [$edge to_pin]
            if {$driver ni $drivers} {lappend drivers $driver}
        }
    }

    # driver slews, merged over every arc into the driver
    set settled 0
    set annotated {}
    set pass 0
    while {!$settled && $pass < $passes} {
        incr pass
        set settled 1
        foreach driver $drivers {
            set pins [list $driver]
            foreach load [get_pins -of_objects [get_nets -of_objects $driver] -filter "direction == input"] {
                lappend pins $load
            }
            set slews {}
            foreach edge $all {
                if {[$edge to_pin] ne $driver} continue
                foreach arc [$edge timing_arcs] {
                    foreach min_max {min max} {
                        lassign [figures $edge $arc $scene $min_max] - slew
                        dict lappend slews [list $min_max [$arc to_edge_name]] $slew
                    }
                }
            }
            dict for {key values} $slews {
                lassign $key min_max edge_name
                set slew [merge $min_max $values]
                set name [list [get_full_name $driver] $min_max $edge_name]
                if {![dict exists $annotated $name] || abs([dict get $annotated $name] - $slew) > $tolerance} {
                    set settled 0
                }
                dict set annotated $name $slew
                set_assigned_transition -$edge_name -$min_max $slew $pins
            }
        }
    }
    if {!$settled} {
        error "the slews after the loops OpenSTA broke did not settle within $passes passes"
    }

    # broken arcs, timed on the settled slews
    foreach edge $broken {
        foreach arc [$edge timing_arcs] {
            foreach min_max {min max} {
                lassign [figures $edge $arc $scene $min_max] delay
                sta::set_arc_delay $edge $arc $scene $min_max [sta::time_ui_sta $delay]
            }
        }
    }

    write_sdf -include_typ -digits 4 -no_timestamp $path
    return [list [llength $broken] $pass]
}
