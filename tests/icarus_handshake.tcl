source [file join [file dirname [file normalize [info script]]] ring_states.tcl]
source [file join [file dirname [file normalize [info script]]] icarus_sdf.tcl]
source [file join [file dirname [file normalize [info script]]] icarus_run.tcl]
source [file join [file dirname [file normalize [info script]]] handshake_judge.tcl]

namespace eval icarus_handshake {
    namespace import ::ring_states::shown
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator tests/icarus_handshake.tcl
    variable ports {req1 ack1 req2 ack2 rreq rack}

    # nets followed inside the block, each at an instance pin so that the router's names do not matter;
    # pass1 and pass2 are the requests as they enter the merge
    variable probes {grant1 arbiter.G1 grant2 arbiter.G2 pass1 negate1.A pass2 negate2.A stage0 stage0.Y}

    # ns for each setup phase and for the pipeline to drain at the end, over sixty times the largest
    # delay of the models (0.305 ns, MUTEX2X1's R1 to G2 at ss)
    variable settle 20
    # simulated ns allowed per request after the pattern's last start, and events allowed per request
    variable allowance 10
    variable events 25
}

# Each client makes its requests in order. A request rises at its start (ns after the release) or as
# soon as the one before it is over, whichever is later, and falls hold ns after its acknowledge.
# The sink raises rack rise ns after rreq rises and lowers it fall ns after rreq falls, token by
# token through its list and round again. The rounds are 10 ns apart: each client alone, both in one
# time step, 1 ps apart each way, a handover each way, back-to-back requests from each, both at once,
# both through a stall of the sink, and a last long run.
proc icarus_handshake::pattern {} {
    set client1 {
        {0 0.5}
        {20 0.5} {30 0.5} {40.001 0.5} {50 1.5} {60.5 0.5}
        {70 0.2} {70 0} {70 0}
        {90 0} {90 0} {90 0}
        {100 0.3} {100 0.3} {100 0.3}
        {120 1} {120 0} {120 0} {120 0} {120 0}
    }
    set client2 {
        {10 0.5}
        {20 0.5} {30.001 0.5} {40 0.5} {50.5 0.5} {60 1.5}
        {80 0.2} {80 0} {80 0}
        {90 0} {90 0} {90 0}
        {100.2 0.3} {100.2 0.3} {100.2 0.3}
        {120.5 0} {120.5 0} {120.5 0} {120.5 0} {120.5 0}
    }
    set sink {{0.2 0.2} {0.2 0.2} {0.2 0.2} {0.2 0.2} {0.3 3}}
    return [dict create client1 $client1 client2 $client2 sink $sink]
}

# the block's cells, its start with every stateful cell at 0 and the inputs low, and the nets to force
proc icarus_handshake::block {path} {
    variable ports
    variable probes
    set where [shown $path]
    set design [netlist::read $path]
    foreach port $ports {
        if {$port ni [dict get $design ports]} {
            error "$where: [dict get $design top] has no port $port"
        }
    }
    foreach {name probe} $probes {
        lassign [split $probe .] instance pin
        if {$instance ni [dict get $design instances]} {
            error "$where: no instance $instance, whose $pin is followed as $name"
        }
        if {![dict exists $design pins $instance $pin] || [dict get $design pins $instance $pin] eq ""} {
            error "$where: $pin of $instance, followed as $name, is not connected"
        }
    }

    # cells from their descriptions
    set gates {}
    set circuits {}
    foreach instance [lsort [dict get $design instances]] {
        set cell [dict get $design cells $instance]
        set at $where:[dict get $design lines $instance]
        if {![dict exists $circuits $cell]} {
            set description [file join $::icarus_handshake::root cells $cell.tcl]
            if {![file isfile $description]} {
                error "$at: $instance is of $cell, an unknown cell (no [shown $description])"
            }
            dict set circuits $cell [topology::load $description]
        }
        set circuit [dict get $circuits $cell]
        set type [dict get $circuit function type]
        if {$type eq "none"} continue
        set pins {}
        dict for {pin net} [dict get $design pins $instance] {
            if {$net ne ""} {dict set pins $pin [netlist::name $design $net]}
        }
        foreach pin [function::pins $circuit input] {
            if {![dict exists $pins $pin]} {
                error "$at: input $pin of $instance is not connected"
            }
        }
        dict set gates $instance [dict create cell $cell circuit $circuit type $type pins $pins \
            inputs [function::pins $circuit input] outputs [function::pins $circuit output]]
    }

    # every stateful output at 0, the inputs low, and the rest from the gates that drive it
    set levels {}
    foreach port {req1 req2 rack} {dict set levels $port 0}
    dict for {instance gate} $gates {
        if {[dict get $gate type] in {celement mutex}} {
            foreach pin [dict get $gate outputs] {
                if {[dict exists $gate pins $pin]} {dict set levels [dict get $gate pins $pin] 0}
            }
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        dict for {instance gate} $gates {
            if {[dict get $gate type] ni {comb const}} continue
            set vector ""
            foreach pin [dict get $gate inputs] {
                set net [dict get $gate pins $pin]
                if {![dict exists $levels $net]} break
                append vector [dict get $levels $net]
            }
            if {[string length $vector] < [llength [dict get $gate inputs]]} continue
            set result [function::intended [dict get $gate circuit] [dict get $gate inputs] $vector ""]
            foreach pin [dict get $gate outputs] level [split $result ""] {
                if {![dict exists $gate pins $pin] || [dict exists $levels [dict get $gate pins $pin]]} continue
                dict set levels [dict get $gate pins $pin] $level
                set grown 1
            }
        }
    }

    # a stateful cell keeps its state apart from its net, so each one first sees all its inputs at 0
    set forced {}
    dict for {instance gate} $gates {
        if {[dict get $gate type] ni {celement mutex}} continue
        foreach pin [dict get $gate inputs] {
            set net [dict get $gate pins $pin]
            if {![dict exists $levels $net]} {
                error "$where: $net, input $pin of $instance, has no driver in the block"
            }
            if {$net ni $forced} {lappend forced $net}
        }
    }
    foreach net $forced {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $net]} {
            error "$where: net $net has an escaped name, which the bench cannot force"
        }
    }

    # spare cells, whose outputs are open
    set open {}
    dict for {instance gate} $gates {
        set used 0
        foreach pin [dict get $gate outputs] {
            if {[dict exists $gate pins $pin]} {set used 1}
        }
        if {!$used} {lappend open $instance}
    }
    set cells [lsort -unique [dict values [dict get $design cells]]]
    return [dict create name [dict get $design top] path $path cells $cells levels $levels forced [lsort $forced] \
        buses [dict get $design buses] open $open]
}

# force lines for the forced nets, a bus whole with its other bits at their start levels
proc icarus_handshake::forces {block step} {
    set levels [dict get $block levels]
    set lines {}
    set done {}
    foreach net [dict get $block forced] {
        set level [expr {$step == 1 ? 0 : [dict get $levels $net]}]
        if {![regexp {^(\w+)\[(\d+)\]$} $net -> bus]} {
            lappend lines "force dut.$net = 1'b$level;"
            continue
        }
        if {$bus in $done} continue
        lappend done $bus
        lassign [dict get $block buses $bus] first last
        set bits ""
        for {set bit [expr {max($first, $last)}]} {$bit >= min($first, $last)} {incr bit -1} {
            set name "$bus\[$bit\]"
            if {![dict exists $levels $name]} {
                error "bit $name of a forced bus has no start level"
            }
            append bits [expr {$step == 1 && $name in [dict get $block forced] ? 0 : [dict get $levels $name]}]
        }
        lappend lines "force dut.$bus = [string length $bits]'b$bits;"
    }
    return $lines
}

proc icarus_handshake::released {block} {
    set lines {}
    foreach net [dict get $block forced] {
        set name [expr {[regexp {^(\w+)\[\d+\]$} $net -> bus] ? $bus : $net}]
        if {"release dut.$name;" ni $lines} {lappend lines "release dut.$name;"}
    }
    return $lines
}

proc icarus_handshake::real_list {name values} {
    set lines {}
    set index 0
    foreach value $values {
        lappend lines "        $name\[$index\] = $value;"
        incr index
    }
    return $lines
}

proc icarus_handshake::last_start {pattern} {
    set last 0
    foreach client {client1 client2} {
        foreach request [dict get $pattern $client] {
            set last [expr {max($last, [lindex $request 0])}]
        }
    }
    return $last
}

proc icarus_handshake::bench {block pattern {sdf ""}} {
    variable generator
    variable probes
    variable settle
    variable allowance
    variable events
    set count1 [llength [dict get $pattern client1]]
    set count2 [llength [dict get $pattern client2]]
    set tokens [llength [dict get $pattern sink]]
    set total [expr {$count1 + $count2}]
    set cap [expr {[last_start $pattern] + $total * $allowance}]

    set lines [list "// generated by $generator from [shown [dict get $block path]]" "`timescale 1ns/1ps" "" \
        "module icarus_handshake_bench;" \
        "    reg req1 = 1'b0;" "    reg req2 = 1'b0;" "    reg rack = 1'b0;" \
        "    wire ack1;" "    wire ack2;" "    wire rreq;" "" \
        "    [dict get $block name] dut (.req1(req1), .ack1(ack1), .req2(req2), .ack2(ack2), .rreq(rreq), .rack(rack));" "" \
        "    integer events = 0;" "    integer tokens = 0;" "    integer index1;" "    integer index2;" \
        "    reg armed = 1'b0;" "    reg done1 = 1'b0;" "    reg done2 = 1'b0;" "    real released = 0;" \
        "    real start1 \[0:[expr {$count1 - 1}]\];" "    real hold1 \[0:[expr {$count1 - 1}]\];" \
        "    real start2 \[0:[expr {$count2 - 1}]\];" "    real hold2 \[0:[expr {$count2 - 1}]\];" \
        "    real rise \[0:[expr {$tokens - 1}]\];" "    real fall \[0:[expr {$tokens - 1}]\];" ""]

    # followed nets
    lappend lines "    task automatic show(input \[8*8-1:0\] name, input level);" "        if (armed) begin" \
        "            \$display(\"event %.3f %0s %b\", \$realtime - released, name, level);" \
        "            events = events + 1;" \
        "            if (events >= [expr {$total * $events}]) begin" \
        "                \$display(\"cap %.3f %0d\", \$realtime - released, events);" \
        "                \$finish(0);" "            end" "        end" "    endtask" ""
    foreach port {req1 req2 ack1 ack2 rreq rack} {
        lappend lines "    always @($port) show(\"$port\", $port);"
    }
    foreach {name probe} $probes {
        lappend lines "    always @(dut.$probe) show(\"$name\", dut.$probe);"
    }

    # pattern
    lappend lines "" "    initial begin"
    foreach {client name} {client1 1 client2 2} {
        lappend lines {*}[real_list start$name [lmap request [dict get $pattern $client] {lindex $request 0}]]
        lappend lines {*}[real_list hold$name [lmap request [dict get $pattern $client] {lindex $request 1}]]
    }
    lappend lines {*}[real_list rise [lmap token [dict get $pattern sink] {lindex $token 0}]]
    lappend lines {*}[real_list fall [lmap token [dict get $pattern sink] {lindex $token 1}]]
    lappend lines "    end"

    # clients
    foreach {name count} [list 1 $count1 2 $count2] {
        lappend lines "" "    initial begin" "        wait (armed);" \
            "        for (index$name = 0; index$name < $count; index$name = index$name + 1) begin" \
            "            if (\$realtime - released < start$name\[index$name\])" \
            "                #(start$name\[index$name\] - (\$realtime - released));" \
            "            req$name = 1'b1;" "            wait (ack$name === 1'b1);" \
            "            #(hold$name\[index$name\]);" "            req$name = 1'b0;" \
            "            wait (ack$name === 1'b0);" "        end" "        done$name = 1'b1;" "    end"
    }

    # sink
    lappend lines "" "    initial begin" "        wait (armed);" "        forever begin" \
        "            wait (rreq === 1'b1);" "            #(rise\[tokens % $tokens\]);" "            rack = 1'b1;" \
        "            wait (rreq === 1'b0);" "            #(fall\[tokens % $tokens\]);" "            rack = 1'b0;" \
        "            tokens = tokens + 1;" "        end" "    end"

    # end, once both clients are through and the pipeline has drained
    lappend lines "" "    initial begin" "        wait (done1 && done2);" "        #$settle;" \
        "        \$display(\"done %.3f %0d\", \$realtime - released, events);" "        \$finish(0);" "    end"

    # start
    lappend lines "" "    initial begin"
    if {$sdf ne ""} {
        lappend lines "        \$sdf_annotate(\"$sdf\", dut);"
    }
    lappend lines "        // each stateful cell sees all its inputs at 0 first, then every forced net its own start level"
    foreach line [forces $block 1] {lappend lines "        $line"}
    lappend lines "        #$settle;"
    foreach line [forces $block 2] {lappend lines "        $line"}
    lappend lines "        #$settle;" "" "        released = \$realtime;" "        armed = 1'b1;"
    foreach line [released $block] {lappend lines "        $line"}
    lappend lines "        #$cap;" "        \$display(\"stopped %.3f %0d\", \$realtime - released, events);" \
        "        \$finish(0);" "    end" "endmodule"
    return "[join $lines \n]\n"
}

proc icarus_handshake::simulate {block pattern models folder {sdf ""}} {
    variable generator
    set paths [icarus_run::models [dict get $block cells] $models handshake]

    file mkdir $folder
    set annotated ""
    if {$sdf ne ""} {
        # Icarus matches no IOPATH from the second of two inputs on one net, as on the spares' tie.
        # The spares time nothing, because their outputs are open, so they are left out of the copy.
        set annotated [icarus_sdf::copy $sdf [file join $folder icarus.sdf] [dict get $block open]]
    }
    set bench [charfiles::put [file join $folder bench.v] [bench $block $pattern $annotated]]
    return [icarus_run::run $folder $bench [dict get $block path] $paths $generator]
}

proc icarus_handshake::parse {output} {
    variable ports
    variable probes
    set names [concat $ports [dict keys $probes]]
    set events {}
    set end ""
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} continue
        if {$end ne ""} {
            error "vvp line after the end of the run: '$line'"
        }
        if {[regexp {^event (\d+\.\d+) (\w+) ([01xz])$} $line -> time name level]} {
            if {$name ni $names} {
                error "vvp line names $name, which is not followed: '$line'"
            }
            lappend events [list $time $name $level]
        } elseif {[regexp {^(done|stopped|cap) (\d+\.\d+) (\d+)$} $line -> kind time seen]} {
            if {$seen != [llength $events]} {
                error "vvp reports $seen events at its $kind line after [llength $events] lines of them"
            }
            set end [list $kind $time]
        } elseif {[regexp {^(SDF\M|Error:|Warning:)} $line]} {
            error "vvp reports a problem: '$line'"
        } else {
            error "unparsed vvp line '$line'"
        }
    }
    if {$end eq ""} {
        error "vvp output ends after [llength $events] events without the end of the run"
    }
    return [dict create events $events end $end]
}

proc icarus_handshake::check {options} {
    set block [block [dict get $options -netlist]]
    set pattern [pattern]
    set sdf [dict get $options -sdf]
    if {$sdf eq "none"} {
        set sdf ""
    } elseif {![file isfile $sdf]} {
        error "[shown $sdf]: SDF not found (-sdf none runs on the models' specify delays alone)"
    }
    set output [simulate $block $pattern [dict get $options -models] [dict get $options -run] $sdf]
    return [judge [parse $output] $pattern]
}

proc icarus_handshake::options {arguments} {
    variable root
    set options [dict create -netlist [file join $root build blocks handshake handshake.v] \
        -models [file join $root build verilog] -run [file join $root build test icarus_handshake] -sdf ""]
    if {[llength $arguments] % 2} {
        error "options take a value each: '[join $arguments { }]'"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (tclsh tests/icarus_handshake.tcl \[-netlist V\] \[-models DIR\]\
                \[-run DIR\] \[-sdf SDF|none\])"
        }
        dict set options $key $value
    }
    foreach key {-netlist -models -run} {
        dict set options $key [file normalize [dict get $options $key]]
    }

    return [icarus_run::sdf $options]
}

proc icarus_handshake::main {arguments} {
    if {[catch {
        set options [options $arguments]
        lassign [check $options] figures problem
    } failure]} {
        puts "icarus_handshake: FAIL: $failure"
        return 1
    }
    puts [summary $figures]
    if {$problem ne ""} {
        puts "icarus_handshake: FAIL: $problem"
        return 1
    }
    set delays [expr {[dict get $options -sdf] eq "none" ? "the models' specify delays" : [shown [dict get $options -sdf]]}]
    puts "icarus_handshake: PASS on $delays, grants never high together, every request acknowledged once on a token of its own"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [icarus_handshake::main $argv]
}
