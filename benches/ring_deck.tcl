source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

namespace eval ring {}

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
        set signals [routed::signals [dict get $block ports]]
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
