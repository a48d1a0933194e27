package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests icarus_ring.tcl]

set cases [file join $root tests cases icarus]
set work [file normalize [file join /tmp sicle-icarus-ring-[pid]]]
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

proc explored {netlist deck} {
    return [icarus_ring::explore [icarus_ring::build $netlist $deck]]
}

proc tokens {} {
    return [file join $::cases ring5_tokens.sp]
}

# a scratch copy of a file with one piece of text replaced, and the piece must be there
proc altered {source target from to} {
    set data [text $source]
    if {[string first $from $data] < 0} {
        error "$source holds no '$from'"
    }
    return [put $target [string map [list $from $to] $data]]
}

# the cells' models copied to a scratch folder, with one of them altered
proc models {name cell from to} {
    set folder [file join $::work $name]
    file mkdir $folder
    foreach path [glob -directory [built build verilog] *.v] {
        file copy -force $path $folder
    }
    altered [file join [built build verilog] $cell.v] [file join $folder $cell.v] $from $to
    return $folder
}

# exit status and output of the command as signoff runs it
proc ring_test {args} {
    set command [list [info nameofexecutable] [file join $::root tests icarus_ring.tcl] -run [file join $::work run] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc bubble {} {
    return [file join $::cases ring5_bubble.sp]
}

# the intended ring
test icarus_ring-explore-routed {the routed ring5 from both starts reaches only states that run on} -body {
    list [explored [built build blocks ring5 ring5.v] [tokens]] [explored [built build blocks ring5 ring5.v] [bubble]]
} -result {224 36}

test icarus_ring-explore-source {the block's source Verilog gives the routed netlist's states} -body {
    expr {[explored [file join $root blocks ring5.v] [tokens]] == [explored [built build blocks ring5 ring5.v] [tokens]]}
} -result 1

test icarus_ring-explore-ring3 {the hand-written three-stage ring} -body {
    explored [file join $cases ring3.v] [file join $cases ring3.sp]
} -result 12

test icarus_ring-explore-withdraw {a gate that can withdraw another's transition is refused} -body {
    explored [file join $cases withdraw.v] [file join $cases withdraw.sp]
} -returnCodes error -result {in state q=1 y0=0 of the intended ring, a fall (flip) withdraws y0 rise (stage0)}

test icarus_ring-explore-race {a race between two gates is refused} -body {
    explored [file join $cases race.v] [file join $cases race.sp]
} -returnCodes error -result {in state q1=1 q2=0 y0=0 of the intended ring, nq1 fall (flip1) withdraws q2 rise (second)}

test icarus_ring-explore-plus-stage {a C2PX1 used as a stage, which falls without waiting for its successor, is refused} -body {
    set netlist [altered [file join $root blocks ring5.v] [file join $work plus_stage.v] \
        {C2X1 stage2 (.A(y1), .B(free2), .Y(y2));} {C2PX1 stage2 (.A(y1), .P(free2), .Y(y2));}]
    explored $netlist [tokens]
} -returnCodes error -result {in state back=0 y0=0 y1=0 y2=1 y3=0 y4=0 of the intended ring, y2 fall (stage2) withdraws y3 rise (stage3)}

test icarus_ring-explore-stops {a ring that stops by its intended functions is refused} -body {
    explored [file join $cases ring3_stuck.v] [file join $cases ring3_stuck.sp]
} -returnCodes error -match glob -result {the intended ring stops in state y0=* y1=* y2=*}

# netlist and start
test icarus_ring-start-followed {nets the deck leaves out follow their drivers} -body {
    set ring [icarus_ring::build [file join $cases ring3.v] [file join $cases ring3.sp]]
    list [dict get $ring nets] [dict get $ring start] [dict get $ring watch]
} -result {{free0 free1 free2 y0 y1 y2} 110100 {y0 y1 y2}}

test icarus_ring-stages {the stages are picked by instance name, and a name that matches none is refused} -body {
    set ring [icarus_ring::build [file join $root blocks ring5.v] [bubble] pass]
    list [dict get $ring watch] [catch {icarus_ring::build [file join $root blocks ring5.v] [bubble] step*} problem] $problem
} -result {back 1 {blocks/ring5.v: no C-element named step* to follow}}

test icarus_ring-start-disagrees {a start that an inverter contradicts is refused} -body {
    set deck [put [file join $work disagrees.sp] "* ring3\nxring y0 vdd 0 ring3\n.ic v(y0)={vdd} v(xring.y1)=0 v(xring.y2)=0\n+ v(xring.free0)=0\n"]
    icarus_ring::build [file join $cases ring3.v] $deck
} -returnCodes error -match glob -result {*disagrees.sp: the start sets free0 to 0, but empty0 (INVX1) drives 1 from its inputs}

test icarus_ring-start-missing {a start without every C-element output is refused} -body {
    set deck [put [file join $work missing.sp] "* ring3\nxring y0 vdd 0 ring3\n.ic v(y0)={vdd} v(xring.y1)=0\n"]
    icarus_ring::build [file join $cases ring3.v] $deck
} -returnCodes error -match glob -result {*missing.sp: .ic does not set y2, the output of stage2}

test icarus_ring-start-other-instance {another instance's nodes are passed over and a port's outside node is taken} -body {
    set deck [put [file join $work other.sp] [join {
        "* ring3 beside a second ring"
        "xring out vdd 0 ring3"
        "xkit kit_y0 vdd 0 ring5_kit"
        ".ic v(out)={vdd} v(xring.y1)=0 v(xring.y2)=0"
        ".ic v(kit_y0)=0 v(xkit.y1)={vdd} v(xkit.y2)=0.6"
    } \n]]
    icarus_ring::read_start $deck ring3 {y0 VSS VDD}
} -result {y0 1 y1 0 y2 0}

test icarus_ring-start-bench {the ring deck gives a level to every C-element output of ring5} -body {
    lsort [dict keys [icarus_ring::read_start [file join $root benches ring.sp] ring5 {y0 VSS VDD}]]
} -match glob -result {back * y0 y1 y2 y3 y4}

test icarus_ring-start-garbled {a level other than 0 or {vdd}, a stray word, a net set twice or no start is refused} -body {
    set results {}
    foreach {name lines} {
        half ".ic v(y0)=0.6 v(xring.y1)=0 v(xring.y2)=0"
        stray ".ic v(y0)={vdd} y1=0 v(xring.y2)=0"
        twice ".ic v(y0)={vdd} v(xring.y1)=0 v(xring.y2)=0\n.ic v(xring.y1)={vdd}"
        none ".tran 5p 60n"
        unknown ".ic v(y0)={vdd} v(xring.y1)=0 v(xring.y2)=0 v(xring.y9)=0"
        placed ".ic v(y0)={vdd} v(xring.y1)=0 v(xring.y2)=0\nxagain a vdd 0 ring3"
    } {
        set deck [put [file join $work $name.sp] "* ring3\nxring y0 vdd 0 ring3\n[subst -nocommands -novariables $lines]\n"]
        catch {icarus_ring::build [file join $cases ring3.v] $deck} problem
        lappend results [regsub {^\S+: } $problem ""]
    }
    set results
} -result {{v(y0) is '0.6', and the start takes 0 or {vdd}} {cannot read 'y1=0' in .ic} {.ic sets y1 of xring twice} {no .ic statement sets a node of xring} {.ic sets y9, which no cell of ring3 drives} {one instance of ring3 expected, found 2}}

test icarus_ring-netlist-garbled {positional connections, an undeclared net and a floating input are refused} -body {
    set results {}
    foreach {name from to} {
        positional {C2X1 stage1 (.A(y0), .B(free1), .Y(y1));} {C2X1 stage1 (y0, free1, y1);}
        undeclared {.B(free1)} {.B(free9)}
        floating {.B(free1)} {.B()}
    } {
        set netlist [altered [file join $cases ring3.v] [file join $work $name.v] $from $to]
        catch {icarus_ring::build $netlist [file join $cases ring3.sp]} problem
        lappend results [regsub {^\S+: } $problem ""]
    }
    set results
} -result {{cannot read the connections of stage1: 'y0, free1, y1'} {stage1 connects B to free9, which is not declared} {input B of stage1 is not connected}}

test icarus_ring-unknown-cell {an instance of a cell the library does not have fails} -body {
    set netlist [altered [file join $cases ring3.v] [file join $work unknown.v] {INVX1 empty1} {NAND9 empty1}]
    ring_test -netlist $netlist -deck [file join $cases ring3.sp] -sdf none
} -result {1 {icarus_ring: FAIL: /tmp/sicle-icarus-ring-*/unknown.v: empty1 is of NAND9, an unknown cell (no cells/NAND9.tcl)}} -match glob

test icarus_ring-missing-netlist {a missing netlist fails} -body {
    ring_test -netlist [file join $work nothing.v] -deck [bubble]
} -match glob -result {1 {icarus_ring: FAIL: /tmp/sicle-icarus-ring-*/nothing.v: netlist not found}}

# setting the start in Icarus
test icarus_ring-setting {each C-element's inputs are forced to its start level first} -body {
    set ring [icarus_ring::build [built build blocks ring5 ring5.v] [bubble]]
    list [dict get $ring nets] [dict get $ring start] [icarus_ring::setting $ring]
} -result {{back free0 free1 free2 free3 free4 hi y0 y1 y2 y3 y4} 010110110100 110100001000}

test icarus_ring-setting-conflict {a net feeding C-elements of unlike start levels is refused} -body {
    set netlist [altered [file join $cases ring3.v] [file join $work conflict.v] {C2X1 stage0 (.A(y2)} {C2X1 stage0 (.A(y0)}]
    icarus_ring::setting [icarus_ring::build $netlist [file join $cases ring3.sp] stage1]
} -returnCodes error -result {y0 feeds both stage0, which starts at 1, and stage1, which starts at 0, so one force cannot set both}

# vvp output
set watch {y0 y1}

test icarus_ring-parse-reached {transitions and the end of a full run are read} -body {
    icarus_ring::parse "transition 0.000 y1 1\n\ntransition 0.648 y0 0\nreached 2\n" $watch 2
} -result {transitions {{0.000 y1 1} {0.648 y0 0}} end reached}

test icarus_ring-parse-stopped {a run that reaches the time cap is read as stopped} -body {
    icarus_ring::parse "transition 0.000 y1 x\nstopped 100.000 1\n" $watch 2
} -result {transitions {{0.000 y1 x}} end {stopped 100.000}}

test icarus_ring-parse-garbled {garbled, truncated or inconsistent vvp output is refused} -body {
    set results {}
    foreach output {
        "transition 0.000 y1 1\nVCD info: dumpfile bench.vcd opened\nreached 1\n"
        "transition 0.0a0 y1 1\nreached 1\n"
        "transition 0.000 y7 1\nreached 1\n"
        "transition 0.000 y1 1\ntransition 0.6"
        "transition 0.000 y1 1\nreached 2\n"
        "transition 0.000 y1 1\nstopped 100.000 0\n"
        "transition 0.000 y1 1\nreached 1\ntransition 0.648 y0 0\n"
    } {
        catch {icarus_ring::parse $output $watch 1} problem
        lappend results $problem
    }
    set results
} -result {{unparsed vvp line 'VCD info: dumpfile bench.vcd opened'} {unparsed vvp line 'transition 0.0a0 y1 1'} {vvp line names y7, which is not a stage output: 'transition 0.000 y7 1'} {unparsed vvp line 'transition 0.6'} {vvp reports 2 of 1 transitions after 1 lines of them} {vvp reports 0 transitions at the time cap after 1 lines of them} {vvp line after the end of the run: 'transition 0.648 y0 0'}}

test icarus_ring-parse-empty {empty vvp output is refused} -body {
    icarus_ring::parse "" $watch 1
} -returnCodes error -result {vvp output ends after 0 transitions without the end of the run}

# conformance of a run
set tokens_ring [icarus_ring::build [file join $root blocks ring5.v] [tokens]]
set ring3 [icarus_ring::build [file join $cases ring3.v] [file join $cases ring3.sp]]

proc run_of {transitions {end reached}} {
    return [dict create transitions $transitions end $end]
}

test icarus_ring-follow-pass {the intended order of the three-stage ring passes} -body {
    icarus_ring::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 0} {1.3 y2 1}}] 3
} -result {}

test icarus_ring-follow-both-orders {two concurrent transitions pass in either order} -body {
    list [icarus_ring::follow $tokens_ring [run_of {{0.1 y0 0} {0.2 y2 1} {0.3 y3 1}}] 3] \
        [icarus_ring::follow $tokens_ring [run_of {{0.1 y2 1} {0.2 y0 0} {0.3 y3 1}}] 3]
} -result {{} {}}

test icarus_ring-follow-first {of two differences the earlier one is named} -body {
    icarus_ring::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 1} {1.3 y1 1}}] 3
} -result {transition 2 is y0 rise at 0.6 ns where the intended functions allow y0 fall}

test icarus_ring-follow-last {a difference at the last transition is named} -body {
    icarus_ring::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 0} {1.3 y0 1}}] 3
} -result {transition 3 is y0 rise at 1.3 ns where the intended functions allow y2 rise}

test icarus_ring-follow-early {a transition that needs another first fails, with every choice named} -body {
    icarus_ring::follow $tokens_ring [run_of {{0.1 y3 1}}] 1
} -result {transition 1 is y3 rise at 0.1 ns where the intended functions allow y0 fall or y2 rise}

test icarus_ring-follow-unknown {a stage output going to x fails} -body {
    icarus_ring::follow $ring3 [run_of {{0.0 y1 x} {0.6 y0 0} {1.3 y2 1}}] 3
} -result {transition 1 is y1 to x at 0.0 ns where the intended functions allow y1 rise}

test icarus_ring-follow-stopped {a ring one transition short of the count fails} -body {
    icarus_ring::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 0}} {stopped 150.000}] 3
} -result {the ring stopped after 2 of 3 transitions and made no other by the cap at 150.000 ns, where the intended functions allow y2 rise}

test icarus_ring-follow-extra {a transition past the count fails} -body {
    icarus_ring::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 0} {1.3 y2 1} {1.9 y1 0}}] 3
} -result {transition 4 (y1 fall at 1.9 ns) is past the 3 asked for}

# options
test icarus_ring-options-events {a count of 1 is taken and 0 or a word is refused} -body {
    list [dict get [icarus_ring::options {-events 1}] -events] [catch {icarus_ring::options {-events 0}} zero] $zero \
        [catch {icarus_ring::options {-events forty}} word] $word
} -result {1 1 {-events takes a count of 1 or more, not '0'} 1 {-events takes a count of 1 or more, not 'forty'}}

test icarus_ring-options-unknown {an unknown option or one without a value fails} -body {
    list [ring_test -netlist] [ring_test -corner tt]
} -match glob -result {{1 {icarus_ring: FAIL: options take a value each: '-run /tmp/sicle-icarus-ring-*/run -netlist'}} {1 {icarus_ring: FAIL: unknown option -corner (tclsh tests/icarus_ring.tcl *)}}}

# Icarus runs
test icarus_ring-pass {the routed ring5 on the built models passes from the ring deck's start} -body {
    built build blocks ring5 ring5.v
    list [ring_test] [ring_test -deck [bubble]]
} -result {{0 {icarus_ring: PASS, 40 transitions on build/blocks/ring5/ring5.sdf, each one that the intended functions allow}} {0 {icarus_ring: PASS, 40 transitions on build/blocks/ring5/ring5.sdf, each one that the intended functions allow}}}

# ring3 has no layout, so it runs on the models' specify delays
test icarus_ring-pass-ring3 {the hand-written three-stage ring passes} -body {
    built build verilog
    ring_test -netlist [file join $cases ring3.v] -deck [file join $cases ring3.sp] -events 12 -sdf none
} -result {0 {icarus_ring: PASS, 12 transitions on the models' specify delays, each one that the intended functions allow}}

test icarus_ring-swapped-pass-cell {with C2PX1's A and P exchanged the pass cell latches high and the ring stops} -body {
    set folder [models swapped C2PX1 {C2PX1_Y core_Y (Y, A, P);} {C2PX1_Y core_Y (Y, P, A);}]
    ring_test -models $folder
} -result {1 {icarus_ring: FAIL: the ring stopped after 13 of 40 transitions and made no other by the cap at 2000.000 ns, where the intended functions allow back fall}}

test icarus_ring-garbled-output {a model that prints a line of its own fails the run} -body {
    set folder [models chatty TIE {assign LO = 1'b0;} "assign LO = 1'b0;\n    initial \$display(\"tie ready\");"]
    ring_test -deck [bubble] -models $folder
} -result {1 {icarus_ring: FAIL: unparsed vvp line 'tie ready'}}

test icarus_ring-garbled-model {a model that does not compile fails} -body {
    set folder [models broken INVX1 {    output Y;} {    output Y}]
    ring_test -deck [bubble] -models $folder
} -match glob -result {1 {icarus_ring: FAIL: iverilog failed: */broken/INVX1.v:*syntax error*}}

test icarus_ring-missing-model {a models folder without INVX1 fails} -body {
    set folder [file join $work no_inverter]
    file mkdir $folder
    foreach cell {C2X1 C2PX1 TIE TAP FILL1} {
        file copy -force [file join [built build verilog] $cell.v] $folder
    }
    ring_test -deck [bubble] -models $folder
} -match glob -result {1 {icarus_ring: FAIL: /tmp/sicle-icarus-ring-*/no_inverter/INVX1.v: Verilog model of INVX1 not found}}

test icarus_ring-missing-tool {a PATH without Icarus fails} -body {
    set empty [file join $work empty_path]
    file mkdir $empty
    set status [catch {exec env PATH=$empty [info nameofexecutable] [file join $root tests icarus_ring.tcl] \
        -deck [bubble] -run [file join $work run] 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
} -result {1 {icarus_ring: FAIL: iverilog not found on PATH, and the ring test needs Icarus Verilog}}

# the SDF
test icarus_ring-sdf-missing {a named SDF that is missing, or none beside the netlist, fails} -body {
    set netlist [file join $work beside ring5.v]
    file mkdir [file dirname $netlist]
    file copy -force [built build blocks ring5 ring5.v] $netlist
    list [ring_test -sdf [file join $work nothing.sdf]] [ring_test -netlist $netlist]
} -match glob -result {{1 {icarus_ring: FAIL: /tmp/sicle-icarus-ring-*/nothing.sdf: SDF not found (-sdf none runs on the models' specify delays alone)}} {1 {icarus_ring: FAIL: /tmp/sicle-icarus-ring-*/beside/ring5.sdf: SDF not found (-sdf none runs on the models' specify delays alone)}}}

# Icarus reads past each of these with a message and finishes the run
test icarus_ring-sdf-garbled {an SDF with an unknown pin, instance or cell type or a malformed triple fails the run} -body {
    set results {}
    foreach {name from to} {
        pin {(IOPATH B Y} {(IOPATH C Y}
        instance {(INSTANCE stage3)} {(INSTANCE stage9)}
        type {(CELLTYPE "C2PX1")} {(CELLTYPE "C2X1")}
        triple {(IOPATH A Y (0.0352:0.0352:0.0352)} {(IOPATH A Y (0.0352:0.0352)}
    } {
        set sdf [altered [built build blocks ring5 ring5.sdf] [file join $work $name.sdf] $from $to]
        lappend results [regsub -all {/tmp/sicle-icarus-ring-\d+/} [lindex [ring_test -sdf $sdf] 1] ""]
    }
    set results
} -match glob -result {{icarus_ring: FAIL: vvp reports a problem: 'SDF ERROR: run/icarus.sdf:*: Unable to match ModPath C -> Y in icarus_ring_bench.dut.stage*'} {icarus_ring: FAIL: vvp reports a problem: 'SDF ERROR: run/icarus.sdf:*: Unable to find stage9 in scope icarus_ring_bench.dut.'} {icarus_ring: FAIL: vvp reports a problem: 'SDF ERROR: run/icarus.sdf:*: Module pass in icarus_ring_bench.dut is not a C2X1; it is a C2PX1'} {icarus_ring: FAIL: vvp reports a problem: 'SDF ERROR: run/icarus.sdf*'}}

test icarus_ring-sdf-unbalanced {an SDF cut short fails before Icarus runs} -body {
    set data [text [built build blocks ring5 ring5.sdf]]
    set sdf [put [file join $work short.sdf] [string range $data 0 [expr {[string last ")" $data] - 1}]]]
    ring_test -sdf $sdf
} -match glob -result {1 {icarus_ring: FAIL: /tmp/sicle-icarus-ring-*/short.sdf: the file ends inside an entry}}

test icarus_ring-parse-sdf {an SDF message or an error line from vvp is refused} -body {
    set results {}
    foreach line {
        "SDF WARNING: ring5.sdf:12: an SDF warning"
        "Error: Could not find net. Did you run iverilog with '-ginterconnect'?"
    } {
        catch {icarus_ring::parse "$line\ntransition 0.000 y1 1\nreached 1\n" $watch 1} problem
        lappend results $problem
    }
    set results
} -result {{vvp reports a problem: 'SDF WARNING: ring5.sdf:12: an SDF warning'} {vvp reports a problem: 'Error: Could not find net. Did you run iverilog with '-ginterconnect'?'}}

test icarus_ring-sdf-none {-sdf none runs ring5 on the models' specify delays} -body {
    ring_test -sdf none
} -result {0 {icarus_ring: PASS, 40 transitions on the models' specify delays, each one that the intended functions allow}}

file delete -force $work
cleanupTests
