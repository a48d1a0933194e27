package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring_post.tcl]
set cases [file join $root tests cases ring]
set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-ring-post-[pid]]]
file mkdir $work

# ngspice::run sets PDK for ngspice, and it is put back before cleanupTests compares the environment
set pdk [expr {[info exists env(PDK)] ? [list $env(PDK)] : ""}]

proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc save {name data} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    return $path
}

# a case copied with one edit
# A missing match stops the test, so that no test runs on an unchanged file.
proc variant {name from to} {
    set data [text [file join $::cases $name]]
    set start [string first $from $data]
    if {$start < 0} {error "test setup: '$from' is not in $name"}
    return [save $name [string replace $data $start [expr {$start + [string length $from] - 1}] $to]]
}

proc pair {{verilog pair.v} {spef pair.spef.txt}} {
    foreach name {verilog spef} {
        set path [set $name]
        if {[file pathtype $path] eq "relative"} {set $name [file join $::cases $path]}
    }
    return [ring::block $verilog $spef [file join $::cases extracted]]
}

# the rate in a log of the ring5 case deck, with the probes of the second run unless told
proc rate {name {probes 1}} {
    set bench [ring::bench [file join $::cases ring5_tt.sp] ring5]
    set path [file join $::cases logs $name]
    set found [expr {$probes ? [ring::probes $bench rate_mhz] : {}}]
    return [ring::rate [text $path] $path [ring::rises $bench rate_mhz] $found rate_mhz]
}

# runs the post script with its environment, and returns its exit status and output
proc post {changes} {
    set names {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    foreach {name value} $changes {set ::env($name) $value}
    set status [catch {exec tclsh [file join $::root benches ring_post.tcl] 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    foreach name $names {
        if {[info exists ::env($name)]} {unset ::env($name)}
        if {[dict exists $saved $name]} {set ::env($name) [dict get $saved $name]}
    }
    return [list $status $output]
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

# SPEF
test ring_post-spef-unknown-net {a net that the routed Verilog lacks is refused} -body {
    pair pair.v pair_unknown_net.spef.txt
} -returnCodes error -result "[file join $cases pair_unknown_net.spef.txt]:57: the SPEF names net ghost, which the routed Verilog lacks"

test ring_post-spef-unparsed {a line that is not read is refused with its line} -body {
    pair pair.v [variant pair.spef.txt "1 *4:A 0.5" "1 *4:A 0.5 0.7 1"]
} -returnCodes error -result "[file join $work pair.spef.txt]:28: cannot read capacitance '1 *4:A 0.5 0.7 1'"

test ring_post-spef-keyword {an unknown keyword is refused} -body {
    pair pair.v [variant pair.spef.txt "*D_NET *3 0.6" "*R_NET *3 0.6"]
} -returnCodes error -result "[file join $work pair.spef.txt]:45: cannot read '*R_NET *3 0.6'"

test ring_post-spef-garbled {a garbled value is refused} -body {
    pair pair.v [variant pair.spef.txt "1 *4:Y *2:1 0.03" "1 *4:Y *2:1 0.0x3"]
} -returnCodes error -result "[file join $work pair.spef.txt]:41: '0.0x3' is not a value of zero or more"

# the product fault: the SPEF value check written as '$value < -1', which lets a negative value through
test ring_post-spef-negative {a capacitance or resistance just below zero is refused, and one of zero is taken} -body {
    set results {}
    foreach {from to} {"2 *2:1 0.6" "2 *2:1 -0.001" "1 *4:Y *2:1 0.03" "1 *4:Y *2:1 -0.001"} {
        lappend results [catch {pair pair.v [variant pair.spef.txt $from $to]} problem] $problem
    }
    set lines [dict get [pair pair.v [variant pair.spef.txt "2 *2:1 0.6" "2 *2:1 0"]] lines]
    lappend results [lsearch -all -inline $lines {C* mid__1 VSS *}]
} -result [list 1 "[file join $work pair.spef.txt]:37: '-0.001' is not a value of zero or more" \
    1 "[file join $work pair.spef.txt]:41: '-0.001' is not a value of zero or more" {}]

test ring_post-spef-no-unit {a SPEF without its capacitance unit is refused} -body {
    pair pair.v [variant pair.spef.txt "*C_UNIT 1 FF\n" ""]
} -returnCodes error -result "[file join $work pair.spef.txt]: no *C_UNIT line"

test ring_post-spef-design {a SPEF of another design is refused} -body {
    pair pair.v [variant pair.spef.txt {*DESIGN "pair"} {*DESIGN "ring5"}]
} -returnCodes error -result "[file join $work pair.spef.txt] is for design 'ring5', [file join $cases pair.v] for pair"

test ring_post-spef-no-net {a routed net with no *D_NET is refused} -body {
    set data [text [file join $cases pair.spef.txt]]
    pair pair.v [save pair.spef.txt [string range $data 0 [string first "*D_NET *3" $data]-1]]
} -returnCodes error -result "[file join $work pair.spef.txt]: net y of the routed Verilog has no *D_NET"

test ring_post-spef-conn {a pin of the net missing from its *CONN is refused} -body {
    pair pair.v [variant pair.spef.txt "*I *5:A I *D INVX1\n" ""]
} -returnCodes error -result "[file join $work pair.spef.txt]:31: second:A is on net mid in the routed Verilog but not in its *CONN"

test ring_post-spef-unreached {a piece that no resistor reaches is refused} -body {
    pair pair.v [variant pair.spef.txt "2 *2:1 *5:A 0.012\n" ""]
} -returnCodes error -result "[file join $work pair.spef.txt]:31: node mid__second_A of net mid is not reached through its *RES"

# a coupling capacitor is written under both of its nets, so its second listing is compared with the first
proc coupling {first second} {
    set data [text [file join $::cases pair.spef.txt]]
    set data [string replace $data [string first "4 *2:1 *5:Y 0.2" $data] [string first "4 *2:1 *5:Y 0.2" $data]+14 "4 *2:1 *5:Y $first"]
    set data [string replace $data [string last "2 *2:1 *5:Y 0.2" $data] [string last "2 *2:1 *5:Y 0.2" $data]+14 "2 *2:1 *5:Y $second"]
    return [lsearch -all -inline [dict get [pair pair.v [save pair.spef.txt $data]] lines] {C* mid__1 y__second_Y *}]
}

test ring_post-spef-coupling-within {two listings within a millionth of each other give one capacitor} -body {
    list [coupling 0.2 0.2000001] [coupling 0.2000001 0.2]
} -result {{{C5 mid__1 y__second_Y 2e-16}} {{C5 mid__1 y__second_Y 2e-16}}}

test ring_post-spef-coupling-second-larger {a second listing just over a millionth larger is refused} -body {
    coupling 0.2 0.2000003
} -returnCodes error -result "[file join $work pair.spef.txt]:51: coupling between mid:1 and second:Y is 2.000003e-16 F here and 2e-16 F before"

test ring_post-spef-coupling-first-larger {a first listing just over a millionth larger is refused} -body {
    coupling 0.2000003 0.2
} -returnCodes error -result "[file join $work pair.spef.txt]:51: coupling between mid:1 and second:Y is 2e-16 F here and 2.000003e-16 F before"

# netlists
test ring_post-netlist-pair {the pair's netlist: a net without resistors keeps one node, the port or else the driver keeps the net's name, a coupling is written once} -body {
    dict get [pair] lines
} -result {{.subckt pair a y VDD VSS} {Xfirst mid a VDD VSS INVX1} {Xsecond y__second_Y mid__second_A VDD VSS INVX1} {C1 a VSS 5e-16} {R1 mid mid__1 30} {R2 mid__1 mid__second_A 12} {C2 mid VSS 4e-16} {C3 mid__1 VSS 6e-16} {C4 mid__second_A VSS 5e-16} {C5 mid__1 y__second_Y 2e-16} {R3 y__second_Y y 10} {C6 y VSS 4e-16} {.ends pair}}

test ring_post-spef-units {a SPEF in pF and ohms gives the netlist of the one in fF and kOhm} -body {
    set data [text [file join $cases pair.spef.txt]]
    set data [string map {"*C_UNIT 1 FF" "*C_UNIT 1 PF" "*R_UNIT 1 KOHM" "*R_UNIT 1 OHM"} $data]
    set converted {}
    set section ""
    foreach line [split $data \n] {
        if {[regexp {^\*(CAP|RES|CONN|END)} $line -> section]} {
        } elseif {$section eq "CAP" && [regexp {^(\d+ .* )(\S+)$} $line -> head value]} {
            set line "$head[expr {$value / 1000.0}]"
        } elseif {$section eq "RES" && [regexp {^(\d+ .* )(\S+)$} $line -> head value]} {
            set line "$head[expr {$value * 1000.0}]"
        } elseif {[regexp {^(\*D_NET \S+ )(\S+)$} $line -> head value]} {
            set line "$head[expr {$value / 1000.0}]"
        }
        lappend converted $line
    }
    set path [save pair_pf.spef.txt [join $converted \n]]
    set lines [dict get [pair pair.v $path] lines]
    set same [expr {$lines eq [dict get [pair] lines]}]
    list $same [lsearch -inline $lines {C2 *}] [lsearch -inline $lines {R1 *}]
} -result {1 {C2 mid VSS 4e-16} {R1 mid mid__1 30}}

test ring_post-netlist-start {the start reaches every piece of each named net} -body {
    set bench [ring::bench [file join $cases pair.sp] pair]
    ring::start [lindex [dict get $bench body] 3 1] $bench [dict create pair [pair]]
} -result ".ic\n+ v(in)=0\n+ v(xpair.mid)={vdd} v(xpair.mid__second_a)={vdd} v(xpair.mid__1)={vdd}\n+ v(out)=0 v(xpair.y__second_y)=0"

test ring_post-netlist-start-unknown {a start on a net that the block lacks is refused} -body {
    set bench [ring::bench [variant pair.sp "v(xpair.mid)" "v(xpair.middle)"] pair]
    ring::start [lindex [dict get $bench body] 3 1] $bench [dict create pair [pair]]
} -returnCodes error -result {.ic names xpair.middle, which is no net of the routed block}

test ring_post-bench-unknown {a deck instance with no routed netlist is refused} -body {
    ring::bench [variant pair.sp "xpair in out vdd 0 pair" "xpair in out vdd 0 pair\nxother in out2 vdd 0 other"] pair
} -returnCodes error -result "[file join $work pair.sp]:3: the second run has no netlist for other, only for pair"

test ring_post-bench-rises {every rise that a figure rests on is found through its parameters} -body {
    ring::rises [ring::bench [file join $root benches ring.sp] {ring5 ring5_kit}] kit_ratio
} -result {{8 ring_start v(y0)={vdd/2}} {8 kit_start v(kit_y0)={vdd/2}} {24 ring_end v(y0)={vdd/2}} {24 kit_end v(kit_y0)={vdd/2}}}

test ring_post-bench-four-token {the four-token copies sit in the deck's own subcircuit, and their ratio rests on rises of both copies} -body {
    set bench [ring::bench [file join $root benches ring.sp] {ring5 ring5_kit}]
    list [lmap instance [dict get $bench instances] {lindex $instance 0}] [dict get $bench others] \
        [ring::rises $bench four_kit_ratio]
} -result {{xring xkit} {{xfour four_y0 four_kit_y0 vdd four_token}} {{4 four_start v(four_y0)={vdd/2}} {4 four_kit_start v(four_kit_y0)={vdd/2}} {12 four_end v(four_y0)={vdd/2}} {12 four_kit_end v(four_kit_y0)={vdd/2}}}}

# the deck of the second run for the ring deck, with stand-ins for the routed blocks
proc second_deck {figures} {
    set bench [ring::focus [ring::bench [file join $::root benches ring.sp] {ring5 ring5_kit}] $figures]
    set blocks {}
    foreach block {ring5 ring5_kit} {
        set pieces {}
        foreach net {y0 y1 y2 y3 y4 free0 free1 free2 free3 free4 back} {dict set pieces $net [list $net]}
        dict set blocks $block [dict create top $block ports {y0 VSS VDD} pieces $pieces includes {} \
            lines [list ".subckt $block y0 VDD VSS" ".ends $block"]]
    }
    set corner [dict merge [ngspice::corner tt] {name tt}]
    return [ring::deck $bench $blocks [ring::probes $bench $figures] $corner]
}

# the product fault: the .ic items of the copies kept in ring::focus, so that ngspice is given
# a start on xfour.xring.y1, a node of no instance in the second run
test ring_post-focus-two-token {the second run of rate_mhz and kit_rate_mhz takes neither the four-token copies nor their starts and measurements} -body {
    set deck [second_deck {rate_mhz kit_rate_mhz}]
    set measures [lmap {- name} [regexp -all -inline -line {^\.meas tran (\S+)} $deck] {set name}]
    list [regexp -nocase {four} $deck] [regexp -all -inline -line {^x\S+} $deck] [regexp -all -line {^\.ic} $deck] $measures
} -result {0 {xring xkit} 2 {ring_start ring_end rate_mhz kit_start kit_end kit_rate_mhz probe_cross1 probe_last1 probe_cross2 probe_last2}}

test ring_post-focus-none {figures that probe no instance of a routed block are refused} -body {
    second_deck {four_rate_mhz}
} -returnCodes error -result "[file join $root benches ring.sp]: four_rate_mhz probe no instance of a routed block"

test ring_post-bench-subckt-hides {a subcircuit of the deck named as a routed block is refused} -body {
    ring::bench [variant pair.sp "xpair in out vdd 0 pair" ".subckt pair a b c\n.ends pair\nxpair in out vdd 0 pair"] pair
} -returnCodes error -result "[file join $work pair.sp]:2: the deck's subcircuit pair would hide the routed block pair"

test ring_post-bench-subckt-open {a subcircuit of the deck with no .ends is refused} -body {
    ring::bench [variant pair.sp "xpair in out vdd 0 pair" "xpair in out vdd 0 pair\n.subckt other a b"] pair
} -returnCodes error -result "[file join $work pair.sp]: subcircuit other has no .ends"

test ring_post-bench-rises-order {the rises are ordered by their count whatever the deck's order} -body {
    set start ".meas tran ring_start when v(y0)=\{vdd/2\} rise=8\n"
    set end ".meas tran ring_end when v(y0)=\{vdd/2\} rise=24\n"
    ring::rises [ring::bench [variant ring5_tt.sp $start$end $end$start] ring5] rate_mhz
} -result {{8 ring_start v(y0)={vdd/2}} {24 ring_end v(y0)={vdd/2}}}

test ring_post-netlist-run {the pair runs in ngspice at the rate of its source} -body {
    set bench [ring::bench [file join $cases pair.sp] pair]
    set corner [dict merge [ngspice::corner tt] {name tt}]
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
    set corner [dict merge [ngspice::corner tt] {name tt}]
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
