source [file join [file dirname [file dirname [file normalize [info script]]]] char function.tcl]

namespace eval icarus_ring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator tests/icarus_ring.tcl
    variable events 40
    # each setup phase in ns, far longer than any cell's slowest delay
    variable settle 20
    # simulated ns allowed for each transition before the ring counts as stopped
    variable allowance 50
}

proc icarus_ring::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: $what not found"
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

# structural netlist

# one module of named connections to scalar nets, as the router writes it
proc icarus_ring::read_netlist {path} {
    set text [slurp $path netlist]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text

    set modules [regexp -all -inline {\mmodule\s+([A-Za-z_]\w*)\s*\(([^)]*)\)\s*;(.*?)\mendmodule\M} $text]
    set count [llength [regexp -all -inline {\mmodule\M} $text]]
    if {$count != 1 || [llength $modules] != 4} {
        error "$path: one module expected, found $count"
    }
    lassign $modules - name port_text body
    set ports [regexp -all -inline {[^\s,]+} $port_text]
    foreach port $ports {
        if {![regexp {^[A-Za-z_]\w*$} $port]} {
            error "$path: port '$port' is not a plain name"
        }
    }

    set nets $ports
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|inout|wire)\s+(.*)$} $statement -> kind names]} {
            if {[string match {*\[*} $names]} {
                error "$path: '$statement' declares a bus, and only scalar nets are taken"
            }
            foreach net [regexp -all -inline {[^\s,]+} $names] {
                if {![regexp {^[A-Za-z_]\w*$} $net]} {
                    error "$path: cannot read net '$net' in '$statement'"
                }
                if {$kind eq "wire"} {
                    lappend nets $net
                } elseif {$net ni $ports} {
                    error "$path: $kind $net is not in the port list of $name"
                }
            }
        } elseif {[regexp {^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)$} $statement -> cell instance connections]} {
            if {[dict exists $instances $instance]} {
                error "$path: instance $instance is placed twice"
            }
            set pins {}
            set rest [regsub -all {\.\s*[A-Za-z_]\w*\s*\(\s*[A-Za-z_]?\w*\s*\)} $connections ""]
            if {[string trim [string map {, ""} $rest]] ne ""} {
                error "$path: cannot read the connections of $instance: '[string trim $connections]'"
            }
            foreach {- pin net} [regexp -all -inline {\.\s*([A-Za-z_]\w*)\s*\(\s*([A-Za-z_]?\w*)\s*\)} $connections] {
                if {[dict exists $pins $pin]} {
                    error "$path: $instance connects $pin twice"
                }
                if {$net ne "" && $net ni $nets} {
                    error "$path: $instance connects $pin to $net, which is not declared"
                }
                if {$net ne ""} {dict set pins $pin $net}
            }
            dict set instances $instance [dict create cell $cell pins $pins]
        } else {
            error "$path: cannot read '$statement'"
        }
    }
    return [dict create name $name ports $ports nets $nets instances $instances]
}

# start from the deck's .ic statement, with {vdd} as 1
proc icarus_ring::read_start {path} {
    set statements {}
    set current ""
    foreach line [split [slurp $path deck] \n] {
        set line [string trim $line]
        if {[string match -nocase .ic* $line] && [regexp -nocase {^\.ic\s} $line]} {
            if {$current ne ""} {lappend statements $current}
            set current [string range $line 3 end]
        } elseif {$current ne "" && [string index $line 0] eq "+"} {
            append current " " [string range $line 1 end]
        } elseif {$current ne "" && [string index $line 0] ne "*"} {
            lappend statements $current
            set current ""
        }
    }
    if {$current ne ""} {lappend statements $current}
    if {[llength $statements] != 1} {
        error "$path: one .ic statement expected, found [llength $statements]"
    }

    set text [lindex $statements 0]
    set rest [regsub -all {v\(\s*[^()\s]+\s*\)\s*=\s*(\{vdd\}|\S+)} $text ""]
    if {[string trim $rest] ne ""} {
        error "$path: cannot read '[string trim $rest]' in the .ic statement"
    }
    set start {}
    foreach {- node value} [regexp -all -inline {v\(\s*([^()\s]+)\s*\)\s*=\s*(\{vdd\}|\S+)} $text] {
        # a node inside the block's instance is named by its net
        set net [lindex [split $node .] end]
        if {$value eq "{vdd}"} {
            set level 1
        } elseif {$value eq "0"} {
            set level 0
        } else {
            error "$path: v($node) is '$value', and a start level is 0 or {vdd}"
        }
        if {[dict exists $start $net] && [dict get $start $net] != $level} {
            error "$path: the .ic statement sets $net twice"
        }
        dict set start $net $level
    }
    return $start
}

# cells and the ring

proc icarus_ring::load_cells {netlist netlist_path} {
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
                error "$netlist_path: $instance is of $cell, an unknown cell (no [shown $path])"
            }
            dict set circuits $cell [topology::load $path]
        }
        set circuit [dict get $circuits $cell]
        set inputs [function::pins $circuit input]
        set outputs [function::pins $circuit output]
        foreach pin [dict keys $pins] {
            if {$pin ni $inputs && $pin ni $outputs} {
                error "$netlist_path: $instance connects $pin, which is not a signal pin of $cell"
            }
        }
        if {[llength $inputs] + [llength $outputs] == 0} continue
        set type [dict get $circuit function type]
        if {$type ni {comb const celement}} {
            error "$netlist_path: $instance is of $cell, whose function is $type"
        }
        if {$type eq "celement" && [dict get $circuit function invert]} {
            error "$netlist_path: $instance is of $cell, a gated C-element, which the reference cannot follow"
        }
        foreach pin $inputs {
            if {![dict exists $pins $pin]} {
                error "$netlist_path: input $pin of $instance is not connected"
            }
        }
        foreach pin $outputs {
            if {![dict exists $pins $pin]} continue
            set net [dict get $pins $pin]
            if {[dict exists $drivers $net]} {
                error "$netlist_path: $net is driven by both [dict get $drivers $net] and $instance"
            }
            dict set drivers $net $instance
        }
        dict set gates $instance [dict create cell $cell circuit $circuit type $type inputs $inputs \
            outputs $outputs pins $pins]
    }
    foreach instance [dict keys $gates] {
        foreach pin [dict get $gates $instance inputs] {
            set net [dict get $gates $instance pins $pin]
            if {![dict exists $drivers $net]} {
                error "$netlist_path: $net, input $pin of $instance, has no driver in the block"
            }
        }
    }
    return [list $gates $drivers]
}

# outputs of one gate in a state, as net value pairs
proc icarus_ring::fire {ring gate state} {
    set index [dict get $ring index]
    set vector ""
    foreach pin [dict get $gate inputs] {
        append vector [string index $state [dict get $index [dict get $gate pins $pin]]]
    }
    set result {}
    set pins [dict get $gate pins]
    if {[dict get $gate type] eq "celement"} {
        set net [dict get $pins Y]
        set before [string index $state [dict get $index $net]]
        set value [function::intended [dict get $gate circuit] [dict get $gate inputs] $vector $before]
        if {$value ni {0 1}} {
            error "[dict get $gate cell] gives '$value' for inputs $vector"
        }
        return [list $net $value]
    }
    set values [function::intended [dict get $gate circuit] [dict get $gate inputs] $vector ""]
    foreach pin [dict get $gate outputs] value [split $values ""] {
        if {![dict exists $pins $pin]} continue
        if {$value ni {0 1}} {
            error "[dict get $gate cell] gives '$values' for inputs $vector"
        }
        lappend result [dict get $pins $pin] $value
    }
    return $result
}

proc icarus_ring::excited {ring state} {
    set index [dict get $ring index]
    set moves {}
    dict for {instance gate} [dict get $ring gates] {
        foreach {net value} [fire $ring $gate $state] {
            if {[string index $state [dict get $index $net]] ne $value} {
                lappend moves [list $instance $net $value]
            }
        }
    }
    return $moves
}

proc icarus_ring::move {ring state net value} {
    set position [dict get $ring index $net]
    return [string replace $state $position $position $value]
}

proc icarus_ring::build {netlist_path deck_path {stages stage*}} {
    set netlist [read_netlist $netlist_path]
    lassign [load_cells $netlist $netlist_path] gates drivers
    if {[dict size $gates] == 0} {
        error "$netlist_path: no cell with signal pins"
    }
    set nets [lsort [dict keys $drivers]]
    set index {}
    set position 0
    foreach net $nets {dict set index $net $position; incr position}
    set watch {}
    set stateful {}
    dict for {instance gate} $gates {
        if {[dict get $gate type] ne "celement"} continue
        lappend stateful $instance
        if {[string match $stages $instance]} {
            if {![dict exists $gate pins Y]} {
                error "$netlist_path: stage $instance has no output net"
            }
            lappend watch [dict get $gate pins Y]
        }
    }
    if {[llength $watch] == 0} {
        error "$netlist_path: no C-element named $stages to follow"
    }
    set ring [dict create name [dict get $netlist name] gates $gates drivers $drivers nets $nets index $index \
        watch [lsort $watch] stateful $stateful netlist $netlist_path deck $deck_path]

    # C-element outputs come from the deck, the others from their drivers
    set given [read_start $deck_path]
    set levels {}
    dict for {node level} $given {
        set found [lsearch -all -inline -nocase -exact $nets $node]
        if {[llength $found] == 0} {
            error "$deck_path: the .ic statement sets $node, which no cell of [dict get $ring name] drives"
        }
        dict set levels [lindex $found 0] $level
    }
    foreach net $watch {
        if {![dict exists $levels $net]} {
            error "$deck_path: the .ic statement does not set $net, a C-element output"
        }
    }
    set state ""
    foreach net $nets {
        append state [expr {[dict exists $levels $net] ? [dict get $levels $net] : "-"}]
    }
    for {set pass 0} {[string first - $state] >= 0 && $pass <= [llength $nets]} {incr pass} {
        dict for {instance gate} $gates {
            if {[dict get $gate type] eq "celement"} continue
            set known 1
            foreach pin [dict get $gate inputs] {
                if {[string index $state [dict get $index [dict get $gate pins $pin]]] eq "-"} {set known 0}
            }
            if {!$known} continue
            foreach {net value} [fire $ring $gate $state] {
                set state [move $ring $state $net $value]
            }
        }
    }
    if {[string first - $state] >= 0} {
        set open [lmap net $nets {expr {[string index $state [dict get $index $net]] eq "-" ? $net : [continue]}}]
        error "$deck_path: the start leaves [join $open {, }] unknown"
    }
    dict for {instance gate} $gates {
        if {[dict get $gate type] eq "celement"} continue
        foreach {net value} [fire $ring $gate $state] {
            if {[string index $state [dict get $index $net]] ne $value} {
                error "$deck_path: the start sets $net to [string index $state [dict get $index $net]],\
                    but $instance ([dict get $gate cell]) drives $value from it"
            }
        }
    }
    dict set ring start $state
    return $ring
}

# reference order

proc icarus_ring::word {value} {
    return [dict get {0 fall 1 rise} $value]
}

# every state reached from the given ones by gates other than the followed outputs
proc icarus_ring::closure {ring states} {
    set watch [dict get $ring watch]
    set seen {}
    set edges {}
    set queue $states
    foreach state $states {dict set seen $state {}}
    while {[llength $queue] > 0} {
        set queue [lassign $queue state]
        set next {}
        foreach move [excited $ring $state] {
            lassign $move instance net value
            if {$net in $watch} continue
            set after [move $ring $state $net $value]
            lappend next $after
            if {![dict exists $seen $after]} {
                dict set seen $after {}
                lappend queue $after
            }
        }
        dict set edges $state $next
    }
    return $edges
}

proc icarus_ring::reference {ring count} {
    set watch [dict get $ring watch]
    set states [list [dict get $ring start]]
    set order {}
    while {[llength $order] < $count} {
        set done [llength $order]
        set edges [closure $ring $states]
        set found {}
        dict for {state next} $edges {
            foreach move [excited $ring $state] {
                lassign $move instance net value
                if {$net in $watch} {dict lappend found "$net $value" $state}
            }
        }
        if {[dict size $found] == 0} {
            error "the intended ring stops after $done transitions"
        }
        if {[dict size $found] > 1} {
            set names [lmap event [dict keys $found] {string cat [lindex $event 0] " " [word [lindex $event 1]]}]
            error "the order is not unique after $done transitions: [join $names { or }] can come next"
        }
        set event [lindex [dict keys $found] 0]
        lassign $event net value
        set enabled [lsort -unique [dict get $found $event]]
        set label "$net [word $value]"

        # once enabled it stays so, and no order of the other gates can avoid it
        foreach state $enabled {
            foreach after [dict get $edges $state] {
                if {$after ni $enabled} {
                    error "after $done transitions another gate can withdraw $label"
                }
            }
        }
        set reach [dict create {*}[concat {*}[lmap state $enabled {list $state {}}]]]
        set grown 1
        while {$grown} {
            set grown 0
            dict for {state next} $edges {
                if {[dict exists $reach $state]} continue
                foreach after $next {
                    if {[dict exists $reach $after]} {
                        dict set reach $state {}
                        set grown 1
                        break
                    }
                }
            }
        }
        if {[dict size $reach] != [dict size $edges]} {
            error "after $done transitions the ring can stop before $label"
        }

        set states [lsort -unique [lmap state $enabled {move $ring $state $net $value}]]
        lappend order [list $net $value]
    }
    return $order
}

# Icarus run

proc icarus_ring::models {ring folder} {
    set cells [lsort -unique [lmap {instance entry} [dict get [read_netlist [dict get $ring netlist]] instances] {
        dict get $entry cell}]]
    set paths {}
    foreach cell $cells {
        set path [file join $folder $cell.v]
        if {![file isfile $path]} {
            error "[shown $path]: Verilog model of $cell not found"
        }
        lappend paths $path
    }
    return $paths
}

# start values that set or reset every C-element: all its inputs at its start level
proc icarus_ring::setting {ring} {
    set index [dict get $ring index]
    set start [dict get $ring start]
    set levels {}
    set wanted_by {}
    foreach instance [dict get $ring stateful] {
        set gate [dict get $ring gates $instance]
        set level [string index $start [dict get $index [dict get $gate pins Y]]]
        foreach pin [dict get $gate inputs] {
            set net [dict get $gate pins $pin]
            if {[dict exists $levels $net] && [dict get $levels $net] != $level} {
                error "$net feeds [dict get $wanted_by $net], held at [dict get $levels $net], and $instance,\
                    held at $level, so one force cannot set both"
            }
            dict set levels $net $level
            dict set wanted_by $net $instance
        }
    }
    set setting ""
    foreach net [dict get $ring nets] {
        append setting [expr {[dict exists $levels $net] ? [dict get $levels $net] : [string index $start [dict get $index $net]]}]
    }
    return $setting
}

proc icarus_ring::bench {ring count} {
    variable generator
    variable settle
    variable allowance
    set nets [dict get $ring nets]
    set start [dict get $ring start]
    set setting [setting $ring]
    set lines [list "// generated by $generator from [shown [dict get $ring netlist]] and [shown [dict get $ring deck]]" \
        "`timescale 1ns/1ps" "" "module icarus_ring_bench;" "    [dict get $ring name] dut ();" "" \
        "    integer count = 0;" "    reg armed = 0;" "    real released = 0;" ""]

    lappend lines "    // transitions after release"
    foreach net [dict get $ring watch] {
        lappend lines "    always @(dut.$net) if (armed) begin" \
            "        \$display(\"transition %.3f $net %b\", \$realtime - released, dut.$net);" \
            "        count = count + 1;" \
            "        if (count == $count) begin" \
            "            \$display(\"reached %0d\", count);" \
            "            \$finish(0);" \
            "        end" \
            "    end"
    }
    lappend lines ""

    lappend lines "    initial begin" \
        "        // a UDP keeps its state apart from its net, so every C-element first sees all its inputs" \
        "        // at its start level. Then every net is forced to its start while the drivers settle, so at" \
        "        // release each driver equals its net, the enabled stage's alone excepted, and no gate reads" \
        "        // a stale value."
    foreach net $nets bit [split $setting ""] {
        lappend lines "        force dut.$net = 1'b$bit;"
    }
    lappend lines "        #$settle;"
    foreach net $nets bit [split $start ""] {
        lappend lines "        force dut.$net = 1'b$bit;"
    }
    lappend lines "        #$settle;" "        released = \$realtime;" "        armed = 1;"
    foreach net $nets {
        lappend lines "        release dut.$net;"
    }
    lappend lines "        #[expr {$count * $allowance}];" \
        "        \$display(\"stopped %.3f %0d\", \$realtime - released, count);" \
        "        \$finish(0);" "    end" "endmodule"
    return "[join $lines \n]\n"
}

proc icarus_ring::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name not found on PATH, Icarus Verilog is needed"
    }
}

proc icarus_ring::simulate {ring count models folder} {
    set paths [models $ring $models]
    tool iverilog
    tool vvp
    file mkdir $folder
    set bench [put [file join $folder bench.v] [bench $ring $count]]
    set compiled [file join $folder bench.vvp]
    file delete $compiled

    # the netlist comes after the bench, whose timescale it takes
    set status [catch {exec iverilog -g2005 -gspecify -o $compiled $bench [dict get $ring netlist] {*}$paths 2>@1} output]
    put [file join $folder iverilog.log] $output
    set remarks [lsearch -all -inline -not -glob [split [string trim $output] \n] {*: warning: Choosing typ expression.}]
    if {$status || ![file isfile $compiled]} {
        error "iverilog failed: [join [lrange $remarks 0 4] { | }]"
    }
    if {[llength $remarks] > 0} {
        error "iverilog: [join [lrange $remarks 0 4] { | }]"
    }
    set status [catch {exec vvp -n $compiled 2>@1} output]
    put [file join $folder vvp.log] $output
    if {$status} {
        error "vvp failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# transitions and the end of the run from vvp's output
proc icarus_ring::parse {output watch count} {
    set transitions {}
    set end ""
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} continue
        if {$end ne ""} {
            error "vvp line after the end of the run: '$line'"
        }
        if {[regexp {^transition (\d+\.\d+) (\S+) ([01xz])$} $line -> time net value]} {
            if {$net ni $watch} {
                error "vvp line names $net, which is not followed: '$line'"
            }
            lappend transitions [list $time $net $value]
        } elseif {[regexp {^reached (\d+)$} $line -> reached]} {
            if {$reached != $count || [llength $transitions] != $count} {
                error "vvp reports $reached transitions of $count after reading [llength $transitions]"
            }
            set end reached
        } elseif {[regexp {^stopped (\d+\.\d+) (\d+)$} $line -> time seen]} {
            if {$seen != [llength $transitions]} {
                error "vvp reports $seen transitions when stopped after reading [llength $transitions]"
            }
            set end [list stopped $time]
        } else {
            error "unparsed vvp line '$line'"
        }
    }
    if {$end eq ""} {
        error "vvp output ends without the end of the run after [llength $transitions] transitions"
    }
    return [dict create transitions $transitions end $end]
}

proc icarus_ring::named {net value} {
    return [expr {$value in {0 1} ? "$net [word $value]" : "$net to $value"}]
}

proc icarus_ring::compare {order run} {
    set count [llength $order]
    set position 0
    foreach transition [dict get $run transitions] wanted $order {
        incr position
        if {$transition eq ""} break
        lassign $transition time net value
        if {$wanted eq ""} {
            return "transition $position ($net at $time ns) comes after the $count asked for"
        }
        if {$net ne [lindex $wanted 0] || $value ne [lindex $wanted 1]} {
            return "transition $position is [named $net $value] at $time ns, the intended order has\
                [named {*}$wanted]"
        }
    }
    set seen [llength [dict get $run transitions]]
    if {$seen < $count} {
        set time [lindex [dict get $run end] 1]
        return "the ring stopped after $seen of $count transitions (none by $time ns), the next intended is\
            [named {*}[lindex $order $seen]]"
    }
    return ""
}

proc icarus_ring::check {options} {
    set ring [build [dict get $options -netlist] [dict get $options -deck] [dict get $options -stages]]
    set count [dict get $options -events]
    set order [reference $ring $count]
    set folder [dict get $options -run]
    variable generator
    set lines [list "# generated by $generator from [shown [dict get $ring netlist]] and [shown [dict get $ring deck]]"]
    set position 0
    foreach event $order {lappend lines "[incr position] [named {*}$event]"}
    put [file join $folder reference.txt] "[join $lines \n]\n"

    set output [simulate $ring $count [dict get $options -models] $folder]
    set run [parse $output [dict get $ring watch] $count]
    return [compare $order $run]
}

proc icarus_ring::options {arguments} {
    variable root
    variable events
    set options [dict create -netlist [file join $root build blocks ring5 ring5.v] \
        -models [file join $root build verilog] -deck [file join $root benches ring.sp] \
        -run [file join $root build test icarus_ring] -events $events -stages stage*]
    if {[llength $arguments] % 2} {
        error "options come in pairs: '[join $arguments { }]'"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (usage: tclsh tests/icarus_ring.tcl \[-netlist V\] \[-models DIR\]\
                \[-events N\] \[-deck SP\] \[-stages PATTERN\] \[-run DIR\])"
        }
        dict set options $key $value
    }
    set count [dict get $options -events]
    if {![string is integer -strict $count] || $count < 1} {
        error "-events takes a count of 1 or more, got '$count'"
    }
    foreach key {-netlist -models -deck -run} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    return $options
}

proc icarus_ring::main {arguments} {
    if {[catch {
        set options [options $arguments]
        set problem [check $options]
    } problem_text]} {
        puts "icarus_ring: FAIL: $problem_text"
        return 1
    }
    if {$problem ne ""} {
        puts "icarus_ring: FAIL: $problem"
        return 1
    }
    puts "icarus_ring: PASS, [dict get $options -events] transitions in the intended order"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [icarus_ring::main $argv]
}
