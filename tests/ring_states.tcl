source [file join [file dirname [file dirname [file normalize [info script]]]] char function.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] flow netlist.tcl]

namespace eval ring_states {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    namespace export shown
}

proc ring_states::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# start

# the block's start from the deck's .ic statements, each node at 0 or {vdd}; nodes of other
# instances are passed over, and a top-level node counts when it is on a signal port of the block
proc ring_states::read_start {path module ports} {
    set where [shown $path]
    set statements {}
    set number 0
    foreach line [split [charfiles::slurp $path deck] \n] {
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

proc ring_states::load_gates {design where} {
    variable root
    set circuits {}
    set gates {}
    set drivers {}
    foreach instance [lsort [dict get $design instances]] {
        set cell [dict get $design cells $instance]
        set pins [dict filter [dict get $design pins $instance] value ?*]
        set at $where:[dict get $design lines $instance]
        if {![dict exists $circuits $cell]} {
            set path [file join $root cells $cell.tcl]
            if {![file isfile $path]} {
                error "$at: $instance is of $cell, an unknown cell (no [shown $path])"
            }
            dict set circuits $cell [topology::load $path]
        }
        set circuit [dict get $circuits $cell]
        set inputs [function::pins $circuit input]
        set outputs [function::pins $circuit output]
        foreach pin [dict keys $pins] {
            if {$pin ni $inputs && $pin ni $outputs} {
                error "$at: $instance connects $pin, which is not a signal pin of $cell"
            }
        }
        if {[llength $inputs] + [llength $outputs] == 0} continue

        set function [dict get $circuit function]
        set type [dict get $function type]
        if {$type ni {comb const celement}} {
            error "$at: $instance is of $cell, whose function is $type"
        }
        if {$type eq "celement" && ([dict get $function invert] || [dict size [dict get $function enable]] > 0)} {
            error "$at: $instance is of $cell, a gated C-element, which the reference cannot follow"
        }
        foreach pin $inputs {
            if {![dict exists $pins $pin]} {
                error "$at: input $pin of $instance is not connected"
            }
        }
        foreach pin $outputs {
            if {![dict exists $pins $pin]} continue
            set net [dict get $pins $pin]
            if {[dict exists $drivers $net]} {
                error "$at: $net is driven by both [dict get $drivers $net] and $instance"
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
                error "$where:[dict get $design lines $instance]: $net, input $pin of $instance, has no driver in the block"
            }
        }
    }
    return [list $gates $drivers]
}

# the gate's intended outputs in a state, as net level pairs
proc ring_states::fire {ring gate state} {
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

proc ring_states::excited {ring state} {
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

proc ring_states::move {ring state net level} {
    set position [dict get $ring index $net]
    return [string replace $state $position $position $level]
}

proc ring_states::level {ring state net} {
    return [string index $state [dict get $ring index $net]]
}

proc ring_states::build {netlist_path deck_path {stages *}} {
    set where [shown $netlist_path]
    set design [netlist::read $netlist_path]
    lassign [load_gates $design $where] gates drivers
    if {[dict size $gates] == 0} {
        error "$where: no cell with signal pins"
    }
    set nets [lsort [dict keys $drivers]]

    # the bench forces every driven net by its Verilog name, which must then be plain or a bus bit
    foreach net $nets {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $net]} {
            error "$where: net $net has an escaped name, which the bench cannot force"
        }
    }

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
    set cells [lsort -unique [dict values [dict get $design cells]]]
    set ring [dict create name [dict get $design top] cells $cells gates $gates nets $nets index $index \
        watch [lsort -dictionary $watch] stateful $stateful netlist $netlist_path deck $deck_path]

    # C-element outputs from the deck, the other nets from their drivers where the deck is silent
    set where [shown $deck_path]
    set state [string repeat - [llength $nets]]
    dict for {node level} [read_start $deck_path [dict get $design top] [dict get $design ports]] {
        set found [lsearch -inline -nocase -exact [dict get $design nets] $node]
        if {$found ne ""} {
            set found [lsearch -inline -exact $nets [netlist::name $design $found]]
        }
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

proc ring_states::named {net level} {
    return [expr {$level in {0 1} ? "$net [dict get {0 fall 1 rise} $level]" : "$net to $level"}]
}

# the states reached through gates other than the stages, with each one's successors
proc ring_states::closure {ring states} {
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
proc ring_states::explore {ring} {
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

proc ring_states::describe {ring state} {
    return [join [lmap net [dict get $ring watch] {string cat $net = [level $ring $state $net]}] " "]
}

# the followed transitions that the intended functions allow next, each with the states it leaves
proc ring_states::allowed {ring states} {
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

# each transition of the run must be one that the intended functions allow after the ones
# before it, whatever the order of concurrent transitions; an empty result is a pass
proc ring_states::follow {ring run count} {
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

proc ring_states::choices {allowed} {
    return [join [lmap event [lsort [dict keys $allowed]] {named {*}$event}] " or "]
}
