source [file join [file dirname [file dirname [file normalize [info script]]]] generator topology.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval function {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable move_at 20e-9
    variable stop 40e-9
    variable ramp 100e-12
    # an undriven output drifts to mid-supply through this, a driven or kept one stays at its rail
    variable pull 1e6
    variable low 0.1
    variable high 0.9
}

proc function::pins {circuit direction} {
    set pins {}
    foreach port [dict get $circuit ports] {
        if {[lindex $port 1] eq $direction} {lappend pins [lindex $port 0]}
    }
    return $pins
}

# 0 below 10 % of the supply, 1 above 90 % and Z from one to the other, both included; the limits
# are rounded to the microvolt, as 0.1 * 1.08 is a hair above 0.108 and read 0.108 V as 0
proc function::level {volts vdd} {
    variable low
    variable high
    if {$volts < round($low * $vdd * 1e6) / 1e6} {return 0}
    if {$volts > round($high * $vdd * 1e6) / 1e6} {return 1}
    return Z
}

proc function::flip {vector index} {
    set bit [string index $vector $index]
    return [string replace $vector $index $index [expr {$bit eq "1" ? 0 : 1}]]
}

# one transient for each input vector, output start and moved input
proc function::cases {inputs outputs} {
    set cases {}
    foreach vector [charfiles::vectors [llength $inputs]] {
        foreach start [charfiles::vectors [llength $outputs]] {
            if {[llength $inputs] == 0} {
                lappend cases [list $vector $start -]
                continue
            }
            foreach input $inputs {
                lappend cases [list $vector $start $input]
            }
        }
    }
    return $cases
}

proc function::deck {cell netlist inputs outputs corner} {
    variable move_at
    variable stop
    variable ramp
    variable pull
    set vdd [dict get $corner vdd]
    set nodes [ngspice::nodes $netlist $cell [concat $inputs $outputs]]

    set params [list "vdd=[ngspice::volts $vdd]"]
    foreach input $inputs {lappend params "from_$input=0" "to_$input=0"}
    foreach output $outputs {lappend params "start_$output=0"}
    set lines [list "* function table of $cell at [dict get $corner name], from $netlist" \
        [ngspice::models $corner] ".temp [dict get $corner temp]" ".param [join $params { }]" \
        ".include [file normalize $netlist]" "xdut [join $nodes { }] $cell" \
        "vvdd vdd 0 {vdd}" "vvss vss 0 0" "vmid mid 0 {vdd/2}"]
    foreach input $inputs {
        set node [string tolower $input]
        lappend lines [format "v%s %s 0 pwl(0 {from_%s} %g {from_%s} %g {to_%s})" $node $node $input \
            $move_at $input [expr {$move_at + $ramp}] $input]
    }
    foreach output $outputs {
        set node [string tolower $output]
        lappend lines "rpull_$node $node mid [format %g $pull]" ".ic v($node)={start_$output}"
    }
    lappend lines ".option method=gear"

    set commands {}
    set index 0
    foreach case [cases $inputs $outputs] {
        lassign $case vector start moved
        lappend commands "echo point $index"
        set position 0
        foreach input $inputs {
            set from [expr {[string index $vector $position] * $vdd}]
            set to $from
            if {$input eq $moved} {set to [expr {$vdd - $from}]}
            lappend commands "alterparam from_$input=[ngspice::volts $from]" "alterparam to_$input=[ngspice::volts $to]"
            incr position
        }
        set position 0
        foreach output $outputs {
            lappend commands "alterparam start_$output=[ngspice::volts [expr {[string index $start $position] * $vdd}]]"
            incr position
        }
        lappend commands reset "tran 10p [format %g $stop]"
        set names {}
        foreach output $outputs {
            set node [string tolower $output]
            lappend commands "meas tran settled_$node find v($node) at=[format %g [expr {$move_at - 0.1e-9}]]" \
                "meas tran after_$node find v($node) at=[format %g $stop]"
            lappend names settled_$node after_$node
        }
        lappend commands "print [join $names { }]" "destroy all"
        incr index
    }
    return [join [concat $lines [ngspice::control $commands]] \n]\n
}

proc function::measure {cell netlist inputs outputs corner folder} {
    set log [ngspice::run $folder [deck $cell $netlist $inputs $outputs $corner]]
    set points [ngspice::points $log]
    set vdd [dict get $corner vdd]
    set runs {}
    set index 0
    foreach case [cases $inputs $outputs] {
        lassign $case vector start moved
        set names {}
        foreach output $outputs {
            lappend names settled_[string tolower $output] after_[string tolower $output]
        }
        set values [ngspice::values $points $index $names]
        set settled ""
        set after ""
        set settled_v {}
        set after_v {}
        foreach output $outputs {
            set node [string tolower $output]
            append settled [level [dict get $values settled_$node] $vdd]
            append after [level [dict get $values after_$node] $vdd]
            lappend settled_v [format %.4f [dict get $values settled_$node]]
            lappend after_v [format %.4f [dict get $values after_$node]]
        }
        lappend runs [dict create inputs $vector start $start settled $settled moved $moved after $after \
            settled_v [join $settled_v ,] after_v [join $after_v ,]]
        incr index
    }
    return $runs
}

# next outputs for every input vector and output start. A run that starts with its outputs set
# and settles gives one reading; a move from a state that held gives another and takes
# precedence, because setting the outputs alone cannot set a core node that only charge holds.
# Readings of one kind that disagree give X.
#
# At a vector where moves keep two different output states, a settle reading that left its start
# is X on every output, because the start never reached the latch that holds the state. In
# MUTEX2X1 these are both grants 0 with both requests 1, which only requests that rise together
# reach, and both grants 1, which nothing reaches.
proc function::derive {runs inputs outputs} {
    set settles {}
    set moves {}
    foreach run $runs {
        set vector [dict get $run inputs]
        set start [dict get $run start]
        set settled [dict get $run settled]
        set moved [dict get $run moved]
        dict lappend settles "$vector $start" $settled
        if {$moved eq "-" || $settled ne $start} continue
        set index [lsearch -exact $inputs $moved]
        if {$index < 0} {error "run moves '$moved', which is not an input"}
        dict lappend moves "[flip $vector $index] $start" [dict get $run after]
    }

    # states that moves keep, by input vector
    set kept {}
    dict for {key values} $moves {
        lassign $key vector start
        if {[lsort -unique $values] eq $start} {dict set kept $vector $start 1}
    }

    set count [llength $outputs]
    set next {}
    foreach key [dict keys $settles] {
        lassign $key vector start
        if {[dict exists $moves $key]} {
            set values [dict get $moves $key]
        } else {
            set values [dict get $settles $key]
            if {[dict exists $kept $vector] && [dict size [dict get $kept $vector]] > 1
                    && [lsort -unique $values] ne $start} {
                set values [string repeat X $count]
            }
        }
        dict set next $key [merge [lsort -unique $values] $count]
    }
    return $next
}

proc function::merge {values count} {
    if {[llength $values] == 1} {
        return [lindex $values 0]
    }
    set merged ""
    for {set position 0} {$position < $count} {incr position} {
        set levels [lsort -unique [lmap value $values {string index $value $position}]]
        append merged [expr {[llength $levels] == 1 ? [lindex $levels 0] : "X"}]
    }
    return $merged
}

# the topology's intended outputs after, for the unit test against the measured table
proc function::intended {circuit inputs vector before} {
    set function [dict get $circuit function]
    set level {}
    foreach input $inputs bit [split $vector ""] {
        if {$input ne ""} {dict set level $input $bit}
    }
    switch [dict get $function type] {
        comb {
            set result ""
            foreach output [pins $circuit output] {
                set expression [dict get $function $output]
                regsub -all {([A-Z][A-Z0-9]*)} $expression {[dict get $level \1]} expression
                append result [expr [subst $expression]]
            }
            return $result
        }
        const {
            set result ""
            foreach output [pins $circuit output] {append result [dict get $function $output]}
            return $result
        }
        celement {
            set set 1
            foreach input [dict get $function set] {
                if {[dict get $level $input] != 1} {set set 0}
            }
            set reset 1
            foreach input [dict get $function reset] {
                if {[dict get $level $input] != 0} {set reset 0}
            }
            if {[dict size [dict get $function enable]] > 0} {
                dict for {pin wanted} [dict get $function enable] {
                    if {[dict get $level $pin] != $wanted} {return Z}
                }
            }
            set value [expr {$set ? 1 : ($reset ? 0 : $before)}]
            if {[dict get $function invert]} {set value [expr {!$value}]}
            return $value
        }
        mutex {
            return [mutex_intended $circuit $function $level $before]
        }
        none {
            return ""
        }
    }
    error "no intended function for a cell of type [dict get $function type]"
}

# A grant stays while its request is high, and a single high request is granted. Both requests
# high with no grant is X on both grants, because the cell grants one side and the table cannot
# say which. Both grants held is X as well, as no sequence of moves reaches it.
proc function::mutex_intended {circuit function level before} {
    set outputs [pins $circuit output]
    set grants [dict get $function grants]
    set high {}
    set held {}
    foreach request [dict get $function requests] grant $grants {
        if {[dict get $level $request] != 1} continue
        lappend high $grant
        if {[string index $before [lsearch -exact $outputs $grant]] eq "1"} {lappend held $grant}
    }
    if {[llength $held] == 1} {
        set winner $held
    } elseif {[llength $held] == 0 && [llength $high] < 2} {
        set winner $high
    } else {
        return [string repeat X [llength $outputs]]
    }
    set result ""
    foreach output $outputs {
        append result [expr {$output eq $winner ? 1 : 0}]
    }
    return $result
}

proc function::text {cell inputs outputs corner source runs next} {
    set lines [list "# generated by char/function.tcl from $source at [dict get $corner name]" \
        "cell $cell" [string trimright "inputs [join $inputs { }]"] [string trimright "outputs [join $outputs { }]"]]
    if {[llength $runs] > 0} {
        lappend lines "# inputs, outputs at the start, settled, moved input, outputs after, volts settled and after"
    }
    foreach run $runs {
        lappend lines "run [join [lmap key {inputs start settled moved after settled_v after_v} {dict get $run $key}] { }]"
    }
    if {[dict size $next] > 0} {
        lappend lines "# inputs, outputs before, outputs after"
    }
    foreach key [lsort [dict keys $next]] {
        lappend lines "next $key [dict get $next $key]"
    }
    return "[join $lines \n]\n"
}

proc function::write {cell corner_name args} {
    variable root
    set options [dict merge [dict create -netlist [file join $root build ext $cell.spice] \
        -description [file join $root cells $cell.tcl] -out [file join $root build char $cell.table] \
        -run [file join $root build char run function $cell]] $args]
    foreach key [dict keys $options] {
        if {$key ni {-netlist -description -out -run}} {error "unknown option $key"}
    }
    dict with options {}
    set netlist ${-netlist}
    set out ${-out}
    set circuit [topology::load ${-description}]
    if {[dict get $circuit name] ne $cell} {
        error "${-description} describes [dict get $circuit name], not $cell"
    }
    set corner [corners::corner $corner_name]
    set inputs [pins $circuit input]
    set outputs [pins $circuit output]
    set source [string map [list $root/ ""] [file normalize $netlist]]

    set runs {}
    set next {}
    if {[llength $outputs] > 0} {
        if {![file readable $netlist]} {
            error "$netlist not found, run make layout first"
        }
        set runs [measure $cell $netlist $inputs $outputs $corner ${-run}]
        set next [derive $runs $inputs $outputs]
    }
    set text [text $cell $inputs $outputs $corner $source $runs $next]

    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts -nonewline $handle $text
    close $handle
    charfiles::read_table $out.part
    file rename -force $out.part $out
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] % 2 != 0 && [llength $argv] != 1} {
        puts stderr "usage: tclsh char/function.tcl CELL \[CORNER \[-netlist PATH -description PATH -out PATH -run FOLDER\]\]"
        exit 2
    }
    set cell [lindex $argv 0]
    set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
    if {[catch {function::write $cell $corner {*}[lrange $argv 2 end]} problem]} {
        puts stderr "function: $cell: $problem"
        exit 1
    }
}
