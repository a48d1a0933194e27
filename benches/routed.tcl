source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] flow spef.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] flow netlist.tcl]

namespace eval routed {
    variable supplies {VDD VSS}
}

proc routed::supply {name} {
    variable supplies
    return [expr {[string toupper $name] in $supplies}]
}

proc routed::signals {ports} {
    set found {}
    foreach port $ports {
        if {![supply $port]} {lappend found $port}
    }
    return $found
}

# net, key and suffix of a SPEF node
proc routed::place {design spef node where} {
    set cut [string first [dict get $spef delimiter] $node]
    if {$cut < 0} {
        if {$node ni [dict get $design ports]} {
            error "$where: node $node is no port of the routed Verilog"
        }
        return [list $node $node ""]
    }
    set head [string range $node 0 [expr {$cut - 1}]]
    set tail [string range $node [expr {$cut + 1}] end]
    if {$head in [dict get $design instances]} {
        set pins [dict get $design pins $head]
        if {![dict exists $pins $tail] || [dict get $pins $tail] eq ""} {
            error "$where: pin $head:$tail has no net in the routed Verilog"
        }
        return [list [dict get $pins $tail] $head:$tail ${head}_$tail]
    }
    if {$head in [dict get $design nets]} {
        return [list $head $head:$tail $tail]
    }
    error "$where: node $node names no instance or net of the routed Verilog"
}

# extracted cells in use
proc routed::cells {design verilog_path extracted} {
    set cells {}
    foreach instance [dict get $design instances] {
        set pins [dict get $design pins $instance]
        if {[dict size $pins] == 0} continue
        set cell [dict get $design cells $instance]
        set where "$verilog_path:[dict get $design lines $instance]"
        set netlist [file join $extracted $cell.spice]
        if {![dict exists $cells $cell]} {
            if {![file readable $netlist]} {
                error "$where: cell $cell of $instance has no extracted netlist $netlist"
            }
            dict set cells $cell [dict create path $netlist ports [ngspice::ports $netlist $cell]]
        }
        set upper [lmap port [dict get $cells $cell ports] {string toupper $port}]
        dict for {pin net} $pins {
            if {[string toupper $pin] ni $upper} {
                error "$where: pin $pin of $instance is no port of $cell in $netlist"
            }
            if {[supply $pin] && ![string equal -nocase $net $pin]} {
                error "$where: supply pin $pin of $instance is on net $net"
            }
        }
    }
    return $cells
}

# home node of each SPEF net
# The port, or else the driver, keeps the net's own name, so that the deck's probes and
# .ic lines on a named net still reach a node.
proc routed::homes {design spef spef_path} {
    set on_net [netlist::connections $design]
    set homes {}
    foreach net [dict get $spef order] {
        set entry [dict get $spef nets $net]
        set where "$spef_path:[dict get $entry line]"
        if {$net ni [dict get $design nets]} {
            error "$where: the SPEF names net $net, which the routed Verilog lacks"
        }
        if {[supply $net]} {
            error "$where: the SPEF holds supply net $net, which the second run takes as ideal"
        }
        set listed {}
        set home ""
        foreach conn [dict get $entry conn] {
            set at "$spef_path:[dict get $conn line]"
            lassign [place $design $spef [dict get $conn node] $at] owner key
            if {$owner ne $net} {
                error "$at: [dict get $conn node] is on net $owner in the routed Verilog, not on $net"
            }
            if {[dict get $conn kind] eq "*I"} {
                set instance [lindex [split $key :] 0]
                set cell [dict get $design cells $instance]
                if {[dict get $conn cell] ni [list "" $cell]} {
                    error "$at: $instance is a [dict get $conn cell] in the SPEF and a $cell in the routed Verilog"
                }
            } elseif {$key ni [dict get $design ports]} {
                error "$at: [dict get $conn node] is no port"
            }
            lappend listed $key
            if {$key in [dict get $design ports] || ($home eq "" && [dict get $conn direction] eq "O")} {
                set home $key
            }
        }
        set wanted [dict get $on_net $net]
        if {$net in [dict get $design ports]} {lappend wanted $net}
        foreach key $wanted {
            if {$key ni $listed} {
                error "$where: $key is on net $net in the routed Verilog but not in its *CONN"
            }
        }
        if {$home eq ""} {set home [lindex $listed 0]}
        dict set homes $net [dict create home $home lumped [expr {[llength [dict get $entry res]] == 0}]]
    }

    foreach net [dict get $design nets] {
        if {[supply $net] || [dict exists $homes $net]} continue
        set count [llength [dict get $on_net $net]]
        if {$net in [dict get $design ports]} {incr count}
        if {$count > 1} {
            error "$spef_path: net $net of the routed Verilog has no *D_NET"
        }
    }
    return $homes
}

proc routed::claim {state name origin} {
    upvar $state work
    set key [string tolower $name]
    if {[dict exists $work names $key] && [dict get $work names $key] ne $origin} {
        error "node name $name stands for both [dict get $work names $key] and $origin"
    }
    dict set work names $key $origin
}

# deck node of a SPEF node
# Pieces away from the home are named NET__SUFFIX, as signoff names the pieces of an RC net.
proc routed::piece {state net key suffix} {
    upvar $state work
    if {![dict exists $work homes $net] || [dict get $work homes $net lumped] || [dict get $work homes $net home] eq $key} {
        return $net
    }
    set name ${net}__$suffix
    claim work $name "$key on net $net"
    if {$name ni [dict get $work pieces $net]} {
        dict set work pieces $net [concat [dict get $work pieces $net] [list $name]]
    }
    return $name
}

# RC elements of the SPEF nets
proc routed::parasitics {design spef spef_path state} {
    upvar $state work
    set lines {}
    set resistors 0
    set capacitors 0
    set coupled {}
    set links {}
    foreach net [dict get $spef order] {
        set entry [dict get $spef nets $net]
        foreach resistor [dict get $entry res] {
            set where "$spef_path:[dict get $resistor line]"
            set ends {}
            foreach node [dict get $resistor nodes] {
                lassign [place $design $spef $node $where] owner key suffix
                if {$owner ne $net} {
                    error "$where: resistor end $node is on net $owner, not on $net"
                }
                lappend ends [piece work $net $key $suffix]
            }
            lassign $ends one other
            dict lappend links $one $other
            dict lappend links $other $one
            set ohms [expr {[dict get $resistor value] * [dict get $spef resistance_unit]}]
            lappend lines "R[incr resistors] [join $ends { }] [format %.6g $ohms]"
        }

        foreach capacitor [dict get $entry cap] {
            set where "$spef_path:[dict get $capacitor line]"
            set ends {}
            set owners {}
            foreach node [dict get $capacitor nodes] {
                lassign [place $design $spef $node $where] owner key suffix
                lappend owners $owner
                lappend ends [piece work $owner $key $suffix]
            }
            if {$net ni $owners} {
                error "$where: capacitor on [join [dict get $capacitor nodes] { and }] has no node on net $net"
            }
            set farads [expr {[dict get $capacitor value] * [dict get $spef capacitance_unit]}]
            if {[llength $ends] == 1} {
                if {$farads > 0} {lappend lines "C[incr capacitors] [lindex $ends 0] VSS [format %.6g $farads]"}
                continue
            }
            # OpenRCX lists a coupling under both of its nets, so a second listing is only compared
            set pair [lsort $ends]
            if {[dict exists $coupled $pair]} {
                set before [dict get $coupled $pair]
                if {abs($before - $farads) > 1e-6 * max($before, $farads)} {
                    error "$where: coupling between [join [dict get $capacitor nodes] { and }] is [format %.7g $farads] F here and [format %.7g $before] F before"
                }
                continue
            }
            dict set coupled $pair $farads
            if {$farads > 0} {lappend lines "C[incr capacitors] [join $ends { }] [format %.6g $farads]"}
        }
    }

    # checked once every net is read, because a later net's coupling can add a piece
    foreach net [dict get $spef order] {
        if {[dict get $work homes $net lumped]} continue
        set reached [list $net]
        set queue [list $net]
        while {[llength $queue] > 0} {
            set queue [lassign $queue here]
            if {![dict exists $links $here]} continue
            foreach there [dict get $links $here] {
                if {$there ni $reached} {
                    lappend reached $there
                    lappend queue $there
                }
            }
        }
        foreach name [dict get $work pieces $net] {
            if {$name ni $reached} {
                error "$spef_path:[dict get $spef nets $net line]: node $name of net $net is not reached through its *RES"
            }
        }
    }
    return $lines
}

# routed block subcircuit
# Its ports are the Verilog's signal ports in order, then VDD and VSS, which is the order
# of the CDL that the bench's instance lines follow.
proc routed::block {verilog_path spef_path extracted} {
    set design [netlist::read $verilog_path]

    # routed::place takes each port as a net of its own, so a port joined to another net is refused
    foreach assign [dict get $design assigns] {
        lassign $assign line left right
        error "$verilog_path:$line: assign $left = $right joins two nets, and the second run takes a routed block without assigns"
    }
    set spef [spef::read $spef_path]
    set top [dict get $design top]
    if {[dict get $spef design] ne $top} {
        error "$spef_path is for design '[dict get $spef design]', $verilog_path for $top"
    }
    set cells [cells $design $verilog_path $extracted]

    set work [dict create homes [homes $design $spef $spef_path] names {} pieces {}]
    foreach supply {VDD VSS} {claim work $supply supply}
    foreach net [dict get $design nets] {
        if {[supply $net]} continue
        claim work $net "net $net"
        dict set work pieces $net [list $net]
    }

    set lines [list ".subckt $top [join [signals [dict get $design ports]] { }] VDD VSS"]
    foreach instance [dict get $design instances] {
        if {![dict exists $cells [dict get $design cells $instance]]} continue
        set cell [dict get $design cells $instance]
        set pins [dict get $design pins $instance]
        set nodes {}
        foreach port [dict get $cells $cell ports] {
            set pin [lsearch -inline -exact -nocase [dict keys $pins] $port]
            if {[supply $port]} {
                lappend nodes [string toupper $port]
            } elseif {$pin eq "" || [dict get $pins $pin] eq ""} {
                claim work ${instance}_$port "open pin $instance:$port"
                lappend nodes ${instance}_$port
            } else {
                lappend nodes [piece work [dict get $pins $pin] $instance:$pin ${instance}_$pin]
            }
        }
        lappend lines "X$instance [join $nodes { }] $cell"
    }
    lappend lines {*}[parasitics $design $spef $spef_path work] ".ends $top"

    set includes [lmap cell [dict keys $cells] {dict get $cells $cell path}]
    return [dict create top $top ports [dict get $design ports] lines $lines pieces [dict get $work pieces] includes $includes]
}
