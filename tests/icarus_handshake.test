package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests icarus_handshake.tcl]

set work [file normalize [file join /tmp sicle-icarus-handshake-[pid]]]
file mkdir $work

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

proc built {args} {
    set path [file join $::root {*}$args]
    if {![file exists $path]} {
        error "[file join {*}$args] is missing, run make blocks and make models first"
    }
    return $path
}

# a scratch copy of the routed block with pieces of its text replaced, each of which must be there
proc miswired {name changes} {
    set data [text [built build blocks handshake handshake.v]]
    foreach {from to} $changes {
        if {[string first $from $data] < 0} {
            error "the routed handshake block holds no '$from'"
        }
        set data [string map [list $from $to] $data]
    }
    return [put [file join $::work $name handshake.v] $data]
}

# exit status and output of the command as a user runs it
proc handshake_test {args} {
    set command [list [info nameofexecutable] [file join $::root tests icarus_handshake.tcl] \
        -run [file join $::work run] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

# events of a run written as "time name level" triples, and a pattern of one request from each client
proc run_of {triples {end {done 30.000}}} {
    set events {}
    foreach {time name level} $triples {lappend events [list $time $name $level]}
    return [dict create events $events end $end]
}

set single {client1 {{0 0.5}} client2 {{10 0.5}} sink {{0.2 0.2}}}

# one token from each client in turn, every step as the block takes it
set served {
    0.000 req1 1 0.120 grant1 1 0.190 pass1 1 0.380 stage0 1 0.470 ack1 1 0.650 rreq 1 0.850 rack 1
    0.970 req1 0 1.050 grant1 0 1.140 pass1 0 1.350 stage0 0 1.450 ack1 0 1.680 rreq 0 1.880 rack 0
    10.000 req2 1 10.120 grant2 1 10.190 pass2 1 10.380 stage0 1 10.470 ack2 1 10.650 rreq 1 10.850 rack 1
    10.970 req2 0 11.050 grant2 0 11.140 pass2 0 11.350 stage0 0 11.450 ack2 0 11.680 rreq 0 11.880 rack 0
}

proc judged {triples {pattern {}} {end {done 30.000}}} {
    if {$pattern eq ""} {set pattern $::single}
    return [lindex [icarus_handshake::judge [run_of $triples $end] $pattern] 1]
}

# the served sequence with the event at each given time replaced by others
proc served_with {replacements} {
    set triples {}
    foreach {at name level} $::served {
        if {[dict exists $replacements $at]} {
            lappend triples {*}[dict get $replacements $at]
        } else {
            lappend triples $at $name $level
        }
    }
    return $triples
}

# judging a run
test icarus_handshake-judge-served {one token from each client in turn meets every count and lacks only the pattern's cases} -body {
    lassign [icarus_handshake::judge [run_of $served] $single] figures problem
    list [icarus_handshake::summary $figures] $problem
} -result {{requests 1 and 1, acknowledges 1 and 1, stage0 rises 2, tokens out 2, handovers 0 from client 1 to 2 and 0 from 2 to 1, 0 pairs in one step, 0 pairs 1 ps apart, 0 back-to-back} {the run holds no handover from client 1 to 2}}

test icarus_handshake-judge-grants-together {both grants high after a time step fails} -body {
    judged [served_with {10.120 {10.120 grant2 1 10.121 grant1 1}}]
} -result {grant1 and grant2 both high at 10.121 ns}

test icarus_handshake-judge-handover-step {a grant rising in the step in which the other falls is no overlap} -body {
    judged [served_with {1.050 {1.050 grant2 1 1.050 grant1 0} 10.120 {}}]
} -result {the run holds no handover from client 1 to 2}

test icarus_handshake-judge-acknowledges-together {both acknowledges high fails} -body {
    judged {0.000 req1 1 0.000 req2 1 0.120 grant1 1 0.190 pass1 1 0.380 stage0 1 0.470 ack1 1 0.970 req1 0
        1.050 grant1 0 1.090 grant2 1 1.140 pass1 0 1.200 pass2 1 1.350 stage0 0 1.500 stage0 1 1.600 ack2 1}
} -result {ack1 and ack2 both high at 1.600 ns}

test icarus_handshake-judge-other-token {an acknowledge on the other client's token fails} -body {
    judged {0.000 req1 1 0.000 req2 1 0.120 grant2 1 0.190 pass1 1 0.380 stage0 1 0.470 ack2 1}
} -result {ack2 rose at 0.470 ns on the token of client 1}

test icarus_handshake-judge-no-token {an acknowledge with no rise of stage0 since the last one fails} -body {
    judged [served_with {10.380 {}}]
} -result {ack2 rose at 10.470 ns on no token in stage0}

test icarus_handshake-judge-unrequested {an acknowledge while its request is low fails} -body {
    judged {0.000 req1 1 0.120 grant1 1 0.190 pass1 1 0.380 stage0 1 0.400 req1 0 0.470 ack1 1}
} -result {ack1 rose at 0.470 ns while req1 was 0}

test icarus_handshake-judge-both-passes {stage0 rising with both grants passed fails} -body {
    judged [served_with {0.190 {0.190 pass1 1 0.200 pass2 1}}]
} -result {pass1 and pass2 both high at 0.200 ns}

test icarus_handshake-judge-stage0-twice {stage0 rising again before its token is acknowledged fails} -body {
    judged [served_with {0.470 {0.400 stage0 0 0.420 stage0 1}}]
} -result {stage0 rose at 0.420 ns before the token of client 1 was acknowledged}

test icarus_handshake-judge-x {a followed net at x fails} -body {
    judged [served_with {0.650 {0.650 rreq x}}]
} -result {rreq went to x at 0.650 ns}

test icarus_handshake-judge-own-level {a net reported at the level it holds fails} -body {
    judged [served_with {0.650 {0.650 rreq 1 0.660 rreq 1}}]
} -result {rreq reported at its own level 1 at 0.660 ns}

test icarus_handshake-judge-token-short {one token short at rreq fails on the count} -body {
    judged [served_with {10.650 {} 11.680 {}}]
} -result {1 tokens out at rreq against 2}

test icarus_handshake-judge-stopped {a run that reaches the time cap fails with the requests made} -body {
    judged [lrange $served 0 41] {} {stopped 130.000}
} -result {the block stopped, no end by the cap at 130.000 ns, after 1 of 1 requests from client 1 and 0 of 1 from client 2}

test icarus_handshake-judge-cap {a run that reaches the event cap fails} -body {
    judged $served {} {cap 12.000}
} -result {the event cap was reached at 12.000 ns, after 1 of 1 requests from client 1 and 1 of 1 from client 2}

test icarus_handshake-judge-extra-request {a request more than the pattern's fails on the count} -body {
    judged $served {client1 {} client2 {{10 0.5}} sink {{0.2 0.2}}}
} -result {1 requests from client 1 against 0}

# vvp output
test icarus_handshake-parse {events and the end of a full run are read} -body {
    icarus_handshake::parse "event 0.000 req1 1\n\nevent 0.120 grant1 1\ndone 30.120 2\n"
} -result {events {{0.000 req1 1} {0.120 grant1 1}} end {done 30.120}}

test icarus_handshake-parse-garbled {garbled, truncated or inconsistent vvp output is refused} -body {
    set results {}
    foreach output {
        "event 0.000 req1 1\ntie ready\ndone 1.000 1\n"
        "event 0.0a0 req1 1\ndone 1.000 1\n"
        "event 0.000 c1 1\ndone 1.000 1\n"
        "event 0.000 req1 1\nevent 0.1"
        "event 0.000 req1 1\ndone 1.000 2\n"
        "event 0.000 req1 1\nstopped 100.000 1\nevent 0.120 grant1 1\n"
        "SDF WARNING: handshake.sdf:12: an SDF warning\nevent 0.000 req1 1\ndone 1.000 1\n"
        ""
    } {
        catch {icarus_handshake::parse $output} problem
        lappend results $problem
    }
    set results
} -result {{unparsed vvp line 'tie ready'} {unparsed vvp line 'event 0.0a0 req1 1'} {vvp line names c1, which is not followed: 'event 0.000 c1 1'} {unparsed vvp line 'event 0.1'} {vvp reports 2 events at its done line after 1 lines of them} {vvp line after the end of the run: 'event 0.120 grant1 1'} {vvp reports a problem: 'SDF WARNING: handshake.sdf:12: an SDF warning'} {vvp output ends after 0 events without the end of the run}}

# the start
test icarus_handshake-forces {every input of a stateful cell is forced, to 0 first and then to its start level} -body {
    set block [icarus_handshake::block [built build blocks handshake handshake.v]]
    list [dict get $block forced] [icarus_handshake::forces $block 1] [icarus_handshake::forces $block 2] \
        [lsort [dict get $block open]]
} -result {{c1 c2 {free[0]} {free[1]} {free[2]} {free[3]} grant1 grant2 idle lack lo merged pass1 pass2 req1 req2} {{force dut.c1 = 1'b0;} {force dut.c2 = 1'b0;} {force dut.free = 4'b0000;} {force dut.grant1 = 1'b0;} {force dut.grant2 = 1'b0;} {force dut.idle = 1'b0;} {force dut.lack = 1'b0;} {force dut.lo = 1'b0;} {force dut.merged = 1'b0;} {force dut.pass1 = 1'b0;} {force dut.pass2 = 1'b0;} {force dut.req1 = 1'b0;} {force dut.req2 = 1'b0;}} {{force dut.c1 = 1'b0;} {force dut.c2 = 1'b0;} {force dut.free = 4'b1111;} {force dut.grant1 = 1'b0;} {force dut.grant2 = 1'b0;} {force dut.idle = 1'b1;} {force dut.lack = 1'b0;} {force dut.lo = 1'b0;} {force dut.merged = 1'b0;} {force dut.pass1 = 1'b0;} {force dut.pass2 = 1'b0;} {force dut.req1 = 1'b0;} {force dut.req2 = 1'b0;}} {spare_c2 spare_c2p spare_inv}}

test icarus_handshake-no-probe {a block without the instance of a followed net is refused} -body {
    set netlist [miswired no_probe {"INVX1 negate2 (" "INVX1 invert2 ("}]
    handshake_test -netlist $netlist -sdf none
} -match glob -result {1 {icarus_handshake: FAIL: /tmp/sicle-icarus-handshake-*/no_probe/handshake.v: no instance negate2, whose A is followed as pass2}}

test icarus_handshake-no-port {a block without a client's port is refused} -body {
    set netlist [miswired no_port {"    req2,\n" "" " input req2;\n" " wire req2;\n"}]
    handshake_test -netlist $netlist -sdf none
} -match glob -result {1 {icarus_handshake: FAIL: /tmp/sicle-icarus-handshake-*/no_port/handshake.v: handshake has no port req2}}

# Icarus runs
test icarus_handshake-pass {the routed block on the built models and its SDF serves every request of both clients} -body {
    lassign [handshake_test] status output
    list $status {*}[split $output \n]
} -match glob -result {0 {requests 20 and 20, acknowledges 20 and 20, stage0 rises 40, tokens out 40, handovers * from client 1 to 2 and * from 2 to 1, 2 pairs in one step, 2 pairs 1 ps apart, * back-to-back} {icarus_handshake: PASS on build/blocks/handshake/handshake.sdf, grants never high together, every request acknowledged once on a token of its own}}

test icarus_handshake-pass-no-sdf {the routed block passes on the models' specify delays alone} -body {
    lassign [handshake_test -sdf none] status output
    list $status [lindex [split $output \n] end]
} -result {0 {icarus_handshake: PASS on the models' specify delays, grants never high together, every request acknowledged once on a token of its own}}

# each grant straight into the merge and its acknowledge, the gates left with open outputs
test icarus_handshake-ungated {with the gating removed a waiting client is acknowledged on the token before its own} -body {
    set netlist [miswired ungated {
        "INVX1 negate1 (.A(pass1)" "INVX1 negate1 (.A(grant1)" "INVX1 negate2 (.A(pass2)" "INVX1 negate2 (.A(grant2)"
        "C2X1 acknowledge1 (.A(pass1)" "C2X1 acknowledge1 (.A(grant1)"
        "C2X1 acknowledge2 (.A(pass2)" "C2X1 acknowledge2 (.A(grant2)"}]
    lassign [handshake_test -netlist $netlist -sdf [built build blocks handshake handshake.sdf]] status output
    list $status [lindex [split $output \n] end]
} -match regexp -result {1 {icarus_handshake: FAIL: (ack[12] rose at [0-9.]+ ns on (no token in stage0|the token of client [12])|[0-9]+ (rises of stage0|tokens out at rreq) against 40)}}

test icarus_handshake-wrong-acknowledge {client 1 acknowledged from the other client's grant fails} -body {
    set netlist [miswired wrong_acknowledge {"C2X1 acknowledge1 (.A(pass1)" "C2X1 acknowledge1 (.A(pass2)"}]
    lassign [handshake_test -netlist $netlist -sdf [built build blocks handshake handshake.sdf]] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {icarus_handshake: FAIL: *}}

test icarus_handshake-missing-netlist {a missing netlist fails} -body {
    handshake_test -netlist [file join $work nothing.v]
} -match glob -result {1 {icarus_handshake: FAIL: /tmp/sicle-icarus-handshake-*/nothing.v: Verilog netlist not found}}

test icarus_handshake-missing-model {a models folder without MUTEX2X1 fails} -body {
    set folder [file join $work no_arbiter]
    file mkdir $folder
    foreach path [glob -directory [built build verilog] *.v] {
        if {[file tail $path] ne "MUTEX2X1.v"} {file copy -force $path $folder}
    }
    handshake_test -models $folder
} -match glob -result {1 {icarus_handshake: FAIL: /tmp/sicle-icarus-handshake-*/no_arbiter/MUTEX2X1.v: Verilog model of MUTEX2X1 not found}}

test icarus_handshake-missing-sdf {a named SDF that is missing, or none beside the netlist, fails} -body {
    set netlist [miswired beside {}]
    list [handshake_test -sdf [file join $work nothing.sdf]] [handshake_test -netlist $netlist]
} -match glob -result {{1 {icarus_handshake: FAIL: /tmp/sicle-icarus-handshake-*/nothing.sdf: SDF not found (-sdf none runs on the models' specify delays alone)}} {1 {icarus_handshake: FAIL: /tmp/sicle-icarus-handshake-*/beside/handshake.sdf: SDF not found (-sdf none runs on the models' specify delays alone)}}}

test icarus_handshake-missing-tool {a PATH without Icarus fails} -body {
    set empty [file join $work empty_path]
    file mkdir $empty
    set status [catch {exec env PATH=$empty [info nameofexecutable] [file join $root tests icarus_handshake.tcl] \
        -run [file join $work run] 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
} -result {1 {icarus_handshake: FAIL: iverilog not found on PATH, and the handshake test needs Icarus Verilog}}

test icarus_handshake-options {an unknown option or one without a value fails} -body {
    list [handshake_test -netlist] [handshake_test -corner tt]
} -match glob -result {{1 {icarus_handshake: FAIL: options take a value each: '-run /tmp/sicle-icarus-handshake-*/run -netlist'}} {1 {icarus_handshake: FAIL: unknown option -corner (tclsh tests/icarus_handshake.tcl *)}}}

file delete -force $work
cleanupTests
