source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval arcs {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # set-up moves that bring the cell into an arc's side state, one every spacing
    variable spacing 2e-9
    variable setup_ramp 100e-12

    # time after the input ramp for the output to settle: a fixed part and one per pF of load
    variable settle_fixed 2e-9
    variable settle_per_pf 30e-9

    # the output must end within this share of the supply from its new rail
    variable settled 0.05
}

proc arcs::flip {vector index} {
    set bit [string index $vector $index]
    return [string replace $vector $index $index [expr {$bit eq "1" ? 0 : 1}]]
}

# arcs from the table: an input that moves alone from a stable state and changes an output
proc arcs::find {table} {
    set found {}
    foreach move [charfiles::moves $table] {
        dict with move {}
        set key [list $input $output $edge]
        set sense [expr {$edge eq $input_edge ? "positive_unate" : "negative_unate"}]
        if {[dict exists $found $key] && [dict get $found $key sense] ne $sense} {
            set sense non_unate
        }
        dict set found $key sense $sense
        dict set found $key input_edge $input_edge
        set states {}
        if {[dict exists $found $key states]} {set states [dict get $found $key states]}
        if {$state ni $states} {lappend states $state}
        dict set found $key states $states
    }
    return $found
}

# from a vector that sets the outputs whatever they were, single input moves that keep them
proc arcs::route {table vector before} {
    set inputs [dict get $table inputs]
    set next [dict get $table next]
    set width [llength $inputs]
    set befores [charfiles::vectors [string length $before]]
    set queue {}
    set seen {}
    foreach start [charfiles::vectors $width] {
        set forced 1
        foreach other $befores {
            if {[dict get $next "$start $other"] ne $before} {set forced 0}
        }
        if {$forced} {
            lappend queue [list $start $start {}]
            dict set seen $start 1
        }
    }
    while {[llength $queue] > 0} {
        set queue [lassign $queue item]
        lassign $item start at moves
        if {$at eq $vector} {return [list $start $moves]}
        for {set index 0} {$index < $width} {incr index} {
            set step [flip $at $index]
            if {[dict exists $seen $step] || [dict get $next "$step $before"] ne $before} continue
            dict set seen $step 1
            lappend queue [list $start $step [concat $moves $index]]
        }
    }
    error "[dict get $table cell]: no sequence of single input moves reaches inputs $vector with outputs $before"
}

proc arcs::nodes {netlist cell inputs outputs} {
    return [ngspice::nodes $netlist $cell [concat $inputs $outputs]]
}

# input waveforms of the set-up moves, as pwl points for each input
proc arcs::setup {inputs start moves vdd} {
    variable spacing
    variable setup_ramp
    set levels {}
    if {[llength $inputs] > 0} {
        foreach input $inputs bit [split $start ""] {
            dict set levels $input [list 0 [expr {$bit * $vdd}]]
        }
    }
    set time 0
    foreach index $moves {
        set time [expr {$time + $spacing}]
        set input [lindex $inputs $index]
        set points [dict get $levels $input]
        set level [lindex $points end]
        lappend points [format %g $time] $level [format %g [expr {$time + $setup_ramp}]] [expr {$vdd - $level}]
        dict set levels $input $points
    }
    return [list $levels [expr {$time + $spacing}]]
}

# then the measured move, with the ramp that the table sweeps
proc arcs::waveforms {inputs start moves measured vdd} {
    lassign [setup $inputs $start $moves $vdd] levels move_at
    set points [dict get $levels $measured]
    set level [lindex $points end]
    lappend points [format %g $move_at] $level "{[format %g $move_at]+ramp}" [expr {$vdd - $level}]
    dict set levels $measured $points
    return [list $levels $move_at]
}

proc arcs::deck {cell netlist table arc state corner} {
    variable settle_fixed
    variable settle_per_pf
    variable settled
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    lassign $arc input output edge
    lassign $state vector before
    set vdd [dict get $corner vdd]
    set nodes [nodes $netlist $cell $inputs $outputs]

    set index [lsearch -exact $inputs $input]
    lassign [route $table $vector $before] start moves
    lassign [waveforms $inputs $start $moves $input $vdd] levels move_at
    set in [string tolower $input]
    set out [string tolower $output]
    set half [ngspice::volts [expr {$vdd / 2.0}]]
    set input_edge [expr {[string index $vector $index] eq "0" ? "rise" : "fall"}]
    if {$edge eq "rise"} {
        set first [ngspice::volts [expr {0.2 * $vdd}]]
        set second [ngspice::volts [expr {0.8 * $vdd}]]
        set final_rail $vdd
    } else {
        set first [ngspice::volts [expr {0.8 * $vdd}]]
        set second [ngspice::volts [expr {0.2 * $vdd}]]
        set final_rail 0
    }

    set lines [list "* $cell $input to $output $edge at [dict get $corner name], from inputs $vector outputs $before" \
        [ngspice::models $corner] ".temp [dict get $corner temp]" ".param vdd=[ngspice::volts $vdd] ramp=100p cload=1f" \
        ".include [file normalize $netlist]" "xdut [join $nodes { }] $cell" \
        "vvdd vdd 0 {vdd}" "vvss vss 0 0" "cload $out 0 {cload}"]
    foreach name $inputs {
        lappend lines "v[string tolower $name] [string tolower $name] 0 pwl([join [dict get $levels $name] { }])"
    }
    # a tight truncation error keeps the 20 % and 80 % crossings of fast edges within a picosecond
    lappend lines ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    set size $table_index::size
    set control [list "compose slews values [join $table_index::slews { }]" \
        "compose loads values [join $table_index::loads { }]" \
        "let row = 0" "while row < $size" "let column = 0" "while column < $size" \
        "let point = row * $size + column" "echo point \$&point" \
        "let ramp = slews\[row\] * 1e-9 / 0.6" "let load = loads\[column\] * 1e-12" \
        "let step = ramp / 8" "let longest = step * 10" \
        "let stop = $move_at + ramp + [format %g $settle_fixed] + [format %g $settle_per_pf] * loads\[column\]" \
        "let check = stop - 1e-12" \
        "alterparam ramp = \$&ramp" "alterparam cload = \$&load" "reset" \
        "tran \$&step \$&stop 0 \$&longest" \
        "meas tran delay trig v($in) val=$half $input_edge=1 td=$move_at targ v($out) val=$half $edge=1 td=$move_at" \
        "meas tran transition trig v($out) val=$first $edge=1 td=$move_at targ v($out) val=$second $edge=1 td=$move_at" \
        "meas tran supply integ i(vvdd) from=$move_at to=\$&stop" \
        "meas tran input integ i(v$in) from=$move_at to=\$&stop" \
        "meas tran final find v($out) at=\$&check" \
        "let window = stop - $move_at" \
        "print delay transition supply input final window" \
        "destroy all" "let column = column + 1" "end" "let row = row + 1" "end"]
    return [join [concat $lines [ngspice::control $control]] \n]\n
}

# a problem at table point N names its slew and load
proc arcs::where {message} {
    if {[regexp {point ([0-9]+)} $message -> point] && [llength [table_index::at $point]] > 0} {
        lassign [table_index::at $point] slew load
        append message " (slew $slew ns, load $load pF)"
    }
    return $message
}

# per table point, the side state of greatest delay and its figures
proc arcs::slowest {results} {
    if {[llength $results] == 0} {
        error "no side state to choose from"
    }
    set chosen {}
    for {set point 0} {$point < [table_index::points]} {incr point} {
        set best ""
        foreach result $results {
            set figures [lindex [dict get $result points] $point]
            if {$best eq "" || [dict get $figures delay] > [dict get $best delay]} {
                set best [dict replace $figures state [dict get $result state]]
            }
        }
        lappend chosen $best
    }
    return $chosen
}

# one side state's table from its ngspice log
proc arcs::table_points {log edge vdd load_list leakage} {
    variable settled
    set points [ngspice::points $log]
    set result {}
    for {set point 0} {$point < [table_index::points]} {incr point} {
        set values [ngspice::values $points $point {delay transition supply input final window}]
        dict with values {}
        set rail [expr {$edge eq "rise" ? $vdd : 0}]
        if {abs($final - $rail) > $settled * $vdd} {
            error "the output ends at [format %.4g $final] V at point $point, not within [expr {$settled * 100}] % of its new rail"
        }
        set load [lindex $load_list [expr {$point % $table_index::size}]]
        set energy [expr {-$supply * $vdd - $leakage * $window}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        lappend result [dict create delay [expr {$delay * 1e9}] transition [expr {$transition * 1e9}] \
            energy [expr {$energy * 1e12}] charge [expr {abs($input) * 1e12}]]
    }
    return $result
}

# leakage of every stable state: a transient brings each copy of the cell into its state,
# then an operating point starts from the node voltages it ended with
proc arcs::leakage_decks {cell netlist table corner} {
    variable spacing
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set vdd [dict get $corner vdd]
    set nodes [nodes $netlist $cell $inputs $outputs]
    set header [list [ngspice::models $corner] ".temp [dict get $corner temp]" ".include [file normalize $netlist]"]

    set transient [concat [list "* leakage set-up of $cell at [dict get $corner name]"] $header]
    set operating [concat [list "* leakage of $cell at [dict get $corner name]"] $header]
    set longest 0
    set states [charfiles::stable $table]
    set index 0
    foreach state $states {
        lassign $state vector before
        lassign [route $table $vector $before] start moves
        set longest [expr {max($longest, [llength $moves])}]
        foreach deck {transient operating} {
            lappend $deck ".subckt state$index" "xdut [join $nodes { }] $cell" \
                "vvdd vdd 0 [ngspice::volts $vdd]" "vvss vss 0 0"
        }
        lassign [setup $inputs $start $moves $vdd] levels
        set position 0
        foreach input $inputs {
            set node [string tolower $input]
            set level [expr {[string index $vector $position] * $vdd}]
            lappend transient "v$node $node 0 pwl([join [dict get $levels $input] { }])"
            lappend operating "v$node $node 0 [ngspice::volts $level]"
            incr position
        }
        foreach deck {transient operating} {
            lappend $deck ".ends" "x$index state$index"
        }
        incr index
    }
    set stop [expr {($longest + 2) * $spacing}]
    lappend transient ".option method=gear"
    set transient [concat $transient [ngspice::control [list "tran 10p [format %g $stop]" "wrnodev states.nodes"]]]
    return [list [join $transient \n]\n $operating $states]
}

# with dynamic set, a state that only charge holds is left out with a comment line instead of
# stopping the run; such a state has no leakage at DC, where its core node drifts away
proc arcs::leakage {cell netlist table corner folder {dynamic 0}} {
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set vdd [dict get $corner vdd]
    lassign [leakage_decks $cell $netlist $table $corner] transient operating states
    ngspice::run [file join $folder setup] $transient
    set nodes [file join $folder setup states.nodes]
    if {![file readable $nodes]} {
        error "$nodes not written"
    }
    set handle [open $nodes]
    set text [read $handle]
    close $handle
    set nodesets {}
    foreach line [split $text \n] {
        if {[regexp {^\.ic\s+v\((x[0-9]+\.[^)]+)\)\s*=\s*(\S+)} $line -> node value]} {
            lappend nodesets ".nodeset v($node)=$value"
        }
    }
    if {[llength $nodesets] == 0} {
        error "$nodes holds no node voltages"
    }

    set commands {op}
    set index 0
    foreach state $states {
        lassign $state vector before
        set terms [list "- [ngspice::volts $vdd] * i(v.x$index.vvdd)"]
        set position 0
        foreach input $inputs {
            if {[string index $vector $position] eq "1"} {
                lappend terms "- [ngspice::volts $vdd] * i(v.x$index.v[string tolower $input])"
            }
            incr position
        }
        lappend commands "echo point $index" "let power = [join $terms { }]" "print power"
        set position 0
        foreach output $outputs {
            lappend commands "let level_$position = v(x$index.[string tolower $output])" "print level_$position"
            incr position
        }
        incr index
    }
    set deck [concat $operating $nodesets [list ".option gmin=1e-15"] [ngspice::control $commands]]
    set points [ngspice::points [ngspice::run [file join $folder operating] [join $deck \n]\n]]

    set result {}
    set index 0
    foreach state $states {
        lassign $state vector before
        set names {power}
        for {set position 0} {$position < [llength $outputs]} {incr position} {lappend names level_$position}
        set values [ngspice::values $points $index $names]
        set when {}
        if {[llength $inputs] > 0} {
            foreach input $inputs bit [split $vector ""] {lappend when $input $bit}
        }
        set position 0
        foreach output $outputs {
            set level [dict get $values level_$position]
            set want [string index $before $position]
            if {abs($level - $want * $vdd) > 0.1 * $vdd} {
                set problem "state [join $when { }] $output=$want reads $output at [format %.4g $level] V in the operating point"
                if {!$dynamic} {error $problem}
                set when {}
                lappend result [list dynamic $problem]
                break
            }
            lappend when $output $want
            incr position
        }
        if {$when eq ""} {incr index; continue}
        lappend result [list $when [expr {[dict get $values power] * 1e12}]]
        incr index
    }
    return $result
}

proc arcs::write {cell corner_name args} {
    variable root
    set options [dict merge [dict create -dynamic 0 -netlist [file join $root build extracted $cell.spice] \
        -table [file join $root build char $cell.table] \
        -out [file join $root build char $corner_name $cell.arcs] \
        -run [file join $root build char run $corner_name $cell]] $args]
    foreach key [dict keys $options] {
        if {$key ni {-netlist -table -out -run -dynamic}} {error "unknown option $key"}
    }
    if {[dict get $options -dynamic] ni {0 1}} {
        error "-dynamic must be 0 or 1, got '[dict get $options -dynamic]'"
    }
    set corner [corners::corner $corner_name]
    set slews $table_index::slews
    set loads $table_index::loads
    set netlist [dict get $options -netlist]
    set table [charfiles::read_table [dict get $options -table]]
    if {[dict get $table cell] ne $cell} {
        error "[dict get $options -table] is the table of [dict get $table cell], not $cell"
    }
    if {![file readable $netlist]} {
        error "$netlist not found: run signoff extract signoff/sicle.toml $cell"
    }
    set folder [dict get $options -run]
    set vdd [dict get $corner vdd]

    set lines [list "# generated by char/arcs.tcl from [string map [list $root/ ""] [file normalize $netlist]] at $corner_name" \
        "cell $cell" "corner $corner_name vdd $vdd temp [dict get $corner temp]" \
        "slews [join $slews { }]" "loads [join $loads { }]"]
    if {[llength [dict get $table outputs]] == 0} {
        error "$cell has no output to characterise"
    }

    set leakage [leakage $cell $netlist $table $corner [file join $folder leakage] [dict get $options -dynamic]]
    set leak_of {}
    foreach entry $leakage {
        lassign $entry when power
        if {$when eq "dynamic"} continue
        dict set leak_of $when [expr {$power * 1e-12}]
    }

    set charges {}
    set found [find $table]
    foreach arc [lsort [dict keys $found]] {
        set info [dict get $found $arc]
        lassign $arc input output edge
        set results {}
        set count 0
        foreach state [dict get $info states] {
            lassign $state vector before
            set name [string tolower "$input-$output-$edge-$count"]
            set deck [deck $cell $netlist $table $arc $state $corner]
            if {[catch {ngspice::run [file join $folder $name] $deck} log]} {
                error "$cell $input to $output $edge from inputs $vector at $corner_name: [where $log]"
            }

            # leakage of the state the arc ends in
            set moved [flip $vector [lsearch -exact [dict get $table inputs] $input]]
            set after [dict get $table next "$moved $before"]
            set when {}
            foreach pin [dict get $table inputs] bit [split $moved ""] {lappend when $pin $bit}
            foreach pin [dict get $table outputs] bit [split $after ""] {lappend when $pin $bit}
            set leak [expr {[dict exists $leak_of $when] ? [dict get $leak_of $when] : 0}]
            if {[catch {table_points $log $edge $vdd $loads $leak} points]} {
                error "$cell $input to $output $edge from inputs $vector at $corner_name: [where $points]"
            }
            lappend results [dict create state $state points $points]
            incr count
        }
        set chosen [slowest $results]
        set fields {}
        foreach field {delay transition energy} {
            dict set fields $field [lmap point $chosen {format %.6g [dict get $point $field]}]
        }
        lappend lines "arc related $input pin $output edge $edge sense [dict get $info sense] delay {[dict get $fields delay]} transition {[dict get $fields transition]} energy {[dict get $fields energy]}"
        set mid [lindex $chosen [table_index::middle_point]]
        dict lappend charges "$input [dict get $info input_edge]" [dict get $mid charge]
    }

    foreach input [dict get $table inputs] {
        set pair {}
        foreach input_edge {rise fall} {
            if {![dict exists $charges "$input $input_edge"]} continue
            set values [dict get $charges "$input $input_edge"]
            dict set pair $input_edge [expr {[tcl::mathop::+ {*}$values] / [llength $values] / $vdd}]
        }
        if {[dict size $pair] == 0} {
            error "$cell: input $input has no arc, so no capacitance"
        }
        foreach input_edge {rise fall} other {fall rise} {
            if {![dict exists $pair $input_edge]} {dict set pair $input_edge [dict get $pair $other]}
        }
        lappend lines "capacitance pin $input rise [format %.6g [dict get $pair rise]] fall [format %.6g [dict get $pair fall]]"
    }
    foreach entry $leakage {
        lassign $entry when power
        if {$when eq "dynamic"} {
            lappend lines "# no leakage: $power, so the arcs that end there take none off their energy"
            continue
        }
        lappend lines "leakage when {$when} power [format %.6g $power]"
    }

    set out [dict get $options -out]
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts $handle [join $lines \n]
    close $handle
    charfiles::read_arcs $out.part
    file rename -force $out.part $out
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        puts stderr "usage: tclsh char/arcs.tcl CELL CORNER \[-netlist PATH -table PATH -out PATH -run FOLDER -dynamic 0|1\]"
        exit 2
    }
    if {[catch {arcs::write {*}$argv} problem]} {
        puts stderr "arcs: [lindex $argv 0] [lindex $argv 1]: $problem"
        exit 1
    }
}
