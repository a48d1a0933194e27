package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char arcs.tcl]
source [file join $root char function.tcl]
source [file join $root benches keeper_fight.tcl]
source [file join $root benches ring_post.tcl]

set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-ngspice-[pid]]]
file mkdir $work
set ring_cases [file join $root tests cases ring]

# ngspice::run sets PDK and PDK_ROOT, which are put back before cleanupTests compares the environment
set saved {}
foreach name {PDK PDK_ROOT} {
    if {[info exists env($name)]} {dict set saved $name $env($name)}
}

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

# Each consumer reads a good log of its own with the given lines added: the arcs and function
# tables at their point 2, keeper_fight and the ring after their measurements. Each returns
# "read" or the error it stops with.

proc arcs_log {lines} {
    set log {}
    for {set point 0} {$point < [table_index::points]} {incr point} {
        lappend log "point $point" "No. of Data Rows : 197" "delay = 2.7e-11" "transition = 1.5e-11" \
            "supply = -1e-13" "input = 4e-15" "final = 1.2" "window = 2e-09"
        if {$point == 2} {lappend log {*}$lines}
    }
    return [join $log \n]\n
}

proc arcs_reads {lines} {
    if {[catch {arcs::table_points [arcs_log $lines] rise 1.2 $table_index::loads 0} problem]} {
        return $problem
    }
    return read
}

# function::measure with ngspice::run replaced by a log of INVX1's four cases
proc function_reads {lines} {
    set netlist [put [file join $::work INVX1.spice] ".subckt INVX1 A Y VDD VSS\n.ends\n"]
    set log {}
    for {set point 0} {$point < 4} {incr point} {
        lappend log "point $point" "settled_y = 1.200000e+00" "after_y = 0.000000e+00"
        if {$point == 2} {lappend log {*}$lines}
    }
    rename ::ngspice::run ::ngspice::real_run
    proc ::ngspice::run {folder deck} [list return [join $log \n]\n]
    try {
        set status [catch {function::measure INVX1 $netlist A Y [corners::corner tt] [file join $::work run]} problem]
    } finally {
        rename ::ngspice::run {}
        rename ::ngspice::real_run ::ngspice::run
    }
    return [expr {$status ? $problem : "read"}]
}

# keeper_fight reads its logs with ngspice::measurements, where a failed flip stays a reading
proc keeper_reads {lines} {
    set log [join [concat {"stack_current = 7.4e-05" "keeper_current = 1.6e-05"} $lines] \n]\n
    if {[catch {ngspice::measurements $log {stack_current keeper_current}} problem]} {
        return $problem
    }
    return read
}

proc ring_reads {lines} {
    set log [string map [list "ngspice-45 done" "[join $lines \n]\nngspice-45 done"] \
        [text [file join $::ring_cases logs good.log.txt]]]
    set bench [ring::bench [file join $::ring_cases ring5_tt.sp] ring5]
    if {[catch {ring::rate $log ring.log [ring::rises $bench rate_mhz] {} rate_mhz} problem]} {
        return $problem
    }
    return read
}

proc readings {lines} {
    return [list [arcs_reads $lines] [function_reads $lines] [keeper_reads $lines] [ring_reads $lines]]
}

test ngspice-good {each consumer reads its good log} -body {
    readings {}
} -result {read read read read}

# what voids a run
test ngspice-aborted {an aborted run is refused by every consumer, with its point where it has one} -body {
    readings {{tran simulation(s) aborted}}
} -result {{ngspice at point 2: tran simulation(s) aborted} {ngspice at point 2: tran simulation(s) aborted} {ngspice: tran simulation(s) aborted} {ring.log: ngspice: tran simulation(s) aborted}}

test ngspice-singular {a singular matrix is refused by every consumer} -body {
    readings {{Warning: singular matrix:  check node xdut.x}}
} -result {{ngspice at point 2: Warning: singular matrix:  check node xdut.x} {ngspice at point 2: Warning: singular matrix:  check node xdut.x} {ngspice: Warning: singular matrix:  check node xdut.x} {ring.log: ngspice: Warning: singular matrix:  check node xdut.x}}

test ngspice-error-line {any error line is refused by every consumer} -body {
    readings {{Error: unknown subckt: xdut a y vdd vss invx2}}
} -result {{ngspice at point 2: Error: unknown subckt: xdut a y vdd vss invx2} {ngspice at point 2: Error: unknown subckt: xdut a y vdd vss invx2} {ngspice: Error: unknown subckt: xdut a y vdd vss invx2} {ring.log: ngspice: Error: unknown subckt: xdut a y vdd vss invx2}}

# failed measurements
test ngspice-failed-forms {the three forms of a failed measurement read "failed" at their point} -body {
    set log "point 1\nError: measure  delay  trig(TARG) : out of interval\npoint 2\n .meas tran delay when v(y)=0.6 rise=1 failed!\npoint 3\ndelay = failed\npoint 4\ndelay = 1e-11 targ= 2e-09 trig= 1.99e-09\n"
    set points [ngspice::points $log]
    lmap point {1 2 3 4} {dict get $points $point delay}
} -result {failed failed failed 1e-11}

test ngspice-failed-named {a failed measurement that a consumer needs is named with its point} -body {
    list [arcs_reads {{Error: measure  delay  trig(TARG) : out of interval}}] \
        [function_reads {{Error: measure  after_y  when(WHEN) : out of interval}}] \
        [ngspice::measurements "stack_current = 7.4e-05\nError: measure  keeper_current  find : out of interval\n" {stack_current keeper_current}] \
        [ring_reads {{Error: measure  rate_mhz  when(WHEN) : out of interval}}]
} -result {{ngspice log: measurement delay failed at point 2} {ngspice log: measurement after_y failed at point 2} {stack_current 7.4e-05 keeper_current failed} {ring.log: measurement rate_mhz failed}}

test ngspice-failed-wins {a failed measurement stays failed when a value of that name follows} -body {
    dict get [ngspice::points "Error: measure  delay  trig(TARG) : out of interval\ndelay = 1e-11\n"] "" delay
} -result failed

# follow-on lines of a failed measurement
set follow_on [list "Error: measure  extra  when(WHEN) : out of interval" \
    " .meas tran extra when v(y)=0.6 rise=30 failed!" "Netlist line no. 104:" "Undefined parameter \[extra\]" \
    "Netlist line no. 104:" " Expression err: 2*extra)\}" "Netlist line no. 104:" "Cannot compute substitute"]

test ngspice-follow-on-excused {the lines that a failed measurement leaves are excused by every consumer} -body {
    readings $follow_on
} -result {read read read read}

test ngspice-follow-on-undefined {an undefined parameter whose measurement did not fail is refused by every consumer} -body {
    readings {{Undefined parameter [extra]}}
} -result {{ngspice at point 2: Undefined parameter [extra]} {ngspice at point 2: Undefined parameter [extra]} {ngspice: Undefined parameter [extra]} {ring.log: ngspice: Undefined parameter [extra]}}

test ngspice-follow-on-other-name {an expression error naming another parameter is refused beside a failed measurement} -body {
    readings [lreplace $follow_on 5 5 " Expression err: 2*other)\}"]
} -result [list {*}[lrepeat 2 "ngspice at point 2: Expression err: 2*other)\}"] "ngspice: Expression err: 2*other)\}" \
    "ring.log: ngspice: Expression err: 2*other)\}"]

test ngspice-follow-on-compute-alone {"Cannot compute substitute" with no excused line before it is refused} -body {
    readings {{Error: measure  extra  when(WHEN) : out of interval} {Cannot compute substitute}}
} -result {{ngspice at point 2: Cannot compute substitute} {ngspice at point 2: Cannot compute substitute} {ngspice: Cannot compute substitute} {ring.log: ngspice: Cannot compute substitute}}

test ngspice-follow-on-other-point {a failure excuses follow-on lines at its own point only} -body {
    ngspice::points "point 1\nError: measure  extra  when(WHEN) : out of interval\npoint 2\nUndefined parameter \[extra\]\n"
} -returnCodes error -result {ngspice at point 2: Undefined parameter [extra]}

test ngspice-follow-on-either-order {a follow-on line ahead of its failure's report is excused as well} -body {
    dict get [ngspice::points "Undefined parameter \[extra\]\nextra = failed\n"] ""
} -result {extra failed}

# log shapes
test ngspice-measurements-points {a log with points is refused where none are expected} -body {
    ngspice::measurements "point 0\nstack_current = 7.4e-05\n" {stack_current}
} -returnCodes error -result {ngspice log: 1 points, where none were expected}

test ngspice-trailing-pairs {a meas line's trailing pairs are read past, other trailing text is not read} -body {
    dict get [ngspice::points "delay = 2.7e-11 targ= 2.03e-09 trig= 2.01e-09\nsupply = -1e-13 from= 2e-09 to= 4e-09\nfinal = 1.2 volts\n"] ""
} -result {delay 2.7e-11 supply -1e-13}

# runs of ngspice that exit with an error status
test ngspice-run-status-line {a run that exits in error is named by its log and its voiding line} -body {
    set deck "* exit status\n.control\necho point 3\necho Error: no such thing\nquit 3\n.endc\n.end\n"
    set status [catch {ngspice::run [file join $work status] $deck} problem]
    list $status [string map [list $work/ ""] $problem]
} -result {1 {status/ngspice.log: ngspice at point 3: Error: no such thing}}

test ngspice-run-status-bare {a run that exits in error with a clean log is still refused} -body {
    set deck "* exit status\n.control\necho point 3\nquit 3\n.endc\n.end\n"
    set status [catch {ngspice::run [file join $work status] $deck} problem]
    list $status [string map [list $work/ ""] $problem]
} -result {1 {status/ngspice.log: ngspice failed: child process exited abnormally}}

# wrdata files
proc waveform {name text} {
    return [put [file join $::work wrdata $name] $text]
}

set wrdata " time            v(q1)           v(q2)          \n 0.00000000e+00  5.88815636e-01  5.88815636e-01 \n 1.00000000e-15  5.88815640e-01  5.88815632e-01 \n 1.00000000e-15  5.88815641e-01  5.88815631e-01 \n"

test ngspice-waveforms-read {a wrdata file gives one row per time point, a repeated time included} -body {
    ngspice::waveforms [waveform good.txt $wrdata] {v(q1) v(q2)}
} -result {{0.00000000e+00 5.88815636e-01 5.88815636e-01} {1.00000000e-15 5.88815640e-01 5.88815632e-01} {1.00000000e-15 5.88815641e-01 5.88815631e-01}}

test ngspice-waveforms-header {a header that does not name the vectors in order is refused} -body {
    list [catch {ngspice::waveforms [waveform order.txt $wrdata] {v(q2) v(q1)}} message] [string map [list $work/ ""] $message]
} -result {1 {wrdata/order.txt: the header reads 'time v(q1) v(q2)', not 'time v(q2) v(q1)'}}

test ngspice-waveforms-garbled {a short row, a word among the numbers, a time that goes back, a lone row and a missing file are refused} -body {
    set messages {}
    foreach {name from to} {
        short.txt " 5.88815632e-01 \n 1.00000000e-15  5.88815641e-01" " \n 1.00000000e-15  5.88815641e-01"
        word.txt "5.88815632e-01" "nan"
        back.txt " 1.00000000e-15  5.88815641e-01" " 0.50000000e-15  5.88815641e-01"
    } {
        set start [string first $from $wrdata]
        set text [string replace $wrdata $start [expr {$start + [string length $from] - 1}] $to]
        catch {ngspice::waveforms [waveform $name $text] {v(q1) v(q2)}} message
        lappend messages [string map [list $work/ ""] $message]
    }
    catch {ngspice::waveforms [waveform lone.txt [join [lrange [split $wrdata \n] 0 1] \n]] {v(q1) v(q2)}} message
    lappend messages [string map [list $work/ ""] $message]
    catch {ngspice::waveforms [file join $work wrdata none.txt] {v(q1) v(q2)}} message
    lappend messages [string map [list $work/ ""] $message]
    join $messages \n
} -result {wrdata/short.txt:3: 2 values where 3 are expected
wrdata/word.txt:3: 'nan' is not a number
wrdata/back.txt:4: time 0.50000000e-15 lies before 1.00000000e-15
wrdata/lone.txt: 1 time points, too few for a waveform
wrdata/none.txt: waveform not found}

foreach name {PDK PDK_ROOT} {
    if {[dict exists $saved $name]} {set env($name) [dict get $saved $name]} else {unset -nocomplain env($name)}
}
file delete -force $work
cleanupTests
