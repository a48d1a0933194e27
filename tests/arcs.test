package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char arcs.tcl]

set cases [file join $root tests cases char]
set work [file normalize [file join /tmp sicle-arcs-[pid]]]
file mkdir $work
set measured {delay transition supply input final window}

# ngspice::run sets PDK to the kit, so the caller's value is put back before the cleanup
set saved_pdk [expr {[info exists env(PDK)] ? [list $env(PDK)] : {}}]

proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc put {path data} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    return $path
}

proc build_table {cell} {
    return [charfiles::read_table [file join $::root build char $cell.table]]
}

proc case_table {name} {
    return [charfiles::read_table [file join $::cases $name.table]]
}

# arcs sorted, each as input, output, edge, sense and side states
proc arcs_of {table} {
    set found [arcs::find $table]
    set result {}
    foreach key [lsort [dict keys $found]] {
        lappend result [concat $key [dict get $found $key sense] [list [dict get $found $key states]]]
    }
    return $result
}

# the print lines of one point as the arcs deck has ngspice write them
proc printed {point final args} {
    set values [dict create delay [format %e [expr {($point + 10) * 1e-12}]] transition 1.500000e-11 \
        supply -1.000000e-13 input 4.000000e-15 final $final window 2.000000e-09]
    set values [dict merge $values $args]
    return [lmap {name value} $values {string cat $name " = " $value}]
}

# a log of the points below count, where special replaces the print lines of the points it names
proc sample_log {count {final 1.2} {special {}}} {
    set lines [list "" "Circuit: * invx1 a to y rise at tt, from inputs 1 outputs 0" ""]
    for {set point 0} {$point < $count} {incr point} {
        lappend lines "point $point" "Reset re-loads circuit * invx1 a to y rise at tt, from inputs 1 outputs 0" \
            "" "No. of Data Rows : 197"
        if {[dict exists $special $point]} {
            lappend lines {*}[dict get $special $point]
        } else {
            lappend lines {*}[printed $point $final]
        }
    }
    return [join $lines \n]\n
}

# one side state's 49 table points, alike but where changes says otherwise
proc side {state {changes {}}} {
    set points {}
    for {set point 0} {$point < 49} {incr point} {
        set figures [dict create delay 0.1 transition 0.05 energy 0.002 charge 0.004]
        if {[dict exists $changes $point]} {
            set figures [dict merge $figures [dict get $changes $point]]
        }
        lappend points $figures
    }
    return [dict create state $state points $points]
}

proc picked {chosen point} {
    set figures [lindex $chosen $point]
    return [lmap key {state delay transition energy} {dict get $figures $key}]
}

# index checks
test arcs-check-index-kit {the kit's slews and loads pass} -body {
    list [table_index::check $table_index::slews slew] [table_index::check $table_index::loads load]
} -result {{0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}

test arcs-check-index-six {} -body {
    table_index::check [lrange $table_index::slews 0 5] slew
} -returnCodes error -result {slew index has 6 values, expected 7}

test arcs-check-index-eight {} -body {
    table_index::check [concat $table_index::slews 5.0] slew
} -returnCodes error -result {slew index has 8 values, expected 7}

test arcs-check-index-swapped {two values swapped are refused} -body {
    table_index::check {0.0186 0.0966 0.3294 0.174 0.6408 1.263 2.5074} slew
} -returnCodes error -result {slew index is out of order at 0.3294, 0.174}

test arcs-check-index-repeated {a value repeated is refused} -body {
    table_index::check {0.001 0.0234 0.039 0.039 0.108 0.18 0.3} load
} -returnCodes error -result {load index is out of order at 0.039, 0.039}

test arcs-check-index-zero {} -body {
    table_index::check {0 0.0234 0.039 0.0648 0.108 0.18 0.3} load
} -returnCodes error -result {load index value '0' is not a number above zero}

test arcs-check-index-negative {} -body {
    table_index::check {-0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} slew
} -returnCodes error -result {slew index value '-0.0186' is not a number above zero}

test arcs-check-index-text {} -body {
    table_index::check {0.0186 0.0966 abc 0.3294 0.6408 1.263 2.5074} slew
} -returnCodes error -result {slew index value 'abc' is not a number above zero}

test arcs-check-index-nan {NaN is refused} -body {
    table_index::check {0.0186 0.0966 NaN 0.3294 0.6408 1.263 2.5074} slew
} -returnCodes error -result {slew index value 'NaN' is not a number above zero}

# the slowest side state at each point
test arcs-slowest-first {the slower state given first is chosen with its own figures} -body {
    set slow [side {01 0} {5 {delay 0.3 transition 0.2 energy 0.009}}]
    set other [side {10 0} {30 {delay 0.4 transition 0.25 energy 0.007}}]
    set chosen [arcs::slowest [list $slow $other]]
    list [llength $chosen] [picked $chosen 5] [picked $chosen 30]
} -result {49 {{01 0} 0.3 0.2 0.009} {{10 0} 0.4 0.25 0.007}}

test arcs-slowest-second {the slower state given second is chosen with its own figures} -body {
    set slow [side {01 0} {5 {delay 0.3 transition 0.2 energy 0.009}}]
    set other [side {10 0} {30 {delay 0.4 transition 0.25 energy 0.007}}]
    set chosen [arcs::slowest [list $other $slow]]
    list [llength $chosen] [picked $chosen 5] [picked $chosen 30]
} -result {49 {{01 0} 0.3 0.2 0.009} {{10 0} 0.4 0.25 0.007}}

test arcs-slowest-empty {} -body {
    arcs::slowest {}
} -returnCodes error -result {no side state to choose from}

# arcs from function tables
test arcs-find-INVX1 {the measured INVX1 table gives two negative-unate arcs} -body {
    arcs_of [build_table INVX1]
} -result {{A Y fall negative_unate {{0 1}}} {A Y rise negative_unate {{1 0}}}}

test arcs-find-C2X1 {the measured C2X1 table gives four positive-unate arcs of one side state each} -body {
    arcs_of [build_table C2X1]
} -result {{A Y fall positive_unate {{10 1}}} {A Y rise positive_unate {{01 0}}} {B Y fall positive_unate {{01 1}}} {B Y rise positive_unate {{10 0}}}}

test arcs-find-C2X1-sample {the hand-written C2X1 table gives the same arcs} -body {
    expr {[arcs_of [case_table C2X1]] eq [arcs_of [build_table C2X1]]}
} -result 1

test arcs-find-xor {an XOR-like table gives non-unate arcs of two side states} -body {
    arcs_of [case_table XOR2]
} -result {{A Y fall non_unate {{01 1} {10 1}}} {A Y rise non_unate {{00 0} {11 0}}} {B Y fall non_unate {{01 1} {10 1}}} {B Y rise non_unate {{00 0} {11 0}}}}

test arcs-find-MUTEX2X1 {MUTEX2X1's table gives each grant on its request both ways and the waiting side's grant on the winner's release} -body {
    arcs_of [case_table MUTEX2X1]
} -result {{R1 G1 fall positive_unate {{10 10} {11 10}}} {R1 G1 rise positive_unate {{00 00}}} {R1 G2 rise negative_unate {{11 10}}} {R2 G1 rise negative_unate {{11 01}}} {R2 G2 fall positive_unate {{01 01} {11 01}}} {R2 G2 rise positive_unate {{00 00}}}}

test arcs-find-MUTEX2X1-no-waiting {a table in which the waiting side is not granted on release gives no arc for it} -body {
    set path [put [file join $work MUTEX2X1.table] \
        [string map {"next 01 10 01" "next 01 10 00"} [text [file join $cases MUTEX2X1.table]]]]
    lsearch -all -inline -glob [arcs_of [charfiles::read_table $path]] {R1 G2 *}
} -result {}

# the measured waiting side, at every point of the tt table, rises after the winner's grant falls
test arcs-MUTEX2X1-waiting-after-release {the waiting side's rise is later than the winner's fall at all 49 points} -body {
    set arcs [charfiles::read_arcs [file join $cases tt MUTEX2X1.arcs]]
    set delays {}
    foreach arc [dict get $arcs arcs] {
        dict set delays "[dict get $arc related] [dict get $arc pin] [dict get $arc edge]" [dict get $arc delay]
    }
    set later {}
    foreach {winner waiting} {{R1 G1 fall} {R1 G2 rise} {R2 G2 fall} {R2 G1 rise}} {
        set count 0
        foreach fall [dict get $delays $winner] rise [dict get $delays $waiting] {
            if {$rise > $fall} {incr count}
        }
        lappend later $count
    }
    set later
} -result {49 49}

# set-up routes
test arcs-route-MUTEX2X1-waiting {the held grants with both requests high come from one request alone} -body {
    list [arcs::route [case_table MUTEX2X1] 11 10] [arcs::route [case_table MUTEX2X1] 11 01]
} -result {{10 1} {01 0}}

test arcs-route-MUTEX2X1-both-low {both grants low with both requests high is no state the moves reach} -body {
    arcs::route [case_table MUTEX2X1] 11 00
} -returnCodes error -result {MUTEX2X1: no sequence of single input moves reaches inputs 11 with outputs 00}

test arcs-route-C2X1-held-zero {inputs 01 with Y 0 come from 00 by moving B} -body {
    arcs::route [build_table C2X1] 01 0
} -result {00 1}

test arcs-route-C2X1-held-one {inputs 10 with Y 1 come from 11 by moving B} -body {
    arcs::route [build_table C2X1] 10 1
} -result {11 1}

test arcs-route-unreachable {a state that no move sequence reaches is refused} -body {
    arcs::route [case_table HOLD] 0 1
} -returnCodes error -result {HOLD: no sequence of single input moves reaches inputs 0 with outputs 1}

# ngspice logs
test arcs-log-good {the values of a point are read from its own block} -body {
    ngspice::values [ngspice::points [sample_log 49]] 17 $measured
} -result {delay 2.700000e-11 transition 1.500000e-11 supply -1.000000e-13 input 4.000000e-15 final 1.2 window 2.000000e-09}

test arcs-log-truncated {a log that stops before point 48 is refused} -body {
    ngspice::values [ngspice::points [sample_log 48]] 48 $measured
} -returnCodes error -result {ngspice log: point 48 is missing}

test arcs-log-cut {a log cut inside point 48 is refused} -body {
    ngspice::values [ngspice::points [sample_log 49 1.2 [list 48 [lrange [printed 48 1.2] 0 3]]]] 48 $measured
} -returnCodes error -result {ngspice log: final is missing at point 48}

test arcs-log-garbled {} -body {
    ngspice::values [ngspice::points [sample_log 49 1.2 [list 17 [printed 17 1.2 delay abc]]]] 17 $measured
} -returnCodes error -result {ngspice log: delay reads 'abc' at point 17, not a number}

test arcs-log-meas-failed {a measurement that ngspice reports failed is named with its point} -body {
    set lines [list "" " meas tran delay trig v(a) val=0.6 fall=1 td=2e-09 targ v(y) val=0.6 rise=1 td=2e-09 failed!" ""]
    ngspice::values [ngspice::points [sample_log 49 1.2 [list 17 $lines]]] 17 $measured
} -returnCodes error -result {ngspice log: measurement delay failed at point 17}

test arcs-log-measure-error {a measurement that ngspice reports as an error is named with its point} -body {
    set lines [list "" "Error: measure  delay  trig(TARG) : out of interval" ""]
    ngspice::values [ngspice::points [sample_log 49 1.2 [list 17 $lines]]] 17 $measured
} -returnCodes error -result {ngspice log: measurement delay failed at point 17}

# when one measurement fails, ngspice still logs the others from meas but skips the whole print line
test arcs-log-later-meas-failed {a failed measurement after the first is named, as ngspice logs it} -body {
    set lines [list "delay               =  2.700000e-11 targ=  2.034944e-09 trig=  2.015500e-09" "" \
        "Error: measure  transition  trig(TARG) : out of interval" \
        "Warning from checkvalid: vector transition is not available or has zero length." \
        " meas tran transition trig v(y) val=0.24 rise=1 td=2.000000e-09 targ v(y) val=0.96 rise=1 td=2.000000e-09 failed!" "" \
        "supply              =  -1.000000e-13 from=  2.00000e-09 to=  4.05600e-09" \
        "input               =  4.000000e-15 from=  2.00000e-09 to=  4.05600e-09" \
        "final               =  1.200000e+00"]
    ngspice::values [ngspice::points [sample_log 49 1.2 [list 17 $lines]]] 17 $measured
} -returnCodes error -result {ngspice log: measurement transition failed at point 17}

test arcs-log-timestep-error {a timestep error is named with its point} -body {
    ngspice::points [sample_log 49 1.2 [list 17 [list "Error: timestep too small; time = 2.1e-09"]]]
} -returnCodes error -result {ngspice at point 17: Error: timestep too small; time = 2.1e-09}

test arcs-log-timestep-tran {a transient stopped for its timestep is named with its point} -body {
    set lines [list "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-23: trouble with node \"xdut.y\"" \
        "tran simulation(s) aborted"]
    ngspice::points [sample_log 49 1.2 [list 17 $lines]]
} -returnCodes error -result {ngspice at point 17: doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-23: trouble with node "xdut.y"}

test arcs-log-point-twice {} -body {
    ngspice::points "[sample_log 49]point 17\ndelay = 1e-12\n"
} -returnCodes error -result {ngspice log: point 17 appears twice}

# table points from a log
test arcs-table-points-rise-short {a rising output 0.0601 V short of its rail is refused} -body {
    arcs::table_points [sample_log 49 1.2 [list 20 [printed 20 1.1399]]] rise 1.2 $table_index::loads 0
} -returnCodes error -result {the output ends at 1.14 V at point 20, not within 5.0 % of its new rail}

test arcs-table-points-rise-settled {a rising output 0.0599 V short of its rail passes} -body {
    llength [arcs::table_points [sample_log 49 1.2 [list 20 [printed 20 1.1401]]] rise 1.2 $table_index::loads 0]
} -result 49

test arcs-table-points-fall-short {a falling output 0.0601 V above ground is refused} -body {
    arcs::table_points [sample_log 49 0 [list 20 [printed 20 0.0601]]] fall 1.2 $table_index::loads 0
} -returnCodes error -result {the output ends at 0.0601 V at point 20, not within 5.0 % of its new rail}

test arcs-table-points-fall-settled {a falling output 0.0599 V above ground passes} -body {
    llength [arcs::table_points [sample_log 49 0 [list 20 [printed 20 0.0599]]] fall 1.2 $table_index::loads 0]
} -result 49

test arcs-table-points-wrong-rail {an output that ends at the rail it left is refused} -body {
    arcs::table_points [sample_log 49 0] rise 1.2 $table_index::loads 0
} -returnCodes error -result {the output ends at 0 V at point 0, not within 5.0 % of its new rail}

# energy worked out at point 10, whose load is 0.0648 pF. The supply gives 1.2 V * 1e-13 C = 0.12 pJ, and
# 5e-8 W of leakage over 2 ns takes 1e-4 pJ off. A rise also takes off 0.0648 pF * (1.2 V)^2 = 0.093312 pJ.
test arcs-table-points-energy {a rise takes the load's C*V^2 off its energy and a fall does not} -body {
    set result {}
    foreach edge {rise fall} final {1.2 0} {
        set point [lindex [arcs::table_points [sample_log 49 $final] $edge 1.2 $table_index::loads 5e-8] 10]
        lappend result $edge [format %.6g [dict get $point energy]]
    }
    set result
} -result {rise 0.026588 fall 0.1199}

test arcs-table-points-units {delay and transition in ns, input charge in pC} -body {
    set point [lindex [arcs::table_points [sample_log 49] rise 1.2 $table_index::loads 0] 10]
    lmap key {delay transition charge} {format %.6g [dict get $point $key]}
} -result {0.02 0.015 0.004}

test arcs-table-points-garbled {a garbled value is refused through the table reader} -body {
    arcs::table_points [sample_log 49 1.2 [list 33 [printed 33 1.2 supply -1.0e-1x3]]] rise 1.2 $table_index::loads 0
} -returnCodes error -result {ngspice log: supply reads '-1.0e-1x3' at point 33, not a number}

# slew and load of a point
test arcs-where-17 {point 17 is the third slew and the fourth load} -body {
    arcs::where "ngspice at point 17: Error: x"
} -result {ngspice at point 17: Error: x (slew 0.174 ns, load 0.0648 pF)}

test arcs-where-ends {the first and last points} -body {
    list [arcs::where "point 0"] [arcs::where "point 48"]
} -result {{point 0 (slew 0.0186 ns, load 0.001 pF)} {point 48 (slew 2.5074 ns, load 0.3 pF)}}

test arcs-where-past {a point past the table and a message without a point are left alone} -body {
    list [arcs::where "point 49"] [arcs::where "ngspice failed"]
} -result {{point 49} {ngspice failed}}

# bad input to arcs::write, each aimed at an output path that already holds a good arcs file
set good_arcs [text [file join $cases tt INVX1.arcs]]
put [file join $work bad INVX1.arcs] $good_arcs

test arcs-write-unknown-corner {} -body {
    arcs::write INVX1 nocorner -out [file join $work bad INVX1.arcs] -run [file join $work bad run]
} -returnCodes error -result {corner 'nocorner' is not in signoff/sicle.limits.toml (one of tt, ss, ff)}

test arcs-write-no-netlist {a missing extracted netlist is named with the command that makes it} -body {
    arcs::write INVX1 tt -netlist [file join $work none.spice] \
        -out [file join $work bad INVX1.arcs] -run [file join $work bad run]
} -returnCodes error -match glob -result {*/none.spice not found: run signoff extract signoff/sicle.toml INVX1}

test arcs-write-other-table {a table of another cell is refused} -body {
    arcs::write INVX1 tt -table [file join $cases C2X1.table] \
        -out [file join $work bad INVX1.arcs] -run [file join $work bad run]
} -returnCodes error -match glob -result {*/C2X1.table is the table of C2X1, not INVX1}

# before the check, -dynamic abc ran the whole characterisation and wrote over the good file
test arcs-write-dynamic-word {a -dynamic other than 0 or 1 is refused before anything runs} -body {
    set messages {}
    foreach value {abc yes 2 {} 01} {
        catch {arcs::write INVX1 tt -dynamic $value -out [file join $work bad INVX1.arcs] \
            -run [file join $work bad run]} message
        lappend messages $message
    }
    list $messages [file exists [file join $work bad run]]
} -result {{{-dynamic must be 0 or 1, got 'abc'} {-dynamic must be 0 or 1, got 'yes'} {-dynamic must be 0 or 1, got '2'} {-dynamic must be 0 or 1, got ''} {-dynamic must be 0 or 1, got '01'}} 0}

test arcs-write-dynamic-script {the script refuses -dynamic abc and exits nonzero} -body {
    list [catch {exec tclsh [file join $root char arcs.tcl] INVX1 tt -dynamic abc \
        -out [file join $work bad INVX1.arcs] -run [file join $work bad run]} output] $output
} -result {1 {arcs: INVX1 tt: -dynamic must be 0 or 1, got 'abc'}}

# shown by a fault: arcs::write with "file delete -force [dict get $options -out]" after its option checks
# passed the old check of a path that never held a file, and fails this one
test arcs-write-bad-good-kept {the refused writes leave the good arcs file in place, unchanged} -body {
    set path [file join $work bad INVX1.arcs]
    list [file exists $path] [expr {[file exists $path] && [text $path] eq $good_arcs}] \
        [glob -nocomplain -tails -directory [file join $work bad] *.part]
} -result {1 1 {}}

test arcs-models-default-root {without PDK_ROOT the models come from the root that ngspice::run takes} -setup {
    set saved_root [expr {[info exists env(PDK_ROOT)] ? [list $env(PDK_ROOT)] : {}}]
    unset -nocomplain env(PDK_ROOT)
} -body {
    ngspice::models [corners::corner tt]
} -cleanup {
    if {[llength $saved_root] > 0} {set env(PDK_ROOT) [lindex $saved_root 0]}
} -result {.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt}

# runs of ngspice. The stall device has no solution after 16.5 ns, and only point 48 runs that long
# (to 17.18 ns), so the fall arc stops there.
test arcs-write-stall {a transient that stops at one point names the arc, the point, its slew and load} -setup {
    put [file join $work stall INVX1.arcs] $good_arcs
} -body {
    set source [file join $root build extracted INVX1.spice]
    set netlist [text $source]
    set stall "bstall 0 nstall i = time > 16.5n ? (v(nstall) < 0.5 ? 1 : -1) : 0\nrstall nstall 0 1\n"
    if {![regsub -line {^\.ends} $netlist "$stall.ends" netlist]} {
        error "$source holds no .ends"
    }
    arcs::write INVX1 tt -netlist [put [file join $work stall INVX1.spice] $netlist] \
        -out [file join $work stall INVX1.arcs] -run [file join $work stall run]
} -returnCodes error -match glob -result {INVX1 A to Y fall from inputs 0 at tt: ngspice at point 48: doAnalyses: TRAN:  Timestep too small;* (slew 2.5074 ns, load 0.3 pF)}

# shown by the same fault as arcs-write-bad-good-kept, which deleted the good file before the stall
test arcs-write-stall-good-kept {the stalled run leaves the good arcs file that was there, unchanged} -body {
    set path [file join $work stall INVX1.arcs]
    list [file exists $path] [expr {[file exists $path] && [text $path] eq $good_arcs}] \
        [glob -nocomplain -tails -directory [file join $work stall] *.part]
} -result {1 1 {}}

# INVX1's delay by output edge in a Liberty file at one slew and load, from OpenSTA's report_dcalc on a
# netlist of that one cell with nothing but the port load on its output
proc liberty_delays {library slew load} {
    set folder [file join $::work liberty]
    put [file join $folder probe.v] "module probe (a, y);\n    input a;\n    output y;\n    INVX1 cell (.A(a), .Y(y));\nendmodule\n"
    set script [put [file join $folder probe.tcl] [join [list "read_liberty $library" \
        "read_verilog [file join $folder probe.v]" "link_design probe" \
        "set_input_transition $slew \[get_ports a\]" "set_load $load \[get_ports y\]" \
        "report_dcalc -from cell/A -to cell/Y -digits 6"] \n]]
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta failed: $output"
    }
    set complaints [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
    if {[llength $complaints] > 0} {error "sta: [join $complaints { / }]"}

    set delays [dict create]
    set edge ""
    foreach line [split $output \n] {
        if {[regexp {^A [\^v] -> Y ([\^v])$} $line -> symbol]} {
            set edge [expr {$symbol eq "^" ? "rise" : "fall"}]
        } elseif {[regexp {^Delay = ([0-9.]+)$} $line -> delay]} {
            if {$edge eq "" || [dict exists $delays $edge]} {error "unexpected delay line in '$output'"}
            dict set delays $edge $delay
        }
    }
    if {[lsort [dict keys $delays]] ne {fall rise}} {error "no rise and fall delay in '$output'"}
    return $delays
}

# The middle delays come from the committed lib/sicle_tt_1p20V_25C.lib, read by OpenSTA at the 4th slew and
# the 4th load: rise 0.3199 ns and fall 0.2889 ns, 10 % apart, so 2 % tells a swapped edge or a factor of 2.
# Shown by two faults that passed the old range of 0.01 to 1 ns and fail this: the deck's load at 2e-12
# instead of 1e-12 per pF (1.45 and 1.52 times), and the arc line of arcs::write naming the other edge
# (0.90 and 1.11 times).
test arcs-write-INVX1-tt {INVX1 at tt gives the committed Liberty's middle delay of each edge within 2 %} -body {
    set out [arcs::write INVX1 tt -out [file join $work real INVX1.arcs] -run [file join $work real run]]
    set arcs [charfiles::read_arcs $out]
    set expected [liberty_delays [file join $root lib sicle_tt_1p20V_25C.lib] \
        [lindex $table_index::slews $table_index::middle] [lindex $table_index::loads $table_index::middle]]
    set middle [table_index::middle_point]
    set found {}
    foreach arc [dict get $arcs arcs] {
        set edge [dict get $arc edge]
        set ratio [expr {[lindex [dict get $arc delay] $middle] / [dict get $expected $edge]}]
        dict set found $edge [expr {abs($ratio - 1) < 0.02 ? "within" : "off by a ratio of [format %.3f $ratio]"}]
    }
    list [lindex [split [text $out] \n] 0] [lsort -stride 2 $found] [llength [dict get $arcs leakage]]
} -result {{# generated by char/arcs.tcl from build/extracted/INVX1.spice at tt} {fall within rise within} 2}

if {[llength $saved_pdk] > 0} {
    set env(PDK) [lindex $saved_pdk 0]
} elseif {[info exists env(PDK)]} {
    unset env(PDK)
}
file delete -force $work
cleanupTests
