package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mutex.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases mutex]
set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-mutex-[pid]]]
file mkdir $work

# ngspice::run sets PDK for ngspice, and it is put back before cleanupTests compares the environment
set pdk [expr {[info exists env(PDK)] ? [list $env(PDK)] : ""}]

# the case log with G1 and G2 exchanged and every skew negated: the same arbiter seen in a mirror
proc mirror {log} {
    set lines {}
    foreach line [split $log \n] {
        set line [string map {g1 g2 g2 g1} $line]
        if {[regexp {^((?:skew|balance|offset)_fs\s*=\s*)(-?)(\S+)$} $line -> head sign value]} {
            set line "$head[expr {$sign eq "-" ? "" : "-"}]$value"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# the figures of the tt case log, with changes given as point, name and value
proc figures {{changes {}} {vdd 1.2}} {
    set log [case_log]
    foreach {point name value} $changes {set log [change $log $point $name $value]}
    return [mutex::figures $log $vdd]
}

proc post {changes} {
    return [post_script mutex_post.tcl {SIGNOFF_DIR SIGNOFF_VDD} $changes]
}

# the deck
test mutex-deck-current {the committed deck is the one that benches/mutex.tcl writes now} -body {
    expr {[mutex::deck] eq [text [file join $root benches mutex.sp]]}
} -result 1

test mutex-deck-wiring {the arbiter's requests, grants and supplies reach the deck's nodes in its port order} -body {
    regexp -line -inline {^xdut .*$} [mutex::deck]
} -result {{xdut r1 r2 g1 g2 vdd 0 MUTEX2X1}}

test mutex-deck-sweeps {both sweeps run down in both orders, from 100 ps and from 10 ps to 1 fs} -body {
    set lists [regexp -all -line -inline {^foreach value (.*)$} [mutex::deck]]
    set zero [lindex $lists 1]
    set around [lindex $lists 3]
    list [llength $zero] [lrange $zero 0 2] [lrange $zero end-1 end] [llength $around] [lrange $around 0 2] [lindex $around end]
} -result {22 {1e-10 3.162e-11 1e-11} {-3.162e-15 -1e-15} 26 {1e-11 4.642e-12 2.154e-12} -1e-15}

test mutex-sweep-order {a sweep whose limits are out of order is refused} -body {
    list [catch {mutex::deck -zero_fs {1 100000}} one] $one [catch {mutex::deck -balance_fs {10 10}} two] $two
} -result {1 {-zero_fs {1 100000}: the sweep runs down, so its first skew must be the larger} 1 {-balance_fs {10 10}: the sweep runs down, so its first skew must be the larger}}

test mutex-sweep-zero {a skew of zero as a limit of a logarithmic sweep is refused} -body {
    list [catch {mutex::deck -balance_fs {10000 0}} one] $one [catch {mutex::deck -zero_fs {0 1}} two] $two
} -result {1 {-balance_fs: a skew of 0 fs cannot be a step of a logarithmic sweep} 1 {-zero_fs: a skew of 0 fs cannot be a step of a logarithmic sweep}}

test mutex-sweep-steps {limits that are no whole number of steps apart, a negative skew and no steps are refused} -body {
    list [catch {mutex::deck -balance_fs {10000 3}} one] $one [catch {mutex::deck -zero_fs {100000 -1}} two] $two \
        [catch {mutex::deck -zero_per_decade 0} three] $three
} -result {1 {-balance_fs {10000 3}: 3.52 decades is no whole number of steps at 3 a decade} 1 {-zero_fs: '-1' is not a skew in fs} 1 {-zero_fs: '0' steps a decade is not a whole number above 0}}

test mutex-not-arbiter {a cell without two requests and two grants is refused} -body {
    list [catch {mutex::deck -cell C2X1} one] $one [catch {mutex::deck -cell TIE} two] $two
} -result {1 {C2X1 has no two requests and two grants, so it is no arbiter for bench mutex} 1 {TIE has no two requests and two grants, so it is no arbiter for bench mutex}}

test mutex-unknown-cell {a cell with no description is refused} -body {
    mutex::deck -cell MUTEX9X1
} -returnCodes error -result {no cell MUTEX9X1 in cells/ or cells/study/}

test mutex-options {an unknown option, a lone option, a step that is no number and a short run are refused} -body {
    list [catch {mutex::deck -skew 5} one] [string range $one 0 45] [catch {mutex::deck -step_ps} two] $two \
        [catch {mutex::deck -step_ps fast} three] $three [catch {mutex::deck -stop_ns 0.35} four] $four
} -result {1 {unknown option '-skew' (one of -cell, -zero_fs} 1 {options come in pairs: '-step_ps'} 1 {-step_ps must be a number above 0, not 'fast'} 1 {-stop_ns 0.35 ends before the requests have settled at 350 ps}}

test mutex-edge-room {an edge too early for half the widest skew is refused} -body {
    mutex::deck -edge_ps 50
} -returnCodes error -result {-edge_ps 50 leaves no room for half the widest skew of 100.0 ps}

test mutex-main-keeps {a refused command line leaves the last deck in place} -body {
    set out [file join $work kept.sp]
    charfiles::put $out "last good\n"
    set status [catch {exec tclsh [file join $root benches mutex.tcl] -out $out -cell C2X1 2>@1} output]
    list $status [text $out] [lindex [split $output \n] 0]
} -result [list 1 "last good\n" "mutex: C2X1 has no two requests and two grants, so it is no arbiter for bench mutex"]

test mutex-schematic {the schematic's transistors become instances of the kit's subcircuits} -body {
    exec tclsh [file join $root generator cdl.tcl] $work [file join $root cells MUTEX2X1.tcl]
    set lines [split [mutex::schematic [file join $work MUTEX2X1.cdl] MUTEX2X1] \n]
    list [llength [lsearch -all -regexp $lines {^XM\S+ .* sg13_lv_[np]mos }]] [llength [lsearch -all -regexp $lines {^M}]]
} -result {22 0}

# the figures
test mutex-figures-case {the case log gives no grant error, the least skew, the loser's peak, s0 and both taus} -body {
    set result [figures]
    lmap name {grant_errors least_skew_fs loser_peak_pct tau_ps s0_fs fit_from_fs fit_to_fs fit_points tau_growth_ps side_errors bisections} {
        figure $result $name
    }
} -result {0 1 0.8477 46.609 376.96 1 10000 26 46.569 0 17}

test mutex-error-first {a grant error at the first point is counted, and leaves no least skew} -body {
    set result [figures {zero_1 g2_peak 0.6}]
    list [figure $result grant_errors] [figure $result least_skew_fs] [llength [notes $result "grant error at zero_1 *"]]
} -result {1 none 1}

test mutex-error-middle {a grant error in the middle of the sweeps, a winner below 90 %, is counted} -body {
    set result [figures {balance_13 g1_end 1.08}]
    list [figure $result grant_errors] [figure $result least_skew_fs] [notes $result "grant error at *"]
} -result {1 1 {{grant error at balance_13 (skew 378 fs): G1 ends at 90.0000 % and peaks at 99.9995 %, G2 ends at 0.0001 % and peaks at 0.6772 %}}}

test mutex-error-last {a grant error at the last point, a loser that pulses, is counted} -body {
    set result [figures {balance_26 g1_peak 0.6}]
    list [figure $result grant_errors] [figure $result loser_peak_pct] [llength [notes $result "grant error at balance_26 *"]]
} -result {1 50.0000 1}

test mutex-errors-both {grant errors at both ends add up} -body {
    figure [figures {zero_1 g2_peak 0.6 balance_26 g1_peak 0.6}] grant_errors
} -result 2

test mutex-least-first {the least skew stops above a failing point that comes first among its skew} -body {
    figure [figures {zero_8 g1_peak 0.2}] least_skew_fs
} -result 100

test mutex-least-last {the least skew stops above a failing point that comes last among its skew} -body {
    figure [figures {zero_19 g1_end 0.5}] least_skew_fs
} -result 100

test mutex-least-smallest {a failing point at the smallest skew, both grants given, leaves the skew above it as the least} -body {
    figure [figures {zero_22 g1_end 1.2 zero_22 g1_peak 1.2}] least_skew_fs
} -result 3.162

test mutex-balance-sides {s0 is found on either side of zero, with the same tau and errors} -body {
    set mirrored [mutex::figures [mirror [case_log]] 1.2]
    set result [figures]
    lmap name {s0_fs tau_ps tau_growth_ps grant_errors side_errors least_skew_fs} {
        list [figure $result $name] [figure $mirrored $name]
    }
} -result {{376.96 -376.96} {46.609 46.609} {46.569 46.569} {0 0} {0 0} {1 1}}

test mutex-balance-side-error {a winner on the wrong side of s0 is counted} -body {
    set result [figures {balance_12 g1_end 1e-8 balance_12 g2_end 1.2 balance_12 g1_peak 0.002 balance_12 g2_peak 1.2}]
    list [figure $result side_errors] [figure $result grant_errors] [notes $result "G2 wins*"]
} -result {1 0 {{G2 wins at balance_12, 2.154 fs from s0}}}

test mutex-balance-disagree {points around s0 that disagree on s0 are refused} -body {
    figures {balance_4 balance_fs 3.76966e+02}
} -returnCodes error -result {ngspice log: the points around s0 disagree on s0 (3.76965e+02, 3.76966e+02 fs)}

test mutex-peak-past {a loser's peak just past 10 % is a grant error and never prints as 10} -body {
    set result [figures {balance_5 g2_peak 0.1200012}]
    list [figure $result loser_peak_pct] [figure $result grant_errors]
} -result {10.0001 1}

test mutex-peak-under {a loser's peak just under 10 % is no grant error} -body {
    set result [figures {balance_5 g2_peak 0.1199988}]
    list [figure $result loser_peak_pct] [figure $result grant_errors]
} -result {9.9999 0}

test mutex-peak-worst {the highest loser's peak is picked in either order} -body {
    list [figure [figures {balance_1 g2_peak 0.06 balance_2 g2_peak 0.03}] loser_peak_pct] \
        [figure [figures {balance_1 g2_peak 0.03 balance_2 g2_peak 0.06}] loser_peak_pct] \
        [figure [figures {zero_1 g2_peak 0.03 balance_26 g1_peak 0.06}] loser_peak_pct]
} -result {5.0000 5.0000 5.0000}

# the fit: delays kept at the named points around s0, every other winner's delay failed
proc kept {names} {
    set changes {}
    for {set index 1} {$index <= 26} {incr index} {
        if {"balance_$index" in $names} continue
        lappend changes balance_$index delay_g[expr {$index <= 13 ? 1 : 2}] failed
    }
    return [figures $changes]
}

test mutex-fit-few {a fit with three log-linear points is refused, and tau_ps is not printed} -body {
    set result [kept {balance_12 balance_13 balance_26}]
    list [figure $result tau_ps] [notes $result "no tau fit*"] [figure $result grant_errors]
} -result {none {{no tau fit: 3 log-linear points, fewer than 4}} 0}

test mutex-fit-four {a fit with four log-linear points is taken} -body {
    set result [kept {balance_12 balance_13 balance_25 balance_26}]
    list [figure $result fit_points] [expr {abs([figure $result tau_ps] - 46.609) < 1.5}]
} -result {4 1}

test mutex-fit-one-skew {delays at a single skew from s0 give no fit} -body {
    notes [kept {balance_13 balance_26}] "no tau fit*"
} -result {{no tau fit: the delay is known at 1 skew from s0, fewer than 2}}

test mutex-fit-saturated {saturated delays at the largest skews are left out of the fit} -body {
    set result [figures {balance_1 delay_g1 2.15e-10 balance_2 delay_g1 2.15e-10 balance_14 delay_g2 2.15e-10 balance_15 delay_g2 2.15e-10}]
    list [figure $result fit_to_fs] [figure $result fit_points] [figure $result tau_ps]
} -result {2154 22 46.543}

test mutex-fit-rising {delays that shrink towards s0 give no fit} -body {
    set changes {}
    foreach index {1 2 3 4 14 15 16 17} delay {6e-10 5.9e-10 5.8e-10 5.7e-10 6e-10 5.9e-10 5.8e-10 5.7e-10} {
        lappend changes balance_$index delay_g[expr {$index <= 13 ? 1 : 2}] $delay
    }
    foreach index {5 6 7 8 9 10 11 12 13 18 19 20 21 22 23 24 25 26} {
        lappend changes balance_$index delay_g[expr {$index <= 13 ? 1 : 2}] failed
    }
    notes [figures $changes] "no tau fit*"
} -result {{no tau fit: the delay does not grow as the skew from s0 shrinks}}

test mutex-growth-next {without growth crossings at the smallest skew from s0, the next skew gives tau_growth_ps} -body {
    set result [figures {balance_13 grow_high failed balance_26 grow_low failed}]
    list [figure $result tau_growth_ps] [notes $result "tau_growth_ps from*"]
} -result {46.482 {{tau_growth_ps from 2 points 2.154 fs from s0, between 20 and 200 mV}}}

test mutex-growth-missing {without growth crossings around s0, tau_growth_ps is not printed and the note says why} -body {
    regsub -all -line {^grow_high\s*=.*$} [case_log] {grow_high = failed} log
    set result [mutex::figures $log 1.2]
    list [figure $result tau_growth_ps] [notes $result "*growth levels*"]
} -result {none {{no point around s0 crosses both growth levels, so tau_growth_ps is not printed}}}

# missing and garbled logs
test mutex-log-short {a log that stops before the last point is refused} -body {
    set log [case_log]
    mutex::figures [string range $log 0 [string first "point balance_26" $log]-1] 1.2
} -returnCodes error -result {ngspice log: 25 points of the sweep around balance, where the deck has 26}

test mutex-log-garbled {a level that is no number is refused} -body {
    figures {zero_3 g1_end 1.2x}
} -returnCodes error -result {ngspice log: g1_end reads '1.2x' at point zero_3, not a number}

test mutex-log-failed-level {a grant level that failed voids the figures} -body {
    figures {zero_3 g1_end failed}
} -returnCodes error -result {ngspice log: g1_end failed at point zero_3}

test mutex-log-missing {a point without a grant's peak is refused} -body {
    set log [case_log]
    set start [string first "point zero_3\n" $log]
    regexp -indices -line -start $start {^g1_peak.*\n} $log range
    mutex::figures [string replace $log {*}$range ""] 1.2
} -returnCodes error -result {ngspice log: g1_peak is missing at point zero_3}

test mutex-log-error {an ngspice error at a point voids the figures} -body {
    mutex::figures [string map {"point bisect_3\n" "point bisect_3\nError: timestep too small\n"} [case_log]] 1.2
} -returnCodes error -result {ngspice at point bisect_3: Error: timestep too small}

test mutex-log-order {a point out of the deck's order is refused} -body {
    mutex::figures [string map {"point zero_3\n" "point zero_4\n" "point zero_4\n" "point zero_3\n"} [case_log]] 1.2
} -returnCodes error -result {ngspice log: point zero_4 is out of order}

test mutex-log-empty {a log with no measurement at all is refused} -body {
    mutex::figures "Note: No compatibility mode selected!\n" 1.2
} -returnCodes error -result {ngspice log: growth_low_mv is missing}

test mutex-bad-supply {a supply that is no voltage is refused} -body {
    figures {} 0
} -returnCodes error -result {the supply is '0', not a voltage above 0}

# the post script
test mutex-post-case {the post script prints the figures and notes of a run folder} -body {
    set folder [file join $work post]
    file mkdir $folder
    file copy -force [file join $cases tt.log.txt] [file join $folder run.log]
    lassign [post [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2]] status output
    list $status [regexp -all -line -inline {^(?:grant_errors|least_skew_fs|loser_peak_pct|tau_ps) = .*$} $output] \
        [llength [regexp -all -line -inline {^note: } $output]]
} -result {0 {{grant_errors = 0} {least_skew_fs = 1} {loser_peak_pct = 0.8477} {tau_ps = 46.609}} 1}

test mutex-post-missing {the post script fails on a folder with no run.log} -body {
    set folder [file join $work empty]
    file mkdir $folder
    lassign [post [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2]] status output
    list $status [string match "mutex_post: *run.log*" $output]
} -result {1 1}

test mutex-post-garbled {the post script fails on a log that is not the bench's} -body {
    set folder [file join $work garbled]
    file mkdir $folder
    charfiles::put [file join $folder run.log] "this is not an ngspice log\n"
    lassign [post [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2]] status output
    list $status $output
} -result [list 1 "mutex_post: [file join $work garbled run.log]: ngspice log: growth_low_mv is missing"]

test mutex-post-environment {the post script fails without its supply} -body {
    post [list SIGNOFF_DIR $work]
} -result {1 {mutex_post: SIGNOFF_VDD is not set}}

# the bench on the cell: the extracted netlist once it exists, else the schematic
proc netlist {} {
    set extracted [file join $::root build extracted MUTEX2X1.spice]
    if {[file readable $extracted]} {return $extracted}
    exec tclsh [file join $::root generator cdl.tcl] $::work [file join $::root cells MUTEX2X1.tcl]
    return [file join $::work MUTEX2X1.cdl]
}

test mutex-tau-growth {tau by the fit and tau by node growth agree within 20 % at tt, and the winner flips across s0} -body {
    set result [dict get [mutex::simulate tt [file join $work tt] -netlist [netlist]] figures]
    set ratio [expr {[dict get $result tau_ps] / [dict get $result tau_growth_ps]}]
    list [expr {abs($ratio - 1) < 0.2 ? "agree" : "tau_ps [dict get $result tau_ps] against tau_growth_ps [dict get $result tau_growth_ps]"}] \
        [dict get $result side_errors] [dict get $result grant_errors]
} -cleanup {
    if {$pdk eq ""} {unset -nocomplain env(PDK)} else {set env(PDK) [lindex $pdk 0]}
} -result {agree 0 0}

# the unit case of the plan's review: 0.1 fF on one latch node of the schematic moves s0, and the fit
# from s0 must still give the balanced schematic's tau
proc schematic_arbiter {name load} {
    set cdl [file join $::work MUTEX2X1.cdl]
    exec tclsh [file join $::root generator cdl.tcl] $::work [file join $::root cells MUTEX2X1.tcl]
    set text [mutex::schematic $cdl MUTEX2X1]
    if {$load ne ""} {
        set text [string map [list "\n.ENDS MUTEX2X1" "\ncunit Q1 VSS $load\n.ENDS MUTEX2X1"] $text]
    }
    set path [file join $::work $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test mutex-unit-fit {with 0.1 fF on Q1 of the schematic, s0 moves and the fitted tau stays within 20 % of the balanced fit and of node growth} -body {
    set balanced [dict get [mutex::simulate tt [file join $work unit_balanced] -netlist [schematic_arbiter balanced ""]] figures]
    set loaded [dict get [mutex::simulate tt [file join $work unit_loaded] -netlist [schematic_arbiter loaded 0.1f]] figures]
    set fit [expr {[dict get $loaded tau_ps] / [dict get $balanced tau_ps]}]
    set growth [expr {[dict get $loaded tau_ps] / [dict get $loaded tau_growth_ps]}]
    list [expr {abs($fit - 1) < 0.2 ? "fit" : "loaded [dict get $loaded tau_ps] ps against balanced [dict get $balanced tau_ps] ps"}] \
        [expr {abs($growth - 1) < 0.2 ? "growth" : "loaded [dict get $loaded tau_ps] ps against growth [dict get $loaded tau_growth_ps] ps"}] \
        [expr {[dict get $loaded s0_fs] > [dict get $balanced s0_fs] + 10 ? "moved" : "s0 [dict get $balanced s0_fs] to [dict get $loaded s0_fs] fs"}] \
        [dict get $loaded grant_errors] [dict get $loaded side_errors]
} -cleanup {
    if {$pdk eq ""} {unset -nocomplain env(PDK)} else {set env(PDK) [lindex $pdk 0]}
} -result {fit growth moved 0 0}

file delete -force $work
cleanupTests
