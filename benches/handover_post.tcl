source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval handover {
    # a grant is given above the first share of the supply and withdrawn below the second
    variable given_pct 90
    variable quiet_pct 10

    variable names {released_ff waiting_ff order gone_before next_before lower_peak meet_level both_high gone_end next_end handover}
    variable may_fail {meet_level handover}
}

# one run's grants: it is a handover only if the first request held its grant and the second waited
# until the release, and the grant had passed to the second by the stop
proc handover::judge {values vdd} {
    variable given_pct
    variable quiet_pct
    set given [expr {$vdd * $given_pct / 100.0}]
    set quiet [expr {$vdd * $quiet_pct / 100.0}]
    set faults {}
    if {[dict get $values gone_before] <= $given} {lappend faults "the first grant stood at [bench::percent [dict get $values gone_before] $vdd down] % at the release"}
    if {[dict get $values next_before] >= $quiet} {lappend faults "the waiting grant rose to [bench::percent [dict get $values next_before] $vdd] % before the release"}
    if {[dict get $values gone_end] >= $quiet} {lappend faults "the released grant ends at [bench::percent [dict get $values gone_end] $vdd] %"}
    if {[dict get $values next_end] <= $given} {lappend faults "the waiting grant ends at [bench::percent [dict get $values next_end] $vdd down] %"}
    return $faults
}

proc handover::describe {values} {
    set order [expr {round([dict get $values order])}]
    set first [expr {$order == 1 ? "R1" : "R2"}]
    return "$first released with [format %g [dict get $values released_ff]] fF on its grant and\
        [format %g [dict get $values waiting_ff]] fF on the waiting one"
}

# the runs of one log, each a dict of its measurements, in the deck's order
proc handover::runs {log} {
    variable names
    variable may_fail
    set points [ngspice::points $log]
    set cases [dict get [ngspice::pick [dict get $points ""] cases ""] cases]
    if {$cases eq "failed" || $cases < 1 || $cases != round($cases)} {error "ngspice log: cases reads '$cases', not a count above 0"}
    set runs {}
    dict for {name found} $points {
        if {$name eq ""} continue
        if {![regexp {^run_([0-9]+)$} $name -> number]} {error "ngspice log: unknown point $name"}
        if {$number != [llength $runs] + 1} {error "ngspice log: point $name is out of order"}
        set values [ngspice::pick $found $names " at point $name"]
        foreach key $names {
            if {$key ni $may_fail && [dict get $values $key] eq "failed"} {error "ngspice log: $key failed at point $name"}
        }
        lappend runs $values
    }
    if {[llength $runs] != $cases} {error "ngspice log: [llength $runs] runs, where the deck has $cases"}
    return $runs
}

# the lower grant's peak of one run: its sampled maximum, or the level where the grants meet if higher
proc handover::peak {values} {
    set peak [dict get $values lower_peak]
    set meet [dict get $values meet_level]
    if {$meet ne "failed" && $meet > $peak} {return $meet}
    return $peak
}

# the figures of one run of the deck: handover errors, and the greatest lower-grant peak, overlap and handover delay
proc handover::figures {log vdd} {
    if {![ngspice::number $vdd] || $vdd <= 0} {error "the supply is '$vdd', not a voltage above 0"}
    set runs [runs $log]
    set orders [lsort -unique [lmap values $runs {expr {round([dict get $values order])}}]]
    if {$orders ne {1 2}} {error "ngspice log: the runs give order [join $orders {, }], not both orders"}

    set errors 0
    set notes {}
    set worst ""
    set overlap ""
    set delay ""
    foreach values $runs {
        set faults [judge $values $vdd]
        if {[llength $faults]} {
            incr errors
            lappend notes "handover error, [describe $values]: [join $faults {, }]"
        }
        if {$worst eq "" || [peak $values] > [peak $worst]} {set worst $values}
        if {$overlap eq "" || [dict get $values both_high] > $overlap} {set overlap [dict get $values both_high]}
        set time [dict get $values handover]
        if {$time ne "failed" && ($delay eq "" || $time > $delay)} {set delay $time}
    }
    set highest [bench::percent [peak $worst] $vdd]
    set figures [dict create handover_errors $errors lower_peak_pct $highest overlap_ps [format %.1f [expr {$overlap * 1e12}]]]
    lappend notes "the lower grant peaks highest, at $highest % of the supply, with [describe $worst]"
    if {$delay eq ""} {
        lappend notes "the waiting grant never crosses half the supply, so handover_ps is not printed"
    } else {
        dict set figures handover_ps [format %.1f [expr {$delay * 1e12}]]
    }
    return [dict create figures $figures notes $notes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::script handover_post {bench::post handover::figures}
}
