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

test icarus_ring-unknown-cell {an instance of a cell the library does not have fails} -body {
    set netlist [altered [file join $cases ring3.v] [file join $work unknown.v] {INVX1 empty1} {NAND9 empty1}]
    ring_test -netlist $netlist -deck [file join $cases ring3.sp] -sdf none
} -result {1 {icarus_ring: FAIL: /tmp/sicle-icarus-ring-*/unknown.v:16: empty1 is of NAND9, an unknown cell (no cells/NAND9.tcl)}} -match glob

test icarus_ring-missing-netlist {a missing netlist fails} -body {
    ring_test -netlist [file join $work nothing.v] -deck [bubble]
} -match glob -result {1 {icarus_ring: FAIL: /tmp/sicle-icarus-ring-*/nothing.v: Verilog netlist not found}}

# setting the start in Icarus
test icarus_ring-setting {each C-element's inputs are forced to its start level first} -body {
    set ring [ring_states::build [built build blocks ring5 ring5.v] [bubble]]
    list [dict get $ring nets] [dict get $ring start] [icarus_ring::setting $ring]
} -result {{back free0 free1 free2 free3 free4 hi y0 y1 y2 y3 y4} 010110110100 110100001000}

test icarus_ring-setting-conflict {a net feeding C-elements of unlike start levels is refused} -body {
    set netlist [altered [file join $cases ring3.v] [file join $work conflict.v] {C2X1 stage0 (.A(y2)} {C2X1 stage0 (.A(y0)}]
    icarus_ring::setting [ring_states::build $netlist [file join $cases ring3.sp] stage1]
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

test icarus_ring-pass-assign {ring3 in the router's form, stage 0 driving an inner net joined to the port by an assign, passes} -body {
    built build verilog
    set data [string map {"wire y1;" "wire y1;\n    wire inner;" ".Y(y0));" ".Y(inner));\n    assign y0 = inner;"} \
        [text [file join $cases ring3.v]]]
    ring_test -netlist [put [file join $work joined.v] $data] -deck [file join $cases ring3.sp] -events 12 -sdf none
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
