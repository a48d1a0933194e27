package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches handover_calc.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases handover]
set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-handover-[pid]]]
file mkdir $work

# ngspice::run sets PDK for ngspice, and it is put back before cleanupTests compares the environment
set pdk [expr {[info exists env(PDK)] ? [list $env(PDK)] : ""}]

# the figures of the tt case log, with changes given as point, name and value
proc figures {{changes {}} {vdd 1.2}} {
    set log [case_log]
    foreach {point name value} $changes {set log [change $log $point $name $value]}
    return [handover::figures $log $vdd]
}

# changes that set every run's lower grant to 0.1 V, so that one run alone can set the figure
proc quiet {} {
    set changes {}
    for {set index 1} {$index <= 18} {incr index} {
        lappend changes run_$index lower_peak 0.1 run_$index meet_level 0.1
    }
    return $changes
}

proc post {changes} {
    return [post_script handover_post.tcl {SIGNOFF_DIR SIGNOFF_VDD} $changes]
}

# the deck
test handover-deck-current {the committed deck is the one that benches/handover.tcl writes now} -body {
    expr {[handover::deck] eq [text [file join $root benches handover.sp]]}
} -result 1

test handover-deck-wiring {requests come from INVX1 outputs, and each grant drives one C2X1 input with the other high} -body {
    regexp -all -line -inline {^x\S+ .*$} [handover::deck]
} -result {{xdrive1 a1 r1 vdd 0 INVX1} {xdrive2 a2 r2 vdd 0 INVX1} {xdut r1 r2 g1 g2 vdd 0 MUTEX2X1} {xreceive1 g1 vdd y1 vdd 0 C2X1} {xreceive2 g2 vdd y2 vdd 0 C2X1}}

test handover-deck-runs {each released load meets each waiting load and the heavy pair, R1 released first, then R2} -body {
    set deck [handover::deck]
    set runs [regexp -all -line -inline {^echo point \S+$} $deck]
    set first [regexp -inline {echo point run_1\n((?:alterparam [^\n]*\n)+)} $deck]
    set last [regexp -inline {echo point run_18\n((?:alterparam [^\n]*\n)+)} $deck]
    list [llength $runs] [regexp -all -line -inline {^alterparam \S+ = \S+$} [lindex $first 1]] \
        [regexp -all -line -inline {^alterparam \S+ = \S+$} [lindex $last 1]]
} -result {18 {{alterparam first = 1} {alterparam up1 = 1n} {alterparam up2 = 2n} {alterparam down1 = 12n} {alterparam down2 = 1} {alterparam load1 = 1f} {alterparam load2 = 1f}} {{alterparam first = 0} {alterparam up1 = 2n} {alterparam up2 = 1n} {alterparam down1 = 1} {alterparam down2 = 12n} {alterparam load1 = 300f} {alterparam load2 = 300f}}}

test handover-deck-loads {the loads of the runs in the released and waiting order} -body {
    handover::cases [handover::options {}]
} -result {{1 1} {1 7} {15 1} {15 7} {23.4 1} {23.4 7} {300 1} {300 7} {300 300}}

test handover-deck-waves {the waveform option writes both grants after every transient} -body {
    set deck [handover::deck -released_ff 300 -waiting_ff 1 -both_ff {} -waves grants]
    list [regexp -all -line -inline {^wrdata .*$} $deck] [regexp -line -inline {^echo cases = .*$} $deck]
} -result {{{wrdata grants_1 v(g1) v(g2)} {wrdata grants_2 v(g1) v(g2)}} {{echo cases = 2}}}

test handover-options {an unknown option, a lone option, a time that is no number and a load of 0 are refused} -body {
    list [catch {handover::deck -load 5} one] [string range $one 0 44] [catch {handover::deck -step_ps} two] $two \
        [catch {handover::deck -edge_ps fast} three] $three [catch {handover::deck -waiting_ff {1 0}} four] $four
} -result {1 {unknown option '-load' (one of -cell, -driver} 1 {options come in pairs: '-step_ps'} 1 {-edge_ps must be a number above 0, not 'fast'} 1 {-waiting_ff: '0' is not a load in fF above 0}}

test handover-options-loads {a run without a released or a waiting load is refused} -body {
    list [catch {handover::deck -released_ff {}} one] $one [catch {handover::deck -waiting_ff {}} two] $two
} -result {1 {-released_ff gives no load} 1 {-waiting_ff gives no load}}

test handover-options-times {a release before the second request and a stop before the release are refused} -body {
    list [catch {handover::deck -release_ns 2} one] $one [catch {handover::deck -stop_ns 11} two] $two
} -result {1 {the first request (1 ns), the second (2 ns), the release (2 ns) and the stop (30 ns) must come in that order} 1 {the first request (1 ns), the second (2 ns), the release (12 ns) and the stop (11 ns) must come in that order}}

test handover-not-arbiter {a cell without two requests and two grants, and a driver with two outputs, are refused} -body {
    list [catch {handover::deck -cell C2X1} one] $one [catch {handover::deck -driver MUTEX2X1} two] $two \
        [catch {handover::deck -receiver TIE} three] $three
} -result {1 {C2X1 has no two requests and two grants, so it is no arbiter for bench handover} 1 {MUTEX2X1 has no single output and an input, so it cannot stand in bench handover} 1 {TIE has no single output and an input, so it cannot stand in bench handover}}

test handover-extra-pin {an arbiter with a pin that is neither a request, a grant nor a supply is refused} -body {
    set circuit [dict create ports {{R1 input} {R2 input} {EN input} {G1 output} {G2 output} {VDD power} {VSS ground}} \
        function {type mutex requests {R1 R2} grants {G1 G2}}]
    list [catch {bench::arbiter handover ARB $circuit} problem] $problem \
        [bench::arbiter handover ARB [dict set circuit ports {{G2 output} {VSS ground} {R2 input} {VDD power} {G1 output} {R1 input}}]]
} -result {1 {ARB: port EN has no node in bench handover} {g2 0 r2 vdd g1 r1}}

test handover-main-keeps {a refused command line leaves the last deck in place} -body {
    set out [file join $work kept.sp]
    charfiles::put $out "last good\n"
    set status [catch {exec tclsh [file join $root benches handover.tcl] -out $out -cell C2X1 2>@1} output]
    list $status [text $out] [lindex [split $output \n] 0]
} -result [list 1 "last good\n" "handover: C2X1 has no two requests and two grants, so it is no arbiter for bench handover"]

# the figures
test handover-figures-case {the case log of MUTEX2X1 at tt gives its figures and the worst run} -body {
    set result [figures]
    list [lmap name {handover_errors lower_peak_pct overlap_ps handover_ps} {figure $result $name}] [notes $result "the lower grant*"]
} -result {{0 33.4625 0.0 4642.5} {{the lower grant peaks highest, at 33.4625 % of the supply, with R2 released with 300 fF on its grant and 1 fF on the waiting one}}}

test handover-peak-past {a lower grant just past half the supply never prints as 50} -body {
    list [figure [figures [concat [quiet] {run_9 meet_level 0.6000012}]] lower_peak_pct] \
        [figure [figures [concat [quiet] {run_9 lower_peak 0.5999988}]] lower_peak_pct]
} -result {50.0001 49.9999}

test handover-peak-worst {the highest lower grant is picked in either order of the runs} -body {
    list [figure [figures [concat [quiet] {run_1 lower_peak 0.3 run_18 lower_peak 0.2}]] lower_peak_pct] \
        [figure [figures [concat [quiet] {run_1 lower_peak 0.2 run_18 lower_peak 0.3}]] lower_peak_pct]
} -result {25.0000 25.0000}

test handover-peak-meeting {the grants' meeting counts where it lies above the sampled maximum, and not where it lies below} -body {
    list [figure [figures [concat [quiet] {run_4 lower_peak 0.2 run_4 meet_level 0.3}]] lower_peak_pct] \
        [figure [figures [concat [quiet] {run_4 lower_peak 0.3 run_4 meet_level 0.2}]] lower_peak_pct] \
        [figure [figures [concat [quiet] {run_4 lower_peak 0.3 run_4 meet_level failed}]] lower_peak_pct]
} -result {25.0000 25.0000 25.0000}

test handover-overlap-worst {the longest time with both grants high is picked in either order} -body {
    set zero {}
    for {set index 1} {$index <= 18} {incr index} {lappend zero run_$index both_high 0}
    list [figure [figures [concat $zero {run_2 both_high 3e-11 run_17 both_high 2e-11}]] overlap_ps] \
        [figure [figures [concat $zero {run_2 both_high 2e-11 run_17 both_high 3e-11}]] overlap_ps]
} -result {30.0 30.0}

test handover-delay-missing {a waiting grant that never rises leaves its delay out, and without any delay the note says so} -body {
    set failed {}
    for {set index 1} {$index <= 18} {incr index} {lappend failed run_$index handover failed}
    set result [figures $failed]
    list [figure [figures {run_9 handover failed}] handover_ps] [figure $result handover_ps] \
        [notes $result "*never crosses*"]
} -result {4640.1 none {{the waiting grant never crosses half the supply, so handover_ps is not printed}}}

test handover-error-first {a first grant not given at the release is a handover error} -body {
    set result [figures {run_1 gone_before 1.08}]
    list [figure $result handover_errors] [notes $result "handover error*"]
} -result {1 {{handover error, R1 released with 1 fF on its grant and 1 fF on the waiting one: the first grant stood at 90.0000 % at the release}}}

test handover-error-early {a waiting grant that rises to 10 % before the release is a handover error} -body {
    list [figure [figures {run_10 next_before 0.1200012}] handover_errors] [figure [figures {run_10 next_before 0.1199988}] handover_errors]
} -result {1 0}

test handover-error-ends {a released grant left above 10 % or a waiting grant left below 90 % is a handover error} -body {
    list [figure [figures {run_9 gone_end 0.12}] handover_errors] [figure [figures {run_18 next_end 1.08}] handover_errors] \
        [figure [figures {run_9 gone_end 0.1199988 run_18 next_end 1.0800012}] handover_errors] \
        [figure [figures {run_1 gone_end 0.2 run_18 next_end 0.2}] handover_errors]
} -result {1 1 0 2}

# missing and garbled logs
test handover-log-short {a log that stops before the last run is refused} -body {
    set log [case_log]
    handover::figures [string range $log 0 [string first "point run_18" $log]-1] 1.2
} -returnCodes error -result {ngspice log: 17 runs, where the deck has 18}

test handover-log-garbled {a level that is no number is refused} -body {
    figures {run_3 lower_peak 0.7x}
} -returnCodes error -result {ngspice log: lower_peak reads '0.7x' at point run_3, not a number}

test handover-log-failed {a failed level voids the figures} -body {
    figures {run_3 gone_end failed}
} -returnCodes error -result {ngspice log: gone_end failed at point run_3}

test handover-log-missing {a run without its waiting grant's end is refused} -body {
    set log [case_log]
    set start [string first "point run_5\n" $log]
    regexp -indices -line -start $start {^next_end.*\n} $log range
    handover::figures [string replace $log {*}$range ""] 1.2
} -returnCodes error -result {ngspice log: next_end is missing at point run_5}

test handover-log-order {a run out of the deck's order and an unknown point are refused} -body {
    list [catch {handover::figures [string map {"point run_3\n" "point run_4\n" "point run_4\n" "point run_3\n"} [case_log]] 1.2} one] $one \
        [catch {handover::figures [string map {"point run_3\n" "point sweep_3\n"} [case_log]] 1.2} two] $two
} -result {1 {ngspice log: point run_4 is out of order} 1 {ngspice log: unknown point sweep_3}}

test handover-log-one-order {a log whose runs release only R1 is refused} -body {
    set changes {}
    for {set index 10} {$index <= 18} {incr index} {lappend changes run_$index order 1}
    figures $changes
} -returnCodes error -result {ngspice log: the runs give order 1, not both orders}

test handover-log-count {a run count that is missing or no whole number is refused} -body {
    list [catch {handover::figures [string map {"cases = 18" "cases = 18.5"} [case_log]] 1.2} one] $one \
        [catch {handover::figures "Note: No compatibility mode selected!\n" 1.2} two] $two
} -result {1 {ngspice log: cases reads '18.5', not a count above 0} 1 {ngspice log: cases is missing}}

test handover-log-error {an ngspice error in a run voids the figures} -body {
    handover::figures [string map {"point run_6\n" "point run_6\nError: timestep too small\n"} [case_log]] 1.2
} -returnCodes error -result {ngspice at point run_6: Error: timestep too small}

test handover-bad-supply {a supply that is no voltage is refused} -body {
    figures {} 0
} -returnCodes error -result {the supply is '0', not a voltage above 0}

# the post script
test handover-post-case {the post script prints the figures and the note of the worst run} -body {
    set folder [file join $work post]
    file mkdir $folder
    file copy -force [file join $cases tt.log.txt] [file join $folder run.log]
    lassign [post [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2]] status output
    list $status [regexp -all -line -inline {^(?:handover_errors|lower_peak_pct) = .*$} $output] \
        [llength [regexp -all -line -inline {^note: } $output]]
} -result {0 {{handover_errors = 0} {lower_peak_pct = 33.4625}} 1}

test handover-post-missing {the post script fails on a folder with no run.log} -body {
    set folder [file join $work empty]
    file mkdir $folder
    lassign [post [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2]] status output
    list $status [string match "handover_post: *run.log*" $output]
} -result {1 1}

test handover-post-garbled {the post script fails on a log that is not the bench's} -body {
    set folder [file join $work garbled]
    file mkdir $folder
    charfiles::put [file join $folder run.log] "this is not an ngspice log\n"
    lassign [post [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2]] status output
    list $status $output
} -result [list 1 "handover_post: [file join $work garbled run.log]: ngspice log: cases is missing"]

test handover-post-environment {the post script fails without its supply} -body {
    post [list SIGNOFF_DIR $work]
} -result {1 {handover_post: SIGNOFF_VDD is not set}}

# the second method: the grants' waveforms of a run of their own
test handover-waves-meet {two grants that cross between samples meet at the interpolated level, and one above both never counts} -body {
    set rows {{0 1.2 0} {1e-9 1.2 0} {2e-9 0.4 0.2} {3e-9 0.2 0.6} {4e-9 0 1.2}}
    lassign [handover_calc::from_waves $rows 1e-9 1.2] meet none
    lassign [handover_calc::from_waves {{0 1.2 1.2} {1e-9 1.2 1.2} {2e-9 0 1.2}} 0 1.2] high both
    list [format %.4f $meet] $none $high $both
} -result {0.3333 0.0 1.2 1e-9}

test handover-waves-none {waveforms that end before the release are refused} -body {
    handover_calc::from_waves {{0 1.2 0} {1e-9 1.2 0}} 2e-9 1.2
} -returnCodes error -result {no sample after the release at 2.0 ns}

test handover-calc-bench {the worst pair at tt, simulated again with its waveforms, agrees with the bench's reading and with the case log} -body {
    set result [handover_calc::figures tt]
    set log [handover::runs [case_log]]
    set answers {}
    foreach order {order1 order2} logged [list [lindex $log 6] [lindex $log 15]] {
        set values [dict get $result $order]
        lappend answers [handover_calc::agrees [dict get $values bench_v] [dict get $values waves_v] 1.2] \
            [handover_calc::agrees [handover::peak $logged] [dict get $values waves_v] 1.2] \
            [list [dict get $logged released_ff] [dict get $logged waiting_ff]]
    }
    set answers
} -cleanup {
    if {$pdk eq ""} {unset -nocomplain env(PDK)} else {set env(PDK) [lindex $pdk 0]}
} -result {within within {3.00000e+02 1.00000e+00} within within {3.00000e+02 1.00000e+00}}

file delete -force $work
cleanupTests
