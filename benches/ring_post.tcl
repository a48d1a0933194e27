source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] routed.tcl]
source [file join [file dirname [file normalize [info script]]] ring_deck.tcl]

namespace eval ring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches ring.sp]
    variable extracted [file join $root build extracted]
    variable builds [file join $root build blocks]
    variable blocks {ring5 ring5_kit}
    variable figure rate_mhz
    variable kit_figure kit_rate_mhz
    # the supply and temperature that the second run takes, each above its low bound and at most its high one
    variable bounds {
        vdd {0 1.5 {a supply above 0 V and at most 1.5 V, the largest drain-source voltage that the kit's models state for its 1.2 V thin-oxide devices}}
        temp {-273.15 200 {a temperature above absolute zero, -273.15 C, and at most 200 C, well past the hottest corner's 125 C}}
    }
}

# figure from a log
proc ring::rate {log path rises probes figure} {
    # ngspice passes over a start on a node it lacks, and the ring would then run from another state
    foreach line [split $log \n] {
        if {[regexp -nocase {ic on non-existent node\s*-?\s*([^\s,]+)} $line -> node]} {
            error "$path: the start names $node, which is no node of the netlist, so the ring ran from another state"
        }
    }

    if {[catch {dict get [ngspice::points $log] ""} found]} {
        error "$path: $found"
    }
    set failed [dict keys [dict filter $found value failed]]

    set count [lindex $rises end 0]
    foreach rise $rises {
        lassign $rise index name condition
        set signal [lindex [split $condition =] 0]
        set last ""
        if {[dict exists $probes $condition]} {
            set probe [dict get $probes $condition]
            if {[dict get $probe cross] in $failed} {
                error "$path: the ring never oscillates, $signal never crosses [lindex [split $condition =] 1]"
            }
            set time [expr {[dict exists $found [dict get $probe last]] ? [dict get $found [dict get $probe last]] : ""}]
            if {[ngspice::number $time]} {set last ", and its last rise is at [format %.4g [expr {$time * 1e9}]] ns"}
        }
        if {$name in $failed} {
            if {$index == $count} {
                error "$path: fewer cycles than the count, rise $index of $signal is missing$last"
            }
            error "$path: the ring stopped before rise $index of $signal$last"
        }
        if {![dict exists $found $name]} {
            error "$path: no $name line, so the log is cut short or not ngspice's"
        }
        if {![ngspice::number [dict get $found $name]]} {
            error "$path: $name reads '[dict get $found $name]', not a number"
        }
    }
    if {$figure in $failed} {
        error "$path: measurement $figure failed"
    }
    if {![dict exists $found $figure]} {
        error "$path: no $figure line, so the log is cut short or not ngspice's"
    }
    set rate [dict get $found $figure]
    if {![ngspice::number $rate]} {
        error "$path: $figure reads '$rate', not a number"
    }
    if {$rate <= 0} {
        error "$path: $figure is $rate, not above zero"
    }
    return $rate
}

proc ring::match {first second} {
    if {![ngspice::number $first] || ![ngspice::number $second] || $first <= 0 || $second <= 0} {
        error "rates '$first' and '$second' must both be above zero"
    }
    return [expr {100.0 * abs($first - $second) / min($first, $second)}]
}

# corner from the environment
proc ring::corner {} {
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {error "$name is not set"}
    }
    set corner [corners::corner $::env(SIGNOFF_CORNER)]
    dict set corner name $::env(SIGNOFF_CORNER)
    if {[info exists ::env(SIGNOFF_PROCESS)] && $::env(SIGNOFF_PROCESS) ne [dict get $corner process]} {
        error "SIGNOFF_PROCESS is '$::env(SIGNOFF_PROCESS)', corner $::env(SIGNOFF_CORNER) has process [dict get $corner process]"
    }
    # signoff sets both for every run; a value outside its bounds is refused here rather than
    # after minutes of a ring that cannot run
    variable bounds
    foreach key {vdd temp} {
        set name SIGNOFF_[string toupper $key]
        if {![info exists ::env($name)]} {error "$name is not set"}
        set value $::env($name)
        if {![ngspice::number $value]} {error "$name is '$value', not a number"}
        lassign [dict get $bounds $key] low high takes
        if {$value <= $low || $value > $high} {
            error "$name is '$value': the second run takes $takes"
        }
        dict set corner $key $value
    }

    # mismatch samples need the kit's mismatch models, which ngspice::models does not load
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        error "SIGNOFF_SEED is $::env(SIGNOFF_SEED): the second run has no mismatch samples"
    }
    return $corner
}

# routed netlists of the blocks
proc ring::routed {bench builds extracted} {
    set blocks {}
    foreach instance [dict get $bench instances] {
        set name [lindex $instance end]
        if {[dict exists $blocks $name]} continue
        set verilog [file join $builds $name $name.v]
        set spef [file join $builds $name $name.spef]
        foreach path [list $verilog $spef] {
            if {![file readable $path]} {error "$path not found, run make blocks first"}
        }
        dict set blocks $name [routed::block $verilog $spef $extracted]
    }
    return $blocks
}

# one ngspice run
proc ring::simulate {bench blocks folder corner figures} {
    set bench [focus $bench $figures]
    set probes [probes $bench $figures]
    set log [ngspice::run $folder [deck $bench $blocks $probes $corner]]
    set path [file join $folder ngspice.log]
    return [lmap figure $figures {rate $log $path [rises $bench $figure] $probes $figure}]
}

proc ring::main {} {
    variable deck
    variable blocks
    variable builds
    variable extracted
    variable figure
    variable kit_figure
    set corner [corner]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    if {![file isdirectory $folder]} {error "SIGNOFF_DIR $folder is not a folder"}
    set bench [bench $deck $blocks]
    foreach block $blocks {
        if {$block ni [lmap instance [dict get $bench instances] {lindex $instance end}]} {
            error "$deck: no instance of $block"
        }
    }

    # first run, from signoff's log
    set path [file join $folder run.log]
    set log [charfiles::slurp $path "ngspice log"]
    set first [rate $log $path [rises $bench $figure] {} $figure]
    set kit_first [rate $log $path [rises $bench $kit_figure] {} $kit_figure]

    # second run of both rings; the deck's own kit_ratio stays the compared figure, and
    # the kit ring's second run is printed under names of its own. The copies in the
    # four-token mode are left out: ring_match judges the stated start, and they would
    # double the second run's time for figures that no row compares.
    set routed [routed $bench $builds $extracted]
    lassign [simulate $bench $routed [file join $folder second] $corner [list $figure $kit_figure]] second kit

    puts [report $first $second $kit_first $kit]
}

# the printed figures
# A difference is printed to six digits, as ngspice prints the rates, so that one just past
# ring_match's 5 % never reads as 5.
proc ring::report {first second kit_first kit} {
    return [join [list "second_rate_mhz = [format %.6g $second]" \
        "match_pct = [format %.6g [match $first $second]]" \
        "kit_second_rate_mhz = [format %.6g $kit]" \
        "kit_match_pct = [format %.6g [match $kit_first $kit]]"] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ring::main} problem]} {
        puts stderr "ring_post: $problem"
        exit 1
    }
    exit 0
}
