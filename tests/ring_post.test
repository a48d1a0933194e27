package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring_post.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases ring]
set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-ring-post-[pid]]]
file mkdir $work

# ngspice::run sets PDK for ngspice, and it is put back before cleanupTests compares the environment
set pdk [expr {[info exists env(PDK)] ? [list $env(PDK)] : ""}]

# the rate in a log of the ring5 case deck, with the probes of the second run unless told
proc rate {name {probes 1}} {
    set bench [ring::bench [file join $::cases ring5_tt.sp] ring5]
    set path [file join $::cases logs $name]
    set found [expr {$probes ? [ring::probes $bench rate_mhz] : {}}]
    return [ring::rate [text $path] $path [ring::rises $bench rate_mhz] $found rate_mhz]
}

proc post {changes} {
    return [post_script ring_post.tcl {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED} $changes]
}

# logs
test ring_post-rate-good {the rate is read from a log} -body {
    rate good.log.txt
} -result 1.55718e+03

test ring_post-rate-missing {a missing log stops the script and names the file} -body {
    file mkdir [file join $work empty]
    post [list SIGNOFF_DIR [file join $work empty] SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25]
} -result [list 1 "ring_post: [file join $work empty run.log]: ngspice log not found"]

test ring_post-rate-garbled {a garbled rate is refused} -body {
    rate garbled.log.txt
} -returnCodes error -result "[file join $cases logs garbled.log.txt]: rate_mhz reads '1.55718e+0x', not a number"

test ring_post-rate-zero {a rate of zero is refused and one just above it is read} -body {
    set zero [save zero.log [string map {1.55718e+03 0.0} [text [file join $cases logs good.log.txt]]]]
    set small [save small.log [string map {1.55718e+03 1e-9} [text [file join $cases logs good.log.txt]]]]
    set bench [ring::bench [file join $cases ring5_tt.sp] ring5]
    set rises [ring::rises $bench rate_mhz]
    list [catch {ring::rate [text $zero] $zero $rises {} rate_mhz} problem] $problem \
        [ring::rate [text $small] $small $rises {} rate_mhz]
} -result [list 1 "[file join $work zero.log]: rate_mhz is 0.0, not above zero" 1e-9]

test ring_post-rate-failed {a failed measurement of the rate is refused} -body {
    rate failed.log.txt
} -returnCodes error -result "[file join $cases logs failed.log.txt]: measurement rate_mhz failed"

test ring_post-rate-fewer {a run that ends before the last rise is refused} -body {
    rate fewer.log.txt
} -returnCodes error -result "[file join $cases logs fewer.log.txt]: fewer cycles than the count, rise 24 of v(y0) is missing, and its last rise is at 11.96 ns"

test ring_post-rate-stopped {a ring that stops before the first counted rise is refused} -body {
    rate stopped.log.txt
} -returnCodes error -result "[file join $cases logs stopped.log.txt]: the ring stopped before rise 8 of v(y0), and its last rise is at 2.966 ns"

test ring_post-rate-never {a ring with no crossing at all is refused} -body {
    rate never.log.txt
} -returnCodes error -result "[file join $cases logs never.log.txt]: the ring never oscillates, v(y0) never crosses {vdd/2}"

test ring_post-rate-first-run {signoff's own log, without probes, still names the missing rise} -body {
    rate first_stopped.log.txt 0
} -returnCodes error -result "[file join $cases logs first_stopped.log.txt]: the ring stopped before rise 8 of v(y0)"

test ring_post-rate-error {an ngspice error is refused even with a rate in the log} -body {
    rate error.log.txt
} -returnCodes error -match glob -result "*error.log.txt: ngspice: Error on line 41*"

test ring_post-rate-start-lost {a start that ngspice passed over is refused} -body {
    rate ic_missing.log.txt
} -returnCodes error -match glob -result {*ic_missing.log.txt: the start names xring.y9, which is no node of the netlist, so the ring ran from another state}

test ring_post-rate-cut {a log cut short is refused} -body {
    rate cut.log.txt
} -returnCodes error -result "[file join $cases logs cut.log.txt]: no ring_start line, so the log is cut short or not ngspice's"

# figures
test ring_post-match-orders {the difference is the same with the runs in either order} -body {
    list [ring::match 100 110] [ring::match 110 100]
} -result {10.0 10.0}

# rates as ngspice prints them, 76.69 MHz apart on 1533.74, which is 5.0002 %
# the product fault: match_pct printed with '%.4g', which reads 5 and meets ring_match
test ring_post-match-past {a difference just past 5 % is printed past 5 % with the runs in either order} -body {
    list [lindex [split [ring::report 1533.74 1610.43 800 800] \n] 1] [lindex [split [ring::report 1610.43 1533.74 800 800] \n] 1]
} -result {{match_pct = 5.0002} {match_pct = 5.0002}}

test ring_post-match-zero {a rate of zero is refused in either place} -body {
    list [catch {ring::match 0 100}] [catch {ring::match 100 0}] [catch {ring::match 100 abc}]
} -result {1 1 1}

# corners
test ring_post-corner-environment {supply and temperature come from signoff's environment} -body {
    lassign [post [list SIGNOFF_DIR $work SIGNOFF_CORNER ss SIGNOFF_PROCESS ss SIGNOFF_VDD 1.0x SIGNOFF_TEMP 125]] status output
    list $status $output
} -result {1 {ring_post: SIGNOFF_VDD is '1.0x', not a number}}

# ring::corner with signoff's variables set as given, and the others unset
proc corner_with {changes} {
    set names {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    foreach {name value} [concat [list SIGNOFF_DIR $::work] $changes] {set ::env($name) $value}
    set status [catch {ring::corner} result]
    foreach name $names {
        if {[info exists ::env($name)]} {unset ::env($name)}
        if {[dict exists $saved $name]} {set ::env($name) [dict get $saved $name]}
    }
    if {$status} {return $result}
    return [list [dict get $result vdd] [dict get $result temp]]
}

set takes_vdd "the second run takes a supply above 0 V and at most 1.5 V, the largest drain-source voltage that the kit's models state for its 1.2 V thin-oxide devices"
set takes_temp "the second run takes a temperature above absolute zero, -273.15 C, and at most 200 C, well past the hottest corner's 125 C"

# the product fault: the low bound tested with '$value < $low' in place of '<=', which takes a supply of 0 V
test ring_post-corner-vdd-bounds {a supply just past either bound is refused, one at or just inside it is taken} -body {
    lmap vdd {-0.001 0 0.001 1.5 1.501} {corner_with [list SIGNOFF_CORNER tt SIGNOFF_VDD $vdd SIGNOFF_TEMP 25]}
} -result [list "SIGNOFF_VDD is '-0.001': $takes_vdd" "SIGNOFF_VDD is '0': $takes_vdd" {0.001 25} {1.5 25} "SIGNOFF_VDD is '1.501': $takes_vdd"]

# the product fault: the temperature's low bound written as -300 in place of -273.15
test ring_post-corner-temp-bounds {a temperature just past either bound is refused, one at or just inside it is taken} -body {
    lmap temp {-273.16 -273.15 -273.14 200 200.01} {corner_with [list SIGNOFF_CORNER ss SIGNOFF_VDD 1.08 SIGNOFF_TEMP $temp]}
} -result [list "SIGNOFF_TEMP is '-273.16': $takes_temp" "SIGNOFF_TEMP is '-273.15': $takes_temp" {1.08 -273.14} {1.08 200} "SIGNOFF_TEMP is '200.01': $takes_temp"]

test ring_post-corner-missing {a supply or temperature that signoff did not set is refused, not taken from the corner} -body {
    list [corner_with {SIGNOFF_CORNER tt SIGNOFF_TEMP 25}] [corner_with {SIGNOFF_CORNER tt SIGNOFF_VDD 1.2}]
} -result {{SIGNOFF_VDD is not set} {SIGNOFF_TEMP is not set}}

test ring_post-corner-garbled-temp {a garbled temperature is refused} -body {
    corner_with {SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25C}
} -result {SIGNOFF_TEMP is '25C', not a number}

# the issue's cases run the script, and each is refused before the first run's log is read
test ring_post-corner-refused-first {a supply of -1.2 or 12 V or a temperature of -300 C stops the script before anything runs} -body {
    set results {}
    foreach {vdd temp} {-1.2 25 12 25 1.2 -300} {
        lappend results [post [list SIGNOFF_DIR [file join $work empty] SIGNOFF_CORNER tt SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp]]
    }
    lappend results [file exists [file join $work empty second]]
} -result [list [list 1 "ring_post: SIGNOFF_VDD is '-1.2': $takes_vdd"] [list 1 "ring_post: SIGNOFF_VDD is '12': $takes_vdd"] \
    [list 1 "ring_post: SIGNOFF_TEMP is '-300': $takes_temp"] 0]

test ring_post-corner-process {a process that is not the corner's is refused} -body {
    post [list SIGNOFF_DIR $work SIGNOFF_CORNER tt SIGNOFF_PROCESS ff]
} -result {1 {ring_post: SIGNOFF_PROCESS is 'ff', corner tt has process tt}}

test ring_post-corner-seed {a mismatch sample is refused} -body {
    post [list SIGNOFF_DIR $work SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25 SIGNOFF_SEED 3]
} -result {1 {ring_post: SIGNOFF_SEED is 3: the second run has no mismatch samples}}

test ring_post-corner-unset {a run without a corner is refused} -body {
    post [list SIGNOFF_DIR $work]
} -result {1 {ring_post: SIGNOFF_CORNER is not set}}

# routed Verilog
test ring_post-verilog-pair {instances, pins and ports are read, fill cells included} -body {
    set design [netlist::read [file join $cases pair.v]]
    list [dict get $design top] [dict get $design ports] [dict get $design nets] [dict get $design instances] \
        [dict get $design pins second] [dict get $design pins FILLER_0_0]
} -result {pair {a y VSS VDD} {a y VSS VDD mid} {FILLER_0_0 first second} {A mid Y y} {}}

test ring_post-verilog-unknown-cell {a cell with no extracted netlist is refused} -body {
    pair [variant pair.v "INVX1 second" "NAND9X1 second"]
} -returnCodes error -result "[file join $work pair.v]:15: cell NAND9X1 of second has no extracted netlist [file join $cases extracted NAND9X1.spice]"

test ring_post-verilog-unparsed {a statement that is not read is refused with its line} -body {
    pair [variant pair.v " INVX1 second" " buf (y, mid);\n INVX1 second"]
} -returnCodes error -result "[file join $work pair.v]:15: cannot read 'buf (y, mid)'"

test ring_post-verilog-assign {an assign, which joins a port to another net, is refused with its line} -body {
    set data [string map {" wire mid;" " wire mid;\n wire inner;" ".Y(y));" ".Y(inner));\n assign y = inner;"} [text [file join $cases pair.v]]]
    pair [save pair.v $data]
} -returnCodes error -result "[file join $work pair.v]:18: assign y = inner joins two nets, and the second run takes a routed block without assigns"

test ring_post-verilog-undeclared {a connection to an undeclared net is refused} -body {
    pair [variant pair.v ".A(mid)" ".A(middle)"]
} -returnCodes error -result "[file join $work pair.v]:15: second.A connects to middle, which is not declared"

test ring_post-verilog-pin {a pin that the cell's netlist lacks is refused} -body {
    pair [variant pair.v ".A(mid)" ".B(mid)"]
} -returnCodes error -match glob -result "*pair.v:15: pin B of second is no port of INVX1 in *extracted/INVX1.spice"

test ring_post-netlist-run {the pair runs in ngspice at the rate of its source} -body {
    set bench [ring::bench [file join $cases pair.sp] pair]
    set corner [dict merge [corners::corner tt] {name tt}]
    set rate [ring::simulate $bench [dict create pair [pair]] [file join $work pair] $corner rate_mhz]
    expr {abs($rate - 1000) < 1}
} -result 1

# signoff's own extraction of ring5 from its merged GDS, as signoff sim makes it for the first run
proc signoff_extraction {} {
    set folder [file join $::work signoff_extracted]
    set here [pwd]
    cd $::root
    try {
        exec signoff extract signoff/sicle.toml ring5 --to $folder --out [file join $::work signoff_extract] 2>@1
    } finally {
        cd $here
    }
    return [file join $folder ring5.spice]
}

# the rate of the ring5 case deck on a netlist, with the corner's models, temperature and supply
# written here rather than by ring::deck
proc first_run {netlist corner} {
    set lines [list "* ring5_tt.sp on [file tail $netlist]" [ngspice::models $corner] \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".include $netlist"]
    foreach line [lrange [split [text [file join $::cases ring5_tt.sp]] \n] 1 end] {
        if {[string tolower [string trim $line]] ne ".end"} {lappend lines $line}
    }
    set folder [file join $::work first]
    set log [ngspice::run $folder [join [concat $lines [ngspice::control run]] \n]\n]
    set bench [ring::bench [file join $::cases ring5_tt.sp] ring5]
    return [ring::rate $log [file join $folder ngspice.log] [ring::rises $bench rate_mhz] {} rate_mhz]
}

# The two runs differ only in their extraction: the second run reads 1.53 % above the first at tt,
# and it reads 0.63 % above at 65 C, so the window is 1 to 2 %.
# the product fault: ring::deck's .temp line written as the corner's temperature plus 40, so 65 C at tt
test ring_post-ring5-tt {the second run of ring5 at tt reads 1 to 2 % above the same deck on signoff's extraction} -body {
    set corner [dict merge [corners::corner tt] {name tt}]
    set first [first_run [signoff_extraction] $corner]
    set bench [ring::bench [file join $cases ring5_tt.sp] ring5]
    set blocks [ring::routed $bench [file join $root build blocks] [file join $root build extracted]]
    set second [ring::simulate $bench $blocks [file join $work ring5] $corner rate_mhz]
    set above [expr {100.0 * ($second - $first) / $first}]
    if {$above < 1 || $above > 2} {
        error "ring5 at tt: the second run reads $second MHz, [format %.2f $above] % above $first MHz on signoff's extraction"
    }
    return within
} -result within

if {$pdk eq ""} {unset -nocomplain env(PDK)} else {set env(PDK) [lindex $pdk 0]}
file delete -force $work
cleanupTests
