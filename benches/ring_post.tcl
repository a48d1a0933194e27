source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

namespace eval ring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches ring.sp]
    variable extracted [file join $root build extracted]
    variable builds [file join $root build blocks]
    variable blocks {ring5 ring5_kit}
    variable figure rate_mhz
    variable kit_figure kit_rate_mhz
    variable supplies {VDD VSS}
    variable identifier {[A-Za-z_][A-Za-z0-9_$]*}
    # the supply and temperature that the second run takes, each above its low bound and at most its high one
    variable bounds {
        vdd {0 1.5 {a supply above 0 V and at most 1.5 V, the largest drain-source voltage that the kit's models state for its 1.2 V thin-oxide devices}}
        temp {-273.15 200 {a temperature above absolute zero, -273.15 C, and at most 200 C, well past the hottest corner's 125 C}}
    }
}

proc ring::supply {name} {
    variable supplies
    return [expr {[string toupper $name] in $supplies}]
}

proc ring::signals {ports} {
    set found {}
    foreach port $ports {
        if {![supply $port]} {lappend found $port}
    }
    return $found
}

# routed Verilog

# statements with their line numbers
proc ring::statements {path text} {
    # comments are blanked, not cut, so that line numbers hold
    regsub -all {//[^\n]*} $text {} text
    while {[set start [string first /* $text]] >= 0} {
        set end [string first */ $text [expr {$start + 2}]]
        if {$end < 0} {
            set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
            error "$path:$line: unclosed comment"
        }
        set comment [string range $text $start [expr {$end + 1}]]
        set text [string replace $text $start [expr {$end + 1}] [regsub -all {[^\n]} $comment { }]]
    }

    set statements {}
    set line 1
    set position 0
    while {[set end [string first ";" $text $position]] >= 0} {
        set chunk [string range $text $position [expr {$end - 1}]]
        regexp {^\s*} $chunk lead
        lappend statements [list [expr {$line + [regexp -all \n $lead]}] [string trim $chunk]]
        incr line [regexp -all \n $chunk]
        set position [expr {$end + 1}]
    }
    set rest [string range $text $position end]
    regexp {^\s*} $rest lead
    lappend statements [list [expr {$line + [regexp -all \n $lead]}] [string trim $rest]]
    return $statements
}

proc ring::verilog {path} {
    variable identifier
    set name "($identifier)"
    set text [charfiles::slurp $path "routed Verilog"]
    set design [dict create top "" ports {} directions {} nets {} instances {} cells {} pins {} lines {}]
    set ended 0

    foreach statement [statements $path $text] {
        lassign $statement line body
        if {$body eq ""} continue
        if {$ended} {
            error "$path:$line: cannot read '$body' after endmodule"
        }
        if {[dict get $design top] eq ""} {
            if {![regexp "^module\\s+$name\\s*(?:\\((.*)\\))?\$" $body -> top ports]} {
                error "$path:$line: cannot read '$body' where the module should start"
            }
            dict set design top $top
            foreach port [split $ports ,] {
                set port [string trim $port]
                if {![regexp "^$identifier\$" $port]} {
                    error "$path:$line: cannot read port '$port'"
                }
                dict lappend design ports $port
                dict lappend design nets $port
            }
            continue
        }
        if {$body eq "endmodule"} {
            set ended 1
            continue
        }
        if {[regexp {^(input|output|inout)\s+(.*)$} $body -> direction names]} {
            foreach port [split $names ,] {
                set port [string trim $port]
                if {$port ni [dict get $design ports]} {
                    error "$path:$line: cannot read '$body': '$port' is not a port of [dict get $design top]"
                }
                dict set design directions $port $direction
            }
            continue
        }
        if {[regexp {^wire\s+(.*)$} $body -> names]} {
            foreach net [split $names ,] {
                set net [string trim $net]
                if {![regexp "^$identifier\$" $net]} {
                    error "$path:$line: cannot read wire '$net'"
                }
                if {$net in [dict get $design nets]} {
                    error "$path:$line: net $net is declared twice"
                }
                dict lappend design nets $net
            }
            continue
        }
        if {[regexp "^$name\\s+$name\\s*\\((.*)\\)\$" $body -> cell instance connections]} {
            if {$instance in [dict get $design instances]} {
                error "$path:$line: instance $instance appears twice"
            }
            set pins {}
            regsub -all {\s} $connections {} connections
            if {$connections ne ""} {
                foreach connection [split $connections ,] {
                    if {![regexp "^\\.$name\\((${identifier})?\\)\$" $connection -> pin net]} {
                        error "$path:$line: cannot read connection '$connection' of $instance"
                    }
                    if {[dict exists $pins $pin]} {
                        error "$path:$line: pin $pin of $instance is connected twice"
                    }
                    dict set pins $pin $net
                }
            }
            dict lappend design instances $instance
            dict set design cells $instance $cell
            dict set design pins $instance $pins
            dict set design lines $instance $line
            continue
        }
        error "$path:$line: cannot read '$body'"
    }

    if {[dict get $design top] eq ""} {
        error "$path: no module"
    }
    if {!$ended} {
        error "$path: no endmodule"
    }
    foreach port [dict get $design ports] {
        if {![dict exists $design directions $port]} {
            error "$path: port $port has no direction"
        }
    }
    foreach instance [dict get $design instances] {
        dict for {pin net} [dict get $design pins $instance] {
            if {$net ne "" && $net ni [dict get $design nets]} {
                error "$path:[dict get $design lines $instance]: $instance.$pin connects to $net, which is not declared"
            }
        }
    }
    return $design
}

# instance pins by net
proc ring::connections {design} {
    set found {}
    foreach net [dict get $design nets] {dict set found $net {}}
    foreach instance [dict get $design instances] {
        dict for {pin net} [dict get $design pins $instance] {
            if {$net ne ""} {dict lappend found $net $instance:$pin}
        }
    }
    return $found
}

# SPEF

proc ring::spef {path} {
    set text [charfiles::slurp $path SPEF]
    set spef [dict create design "" delimiter : cunit "" runit "" names {} nets {} order {}]
    set section header
    set net ""
    set number 0
    set units {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6 OHM 1 KOHM 1e3}

    foreach line [split $text \n] {
        incr number
        regsub {//.*$} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set key [lindex $fields 0]
        set where "$path:$number"

        switch -- $key {
            *SPEF - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW - *DIVIDER - *BUS_DELIMITER - *T_UNIT - *L_UNIT {
                if {$section ne "header"} {error "$where: $key after the header"}
                continue
            }
            *DESIGN {
                if {[llength $fields] != 2} {error "$where: cannot read '[string trim $line]'"}
                dict set spef design [string trim [lindex $fields 1] \"]
                continue
            }
            *DELIMITER {
                if {[llength $fields] != 2 || [string length [lindex $fields 1]] != 1} {
                    error "$where: cannot read '[string trim $line]'"
                }
                dict set spef delimiter [lindex $fields 1]
                continue
            }
            *C_UNIT - *R_UNIT {
                lassign $fields - scale unit
                set unit [string toupper $unit]
                set kind [expr {$key eq "*C_UNIT" ? "F" : "OHM"}]
                if {[llength $fields] != 3 || ![ngspice::number $scale] || ![dict exists $units $unit] || ![string match *$kind $unit]} {
                    error "$where: cannot read '[string trim $line]'"
                }
                dict set spef [expr {$key eq "*C_UNIT" ? "cunit" : "runit"}] [expr {$scale * [dict get $units $unit]}]
                continue
            }
            *NAME_MAP - *PORTS {
                set section [string tolower [string range $key 1 end]]
                continue
            }
            *D_NET {
                if {$section ni {header name_map ports end}} {
                    error "$where: *D_NET inside another net"
                }
                if {[llength $fields] != 3 || ![ngspice::number [lindex $fields 2]]} {
                    error "$where: cannot read '[string trim $line]'"
                }
                set net [unmap $spef [lindex $fields 1] $where]
                if {[dict exists $spef nets $net]} {
                    error "$where: net $net has a second *D_NET"
                }
                dict set spef nets $net [dict create line $number conn {} cap {} res {}]
                dict lappend spef order $net
                set section net
                continue
            }
            *CONN - *CAP - *RES {
                if {$section ni {net conn cap res}} {
                    error "$where: $key outside a *D_NET"
                }
                set section [string tolower [string range $key 1 end]]
                continue
            }
            *END {
                if {$section ni {net conn cap res}} {
                    error "$where: *END outside a *D_NET"
                }
                set section end
                continue
            }
        }

        switch -- $section {
            name_map {
                if {[llength $fields] != 2 || ![regexp {^\*[0-9]+$} $key]} {
                    error "$where: cannot read name map entry '[string trim $line]'"
                }
                dict set spef names $key [lindex $fields 1]
            }
            ports {
                if {[llength $fields] < 2 || [lindex $fields 1] ni {I O B}} {
                    error "$where: cannot read port '[string trim $line]'"
                }
            }
            conn {
                lassign $fields kind node direction
                if {$kind ni {*I *P} || $direction ni {I O B}} {
                    error "$where: cannot read connection '[string trim $line]'"
                }
                set cell ""
                set rest [lrange $fields 3 end]
                while {[llength $rest] > 0} {
                    set rest [lassign $rest option]
                    switch -- $option {
                        *D {set rest [lassign $rest cell]}
                        *C {set rest [lrange $rest 2 end]}
                        *L {set rest [lrange $rest 1 end]}
                        *S {set rest [lrange $rest 2 end]}
                        default {error "$where: cannot read connection '[string trim $line]'"}
                    }
                }
                set entry [dict get $spef nets $net]
                dict lappend entry conn [dict create line $number kind $kind node [unmap $spef $node $where] \
                    direction $direction cell $cell]
                dict set spef nets $net $entry
            }
            cap - res {
                set count [llength $fields]
                set value [lindex $fields end]
                if {![ngspice::number $key] || $count < 3 || $count > 4 || ($section eq "res" && $count != 4)} {
                    error "$where: cannot read [expr {$section eq "cap" ? "capacitance" : "resistance"}] '[string trim $line]'"
                }
                if {![ngspice::number $value] || $value < 0} {
                    error "$where: '$value' is not a value of zero or more"
                }
                set nodes [lmap node [lrange $fields 1 end-1] {unmap $spef $node $where}]
                set entry [dict get $spef nets $net]
                dict lappend entry $section [dict create line $number nodes $nodes value $value]
                dict set spef nets $net $entry
            }
            default {
                error "$where: cannot read '[string trim $line]'"
            }
        }
    }

    if {$section ni {end name_map ports header}} {
        error "$path: the last *D_NET has no *END"
    }
    foreach key {cunit runit} unit {*C_UNIT *R_UNIT} {
        if {[dict get $spef $key] eq ""} {error "$path: no $unit line"}
    }
    return $spef
}

# name map lookup
proc ring::unmap {spef name where} {
    set delimiter [dict get $spef delimiter]
    set cut [string first $delimiter $name]
    set head [expr {$cut < 0 ? $name : [string range $name 0 [expr {$cut - 1}]]}]
    set tail [expr {$cut < 0 ? "" : [string range $name $cut end]}]
    if {[string index $head 0] eq "*"} {
        if {![dict exists $spef names $head]} {
            error "$where: $head is not in the name map"
        }
        set head [dict get $spef names $head]
    }
    return $head$tail
}

# the routed block as a subcircuit

# net, key and suffix of a SPEF node
proc ring::place {design spef node where} {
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
proc ring::cells {design verilog_path extracted} {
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
proc ring::homes {design spef spef_path} {
    set on_net [connections $design]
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

proc ring::claim {state name origin} {
    upvar $state work
    set key [string tolower $name]
    if {[dict exists $work names $key] && [dict get $work names $key] ne $origin} {
        error "node name $name stands for both [dict get $work names $key] and $origin"
    }
    dict set work names $key $origin
}

# deck node of a SPEF node
# Pieces away from the home are named NET__SUFFIX, as signoff names the pieces of an RC net.
proc ring::piece {state net key suffix} {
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
proc ring::parasitics {design spef spef_path state} {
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
            set ohms [expr {[dict get $resistor value] * [dict get $spef runit]}]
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
            set farads [expr {[dict get $capacitor value] * [dict get $spef cunit]}]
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
proc ring::block {verilog_path spef_path extracted} {
    set design [verilog $verilog_path]
    set spef [spef $spef_path]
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

# the bench deck

# deck lines by kind
# A subcircuit of the deck's own, such as the copies of the rings in their other mode, is
# kept as written, and its instances are told apart from the routed blocks'.
proc ring::bench {path blocks} {
    set text [charfiles::slurp $path "bench deck"]
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$number == 1} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {error "$path:$number: a continuation with no line before it"}
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }

    # the deck's own subcircuits, wherever they stand
    set own {}
    set inside ""
    foreach entry $joined {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $fields 0]]
        set where "$path:$number"
        if {$key eq ".end"} break
        if {$key eq ".subckt"} {
            if {$inside ne ""} {error "$where: a subcircuit inside subcircuit $inside"}
            set inside [string tolower [lindex $fields 1]]
            if {$inside eq ""} {error "$where: cannot read '[string trim $line]'"}
            if {$inside in $blocks} {error "$where: the deck's subcircuit $inside would hide the routed block $inside"}
            if {[dict exists $own $inside]} {error "$where: subcircuit $inside is defined twice"}
            dict set own $inside [list $line]
        } elseif {$inside ne ""} {
            dict set own $inside [concat [dict get $own $inside] [list $line]]
            if {$key eq ".ends"} {set inside ""}
        }
    }
    if {$inside ne ""} {error "$path: subcircuit $inside has no .ends"}

    set bench [dict create path $path instances {} others {} body {} tran "" measures {}]
    set inside ""
    foreach entry $joined {
        lassign $entry number line
        set line [string trim $line]
        set fields [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $fields 0]]
        set where "$path:$number"
        if {$key eq ".subckt"} {
            set inside [string tolower [lindex $fields 1]]
            dict lappend bench body [list subckt $inside [dict get $own $inside]]
            continue
        }
        if {$inside ne ""} {
            if {$key eq ".ends"} {set inside ""}
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {$key eq ".end"} break

        if {[string index $key 0] eq "x"} {
            set cell [lindex $fields end]
            if {[dict exists $own [string tolower $cell]]} {
                dict lappend bench others $fields
                dict lappend bench body [list other $fields]
                continue
            }
            if {$cell ni $blocks} {
                error "$where: the second run has no netlist for $cell, only for [join $blocks {, }]"
            }
            dict lappend bench instances $fields
            dict lappend bench body [list instance $fields]
        } elseif {$key eq ".ic"} {
            regsub -all {\s*=\s*} [string range $line 3 end] = rest
            set items {}
            foreach item [regexp -all -inline {\S+} $rest] {
                if {![regexp -nocase {^v\(([^(),]+)\)=(\S+)$} $item -> node level]} {
                    error "$where: cannot read '$item' in .ic"
                }
                lappend items [list $node $level]
            }
            dict lappend bench body [list ic $items]
        } elseif {$key eq ".tran"} {
            if {[dict get $bench tran] ne ""} {error "$where: a second .tran"}
            if {[llength $fields] < 3} {error "$where: cannot read '$line'"}
            dict set bench tran $fields
            dict lappend bench body [list text $line]
        } elseif {[string match .meas* $key]} {
            set name [string tolower [lindex $fields 2]]
            if {[regexp -nocase {^\.meas\S*\s+tran\s+\S+\s+when\s+(\S+)\s+rise=([0-9]+)$} $line -> condition rise]} {
                set measure [dict create kind rise condition $condition rise $rise]
            } elseif {[regexp -nocase {^\.meas\S*\s+tran\s+\S+\s+param\s*=\s*'([^']*)'$} $line -> expression]} {
                set measure [dict create kind param expression $expression]
            } else {
                set measure [dict create kind other]
            }
            if {[dict exists $bench measures $name]} {error "$where: a second measurement $name"}
            dict set bench measures $name $measure
            dict lappend bench body [list measure $name $line]
        } elseif {[string index $key 0] in {v i r c} || $key eq ".param"} {
            dict lappend bench body [list text $line]
        } else {
            error "$where: the second run does not take '$line'"
        }
    }
    if {[llength [dict get $bench instances]] == 0} {error "$path: no instance of [join $blocks { or }]"}
    if {[dict get $bench tran] eq ""} {error "$path: no .tran line"}
    return $bench
}

# measurements behind figures
proc ring::behind {bench figures} {
    set measures [dict get $bench measures]
    set todo $figures
    set seen {}
    while {[llength $todo] > 0} {
        set todo [lassign $todo name]
        if {$name in $seen} continue
        lappend seen $name
        if {![dict exists $measures $name]} {
            error "[dict get $bench path]: no measurement $name"
        }
        set measure [dict get $measures $name]
        if {[dict get $measure kind] eq "param"} {
            foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $measure expression]] {
                if {[dict exists $measures [string tolower $word]]} {lappend todo [string tolower $word]}
            }
        }
    }
    return $seen
}

# the deck cut down to what the figures measure
# An instance stays when a rise behind a figure probes one of its nodes; the others, the
# deck's own subcircuits, their starts and the measurements that no figure rests on go.
proc ring::focus {bench figures} {
    set measured [concat {*}[lmap figure $figures {behind $bench $figure}]]
    set probed {}
    foreach rise [concat {*}[lmap figure $figures {rises $bench $figure}]] {
        foreach {- node} [regexp -all -inline -nocase {v\(([^()]+)\)} [lindex $rise 2]] {
            lappend probed [string tolower [string trim $node]]
        }
    }

    # each instance's outside nodes and its prefix
    set kept {}
    set left {}
    foreach {kind instance} [concat {*}[lmap instance [dict get $bench instances] {list block $instance}] \
            {*}[lmap instance [dict get $bench others] {list other $instance}]] {
        set prefix [string tolower [lindex $instance 0]].
        set nodes [lmap node [lrange $instance 1 end-1] {string tolower $node}]
        set used 0
        foreach node $probed {
            if {$node in $nodes || [string first $prefix $node] == 0} {set used 1}
        }
        if {$used && $kind eq "block"} {
            lappend kept [string tolower [lindex $instance 0]]
        } else {
            lappend left $prefix $nodes
        }
    }
    if {[llength $kept] == 0} {
        error "[dict get $bench path]: [join $figures { and }] probe no instance of a routed block"
    }
    set supplies [concat {*}[lmap instance [dict get $bench instances] {
        if {[string tolower [lindex $instance 0]] ni $kept} continue
        lmap node [lrange $instance end-2 end-1] {string tolower $node}
    }]]

    set body {}
    foreach entry [dict get $bench body] {
        switch -- [lindex $entry 0] {
            instance {
                if {[string tolower [lindex $entry 1 0]] in $kept} {lappend body $entry}
            }
            subckt - other {}
            measure {
                if {[lindex $entry 1] in $measured} {lappend body $entry}
            }
            ic {
                set items {}
                foreach item [lindex $entry 1] {
                    set node [string tolower [lindex $item 0]]
                    set elsewhere 0
                    foreach {prefix nodes} $left {
                        if {($node in $nodes && $node ni $supplies) || [string first $prefix $node] == 0} {set elsewhere 1}
                    }
                    if {!$elsewhere} {lappend items $item}
                }
                if {[llength $items] > 0} {lappend body [list ic $items]}
            }
            default {lappend body $entry}
        }
    }
    dict set bench body $body
    dict set bench instances [lmap instance [dict get $bench instances] {
        if {[string tolower [lindex $instance 0]] ni $kept} continue
        set instance
    }]
    dict set bench others {}
    return $bench
}

# rises behind a figure
proc ring::rises {bench figure} {
    set rises {}
    foreach name [behind $bench $figure] {
        set measure [dict get $bench measures $name]
        if {[dict get $measure kind] eq "rise"} {
            lappend rises [list [dict get $measure rise] $name [dict get $measure condition]]
        }
    }
    if {[llength $rises] == 0} {
        error "[dict get $bench path]: $figure rests on no '.meas tran NAME when ... rise=N' line"
    }
    return [lsort -integer -index 0 $rises]
}

# probe measurements
# The first crossing and the last rise of each signal tell a ring that never started
# from one that stopped.
proc ring::probes {bench figures} {
    set probes {}
    foreach figure $figures {
        foreach rise [rises $bench $figure] {
            set condition [lindex $rise 2]
            if {[dict exists $probes $condition]} continue
            set index [expr {[dict size $probes] + 1}]
            foreach name [list probe_cross$index probe_last$index] {
                if {[dict exists $bench measures $name]} {
                    error "[dict get $bench path]: measurement $name is taken by the second run"
                }
            }
            dict set probes $condition [dict create cross probe_cross$index last probe_last$index]
        }
    }
    return $probes
}

# start on every piece
proc ring::start {items bench blocks} {
    set outside {}
    set inside {}
    foreach instance [dict get $bench instances] {
        set block [dict get $blocks [lindex $instance end]]
        set prefix [string tolower [lindex $instance 0]].
        set signals [signals [dict get $block ports]]
        set nodes [lrange $instance 1 end-1]
        if {[llength $nodes] != [llength $signals] + 2} {
            error "[lindex $instance 0] has [llength $nodes] nodes, [dict get $block top] has [expr {[llength $signals] + 2}] ports"
        }
        set pieces {}
        dict for {net names} [dict get $block pieces] {
            dict set pieces [string tolower $net] [lmap name $names {string cat $prefix [string tolower $name]}]
        }
        dict set inside $prefix $pieces
        foreach node [lrange $nodes 0 end-2] port $signals {
            set node [string tolower $node]
            set names [lrange [dict get $pieces [string tolower $port]] 1 end]
            dict set outside $node [concat [expr {[dict exists $outside $node] ? [dict get $outside $node] : ""}] $names]
        }
    }

    set entries {}
    foreach item $items {
        lassign $item node level
        set lower [string tolower $node]
        set names [list $node]
        if {[dict exists $outside $lower]} {
            lappend names {*}[dict get $outside $lower]
        } elseif {[regexp {^([^.]+\.)(.+)$} $lower -> prefix net] && [dict exists $inside $prefix]} {
            if {![dict exists $inside $prefix $net]} {
                error ".ic names $node, which is no net of the routed block"
            }
            set names [dict get $inside $prefix $net]
        }
        lappend entries [join [lmap name $names {string cat "v($name)=$level"}] { }]
    }
    return [join [concat .ic [lmap entry $entries {string cat "+ " $entry}]] \n]
}

proc ring::deck {bench blocks probes corner} {
    set names [join [dict keys $blocks] { and }]
    set lines [list "* generated by benches/ring_post.tcl from the routed Verilog and SPEF of $names, at [dict get $corner name]"]
    lappend lines [ngspice::models $corner] ".option seed=1" ".temp [dict get $corner temp]" ""
    set included {}
    dict for {name block} $blocks {
        foreach path [dict get $block includes] {
            set path [file normalize $path]
            if {$path ni $included} {lappend included $path}
        }
    }
    foreach path $included {lappend lines ".include $path"}
    dict for {name block} $blocks {
        lappend lines "" {*}[dict get $block lines]
    }
    lappend lines ""

    foreach entry [dict get $bench body] {
        lassign $entry kind content
        switch -- $kind {
            instance {lappend lines [join $content { }]}
            ic {lappend lines [start $content $bench $blocks]}
            text {lappend lines $content}
            measure {lappend lines [lindex $entry 2]}
            subckt {lappend lines {*}[lindex $entry 2]}
            other {lappend lines [join $content { }]}
        }
    }
    dict for {condition names} $probes {
        lappend lines ".meas tran [dict get $names cross] when $condition cross=1" \
            ".meas tran [dict get $names last] when $condition rise=last"
    }
    lappend lines ".param vdd=[dict get $corner vdd]" ""
    return [join [concat $lines [ngspice::control run]] \n]\n
}

# figure from a log
proc ring::rate {log path rises probes figure} {
    # ngspice passes over a start on a node it lacks, and the ring would then run from another state
    foreach line [split $log \n] {
        if {[regexp -nocase {ic on non-existent node\s*-?\s*([^\s,]+)} $line -> node]} {
            error "$path: the start names $node, which is no node of the netlist, so the ring ran from another state"
        }
    }

    if {[catch {dict get [ngspice::points $log] ""} found]} {
        error "$path: $found"
    }
    set failed [dict keys [dict filter $found value failed]]

    set count [lindex $rises end 0]
    foreach rise $rises {
        lassign $rise index name condition
        set signal [lindex [split $condition =] 0]
        set last ""
        if {[dict exists $probes $condition]} {
            set probe [dict get $probes $condition]
            if {[dict get $probe cross] in $failed} {
                error "$path: the ring never oscillates, $signal never crosses [lindex [split $condition =] 1]"
            }
            set time [expr {[dict exists $found [dict get $probe last]] ? [dict get $found [dict get $probe last]] : ""}]
            if {[ngspice::number $time]} {set last ", and its last rise is at [format %.4g [expr {$time * 1e9}]] ns"}
        }
        if {$name in $failed} {
            if {$index == $count} {
                error "$path: fewer cycles than the count, rise $index of $signal is missing$last"
            }
            error "$path: the ring stopped before rise $index of $signal$last"
        }
        if {![dict exists $found $name]} {
            error "$path: no $name line, so the log is cut short or not ngspice's"
        }
        if {![ngspice::number [dict get $found $name]]} {
            error "$path: $name reads '[dict get $found $name]', not a number"
        }
    }
    if {$figure in $failed} {
        error "$path: measurement $figure failed"
    }
    if {![dict exists $found $figure]} {
        error "$path: no $figure line, so the log is cut short or not ngspice's"
    }
    set rate [dict get $found $figure]
    if {![ngspice::number $rate]} {
        error "$path: $figure reads '$rate', not a number"
    }
    if {$rate <= 0} {
        error "$path: $figure is $rate, not above zero"
    }
    return $rate
}

proc ring::match {first second} {
    if {![ngspice::number $first] || ![ngspice::number $second] || $first <= 0 || $second <= 0} {
        error "rates '$first' and '$second' must both be above zero"
    }
    return [expr {100.0 * abs($first - $second) / min($first, $second)}]
}

# corner from the environment
proc ring::corner {} {
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {error "$name is not set"}
    }
    set corner [ngspice::corner $::env(SIGNOFF_CORNER)]
    dict set corner name $::env(SIGNOFF_CORNER)
    if {[info exists ::env(SIGNOFF_PROCESS)] && $::env(SIGNOFF_PROCESS) ne [dict get $corner process]} {
        error "SIGNOFF_PROCESS is '$::env(SIGNOFF_PROCESS)', corner $::env(SIGNOFF_CORNER) has process [dict get $corner process]"
    }
    # signoff sets both for every run; a value outside its bounds is refused here rather than
    # after minutes of a ring that cannot run
    variable bounds
    foreach key {vdd temp} {
        set name SIGNOFF_[string toupper $key]
        if {![info exists ::env($name)]} {error "$name is not set"}
        set value $::env($name)
        if {![ngspice::number $value]} {error "$name is '$value', not a number"}
        lassign [dict get $bounds $key] low high takes
        if {$value <= $low || $value > $high} {
            error "$name is '$value': the second run takes $takes"
        }
        dict set corner $key $value
    }

    # mismatch samples need the kit's mismatch models, which ngspice::models does not load
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        error "SIGNOFF_SEED is $::env(SIGNOFF_SEED): the second run has no mismatch samples"
    }
    return $corner
}

# routed netlists of the blocks
proc ring::routed {bench builds extracted} {
    set blocks {}
    foreach instance [dict get $bench instances] {
        set name [lindex $instance end]
        if {[dict exists $blocks $name]} continue
        set verilog [file join $builds $name $name.v]
        set spef [file join $builds $name $name.spef]
        foreach path [list $verilog $spef] {
            if {![file readable $path]} {error "$path not found, run make blocks first"}
        }
        dict set blocks $name [block $verilog $spef $extracted]
    }
    return $blocks
}

# one ngspice run
proc ring::simulate {bench blocks folder corner figures} {
    set bench [focus $bench $figures]
    set probes [probes $bench $figures]
    set log [ngspice::run $folder [deck $bench $blocks $probes $corner]]
    set path [file join $folder ngspice.log]
    return [lmap figure $figures {rate $log $path [rises $bench $figure] $probes $figure}]
}

proc ring::main {} {
    variable deck
    variable blocks
    variable builds
    variable extracted
    variable figure
    variable kit_figure
    set corner [corner]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    if {![file isdirectory $folder]} {error "SIGNOFF_DIR $folder is not a folder"}
    set bench [bench $deck $blocks]
    foreach block $blocks {
        if {$block ni [lmap instance [dict get $bench instances] {lindex $instance end}]} {
            error "$deck: no instance of $block"
        }
    }

    # first run, from signoff's log
    set path [file join $folder run.log]
    set log [charfiles::slurp $path "ngspice log"]
    set first [rate $log $path [rises $bench $figure] {} $figure]
    set kit_first [rate $log $path [rises $bench $kit_figure] {} $kit_figure]

    # second run of both rings; the deck's own kit_ratio stays the compared figure, and
    # the kit ring's second run is printed under names of its own. The copies in the
    # four-token mode are left out: ring_match judges the stated start, and they would
    # double the second run's time for figures that no row compares.
    set routed [routed $bench $builds $extracted]
    lassign [simulate $bench $routed [file join $folder second] $corner [list $figure $kit_figure]] second kit

    puts [report $first $second $kit_first $kit]
}

# the printed figures
# A difference is printed to six digits, as ngspice prints the rates, so that one just past
# ring_match's 5 % never reads as 5.
proc ring::report {first second kit_first kit} {
    return [join [list "second_rate_mhz = [format %.6g $second]" \
        "match_pct = [format %.6g [match $first $second]]" \
        "kit_second_rate_mhz = [format %.6g $kit]" \
        "kit_match_pct = [format %.6g [match $kit_first $kit]]"] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ring::main} problem]} {
        puts stderr "ring_post: $problem"
        exit 1
    }
    exit 0
}
