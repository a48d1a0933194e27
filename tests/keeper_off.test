package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char keeper_off.tcl]
source [file join $root char ngspice.tcl]

# arcs dicts with one value per point, so that the middle point is told apart from the others
proc fake {cell corner delays energies} {
    set arcs {}
    foreach related {A B} {
        foreach edge {rise fall} {
            set delay [lrepeat 49 9.0]
            set energy [lrepeat 49 9.0]
            lset delay 24 [dict get $delays $related$edge]
            lset energy 24 [dict get $energies $related$edge]
            lappend arcs [dict create related $related pin Y edge $edge sense positive_unate \
                delay $delay transition [lrepeat 49 0.1] energy $energy]
        }
    }
    return [dict create cell $cell corner [dict create name $corner vdd 1.2 temp 25] \
        slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} \
        arcs $arcs capacitance {} leakage {}]
}

set with [fake C2X1 tt {Arise 0.33 Afall 0.34 Brise 0.34 Bfall 0.36} {Arise 0.011 Afall 0.020 Brise 0.012 Bfall 0.020}]
set without [fake C2X1NK tt {Arise 0.30 Afall 0.27 Brise 0.31 Bfall 0.29} {Arise 0.004 Afall 0.011 Brise 0.0055 Bfall 0.012}]

test keeper_off-middle {the cost is read at the middle point of the table} -body {
    set row [lindex [keeper_off::compare $with $without] 1]
    list [dict get $row related] [dict get $row edge] [format %.3f [dict get $row delay_cost]] [format %.1f [dict get $row delay_pct]]
} -result {A fall 0.070 25.9}

test keeper_off-sign {a keeper that speeds the cell up shows as a negative cost} -body {
    set row [lindex [keeper_off::compare $without $with] 0]
    format %.3f [dict get $row delay_cost]
} -result -0.030

test keeper_off-tables {cells characterised on different tables are refused} -body {
    set other $without
    dict set other loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.6}
    keeper_off::compare $with $other
} -returnCodes error -result {the two cells were characterised on different tables}

test keeper_off-corners {cells characterised at different corners are refused} -body {
    set other $without
    dict set other corner name ss
    keeper_off::compare $with $other
} -returnCodes error -result {the two cells were characterised at different corners}

test keeper_off-missing-arc {a missing arc is named} -body {
    set other $without
    dict set other arcs [lrange [dict get $other arcs] 0 2]
    keeper_off::compare $with $other
} -returnCodes error -result {C2X1NK has no arc from B with Y falling}

test keeper_off-zero {a delay of zero without the keeper is refused} -body {
    set other [fake C2X1NK tt {Arise 0.30 Afall 0.0 Brise 0.31 Bfall 0.29} {Arise 0.004 Afall 0.011 Brise 0.0055 Bfall 0.012}]
    keeper_off::compare $with $other
} -returnCodes error -match glob -result {C2X1NK A fall: delay 0 is not above zero}

test keeper_off-missing-file {a missing arcs file is named} -body {
    set keeper_off::root [file normalize [file join [temporaryDirectory] keeper-off-none]]
    keeper_off::report tt
} -cleanup {
    set keeper_off::root $root
} -returnCodes error -match glob -result {*build/char/tt/C2X1.arcs: arcs not found}

# second method: a hand-written deck drives both cells side by side with the middle point's slew and load
proc second_run {} {
    global root env
    set kit [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set folder [file join $root build bench keeper_cost]
    set handle [open [file join $root benches keeper_cost.sp]]
    set deck [read $handle]
    close $handle
    try {
        set log [ngspice::run $folder $deck]
    } finally {
        if {$kit eq ""} {unset -nocomplain env(PDK)} else {set env(PDK) $kit}
    }
    set names {}
    foreach side {kept bare} {
        foreach figure {rise fall rise_fj fall_fj} {lappend names ${side}_$figure}
    }
    set values [ngspice::measurements $log $names]
    dict for {name value} $values {
        if {$value eq "failed"} {error "keeper_cost.sp: measurement $name failed"}
    }
    return $values
}

test keeper_off-second-run {the deck's delays and energies agree with the characterised tables at tt} -body {
    set values [second_run]
    set rows [keeper_off::compare [charfiles::read_arcs [file join $root build char tt C2X1.arcs]] \
        [charfiles::read_arcs [file join $root build study char tt C2X1NK.arcs]]]
    set problems {}
    foreach row [lrange $rows 0 1] {
        set edge [dict get $row edge]
        foreach side {on off} name {kept bare} {
            set table [dict get $row delay_$side]
            set deck [expr {[dict get $values ${name}_$edge] * 1e9}]
            if {abs($table - $deck) > max(0.003, 0.02 * $deck)} {
                lappend problems "$name $edge delay: table [format %.4f $table] ns, deck [format %.4f $deck] ns"
            }
            set table [expr {[dict get $row energy_$side] * 1e3}]
            set deck [dict get $values ${name}_${edge}_fj]
            if {abs($table - $deck) > 0.05 * abs($deck)} {
                lappend problems "$name $edge energy: table [format %.3f $table] fJ, deck [format %.3f $deck] fJ"
            }
        }
    }
    set problems
} -result {}

cleanupTests
