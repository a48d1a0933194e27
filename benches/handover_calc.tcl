source [file join [file dirname [file normalize [info script]]] handover.tcl]

namespace eval handover_calc {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the pair of loads in fF with the highest lower-grant peak in bench handover
    variable released_ff 300
    variable waiting_ff 1

    # the grants sampled from their waveforms must agree with the bench's own reading within this share of the supply
    variable margin 0.01
}

# the bench's deck for one pair of loads in both orders, with the grants' waveforms written beside the log
proc handover_calc::simulate {corner_name folder released waiting} {
    variable root
    set corner [corners::corner $corner_name]
    set text [handover::deck -released_ff $released -waiting_ff $waiting -both_ff {} -waves grants]
    set includes {}
    foreach cell {MUTEX2X1 INVX1 C2X1} {
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {error "no extracted netlist of $cell at $path, run make first"}
        charfiles::subcircuit $path $cell netlist
        lappend includes ".include $path"
    }
    set body [split [string trimright $text \n] \n]
    set header [concat [list [lindex $body 0] [ngspice::models $corner] ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] $includes]
    set folder [file normalize $folder]
    set log [ngspice::run $folder [join [concat $header [lrange $body 1 end]] \n]\n]
    return [list $log $folder [dict get $corner vdd]]
}

# the highest lower grant from the release on, from the samples and from each meeting of the two grants
# found between samples, and the time both grants stand above half the supply
proc handover_calc::from_waves {rows release vdd} {
    set peak ""
    set both 0.0
    set previous ""
    foreach row $rows {
        lassign $row time one two
        if {$time < $release} continue
        set lower [expr {min($one, $two)}]
        if {$peak eq "" || $lower > $peak} {set peak $lower}
        if {$previous ne ""} {
            lassign $previous before first second
            set gap [expr {$first - $second}]
            set now [expr {$one - $two}]
            if {$gap * $now < 0} {
                set share [expr {$gap / ($gap - $now)}]
                set meet [expr {$first + $share * ($one - $first)}]
                if {$meet > $peak} {set peak $meet}
            }
            if {min($first, $second) > $vdd / 2 && min($one, $two) > $vdd / 2} {
                set both [expr {$both + $time - $before}]
            }
        }
        set previous $row
    }
    if {$peak eq ""} {error "no sample after the release at [expr {$release * 1e9}] ns"}
    return [list $peak $both]
}

# each order's peak by the bench's measurements and by the waveforms, in V, and their both-high times in s
proc handover_calc::figures {corner_name} {
    variable released_ff
    variable waiting_ff
    lassign [simulate $corner_name [file join $handover::root build handover_calc $corner_name] $released_ff $waiting_ff] log folder vdd
    set release [expr {[dict get $handover::defaults -release_ns] * 1e-9}]
    set result {}
    set index 0
    foreach values [handover::runs $log] {
        incr index
        set order [expr {round([dict get $values order])}]
        set rows [ngspice::waveforms [file join $folder grants_$index] {v(g1) v(g2)}]
        lassign [from_waves $rows $release $vdd] peak both
        dict set result order$order [dict create released_ff [dict get $values released_ff] waiting_ff [dict get $values waiting_ff] \
            bench_v [handover::peak $values] waves_v $peak bench_both_s [dict get $values both_high] waves_both_s $both]
    }
    dict set result vdd $vdd
    return $result
}

proc handover_calc::agrees {bench waves vdd} {
    variable margin
    if {abs($bench - $waves) <= $margin * $vdd} {return within}
    return "bench [format %.4f $bench] V, waveforms [format %.4f $waves] V"
}

proc handover_calc::main {arguments} {
    set usage "usage: tclsh benches/handover_calc.tcl ?-corner tt|ss|ff?"
    return [bench::corner_main handover_calc $usage handover_calc::report tt $arguments]
}

proc handover_calc::report {corner_name} {
    set result [figures $corner_name]
    set vdd [dict get $result vdd]
    set lines {}
    foreach order {order1 order2} {
        set values [dict get $result $order]
        dict set lines ${order}_loads_ff "[format %g [dict get $values released_ff]] [format %g [dict get $values waiting_ff]]"
        dict set lines ${order}_bench_pct [bench::percent [dict get $values bench_v] $vdd]
        dict set lines ${order}_waves_pct [bench::percent [dict get $values waves_v] $vdd]
        dict set lines ${order}_agreement [agrees [dict get $values bench_v] [dict get $values waves_v] $vdd]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [handover_calc::main $argv]
}
