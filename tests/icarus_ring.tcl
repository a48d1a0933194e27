source [file join [file dirname [file dirname [file normalize [info script]]]] char function.tcl]
source [file join [file dirname [file normalize [info script]]] icarus_sdf.tcl]

namespace eval icarus_ring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator tests/icarus_ring.tcl
    variable events 40
    # ns for each setup phase, about forty times the largest delay in the models' specify blocks
    variable settle 20
    # simulated ns allowed per transition before the ring counts as stopped
    variable allowance 50
}

proc icarus_ring::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "[shown $path]: $what not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc icarus_ring::put {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc icarus_ring::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# netlist and start

# one module of scalar nets and named connections, as the router writes it
proc icarus_ring::read_netlist {path} {
    set where [shown $path]
    set text [slurp $path netlist]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text

    set count [llength [regexp -all -inline {\mmodule\M} $text]]
    set modules [regexp -all -inline {\mmodule\s+([A-Za-z_]\w*)\s*\(([^)]*)\)\s*;(.*?)\mendmodule\M} $text]
    if {$count != 1 || [llength $modules] != 4} {
        error "$where: one module expected, found $count"
    }
    lassign $modules - name port_text body
    set ports [regexp -all -inline {[^\s,]+} $port_text]
    foreach port $ports {
        if {![regexp {^[A-Za-z_]\w*$} $port]} {
            error "$where: port '$port' is not a plain name"
        }
    }

    set nets $ports
    set instances {}
    set connection {\.\s*([A-Za-z_]\w*)\s*\(\s*([A-Za-z_]\w*)?\s*\)}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|inout|wire)\s+(.*)$} $statement -> kind names]} {
            foreach net [regexp -all -inline {[^\s,]+} $names] {
                if {![regexp {^[A-Za-z_]\w*$} $net]} {
                    error "$where: '$statement' declares '$net', and only scalar nets are taken"
                }
                if {$kind eq "wire"} {
                    lappend nets $net
                } elseif {$net ni $ports} {
                    error "$where: $kind $net is not in the port list of $name"
                }
            }
        } elseif {[regexp {^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)$} $statement -> cell instance connections]} {
            if {[dict exists $instances $instance]} {
                error "$where: instance $instance is placed twice"
            }
            if {[string trim [regsub -all $connection $connections ""] " \t\n,"] ne ""} {
                error "$where: cannot read the connections of $instance: '[string trim $connections]'"
            }
            set pins {}
            foreach {- pin net} [regexp -all -inline $connection $connections] {
                if {[dict exists $pins $pin]} {
                    error "$where: $instance connects $pin twice"
                }
                if {$net eq ""} continue
                if {$net ni $nets} {
                    error "$where: $instance connects $pin to $net, which is not declared"
                }
                dict set pins $pin $net
            }
            dict set instances $instance [dict create cell $cell pins $pins]
        } else {
            error "$where: cannot read '$statement'"
        }
    }
    return [dict create name $name ports $ports instances $instances]
}

# the block's start from the deck's .ic statements, each node at 0 or {vdd}; nodes of other
# instances are passed over, and a top-level node counts when it is on a signal port of the block
proc icarus_ring::read_start {path module ports} {
    set where [shown $path]
    set statements {}
    set number 0
    foreach line [split [slurp $path deck] \n] {
        incr number
        set line [string trim $line]
        if {$number == 1 || $line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$where:$number: a continuation with no line before it"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }

    set instances {}
    set settings {}
    set depth 0
    foreach statement $statements {
        set fields [regexp -all -inline {\S+} $statement]
        set key [string tolower [lindex $fields 0]]
        if {$key in {.subckt .control}} {incr depth}
        if {$key in {.ends .endc}} {incr depth -1}
        if {$depth > 0} continue
        if {[string index $key 0] eq "x"} {
            set nodes [lsearch -all -inline -not [lrange $fields 1 end] *=*]
            if {[string equal -nocase [lindex $nodes end] $module]} {
                lappend instances [list $key [lrange $nodes 0 end-1]]
            }
        } elseif {$key eq ".ic"} {
            append settings " " [string range $statement 3 end]
        }
    }
    if {[llength $instances] != 1} {
        error "$where: one instance of $module expected, found [llength $instances]"
    }
    lassign [lindex $instances 0] instance nodes
    set outside {}
    set signals [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    foreach node $nodes port $signals {
        if {$port ne ""} {dict set outside [string tolower $node] $port}
    }

    set setting {v\(\s*([^()\s]+)\s*\)\s*=\s*(\S+)}
    set rest [string trim [regsub -all $setting $settings ""]]
    if {$rest ne ""} {
        error "$where: cannot read '$rest' in .ic"
    }
    set start {}
    foreach {- node value} [regexp -all -inline $setting $settings] {
        set lower [string tolower $node]
        if {[string first $instance. $lower] == 0} {
            set net [string range $node [string length $instance.] end]
        } elseif {[dict exists $outside $lower]} {
            set net [dict get $outside $lower]
        } else {
            continue
        }
        switch -exact -- $value {
            0 {set level 0}
            "{vdd}" {set level 1}
            default {error "$where: v($node) is '$value', and the start takes 0 or {vdd}"}
        }
        if {[dict exists $start $net]} {
            error "$where: .ic sets $net of $instance twice"
        }
        dict set start $net $level
    }
    if {[dict size $start] == 0} {
        error "$where: no .ic statement sets a node of $instance"
    }
    return $start
}

# gates

proc icarus_ring::load_gates {netlist where} {
    variable root
    set circuits {}
    set gates {}
    set drivers {}
    foreach instance [lsort [dict keys [dict get $netlist instances]]] {
        set cell [dict get $netlist instances $instance cell]
        set pins [dict get $netlist instances $instance pins]
        if {![dict exists $circuits $cell]} {
            set path [file join $root cells $cell.tcl]
            if {![file isfile $path]} {
                error "$where: $instance is of $cell, an unknown cell (no [shown $path])"
            }
            dict set circuits $cell [topology::load $path]
        }
        set circuit [dict get $circuits $cell]
        set inputs [function::pins $circuit input]
        set outputs [function::pins $circuit output]
        foreach pin [dict keys $pins] {
            if {$pin ni $inputs && $pin ni $outputs} {
                error "$where: $instance connects $pin, which is not a signal pin of $cell"
            }
        }
        if {[llength $inputs] + [llength $outputs] == 0} continue

        set function [dict get $circuit function]
        set type [dict get $function type]
        if {$type ni {comb const celement}} {
            error "$where: $instance is of $cell, whose function is $type"
        }
        if {$type eq "celement" && ([dict get $function invert] || [dict size [dict get $function enable]] > 0)} {
            error "$where: $instance is of $cell, a gated C-element, which the reference cannot follow"
        }
        foreach pin $inputs {
            if {![dict exists $pins $pin]} {
                error "$where: input $pin of $instance is not connected"
            }
        }
        foreach pin $outputs {
            if {![dict exists $pins $pin]} continue
            set net [dict get $pins $pin]
            if {[dict exists $drivers $net]} {
                error "$where: $net is driven by both [dict get $drivers $net] and $instance"
            }
            dict set drivers $net $instance
        }
        dict set gates $instance [dict create cell $cell circuit $circuit type $type inputs $inputs \
            outputs $outputs pins $pins]
    }

    dict for {instance gate} $gates {
        foreach pin [dict get $gate inputs] {
            set net [dict get $gate pins $pin]
            if {![dict exists $drivers $net]} {
                error "$where: $net, input $pin of $instance, has no driver in the block"
            }
        }
    }
    return [list $gates $drivers]
}

# the gate's intended outputs in a state, as net level pairs
proc icarus_ring::fire {ring gate state} {
    set index [dict get $ring index]
    set pins [dict get $gate pins]
    set vector ""
    foreach pin [dict get $gate inputs] {
        append vector [string index $state [dict get $index [dict get $pins $pin]]]
    }
    set before ""
    if {[dict get $gate type] eq "celement"} {
        set before [string index $state [dict get $index [dict get $pins Y]]]
    }
    set levels [function::intended [dict get $gate circuit] [dict get $gate inputs] $vector $before]
    set result {}
    foreach pin [dict get $gate outputs] level [split $levels ""] {
        if {![dict exists $pins $pin]} continue
        if {$level ni {0 1}} {
            error "[dict get $gate cell] gives '$levels' for inputs $vector"
        }
        lappend result [dict get $pins $pin] $level
    }
    return $result
}

proc icarus_ring::excited {ring state} {
    set index [dict get $ring index]
    set moves {}
    dict for {instance gate} [dict get $ring gates] {
        foreach {net level} [fire $ring $gate $state] {
            if {[string index $state [dict get $index $net]] ne $level} {
                lappend moves [list $instance $net $level]
            }
        }
    }
    return $moves
}

proc icarus_ring::move {ring state net level} {
    set position [dict get $ring index $net]
    return [string replace $state $position $position $level]
}

proc icarus_ring::level {ring state net} {
    return [string index $state [dict get $ring index $net]]
}

proc icarus_ring::build {netlist_path deck_path {stages *}} {
    set where [shown $netlist_path]
    set netlist [read_netlist $netlist_path]
    lassign [load_gates $netlist $where] gates drivers
    if {[dict size $gates] == 0} {
        error "$where: no cell with signal pins"
    }
    set nets [lsort [dict keys $drivers]]
    set index {}
    foreach net $nets {dict set index $net [dict size $index]}

    set watch {}
    set stateful {}
    dict for {instance gate} $gates {
        if {[dict get $gate type] ne "celement"} continue
        if {![dict exists $gate pins Y]} {
            error "$where: the output of $instance is not connected"
        }
        lappend stateful $instance

        if {[string match $stages $instance]} {lappend watch [dict get $gate pins Y]}
    }
    if {[llength $watch] == 0} {
        error "$where: no C-element named $stages to follow"
    }
    set cells [lsort -unique [lmap {instance entry} [dict get $netlist instances] {dict get $entry cell}]]
    set ring [dict create name [dict get $netlist name] cells $cells gates $gates nets $nets index $index \
        watch [lsort -dictionary $watch] stateful $stateful netlist $netlist_path deck $deck_path]

    # C-element outputs from the deck, the other nets from their drivers where the deck is silent
    set where [shown $deck_path]
    set state [string repeat - [llength $nets]]
    dict for {node level} [read_start $deck_path [dict get $netlist name] [dict get $netlist ports]] {
        set found [lsearch -inline -nocase -exact $nets $node]
        if {$found eq ""} {
            error "$where: .ic sets $node, which no cell of [dict get $ring name] drives"
        }
        set state [move $ring $state $found $level]
    }
    foreach instance $stateful {
        set net [dict get $gates $instance pins Y]
        if {[level $ring $state $net] eq "-"} {
            error "$where: .ic does not set $net, the output of $instance"
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        dict for {instance gate} $gates {
            if {[dict get $gate type] eq "celement"} continue
            set known 1
            foreach pin [dict get $gate inputs] {
                if {[level $ring $state [dict get $gate pins $pin]] eq "-"} {set known 0}
            }
            if {!$known} continue
            foreach {net level} [fire $ring $gate $state] {
                if {[level $ring $state $net] eq "-"} {
                    set state [move $ring $state $net $level]
                    set grown 1
                }
            }
        }
    }
    set unknown {}
    foreach net $nets {
        if {[level $ring $state $net] eq "-"} {lappend unknown $net}
    }
    if {[llength $unknown] > 0} {
        error "$where: the start leaves [join $unknown {, }] unknown"
    }

    # a gate that is not a C-element must agree with its inputs
    dict for {instance gate} $gates {
        if {[dict get $gate type] eq "celement"} continue
        foreach {net level} [fire $ring $gate $state] {
            if {[level $ring $state $net] ne $level} {
                error "$where: the start sets $net to [level $ring $state $net],\
                    but $instance ([dict get $gate cell]) drives $level from its inputs"
            }
        }
    }
    dict set ring start $state
    return $ring
}

# the intended ring

proc icarus_ring::named {net level} {
    return [expr {$level in {0 1} ? "$net [dict get {0 fall 1 rise} $level]" : "$net to $level"}]
}

# the states reached through gates other than the stages, with each one's successors
proc icarus_ring::closure {ring states} {
    set watch [dict get $ring watch]
    set edges {}
    set queue $states
    foreach state $states {dict set edges $state {}}
    while {[llength $queue] > 0} {
        set queue [lassign $queue state]
        set next {}
        foreach move [excited $ring $state] {
            lassign $move instance net level
            if {$net in $watch} continue
            set after [move $ring $state $net $level]
            lappend next $after
            if {![dict exists $edges $after]} {
                dict set edges $after {}
                lappend queue $after
            }
        }
        dict set edges $state $next
    }
    return $edges
}

# every state the intended ring reaches from its start, under every firing order: none may
# leave the ring stopped, and no gate's firing may withdraw another gate's enabled transition
proc icarus_ring::explore {ring} {
    set start [dict get $ring start]
    set seen [dict create $start {}]
    set queue [list $start]
    while {[llength $queue] > 0} {
        set queue [lassign $queue state]
        set moves [excited $ring $state]
        if {[llength $moves] == 0} {
            error "the intended ring stops in state [describe $ring $state]"
        }
        foreach first $moves {
            lassign $first instance net level
            set after [move $ring $state $net $level]
            foreach second $moves {
                if {$second eq $first} continue
                lassign $second other other_net other_level
                if {[lsearch -exact [excited $ring $after] $second] < 0} {
                    error "in state [describe $ring $state] of the intended ring, [named $net $level] ($instance)\
                        withdraws [named $other_net $other_level] ($other)"
                }
            }
            if {![dict exists $seen $after]} {
                dict set seen $after {}
                lappend queue $after
            }
        }
    }
    return [dict size $seen]
}

proc icarus_ring::describe {ring state} {
    return [join [lmap net [dict get $ring watch] {string cat $net = [level $ring $state $net]}] " "]
}

# the followed transitions that the intended functions allow next, each with the states it leaves
proc icarus_ring::allowed {ring states} {
    set watch [dict get $ring watch]
    set found {}
    dict for {state next} [closure $ring $states] {
        foreach move [excited $ring $state] {
            lassign $move instance net level
            if {$net in $watch} {
                dict lappend found [list $net $level] [move $ring $state $net $level]
            }
        }
    }
    return $found
}

# Icarus run

# levels that set or reset every C-element, all its inputs at its start level
proc icarus_ring::setting {ring} {
    set start [dict get $ring start]
    set setting $start
    set holder {}
    foreach instance [dict get $ring stateful] {
        set gate [dict get $ring gates $instance]
        set level [level $ring $start [dict get $gate pins Y]]
        foreach pin [dict get $gate inputs] {
            set net [dict get $gate pins $pin]
            if {[dict exists $holder $net] && [level $ring $setting $net] != $level} {
                error "$net feeds both [dict get $holder $net], which starts at [level $ring $setting $net],\
                    and $instance, which starts at $level, so one force cannot set both"
            }
            set setting [move $ring $setting $net $level]
            dict set holder $net $instance
        }
    }
    return $setting
}

proc icarus_ring::bench {ring count {sdf ""}} {
    variable generator
    variable settle
    variable allowance
    set nets [dict get $ring nets]
    set lines [list "// generated by $generator from [shown [dict get $ring netlist]] and [shown [dict get $ring deck]]" \
        "`timescale 1ns/1ps" "" "module icarus_ring_bench;" "    [dict get $ring name] dut ();" "" \
        "    integer count = 0;" "    reg armed = 0;" "    real released = 0;"]

    foreach net [dict get $ring watch] {
        lappend lines "" "    always @(dut.$net) if (armed && count < $count) begin" \
            "        \$display(\"transition %.3f $net %b\", \$realtime - released, dut.$net);" \
            "        count = count + 1;" \
            "        if (count == $count) begin" \
            "            \$display(\"reached %0d\", count);" \
            "            \$finish(0);" \
            "        end" \
            "    end"
    }

    lappend lines "" "    initial begin"
    if {$sdf ne ""} {
        lappend lines "        \$sdf_annotate(\"$sdf\", dut);"
    }
    lappend lines \
        "        // a UDP holds its state apart from its net, so each C-element first sees all its inputs at" \
        "        // its start level. Every net is then forced to its start while the drivers settle, so that at" \
        "        // release each driver already equals its net, the enabled stage's alone excepted."
    foreach net $nets level [split [setting $ring] ""] {
        lappend lines "        force dut.$net = 1'b$level;"
    }
    lappend lines "        #$settle;"
    foreach net $nets level [split [dict get $ring start] ""] {
        lappend lines "        force dut.$net = 1'b$level;"
    }
    lappend lines "        #$settle;" "" "        released = \$realtime;" "        armed = 1;"
    foreach net $nets {
        lappend lines "        release dut.$net;"
    }
    lappend lines "        #[expr {$count * $allowance}];" \
        "        \$display(\"stopped %.3f %0d\", \$realtime - released, count);" \
        "        \$finish(0);" "    end" "endmodule"
    return "[join $lines \n]\n"
}

proc icarus_ring::simulate {ring count models folder {sdf ""}} {
    variable generator
    set paths {}
    foreach cell [dict get $ring cells] {
        set path [file join $models $cell.v]
        if {![file isfile $path]} {
            error "[shown $path]: Verilog model of $cell not found"
        }
        lappend paths $path
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found on PATH, and the ring test needs Icarus Verilog"
        }
    }

    file mkdir $folder
    set annotated ""
    if {$sdf ne ""} {
        set annotated [icarus_sdf::copy $sdf [file join $folder icarus.sdf]]
    }
    set bench [put [file join $folder bench.v] [bench $ring $count $annotated]]
    set compiled [file join $folder bench.vvp]
    file delete $compiled

    # the netlist has no timescale of its own, so it follows the bench
    set status [catch {exec iverilog -g2005 -gspecify -o $compiled $bench [dict get $ring netlist] {*}$paths 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    put [file join $folder iverilog.log] "# iverilog output, from $generator\n$output\n"
    set remarks [lsearch -all -inline -not -glob [split [string trim $output] \n] {*: warning: Choosing typ expression.}]
    if {$status || ![file isfile $compiled]} {
        error "iverilog failed: [expr {[llength $remarks] > 0 ? [join [lrange $remarks 0 2] { / }] : $output}]"
    }
    if {[llength $remarks] > 0} {
        error "iverilog: [join [lrange $remarks 0 2] { / }]"
    }

    set status [catch {exec vvp -n $compiled 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    put [file join $folder vvp.log] "# vvp output, from $generator\n$output\n"
    if {$status} {
        error "vvp failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

proc icarus_ring::parse {output watch count} {
    set transitions {}
    set end ""
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} continue
        if {$end ne ""} {
            error "vvp line after the end of the run: '$line'"
        }
        if {[regexp {^transition (\d+\.\d+) (\w+) ([01xz])$} $line -> time net level]} {
            if {$net ni $watch} {
                error "vvp line names $net, which is not a stage output: '$line'"
            }
            lappend transitions [list $time $net $level]
        } elseif {[regexp {^reached (\d+)$} $line -> reached]} {
            if {$reached != $count || [llength $transitions] != $count} {
                error "vvp reports $reached of $count transitions after [llength $transitions] lines of them"
            }
            set end reached
        } elseif {[regexp {^(SDF\M|Error:|Warning:)} $line]} {
            error "vvp reports a problem: '$line'"
        } elseif {[regexp {^stopped (\d+\.\d+) (\d+)$} $line -> time seen]} {
            if {$seen != [llength $transitions]} {
                error "vvp reports $seen transitions at the time cap after [llength $transitions] lines of them"
            }
            set end [list stopped $time]
        } else {
            error "unparsed vvp line '$line'"
        }
    }
    if {$end eq ""} {
        error "vvp output ends after [llength $transitions] transitions without the end of the run"
    }
    return [dict create transitions $transitions end $end]
}

# each transition of the run must be one that the intended functions allow after the ones
# before it, whatever the order of concurrent transitions; an empty result is a pass
proc icarus_ring::follow {ring run count} {
    set states [list [dict get $ring start]]
    set position 0
    foreach transition [dict get $run transitions] {
        lassign $transition time net level
        incr position
        if {$position > $count} {
            return "transition $position ([named $net $level] at $time ns) is past the $count asked for"
        }
        set allowed [allowed $ring $states]
        set event [list $net $level]
        if {![dict exists $allowed $event]} {
            return "transition $position is [named $net $level] at $time ns where the intended functions\
                allow [choices $allowed]"
        }
        set states [lsort -unique [dict get $allowed $event]]
    }
    if {$position < $count} {
        set time [lindex [dict get $run end] 1]
        return "the ring stopped after $position of $count transitions and made no other by the cap at\
            $time ns, where the intended functions allow [choices [allowed $ring $states]]"
    }
    return ""
}

proc icarus_ring::choices {allowed} {
    return [join [lmap event [lsort [dict keys $allowed]] {named {*}$event}] " or "]
}

proc icarus_ring::check {options} {
    set ring [build [dict get $options -netlist] [dict get $options -deck] [dict get $options -stages]]
    set count [dict get $options -events]
    explore $ring
    set sdf [dict get $options -sdf]
    if {$sdf eq "none"} {
        set sdf ""
    } elseif {![file isfile $sdf]} {
        error "[shown $sdf]: SDF not found (-sdf none runs on the models' specify delays alone)"
    }
    set output [simulate $ring $count [dict get $options -models] [dict get $options -run] $sdf]
    return [follow $ring [parse $output [dict get $ring watch] $count] $count]
}

proc icarus_ring::options {arguments} {
    variable root
    variable events
    set options [dict create -netlist [file join $root build blocks ring5 ring5.v] \
        -models [file join $root build verilog] -deck [file join $root benches ring.sp] \
        -stages * -run [file join $root build test icarus_ring] -events $events -sdf ""]
    if {[llength $arguments] % 2} {
        error "options take a value each: '[join $arguments { }]'"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (tclsh tests/icarus_ring.tcl \[-netlist V\] \[-models DIR\] \[-events N\]\
                \[-deck SP\] \[-stages PATTERN\] \[-run DIR\] \[-sdf SDF|none\])"
        }
        dict set options $key $value
    }
    set count [dict get $options -events]
    if {![string is integer -strict $count] || $count < 1} {
        error "-events takes a count of 1 or more, not '$count'"
    }
    foreach key {-netlist -models -deck -run} {
        dict set options $key [file normalize [dict get $options $key]]
    }

    # the routed netlist's own SDF beside it, unless another or none is named
    set sdf [dict get $options -sdf]
    if {$sdf eq ""} {
        set sdf [file rootname [dict get $options -netlist]].sdf
    }
    if {$sdf ne "none"} {
        set sdf [file normalize $sdf]
    }
    dict set options -sdf $sdf
    return $options
}

proc icarus_ring::main {arguments} {
    if {[catch {
        set options [options $arguments]
        check $options
    } problem]} {
        puts "icarus_ring: FAIL: $problem"
        return 1
    }
    if {$problem ne ""} {
        puts "icarus_ring: FAIL: $problem"
        return 1
    }
    set delays [expr {[dict get $options -sdf] eq "none" ? "the models' specify delays" : "[shown [dict get $options -sdf]]"}]
    puts "icarus_ring: PASS, [dict get $options -events] transitions on $delays, each one that the intended functions allow"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [icarus_ring::main $argv]
}
