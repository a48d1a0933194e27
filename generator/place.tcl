source [file join [file dirname [info script]] topology.tcl]

namespace eval place {
    namespace import ::tcl::mathfunc::*
    namespace export frame row_span rect stack is_rail is_break port_nets positions bridges crossing
}

# the gap is centred on the middle track in every cell, so that all wells meet at one height
proc place::frame {circuit} {
    set half [expr {[dict get $circuit params np_gap_nm] / 2}]
    set middle $::template::middle
    return [dict create middle $middle ntop [expr {$middle - $half}] pbottom [expr {$middle + $half}]]
}

# y span of a device or region in its row
proc place::row_span {frame row height} {
    if {$row eq "n"} {
        set top [dict get $frame ntop]
        return [list [expr {$top - $height}] $top]
    }
    set bottom [dict get $frame pbottom]
    return [list $bottom [expr {$bottom + $height}]]
}

# shape in nm on a Magic layer type
proc place::rect {layer x1 y1 x2 y2 {net ""}} {
    return [list $layer [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2] $net]
}

# bottom y of each cut in a contact stack, filled from one end
proc place::stack {y1 y2 from_top limit} {
    set cut $::template::cont
    set pitch [expr {$cut + $::template::cont_space}]
    set cuts {}
    if {$from_top} {
        for {set y [expr {$y2 - $cut}]} {$y >= $y1 && [llength $cuts] < $limit} {incr y -$pitch} {
            lappend cuts $y
        }
    } else {
        for {set y $y1} {$y + $cut <= $y2 && [llength $cuts] < $limit} {incr y $pitch} {
            lappend cuts $y
        }
    }
    return $cuts
}

proc place::is_rail {net} {
    return [expr {$net in {VDD VSS}}]
}

# a break ends both rows' diffusion: a cross carries two nets through it on poly bars, a gap none
proc place::is_break {column} {
    return [expr {[dict get $column kind] in {cross gap}}]
}

proc place::port_nets {circuit} {
    set nets {}
    foreach port [dict get $circuit ports] {
        lassign $port name direction
        if {$direction in {input output}} {lappend nets $name}
    }
    return $nets
}

# a pin column moves right until a site centre lies within the slack of it
proc place::site_snap {x} {
    set site $::template::site
    set slack [expr {($::template::pin_width - $::template::cont) / 2}]
    set k [expr {int(ceil(double($x - $slack - $site / 2) / $site))}]
    if {$k < 0} {set k 0}
    set centre [::template::site_centre $k]
    return [list [max $x [expr {$centre - $slack}]] $centre]
}

# Activ height at each column of one row
proc place::heights {columns row} {
    set count [llength $columns]
    set result [lrepeat $count 0]
    set devices {}
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        if {[dict get $column kind] eq "gate" && [dict get $column $row] ne ""} {
            lappend devices $i
            lset result $i [dict get $column $row w]
        }
        if {[is_break $column]} {
            lappend devices $i
        }
    }

    # a region between two gates takes the taller gate's height, or more where it holds a contact;
    # a break ends the region on its side with no height of its own
    set bounds [concat -1 $devices $count]
    foreach left [lrange $bounds 0 end-1] right [lrange $bounds 1 end] {
        set height 0
        if {$left >= 0} {set height [max $height [lindex $result $left]]}
        if {$right < $count} {set height [max $height [lindex $result $right]]}
        set contact 0
        set present 0
        for {set i [expr {$left + 1}]} {$i < $right} {incr i} {
            set column [lindex $columns $i]
            if {[dict get $column kind] eq "diff" && [dict get $column $row] ne ""} {
                set present 1
                if {[dict get $column $row contact]} {set contact 1}
            }
        }
        if {!$present} continue
        if {$contact} {
            set height [max $height [expr {$::template::cont + 2 * $::template::cont_in_activ}]]
        }
        for {set i [expr {$left + 1}]} {$i < $right} {incr i} {
            lset result $i $height
        }
    }
    return $result
}

# inputs are pins on their gate pads, outputs on their contacted diffusion
proc place::column_is_pin {circuit column} {
    if {[is_break $column]} {return 0}
    if {[dict get $column kind] eq "gate"} {
        return [expr {[dict get $column net] in [topology::port_names $circuit input]}]
    }
    set outputs [topology::port_names $circuit output]
    foreach row {n p} {
        if {[dict get $column $row] ne "" && [dict get $column $row contact] && [dict get $column $row net] in $outputs} {
            return 1
        }
    }
    return 0
}

proc place::column_signal {column} {
    foreach row {n p} {
        if {[dict get $column $row] ne "" && [dict get $column $row contact] && ![is_rail [dict get $column $row net]]} {
            return 1
        }
    }
    return 0
}

proc place::contacted {column} {
    foreach row {n p} {
        if {[dict get $column $row] ne "" && [dict get $column $row contact]} {return 1}
    }
    return 0
}

# a pin strip may sit off its column by the slack, so its half width counts the slack too
proc place::metal_half {circuit column} {
    if {[column_is_pin $circuit $column]} {
        return [expr {$::template::pin_width / 2 + ($::template::pin_width - $::template::cont) / 2}]
    }
    return [expr {$::template::metal_width / 2}]
}

# least contact to gate pitch
proc place::contact_to_gate {circuit diff gate neck} {
    set distance [expr {$::template::length / 2 + $::template::cont_to_poly + $::template::cont / 2}]
    if {$neck} {
        set distance [max $distance [expr {$::template::length / 2 + $::template::poly_to_activ + $::template::cont / 2 + $::template::cont_in_activ}]]
    }
    if {[column_signal $diff]} {
        set left [metal_half $circuit $diff]
        set right [metal_half $circuit $gate]
        set distance [max $distance [expr {$left + $::template::metal_space + $right}]]
    }
    return $distance
}

# least gate to gate pitch
proc place::gate_to_gate {circuit first second} {
    if {[dict get $first net] eq [dict get $second net]} {
        return [max [expr {$::template::length + $::template::poly_space}] [expr {$::template::length + $::template::activ_extension}]]
    }
    set pad [expr {$::template::cont + 2 * $::template::cont_in_poly}]
    set distance [expr {$pad + $::template::poly_space}]
    set distance [max $distance [expr {$::template::length + $::template::activ_extension}]]
    set left [metal_half $circuit $first]
    set right [metal_half $circuit $second]
    return [max $distance [expr {$left + $::template::metal_space + $right}]]
}

# a narrower gate next to a taller region needs a step in the Activ
proc place::neck {columns gate diff nheights pheights} {
    set column [lindex $columns $gate]
    foreach row {n p} heights [list $nheights $pheights] {
        if {[dict get $column $row] eq ""} continue
        if {[dict get $column $row w] < [lindex $heights $diff]} {return 1}
    }
    return 0
}

# gate columns of one net with no other gate between them share one poly bar in the gap
proc place::bridges {columns} {
    set leader [dict create]
    set previous ""
    set count [llength $columns]
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        if {[is_break $column]} {
            set previous ""
            continue
        }
        if {[dict get $column kind] ne "gate"} continue
        set net [dict get $column net]
        if {$previous ne "" && [dict get [lindex $columns $previous] net] eq $net} {
            dict set leader $i [dict get $leader $previous]
        } else {
            dict set leader $i $i
        }
        set previous $i
    }
    return $leader
}

# a break with two poly bars: on each side a strap next to the break and a gate beyond it,
# and each bar joins one net's gate on one side to its strap on the other
proc place::crossing {circuit columns i} {
    set name [dict get $circuit name]
    if {$i < 2 || $i > [llength $columns] - 3} {
        error "$name: a break needs a strap and a gate on either side, at column $i"
    }
    set column [lindex $columns $i]
    set bars {}
    foreach level {low high} {
        set net [dict get $column $level]
        set gate ""
        set strap ""
        foreach g [list [expr {$i - 2}] [expr {$i + 2}]] s [list [expr {$i + 1}] [expr {$i - 1}]] {
            set gcolumn [lindex $columns $g]
            set scolumn [lindex $columns $s]
            if {[dict get $gcolumn kind] ne "gate" || [dict get $gcolumn net] ne $net} continue
            if {[dict get $scolumn kind] ne "diff"} continue
            set both 1
            foreach row {n p} {
                set entry [dict get $scolumn $row]
                if {$entry eq "" || [dict get $entry net] ne $net || ![dict get $entry contact]} {set both 0}
            }
            if {$both} {
                set gate $g
                set strap $s
            }
        }
        if {$gate eq ""} {
            error "$name: the $level bar of the break at column $i finds no gate of $net on one side and strap of $net on the other"
        }
        lappend bars [dict create level $level net $net gate $gate strap $strap]
    }
    if {[dict get [lindex $bars 0] gate] == [dict get [lindex $bars 1] gate]} {
        error "$name: both bars of the break at column $i start from one gate"
    }
    return $bars
}

# least pitch from a bar's strap to the gate beside it, whose pad the other bar passes
proc place::bar_clearance {} {
    set pad [expr {$::template::cont + 2 * $::template::cont_in_poly}]
    return [expr {$pad + $::template::poly_space}]
}

# column positions and cell width
proc place::positions {circuit columns} {
    set nheights [heights $columns n]
    set pheights [heights $columns p]
    set count [llength $columns]
    set xs {}
    set centres {}
    set edge [expr {$::template::activ_space / 2}]
    set enclosure [expr {$::template::cont / 2 + $::template::cont_in_activ}]
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        set kind [dict get $column kind]
        if {$i == 0} {
            if {$kind ne "diff" || ![contacted $column]} {
                error "[dict get $circuit name]: a row must start with a contacted diffusion column"
            }
            set x [expr {$edge + $enclosure}]
        } else {
            set previous [lindex $columns [expr {$i - 1}]]
            set last [lindex $xs end]
            if {[is_break $column]} {
                if {$kind eq "cross"} {crossing $circuit $columns $i}
                if {[dict get $previous kind] ne "diff" || ![contacted $previous]} {
                    error "[dict get $circuit name]: a break must follow a contacted diffusion column, at column $i"
                }
                set x $last
            } elseif {[is_break $previous]} {
                if {$kind ne "diff" || ![contacted $column]} {
                    error "[dict get $circuit name]: a break must be followed by a contacted diffusion column, at column $i"
                }
                set x [expr {[lindex $xs end-1] + max(2 * $enclosure + $::template::activ_space,
                    [metal_half $circuit $previous] + [metal_half $circuit $column] + $::template::metal_space)}]
            } elseif {$kind eq "gate"} {
                if {[dict get $previous kind] eq "diff" && [contacted $previous]} {
                    set x [expr {$last + [contact_to_gate $circuit $previous $column [neck $columns $i [expr {$i - 1}] $nheights $pheights]]}]
                } else {
                    # pitch from the gate before an uncontacted region
                    set before [lindex $columns [expr {$i - 2}]]
                    set x [expr {[lindex $xs end-1] + [gate_to_gate $circuit $before $column]}]
                }
            } else {
                if {[dict get $previous kind] ne "gate"} {
                    error "[dict get $circuit name]: two diffusion columns in a row at column $i"
                }
                if {[contacted $column]} {
                    set x [expr {$last + [contact_to_gate $circuit $column $previous [neck $columns [expr {$i - 1}] $i $nheights $pheights]]}]
                } else {
                    set x $last
                }
            }
        }
        if {$i >= 1 && $i < $count - 1 && [dict get [lindex $columns [expr {$i + 1}]] kind] eq "cross"} {
            set x [max $x [expr {[lindex $xs end] + [bar_clearance]}]]
        }
        if {$i >= 2 && [dict get [lindex $columns [expr {$i - 2}]] kind] eq "cross"} {
            set x [max $x [expr {[lindex $xs end] + [bar_clearance]}]]
        }
        set centre ""
        if {[column_is_pin $circuit $column]} {
            lassign [site_snap $x] x centre
        }
        lappend xs $x
        lappend centres $centre
    }

    # uncontacted regions midway between their gates
    for {set i 1} {$i < $count - 1} {incr i} {
        set column [lindex $columns $i]
        if {[is_break $column] || ([dict get $column kind] eq "diff" && ![contacted $column])} {
            lset xs $i [expr {([lindex $xs [expr {$i - 1}]] + [lindex $xs [expr {$i + 1}]]) / 2}]
        }
    }

    set right [expr {[lindex $xs end] + $enclosure + $edge}]
    set sites [expr {int(ceil(double($right) / $::template::site))}]
    return [dict create xs $xs centres $centres sites $sites nheights $nheights pheights $pheights]
}
