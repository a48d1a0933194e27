package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests ring_states.tcl]

set cases [file join $root tests cases icarus]
set work [file normalize [file join /tmp sicle-ring-states-[pid]]]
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
        error "[file join {*}$args] is missing, run make blocks first"
    }
    return $path
}

proc explored {netlist deck} {
    return [ring_states::explore [ring_states::build $netlist $deck]]
}

proc tokens {} {
    return [file join $::cases ring5_tokens.sp]
}

proc bubble {} {
    return [file join $::cases ring5_bubble.sp]
}

# a scratch copy of a file with one piece of text replaced, and the piece must be there
proc altered {source target from to} {
    set data [text $source]
    if {[string first $from $data] < 0} {
        error "$source holds no '$from'"
    }
    return [put $target [string map [list $from $to] $data]]
}

# the intended ring
test ring_states-explore-routed {the routed ring5 from both starts reaches only states that run on} -body {
    list [explored [built build blocks ring5 ring5.v] [tokens]] [explored [built build blocks ring5 ring5.v] [bubble]]
} -result {224 36}

test ring_states-explore-source {the block's source Verilog gives the routed netlist's states} -body {
    expr {[explored [file join $root blocks ring5.v] [tokens]] == [explored [built build blocks ring5 ring5.v] [tokens]]}
} -result 1

test ring_states-explore-ring3 {the hand-written three-stage ring} -body {
    explored [file join $cases ring3.v] [file join $cases ring3.sp]
} -result 12

test ring_states-explore-withdraw {a gate that can withdraw another's transition is refused} -body {
    explored [file join $cases withdraw.v] [file join $cases withdraw.sp]
} -returnCodes error -result {in state q=1 y0=0 of the intended ring, a fall (flip) withdraws y0 rise (stage0)}

test ring_states-explore-race {a race between two gates is refused} -body {
    explored [file join $cases race.v] [file join $cases race.sp]
} -returnCodes error -result {in state q1=1 q2=0 y0=0 of the intended ring, nq1 fall (flip1) withdraws q2 rise (second)}

test ring_states-explore-plus-stage {a C2PX1 used as a stage, which falls without waiting for its successor, is refused} -body {
    set netlist [altered [file join $root blocks ring5.v] [file join $work plus_stage.v] \
        {C2X1 stage2 (.A(y1), .B(free2), .Y(y2));} {C2PX1 stage2 (.A(y1), .P(free2), .Y(y2));}]
    explored $netlist [tokens]
} -returnCodes error -result {in state back=0 y0=0 y1=0 y2=1 y3=0 y4=0 of the intended ring, y2 fall (stage2) withdraws y3 rise (stage3)}

test ring_states-explore-stops {a ring that stops by its intended functions is refused} -body {
    explored [file join $cases ring3_stuck.v] [file join $cases ring3_stuck.sp]
} -returnCodes error -match glob -result {the intended ring stops in state y0=* y1=* y2=*}

# netlist and start
test ring_states-start-followed {nets the deck leaves out follow their drivers} -body {
    set ring [ring_states::build [file join $cases ring3.v] [file join $cases ring3.sp]]
    list [dict get $ring nets] [dict get $ring start] [dict get $ring watch]
} -result {{free0 free1 free2 y0 y1 y2} 110100 {y0 y1 y2}}

test ring_states-stages {the stages are picked by instance name, and a name that matches none is refused} -body {
    set ring [ring_states::build [file join $root blocks ring5.v] [bubble] pass]
    list [dict get $ring watch] [catch {ring_states::build [file join $root blocks ring5.v] [bubble] step*} problem] $problem
} -result {back 1 {blocks/ring5.v: no C-element named step* to follow}}

test ring_states-start-disagrees {a start that an inverter contradicts is refused} -body {
    set deck [put [file join $work disagrees.sp] "* ring3\nxring y0 vdd 0 ring3\n.ic v(y0)={vdd} v(xring.y1)=0 v(xring.y2)=0\n+ v(xring.free0)=0\n"]
    ring_states::build [file join $cases ring3.v] $deck
} -returnCodes error -match glob -result {*disagrees.sp: the start sets free0 to 0, but empty0 (INVX1) drives 1 from its inputs}

test ring_states-start-missing {a start without every C-element output is refused} -body {
    set deck [put [file join $work missing.sp] "* ring3\nxring y0 vdd 0 ring3\n.ic v(y0)={vdd} v(xring.y1)=0\n"]
    ring_states::build [file join $cases ring3.v] $deck
} -returnCodes error -match glob -result {*missing.sp: .ic does not set y2, the output of stage2}

test ring_states-start-other-instance {another instance's nodes are passed over and a port's outside node is taken} -body {
    set deck [put [file join $work other.sp] [join {
        "* ring3 beside a second ring"
        "xring out vdd 0 ring3"
        "xkit kit_y0 vdd 0 ring5_kit"
        ".ic v(out)={vdd} v(xring.y1)=0 v(xring.y2)=0"
        ".ic v(kit_y0)=0 v(xkit.y1)={vdd} v(xkit.y2)=0.6"
    } \n]]
    ring_states::read_start $deck ring3 {y0 VSS VDD}
} -result {y0 1 y1 0 y2 0}

test ring_states-start-bench {the ring deck gives a level to every C-element output of ring5} -body {
    lsort [dict keys [ring_states::read_start [file join $root benches ring.sp] ring5 {y0 VSS VDD}]]
} -match glob -result {back * y0 y1 y2 y3 y4}

test ring_states-start-garbled {a level other than 0 or {vdd}, a stray word, a net set twice or no start is refused} -body {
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
        catch {ring_states::build [file join $cases ring3.v] $deck} problem
        lappend results [regsub {^\S+: } $problem ""]
    }
    set results
} -result {{v(y0) is '0.6', and the start takes 0 or {vdd}} {cannot read 'y1=0' in .ic} {.ic sets y1 of xring twice} {no .ic statement sets a node of xring} {.ic sets y9, which no cell of ring3 drives} {one instance of ring3 expected, found 2}}

test ring_states-netlist-garbled {positional connections, an undeclared net and a floating input are refused} -body {
    set results {}
    foreach {name from to} {
        positional {C2X1 stage1 (.A(y0), .B(free1), .Y(y1));} {C2X1 stage1 (y0, free1, y1);}
        undeclared {.B(free1)} {.B(free9)}
        floating {.B(free1)} {.B()}
    } {
        set netlist [altered [file join $cases ring3.v] [file join $work $name.v] $from $to]
        catch {ring_states::build $netlist [file join $cases ring3.sp]} problem
        lappend results [regsub {^\S+: } $problem ""]
    }
    set results
} -result {{cannot read connection 'y0' of stage1} {stage1.B connects to free9, which is not declared} {input B of stage1 is not connected}}

# the router's form of ring3, stage 0 driving an inner net that an assign joins to the port
proc joined_ring3 {} {
    set data [string map {"wire y1;" "wire y1;\n    wire inner;" ".Y(y0));" ".Y(inner));\n    assign y0 = inner;"} \
        [text [file join $::cases ring3.v]]]
    return [put [file join $::work joined.v] $data]
}

test ring_states-assign {a port joined to an inner net by an assign is one net, set from the deck through the port} -body {
    set ring [ring_states::build [joined_ring3] [file join $cases ring3.sp]]
    list [dict get $ring nets] [dict get $ring start] [dict get $ring watch] [ring_states::explore $ring]
} -result {{free0 free1 free2 inner y1 y2} 110100 {inner y1 y2} 12}

test ring_states-escaped {a driven net with an escaped name, which the bench cannot force, is refused} -body {
    set netlist [put [file join $work escaped.v] [string map [list free1 {\odd[1] }] [text [file join $cases ring3.v]]]]
    catch {ring_states::build $netlist [file join $cases ring3.sp]} problem
    string map [list $netlist escaped.v] $problem
} -result {escaped.v: net odd\[1\] has an escaped name, which the bench cannot force}

# conformance of a run
set tokens_ring [ring_states::build [file join $root blocks ring5.v] [tokens]]
set ring3 [ring_states::build [file join $cases ring3.v] [file join $cases ring3.sp]]

proc run_of {transitions {end reached}} {
    return [dict create transitions $transitions end $end]
}

test ring_states-follow-pass {the intended order of the three-stage ring passes} -body {
    ring_states::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 0} {1.3 y2 1}}] 3
} -result {}

test ring_states-follow-both-orders {two concurrent transitions pass in either order} -body {
    list [ring_states::follow $tokens_ring [run_of {{0.1 y0 0} {0.2 y2 1} {0.3 y3 1}}] 3] \
        [ring_states::follow $tokens_ring [run_of {{0.1 y2 1} {0.2 y0 0} {0.3 y3 1}}] 3]
} -result {{} {}}

test ring_states-follow-first {of two differences the earlier one is named} -body {
    ring_states::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 1} {1.3 y1 1}}] 3
} -result {transition 2 is y0 rise at 0.6 ns where the intended functions allow y0 fall}

test ring_states-follow-last {a difference at the last transition is named} -body {
    ring_states::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 0} {1.3 y0 1}}] 3
} -result {transition 3 is y0 rise at 1.3 ns where the intended functions allow y2 rise}

test ring_states-follow-early {a transition that needs another first fails, with every choice named} -body {
    ring_states::follow $tokens_ring [run_of {{0.1 y3 1}}] 1
} -result {transition 1 is y3 rise at 0.1 ns where the intended functions allow y0 fall or y2 rise}

test ring_states-follow-unknown {a stage output going to x fails} -body {
    ring_states::follow $ring3 [run_of {{0.0 y1 x} {0.6 y0 0} {1.3 y2 1}}] 3
} -result {transition 1 is y1 to x at 0.0 ns where the intended functions allow y1 rise}

test ring_states-follow-stopped {a ring one transition short of the count fails} -body {
    ring_states::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 0}} {stopped 150.000}] 3
} -result {the ring stopped after 2 of 3 transitions and made no other by the cap at 150.000 ns, where the intended functions allow y2 rise}

test ring_states-follow-extra {a transition past the count fails} -body {
    ring_states::follow $ring3 [run_of {{0.0 y1 1} {0.6 y0 0} {1.3 y2 1} {1.9 y1 0}}] 3
} -result {transition 4 (y1 fall at 1.9 ns) is past the 3 asked for}

file delete -force $work
cleanupTests
