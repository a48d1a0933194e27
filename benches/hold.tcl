set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] char liberty.tcl]
source [file join [file dirname $here] char ngspice.tcl]
source [file join $here hold_post.tcl]

namespace eval hold {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches hold.sp]
    variable study C2X1NK

    # the inputs move at 2 ns in 50 ps; levels are read once 10 ns have passed
    variable edge_ns 2
    variable ramp_ps 50
    variable settle_ns 10
    variable window_us 1000
    variable step_ns 1000
}

proc hold::keeper {name circuit} {
    set params [dict get $circuit params]
    return [expr {[dict get $circuit kind] eq "celement" && [dict exists $params keeper]
        && [dict get $params keeper] eq "on" && [dict get $params gated] eq "off"}]
}

# Y for one input vector: 1, 0, or hold when neither stack conducts
proc hold::drive {circuit vector} {
    set function [dict get $circuit function]
    set level [dict create]
    foreach input [topology::port_names $circuit input] bit [split $vector ""] {dict set level $input $bit}
    set set 1
    foreach input [dict get $function set] {if {![dict get $level $input]} {set set 0}}
    set reset 1
    foreach input [dict get $function reset] {if {[dict get $level $input]} {set reset 0}}
    if {$set} {return 1}
    if {$reset} {return 0}
    return hold
}

# every vector at which a C-element holds, or the given ones once each is checked
proc hold::patterns {name circuit {given {}}} {
    set inputs [topology::port_names $circuit input]
    set count [llength $inputs]
    if {$given eq ""} {
        for {set value 0} {$value < (1 << $count)} {incr value} {
            set vector ""
            for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {append vector [expr {($value >> $bit) & 1}]}
            if {[drive $circuit $vector] eq "hold"} {lappend given $vector}
        }
        return $given
    }
    foreach vector $given {
        if {![regexp "^\[01\]{$count}\$" $vector]} {
            error "$name: pattern '$vector' is not $count digits of 0 and 1, one for each of [join $inputs {, }]"
        }
        set level [drive $circuit $vector]
        if {$level ne "hold"} {
            error "$name: pattern $vector drives Y to $level, so its inputs do not disagree"
        }
    }
    if {[llength [lsort -unique $given]] != [llength $given]} {
        error "$name: a pattern is given twice in '$given'"
    }
    return $given
}

# one held cell: Y is first driven to the level by all inputs at it, then the inputs that differ move
proc hold::instance {name circuit level vector} {
    set net [string tolower ${name}_[expr {$level ? "high" : "low"}]_$vector]
    set nodes {}
    foreach input [topology::port_names $circuit input] bit [split $vector ""] {
        if {$bit == $level} {
            lappend nodes [expr {$level ? "hi" : "lo"}]
        } else {
            lappend nodes [expr {$level ? "fall" : "rise"}]
        }
    }
    foreach port [dict get $circuit ports] {
        switch [lindex $port 1] {
            output {lappend nodes $net}
            power {lappend nodes vdd}
            ground {lappend nodes 0}
        }
    }
    return [list $net "x$net [join $nodes { }] $name"]
}

proc hold::number {option value} {
    if {![ngspice::number $value] || $value <= 0} {
        error "$option must be a number above 0, not '$value'"
    }
    return $value
}

# A held 1 is read as its distance below VDD, through a behavioural source, because
# ngspice prints seven digits and a level near 1 V would keep only microvolts.
proc hold::rail {net line level} {
    if {!$level} {return [list $line]}
    return [list $line "b${net}_rail ${net}_rail 0 v={vdd}-v($net)"]
}

# the worst distance from the held rail over the window, and the distance at its end
proc hold::distances {net level settle stop} {
    set node [expr {$level ? "${net}_rail" : $net}]
    return [list ".meas tran ${net}_rail max v($node) from=${settle}n" ".meas tran ${net}_end find v($node) at=${stop}u"]
}

# the deck: options as on the command line
proc hold::deck {args} {
    variable study
    variable edge_ns
    variable ramp_ps
    variable settle_ns
    variable window_us
    variable step_ns
    variable root
    set options [bench::options [dict create -cells "" -patterns {} -study $study -window_us $window_us \
        -settle_ns $settle_ns -step_ns $step_ns] $args]
    foreach key {-window_us -settle_ns -step_ns} {number $key [dict get $options $key]}
    set settle [dict get $options -settle_ns]
    set window [dict get $options -window_us]
    set stop [expr {$settle / 1000.0 + $window}]
    if {$settle <= $edge_ns + $ramp_ps / 1000.0} {
        error "-settle_ns $settle ends before the inputs have moved at [expr {$edge_ns + $ramp_ps / 1000.0}] ns"
    }
    if {$window * 1000 <= $settle} {
        error "-window_us $window is shorter than the settling time of $settle ns"
    }

    # the keeper cells: the library's, unless named
    set cells [dict get $options -cells]
    if {$cells eq ""} {
        foreach name [liberty::cells $root] {
            lassign [bench::description $name] path circuit
            if {[keeper $name $circuit]} {lappend cells $name}
        }
        if {$cells eq ""} {error "the library has no cell with a keeper"}
    }
    set patterns [dict get $options -patterns]
    if {[llength $patterns] % 2} {error "-patterns takes CELL {PATTERN ...} pairs: '$patterns'"}
    foreach name [dict keys $patterns] {
        if {$name ni $cells} {error "-patterns names $name, which is not a held cell"}
    }
    set sources {}
    set instances {}
    set measures {}
    foreach name $cells {
        lassign [bench::description $name] path circuit
        if {![keeper $name $circuit]} {
            error "$name has no keeper, so it cannot be asked to hold with its inputs apart"
        }
        lappend sources [bench::source_name $path]
        set given {}
        if {[dict exists $patterns $name]} {set given [dict get $patterns $name]}
        foreach level {1 0} {
            foreach vector [patterns $name $circuit $given] {
                lassign [instance $name $circuit $level $vector] net line
                lappend instances {*}[rail $net $line $level]
                lappend measures {*}[distances $net $level $settle $stop]
            }
        }
    }

    # the study cell without a keeper: the time a held 1 takes to lose its tenth
    set study_name [dict get $options -study]
    set include {}
    if {$study_name ne ""} {
        lassign [bench::description $study_name] path circuit
        if {[dict get $circuit kind] ne "celement" || [keeper $study_name $circuit]} {
            error "$study_name is no C-element drawn without its keeper, so it cannot stand for keeper off"
        }
        lappend sources [bench::source_name $path]
        set include ".include \$ROOT/build/extracted/$study_name.spice"
        foreach level {1 0} {
            foreach vector [patterns $study_name $circuit] {
                lassign [instance $study_name $circuit $level $vector] net line
                lappend instances $line
                if {$level} {
                    lappend measures ".meas tran ${net}_t when v($net)={0.9*vdd} fall=1"
                } else {
                    lappend measures {*}[distances $net $level $settle $stop]
                }
            }
        }
    }

    set lines [list \
        "* generated by benches/hold.tcl from [join $sources {, }]: keeper cells held with their inputs apart" \
        "* Each instance is driven to its level with every input there, then the inputs that differ move." \
        "* The transient runs with a maximum step of [dict get $options -step_ns] ns, and v(clock_ms) reads its own time in ms." \
        "* Gear integration is used because the trapezoidal rule leaves Y ringing by some 100 uV, far above the held level's distance from its rail." \
        ".option method=gear" \
        ".param edge=${edge_ns}n ramp=${ramp_ps}p settle=${settle}n stop=${stop}u" \
        "vdd vdd 0 {vdd}" \
        "vhi hi 0 {vdd}" \
        "vlo lo 0 0" \
        "vfall fall 0 pwl(0 {vdd} {edge} {vdd} {edge+ramp} 0)" \
        "vrise rise 0 pwl(0 0 {edge} 0 {edge+ramp} {vdd})" \
        "vclock clock_ms 0 pwl(0 0 {stop} {stop*1e3})"]
    if {$include ne ""} {lappend lines "" $include}
    lappend lines "" {*}$instances "" \
        ".tran 1n ${stop}u 0 [dict get $options -step_ns]n" \
        ".meas tran reached_ms max v(clock_ms)" \
        ".meas tran edge_ms param='(edge+ramp/2)*1e3'" \
        ".meas tran settle_ms param='settle*1e3'" \
        ".meas tran stop_ms param='stop*1e3'" \
        {*}$measures ".end"
    return [join $lines \n]\n
}

# the bench's deck run with ngspice on the extracted cells, for tests and while designing
proc hold::simulate {corner_name folder args} {
    variable root
    set corner [corners::corner $corner_name]
    set text [deck {*}$args]
    set body [lrange [split [string trimright $text \n] \n] 0 end-1]
    set header [list [lindex $body 0] [ngspice::models $corner] ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]
    set cells {}
    foreach line $body {
        if {[regexp {^x\S+\s.*\s(\S+)$} $line -> name] && $name ni $cells} {lappend cells $name}
    }
    foreach name $cells {
        set path [file join $root build extracted $name.spice]
        if {![file readable $path]} {error "$path not found, run make first"}
        if {[string first "\$ROOT/build/extracted/$name.spice" $text] < 0} {lappend header ".include $path"}
    }
    set lines [concat $header [lmap line [lrange $body 1 end] {string map [list \$ROOT $root] $line}]]
    set log [ngspice::run [file normalize $folder] [join [concat $lines [ngspice::control run]] \n]\n]
    return [figures $log [dict get $corner vdd]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::script hold {bench::write_deck hold::deck $hold::deck $argv}
}
