source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval mutex_calc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work ""

    # node difference levels of the growth fit
    variable lower 0.01
    variable upper 0.1
    variable segments 4
    variable spread 0.1

    # The kick moves about 0.1 aC from one latch node to the other, well below the lower level
    # even on an unloaded pair of minimum inverters.
    variable kick {current 0.2u delay 1p edge 0.2p width 0.5p}
    variable stop_ns 3
    variable step_ps 1
}

proc mutex_calc::cell_name {cell} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "'$cell' is not a cell name"
    }
    return $cell
}

proc mutex_calc::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc mutex_calc::run_folder {corner name} {
    variable root
    variable work
    set top [expr {$work eq "" ? [file join $root build bench mutex_calc] : $work}]
    return [file join $top $corner $name]
}

proc mutex_calc::header {title corner} {
    return [list $title [ngspice::models $corner] ".temp [dict get $corner temp]" ""]
}

proc mutex_calc::supplies {corner} {
    return [list "vdd vdd 0 [ngspice::volts [dict get $corner vdd]]" "vss vss 0 0"]
}

# nodes of an element line: four for a transistor, two for a capacitor or resistor, and those
# ahead of the subcircuit name for an instance
proc mutex_calc::element_nodes {path fields} {
    set name [lindex $fields 0]
    switch -glob -nocase -- $name {
        m* {set nodes [lrange $fields 1 4]; set least 6}
        c* - r* {set nodes [lrange $fields 1 2]; set least 4}
        x* {
            set end [lsearch -glob [lrange $fields 1 end] *=*]
            set end [expr {$end < 0 ? [llength $fields] - 1 : $end}]
            set nodes [lrange $fields 1 [expr {$end - 1}]]
            set least 3
        }
        default {error "$path: element $name is neither a transistor, capacitor, resistor nor instance"}
    }
    if {[llength $fields] < $least || [llength $nodes] == 0} {
        error "$path: '[join $fields { }]' is cut short"
    }
    return [string toupper $nodes]
}

# CDL transistors are instances of the kit's model subcircuits in ngspice
proc mutex_calc::element {path fields} {
    element_nodes $path $fields
    if {[string match -nocase m* [lindex $fields 0]]} {
        return "x[join $fields { }]"
    }
    return [join $fields { }]
}

proc mutex_calc::subcircuit_lines {path name entry {ports ""}} {
    if {$ports eq ""} {set ports [dict get $entry ports]}
    set lines [list ".subckt $name [join $ports { }]"]
    foreach fields [dict get $entry elements] {
        lappend lines [element $path $fields]
    }
    lappend lines ".ends $name"
    return $lines
}

# The other subcircuits of the netlist are written out as they are, and the cell as probe, with
# its latch nodes added to its ports.
proc mutex_calc::probe {path cell nodes} {
    set found [charfiles::subcircuits $path netlist]
    set entry ""
    dict for {name candidate} $found {
        if {[string equal -nocase $name $cell]} {set entry $candidate}
    }
    if {$entry eq ""} {
        error "$path holds no subcircuit $cell"
    }
    set ports [string toupper [dict get $entry ports]]
    foreach rail {VDD VSS} {
        if {$rail ni $ports} {error "$path: $cell has no port $rail"}
    }
    set inside {}
    foreach fields [dict get $entry elements] {
        lappend inside {*}[element_nodes $path $fields]
    }
    set extra {}
    foreach node $nodes {
        set node [string toupper $node]
        if {$node in {VDD VSS}} {
            error "latch node $node is a supply"
        }
        if {$node ni $ports && $node ni $inside} {
            error "$path: $cell has no node $node"
        }
        if {$node ni $ports} {lappend extra $node}
    }

    set lines {}
    dict for {name candidate} $found {
        if {![string equal -nocase $name $cell]} {
            lappend lines {*}[subcircuit_lines $path $name $candidate] ""
        }
    }
    lappend lines {*}[subcircuit_lines $path probe $entry [concat [dict get $entry ports] $extra]] ""
    return [dict create lines $lines ports [concat $ports $extra]]
}

proc mutex_calc::levels {ports nodes levels} {
    if {[llength $levels] % 2} {
        error "input levels come as PORT LEVEL pairs: '$levels'"
    }
    set result {}
    dict for {port level} $levels {
        set port [string toupper $port]
        if {$port ni $ports || $port in {VDD VSS}} {
            error "input $port is not a signal port of the cell ([join $ports { }])"
        }
        if {$port in [string toupper $nodes]} {
            error "input $port is a latch node"
        }
        if {$level ni {0 1}} {
            error "input $port is given level '$level', not 0 or 1"
        }
        dict set result $port $level
    }
    return $result
}

# Growth of the difference between two latch nodes, from samples {time first second}. The window
# runs from the last sample below the lower level to the first at or above the upper one. Inside
# it the difference must rise at every sample and keep its sign, and the time constant of every
# segment between log-spaced levels must lie within the spread of the fitted one.
proc mutex_calc::growth {samples {lower ""} {upper ""}} {
    variable segments
    variable spread
    if {$lower eq ""} {set lower $mutex_calc::lower}
    if {$upper eq ""} {set upper $mutex_calc::upper}
    if {![string is double -strict $lower] || ![string is double -strict $upper] || $lower <= 0 || $upper <= $lower} {
        error "growth levels $lower and $upper V must rise from above zero"
    }
    if {[llength $samples] < 2} {
        error "node growth needs at least two samples"
    }

    set times {}
    set sizes {}
    set signs {}
    set index 0
    foreach sample $samples {
        incr index
        if {[llength $sample] != 3} {
            error "sample $index '$sample' is not a time and two node voltages"
        }
        foreach value $sample {
            if {![string is double -strict $value]} {
                error "sample $index '$sample' holds '$value', not a number"
            }
        }
        lassign $sample time first second
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "sample $index at $time s lies before the one ahead of it"
        }
        set difference [expr {$first - $second}]
        lappend times $time
        lappend sizes [expr {abs($difference)}]
        lappend signs [expr {$difference < 0 ? -1 : 1}]
    }

    # the window
    set top -1
    foreach size $sizes {
        incr top
        if {$size >= $upper} break
    }
    if {[lindex $sizes $top] < $upper} {
        error "the node difference never reaches [millivolts $upper] mV\
            (largest [millivolts [tcl::mathfunc::max {*}$sizes]] mV)"
    }
    set bottom -1
    for {set index [expr {$top - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $sizes $index] < $lower} {
            set bottom $index
            break
        }
    }
    if {$bottom < 0} {
        error "the node difference starts at [millivolts [lindex $sizes 0]] mV, not below [millivolts $lower] mV,\
            so its growth from there is not seen"
    }
    for {set index [expr {$bottom + 1}]} {$index <= $top} {incr index} {
        set earlier [lindex $sizes [expr {$index - 1}]]
        set later [lindex $sizes $index]
        if {$later < $earlier} {
            error "the node difference shrinks from [millivolts $earlier] to [millivolts $later] mV\
                at [picoseconds [lindex $times $index]] ps, between [millivolts $lower] and [millivolts $upper] mV"
        }
        if {$index > $bottom + 1 && [lindex $signs $index] != [lindex $signs [expr {$index - 1}]]} {
            error "the node difference changes sign at [picoseconds [lindex $times $index]] ps,\
                between [millivolts $lower] and [millivolts $upper] mV"
        }
    }

    # crossings of log-spaced levels
    set crossings {}
    set logs {}
    set index $bottom
    for {set k 0} {$k <= $segments} {incr k} {
        set level [expr {$lower * pow($upper / double($lower), $k / double($segments))}]
        while {[lindex $sizes [expr {$index + 1}]] < $level} {incr index}
        set from [lindex $sizes $index]
        set to [lindex $sizes [expr {$index + 1}]]
        set start [lindex $times $index]
        set end [lindex $times [expr {$index + 1}]]
        if {$to == $from} {
            set time $end
        } elseif {$from > 0} {
            set time [expr {$start + ($end - $start) * log($level / $from) / log($to / $from)}]
        } else {
            set time [expr {$start + ($end - $start) * ($level - $from) / ($to - $from)}]
        }
        lappend crossings $time
        lappend logs [expr {log($level)}]
    }

    # least squares of time against the log of the level
    set count [llength $crossings]
    set mean_time [expr {[tcl::mathop::+ {*}$crossings] / $count}]
    set mean_log [expr {[tcl::mathop::+ {*}$logs] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach time $crossings value $logs {
        set covariance [expr {$covariance + ($time - $mean_time) * ($value - $mean_log)}]
        set variance [expr {$variance + ($value - $mean_log) ** 2}]
    }
    set tau [expr {$covariance / $variance}]
    if {$tau <= 0} {
        error "the node difference does not grow between [millivolts $lower] and [millivolts $upper] mV"
    }
    set step [expr {log($upper / double($lower)) / $segments}]
    set constants {}
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        lappend constants [expr {($later - $earlier) / $step}]
    }
    foreach constant $constants {
        if {abs($constant / $tau - 1) > $spread} {
            error "the node difference does not grow exponentially between [millivolts $lower] and\
                [millivolts $upper] mV: its segments take [join [lmap value $constants {picoseconds $value}] {, }] ps\
                against [picoseconds $tau] ps fitted"
        }
    }
    return [dict create tau_s $tau lower_s [lindex $crossings 0] upper_s [lindex $crossings end] segments_s $constants]
}

proc mutex_calc::millivolts {value} {
    return [format %.3g [expr {$value * 1e3}]]
}

proc mutex_calc::picoseconds {value} {
    return [format %.4g [expr {$value * 1e12}]]
}

# Node growth of a cross-coupled pair: the DC solution is started at mid supply on both latch
# nodes so that it settles on the balance point, then a small kick between the nodes starts the
# latch resolving. Options: -loads {NODE CAPACITANCE ...} to ground, -name of the run folder.
proc mutex_calc::node_growth {path cell nodes levels corner_name args} {
    variable lower
    variable kick
    variable stop_ns
    variable step_ps
    set options [bench::options [dict create -loads {} -name ""] $args]
    set corner [corners::corner $corner_name]
    set cell [cell_name $cell]
    if {[llength $nodes] != 2 || [string toupper [lindex $nodes 0]] eq [string toupper [lindex $nodes 1]]} {
        error "a latch needs two nodes, not '$nodes'"
    }
    set probe [probe $path $cell $nodes]
    set ports [dict get $probe ports]
    set levels [levels $ports $nodes $levels]
    set loads [dict get $options -loads]
    if {[llength $loads] % 2} {error "-loads takes NODE CAPACITANCE pairs: '$loads'"}
    dict for {node capacitance} $loads {
        if {[string toupper $node] ni $ports} {error "load on $node, which is no node of the probe ([join $ports { }])"}
        if {![regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?[fa]?$} $capacitance]} {
            error "load on $node reads '$capacitance', not a capacitance such as 0.1f"
        }
    }
    set vdd [dict get $corner vdd]
    lassign [string tolower $nodes] first second
    set name [dict get $options -name]
    if {$name eq ""} {set name [string tolower $cell]_growth}

    set lines [header "mutex calc [dict get $corner name]: node growth of $cell between $first and $second" $corner]
    lappend lines {*}[dict get $probe lines] {*}[supplies $corner]
    dict for {port level} $levels {
        lappend lines "vinput_[string tolower $port] [string tolower $port] 0 [ngspice::volts [expr {$level * $vdd}]]"
    }
    lappend lines "xdut [string tolower [join $ports { }]] probe"
    set index 0
    dict for {node capacitance} $loads {
        lappend lines "cload[incr index] [string tolower $node] 0 $capacitance"
    }
    lassign [lmap key {current delay edge width} {dict get $kick $key}] current delay edge width
    lappend lines "ikick $second $first pulse(0 $current $delay $edge $edge $width)"
    lappend lines ".nodeset v($first)=[ngspice::volts [expr {$vdd / 2}]] v($second)=[ngspice::volts [expr {$vdd / 2}]]" ""
    set commands [list "tran ${step_ps}p ${stop_ns}n 0 ${step_ps}p" "set wr_singlescale" "set wr_vecnames" \
        "wrdata growth.txt v($first) v($second)"]
    set folder [run_folder [dict get $corner name] $name]
    set log [ngspice::run $folder [join [concat $lines [ngspice::control $commands]] \n]\n]
    ngspice::points $log
    set samples [ngspice::waveforms [file join $folder growth.txt] [list v($first) v($second)]]

    # the pair must start at its balance point
    lassign [lindex $samples 0] - start_first start_second
    if {min($start_first, $start_second) < 0.1 * $vdd || max($start_first, $start_second) > 0.9 * $vdd
        || abs($start_first - $start_second) > $lower / 10} {
        error "$cell at [dict get $corner name]: the DC solution left $first at [format %.4g $start_first] V and\
            $second at [format %.4g $start_second] V, not at a balance point between them"
    }
    set end [expr {[scaled $delay] + 2 * [scaled $edge] + [scaled $width]}]
    set kicked 0.0
    foreach sample $samples {
        lassign $sample time first_v second_v
        if {$time > $end} break
        set kicked [expr {max($kicked, abs($first_v - $second_v))}]
    }
    if {$kicked >= $lower} {
        error "$cell at [dict get $corner name]: the kick alone moves the node difference to [millivolts $kicked] mV\
            by its end at [picoseconds $end] ps, past the lower level of [millivolts $lower] mV"
    }
    set fit [growth $samples]
    return [dict merge $fit [dict create cell $cell corner [dict get $corner name] netlist [relative $path] \
        start_v [list $start_first $start_second]]]
}

proc mutex_calc::scaled {text} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> value unit]} {
        error "'$text' is not a number with an optional scale"
    }
    if {$unit eq ""} {return $value}
    return [expr {$value * [dict get $scale [string tolower $unit]]}]
}
