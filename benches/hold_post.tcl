source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval hold {
    # a keeper-off cell has lost its held 1 once Y is below this share of the supply
    variable loss_pct 10
}

# a held level in % of the supply from its distance to the rail, rounded down for a held 1 and up for a held 0
proc hold::level {distance level vdd} {
    if {$level eq "high"} {return [bench::percent [expr {$vdd - $distance}] $vdd down]}
    return [bench::percent $distance $vdd up]
}

# times in ms as ngspice prints them, to whole ns
proc hold::nanoseconds {found name} {
    return [expr {round([dict get $found $name] * 1e6)}]
}

# the figures of one run: window, and for each cell its worst held levels over every pattern
proc hold::figures {log vdd} {
    variable loss_pct
    if {![ngspice::number $vdd] || $vdd <= 0} {error "the supply is '$vdd', not a voltage above 0"}
    set points [ngspice::points $log]
    if {[dict size $points] > 1} {error "ngspice log: points where none were expected"}
    set found [dict get $points ""]
    set times [ngspice::pick $found {reached_ms edge_ms settle_ms stop_ms} ""]
    dict for {name value} $times {
        if {$value eq "failed"} {error "ngspice log: $name failed"}
    }

    # the run must reach the window's end
    set reached [nanoseconds $times reached_ms]
    set stop [nanoseconds $times stop_ms]
    set settle [nanoseconds $times settle_ms]
    set edge [nanoseconds $times edge_ms]
    if {$reached < $stop} {
        error "the run ends at [format %.3f [expr {$reached / 1000.0}]] us, before the window's end at [format %.3f [expr {$stop / 1000.0}]] us"
    }
    set figures [dict create window_us [format %.3f [expr {($stop - $settle) / 1000.0}]]]

    # distances from the held rail and crossings of each instance, by its name CELL_LEVEL_PATTERN
    set levels {}
    set crossings {}
    dict for {name value} $found {
        if {![regexp {^([a-z0-9]+)_(high|low)_([01]+)_(rail|end|t)$} $name -> cell level pattern kind]} continue
        set cell [string toupper $cell]
        if {$kind eq "t"} {
            if {$level ne "high"} {error "ngspice log: $name is a crossing of a held 0"}
            if {$value ne "failed" && ![ngspice::number $value]} {
                error "ngspice log: $name reads '$value', not a time"
            }
            dict set crossings $cell $pattern $value
            continue
        }
        if {$value eq "failed" || ![ngspice::number $value]} {
            error "ngspice log: $name reads '$value', not a level"
        }
        dict set levels $cell $level $pattern $kind $value
    }
    if {[dict size $levels] == 0} {error "ngspice log: no held level was measured"}
    dict for {cell sides} $levels {
        dict for {level patterns} $sides {
            dict for {pattern kinds} $patterns {
                foreach kind {rail end} {
                    if {![dict exists $kinds $kind]} {
                        error "ngspice log: [string tolower ${cell}_${level}_${pattern}]_$kind is missing"
                    }
                }
            }
        }
    }

    # worst level of each held cell over its patterns, the one furthest from its rail
    set notes {}
    dict for {cell sides} $levels {
        if {[dict exists $crossings $cell]} continue
        foreach level {high low} direction {down up} {
            if {![dict exists $sides $level]} {error "ngspice log: $cell has no held [expr {$level eq "high"}]"}
            set worst ""
            dict for {pattern kinds} [dict get $sides $level] {
                set distance [dict get $kinds rail]
                dict set figures ${cell}_${level}_${pattern}_pct [level $distance $level $vdd]
                dict set figures ${cell}_${level}_${pattern}_uv [format %.4g [expr {$distance * 1e6}]]
                dict set figures ${cell}_${level}_${pattern}_end_uv [format %.4g [expr {[dict get $kinds end] * 1e6}]]
                if {$worst eq "" || $distance > $worst} {set worst $distance}
            }
            dict set figures ${cell}_${level}_pct [level $worst $level $vdd]
        }
    }

    # keeper off: the earliest loss of a held 1, and the highest held 0
    if {[dict size $crossings] > 1} {error "ngspice log: more than one cell without a keeper ([join [dict keys $crossings] {, }])"}
    dict for {cell patterns} $crossings {
        set earliest ""
        dict for {pattern value} $patterns {
            if {$value eq "failed"} {
                lappend notes "$cell held 1 with inputs $pattern loses less than $loss_pct % of its swing over the window"
                continue
            }
            set lost [expr {($value * 1e9 - $edge) / 1000.0}]
            if {$lost <= 0} {error "ngspice log: $cell with inputs $pattern crosses before its inputs move"}
            dict set figures ${cell}_high_${pattern}_us [format %.4g $lost]
            if {$earliest eq "" || $lost < $earliest} {set earliest $lost}
        }
        if {$earliest ne ""} {
            dict set figures keeper_off_us [format %.4g $earliest]
        } else {
            lappend notes "$cell keeps every held 1 over the window, so keeper_off_us is not printed"
        }
        if {![dict exists $levels $cell low]} {error "ngspice log: $cell has no held 0"}
        set highest [tcl::mathfunc::max {*}[lmap kinds [dict values [dict get $levels $cell low]] {dict get $kinds rail}]]
        set percent [level $highest low $vdd]
        dict set figures ${cell}_low_pct $percent
        set verdict [expr {$percent < $loss_pct ? "does not cross $loss_pct % in the window" : "crosses $loss_pct % in the window"}]
        lappend notes "$cell held 0 reaches at most $percent % of the supply and $verdict"
    }
    if {[dict size $crossings] == 0} {error "ngspice log: no cell without a keeper was measured"}
    return [dict create figures $figures notes $notes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::script hold_post {bench::post hold::figures}
}
