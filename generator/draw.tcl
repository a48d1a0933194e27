source [file join [file dirname [info script]] route.tcl]

namespace eval draw {
    namespace import ::tcl::mathfunc::* ::place::frame ::place::row_span ::place::rect ::place::stack \
        ::place::port_nets ::place::positions ::place::bridges ::place::crossing
}

# the narrower of the two column orders
proc draw::cell {circuit} {
    set kind [dict get $circuit kind]
    if {$kind in {tap fill}} {
        return [empty_cell $circuit]
    }
    set columns [dict get $circuit columns]
    set best ""
    foreach order {forward backward} {
        set trial [expr {$order eq "forward" ? $columns : [lreverse $columns]}]
        if {[catch {draw $circuit $trial} result]} {
            set problem($order) $result
            continue
        }
        if {$best eq "" || [dict get $result sites] < [dict get $best sites]} {
            set best $result
        }
    }
    if {$best eq ""} {
        error "[dict get $circuit name]: no layout: forward: $problem(forward); backward: $problem(backward)"
    }
    return $best
}

# rails, tie strips and nwell
proc draw::frame_shapes {circuit sites} {
    set width [expr {$sites * $::template::site}]
    set height $::template::height
    set half_rail [expr {$::template::rail / 2}]
    set half_strip [expr {$::template::strip / 2}]
    set frame [frame $circuit]
    set shapes {}
    lappend shapes [rect nwell [expr {-$::template::nwell_tie_enclosure}] [dict get $frame middle] \
        [expr {$width + $::template::nwell_tie_enclosure}] [expr {$height + $half_strip + $::template::nwell_tie_enclosure}]]
    lappend shapes [rect psd 0 [expr {-$half_strip}] $width $half_strip VSS]
    lappend shapes [rect nsd 0 [expr {$height - $half_strip}] $width [expr {$height + $half_strip}] VDD]
    lappend shapes [rect m1 0 [expr {-$half_rail}] $width $half_rail VSS]
    lappend shapes [rect m1 0 [expr {$height - $half_rail}] $width [expr {$height + $half_rail}] VDD]
    set half_cut [expr {$::template::cont / 2}]
    for {set k 0} {$k < $sites} {incr k} {
        set x [::template::site_centre $k]
        lappend shapes [rect psc [expr {$x - $half_cut}] [expr {-$half_cut}] [expr {$x + $half_cut}] $half_cut VSS]
        lappend shapes [rect nsc [expr {$x - $half_cut}] [expr {$height - $half_cut}] [expr {$x + $half_cut}] [expr {$height + $half_cut}] VDD]
    }
    return $shapes
}

# one pSD band over the p row, so that neighbours' implants merge or keep their space
proc draw::psd_band {circuit sites} {
    set frame [frame $circuit]
    set width [expr {$sites * $::template::site}]
    set reach [expr {$::template::psd_over_pdiff - $::template::activ_space / 2}]
    return [rect psdhint [expr {-$reach}] [expr {[dict get $frame pbottom] - $::template::psd_over_pgate}] \
        [expr {$width + $reach}] [expr {$::template::height - $::template::strip / 2 - $::template::psd_to_ntie}]]
}

proc draw::empty_cell {circuit} {
    set sites [dict get $circuit sites]
    set shapes [frame_shapes $circuit $sites]
    if {[dict get $circuit kind] eq "fill"} {
        lappend shapes [psd_band $circuit $sites]
    }
    if {[dict get $circuit kind] eq "tap"} {
        # tie regions over both device rows, clear of the neighbours by half a spacing
        set frame [frame $circuit]
        set width [expr {$sites * $::template::site}]
        # pSD grows 30 nm over the tie, and keeps half its spacing to the edge
        set edge [expr {$::template::implant_space / 2 + $::template::implant_over_tie}]
        set half_strip [expr {$::template::strip / 2}]
        set height $::template::height
        set x [expr {$width / 2}]
        set half_cut [expr {$::template::cont / 2}]
        set top [dict get $frame ntop]
        set bottom [dict get $frame pbottom]
        lappend shapes [rect psd $edge 0 [expr {$width - $edge}] $top VSS]
        lappend shapes [rect nsd $edge $bottom [expr {$width - $edge}] $height VDD]
        set cuts [stack [expr {$half_strip + $::template::cont_space}] [expr {$top - $::template::cont_in_activ}] 0 100]
        foreach y $cuts {
            lappend shapes [rect psc [expr {$x - $half_cut}] $y [expr {$x + $half_cut}] [expr {$y + $::template::cont}] VSS]
        }
        lappend shapes [rect m1 [expr {$x - $half_cut}] 0 [expr {$x + $half_cut}] [expr {[lindex $cuts end] + $::template::cont + $::template::metal_endcap}] VSS]
        set cuts [stack [expr {$bottom + $::template::cont_in_activ}] [expr {$height - $half_strip - $::template::cont_space}] 1 100]
        foreach y $cuts {
            lappend shapes [rect nsc [expr {$x - $half_cut}] $y [expr {$x + $half_cut}] [expr {$y + $::template::cont}] VDD]
        }
        lappend shapes [rect m1 [expr {$x - $half_cut}] [expr {[lindex $cuts end] - $::template::metal_endcap}] [expr {$x + $half_cut}] $height VDD]
    }
    return [dict create sites $sites shapes $shapes pins {} columns {} xs {}]
}

# one column order, or an error when Metal1 cannot be routed
proc draw::draw {circuit columns} {
    set frame [frame $circuit]
    set middle [dict get $frame middle]
    set placement [positions $circuit $columns]
    set xs [dict get $placement xs]
    set centres [dict get $placement centres]
    set sites [dict get $placement sites]
    set heights(n) [dict get $placement nheights]
    set heights(p) [dict get $placement pheights]
    set name [dict get $circuit name]

    # devices must fit between the tap strips
    foreach row {n p} {
        foreach height $heights($row) {
            lassign [row_span $frame $row $height] y1 y2
            if {$y1 < $::template::row_edge || $y2 > $::template::height - $::template::row_edge} {
                error "$name: a device of [expr {$height / 1000.0}] um does not fit at np_gap [dict get $circuit params np_gap] um"
            }
        }
    }

    set shapes [frame_shapes $circuit $sites]
    lappend shapes [psd_band $circuit $sites]
    set count [llength $columns]
    set half [expr {$::template::length / 2}]
    set enclosure [expr {$::template::cont / 2 + $::template::cont_in_activ}]

    # diffusion
    foreach row {n p} layer {ndiff pdiff} {
        for {set i 0} {$i < $count} {incr i} {
            set column [lindex $columns $i]
            set x [lindex $xs $i]
            set height [lindex $heights($row) $i]
            if {$height == 0} continue
            lassign [row_span $frame $row $height] y1 y2
            if {[dict get $column kind] eq "gate"} {
                lappend shapes [rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
                continue
            }
            if {[dict get $column $row] eq ""} continue
            set left [expr {$i > 0 ? [lindex $xs [expr {$i - 1}]] + $half : $x - $enclosure}]
            set right [expr {$i < $count - 1 ? [lindex $xs [expr {$i + 1}]] - $half : $x + $enclosure}]
            if {$i == 0 || [dict get [lindex $columns [expr {$i - 1}]] kind] eq "cross"} {set left [expr {$x - $enclosure}]}
            if {$i == $count - 1 || [dict get [lindex $columns [expr {$i + 1}]] kind] eq "cross"} {set right [expr {$x + $enclosure}]}

            # steps beside narrower gates
            set inner_left $left
            set inner_right $right
            foreach side {-1 1} {
                set j [expr {$i + $side}]
                if {$j < 0 || $j >= $count} continue
                if {[dict get [lindex $columns $j] kind] eq "cross"} continue
                set neighbour_height [lindex $heights($row) $j]
                if {$neighbour_height < $height} {
                    lassign [row_span $frame $row $neighbour_height] ny1 ny2
                    if {$side < 0} {
                        set inner_left [expr {$left + $::template::poly_to_activ}]
                        if {$neighbour_height > 0} {lappend shapes [rect $layer $left $ny1 $inner_left $ny2]}
                    } else {
                        set inner_right [expr {$right - $::template::poly_to_activ}]
                        if {$neighbour_height > 0} {lappend shapes [rect $layer $inner_right $ny1 $right $ny2]}
                    }
                }
            }
            lappend shapes [rect $layer $inner_left $y1 $inner_right $y2]
        }
    }

    # gates, pads and poly bridges
    set pad [expr {$::template::cont / 2 + $::template::cont_in_poly}]
    set half_cut [expr {$::template::cont / 2}]
    set terminals [dict create]
    set gate_contacts [dict create]
    set leader [bridges $columns]
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        if {[dict get $column kind] ne "gate"} continue
        set x [lindex $xs $i]
        set net [dict get $column net]
        set bottom [expr {$middle - $pad}]
        set top [expr {$middle + $pad}]
        if {[dict get $column n] ne ""} {
            set bottom [expr {[lindex [row_span $frame n [dict get $column n w]] 0] - $::template::gate_endcap}]
        }
        if {[dict get $column p] ne ""} {
            set top [expr {[lindex [row_span $frame p [dict get $column p w]] 1] + $::template::gate_endcap}]
        }
        lappend shapes [rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top $net]
        set first [dict get $leader $i]
        if {$first != $i} {
            set ends [lsort -integer [list [lindex $xs $first] $x]]
            lappend shapes [rect poly [expr {[lindex $ends 0] - $pad}] [expr {$middle - $pad}] [expr {[lindex $ends 1] + $pad}] [expr {$middle + $pad}] $net]
            continue
        }
        lappend shapes [rect poly [expr {$x - $pad}] [expr {$middle - $pad}] [expr {$x + $pad}] [expr {$middle + $pad}] $net]
        lappend shapes [rect pc [expr {$x - $half_cut}] [expr {$middle - $half_cut}] [expr {$x + $half_cut}] [expr {$middle + $half_cut}] $net]
        dict set gate_contacts $i [lindex $shapes end]
        dict lappend terminals $net [list gate $i $x]
    }

    # poly bars through each break, from a gate to the other side's strap, one below and one
    # above the pads, with a contact on the strap under its Metal1
    set bar_reach [expr {[dict get $frame pbottom] - [dict get $frame ntop] - 2 * $::template::poly_to_activ}]
    if {$count > 0 && [lsearch -exact [lmap column $columns {dict get $column kind}] cross] >= 0
        && $bar_reach < 4 * $pad + $::template::poly_space} {
        error "$name: the gap of [dict get $circuit params np_gap] um is too narrow for the poly bars of a break"
    }
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        if {[dict get $column kind] ne "cross"} continue
        foreach bar [crossing $circuit $columns $i] {
            set net [dict get $bar net]
            set gx [lindex $xs [dict get $bar gate]]
            set sx [lindex $xs [dict get $bar strap]]
            # each bar meets the pads' row, so that no notch opens between a bar and its own gate's
            # pad (Gat.b), and keeps clear of its row's Activ
            if {[dict get $bar level] eq "low"} {
                set y1 [max [expr {[dict get $frame ntop] + $::template::poly_to_activ}] [expr {$middle - 3 * $pad}]]
            } else {
                set y1 [min [expr {[dict get $frame pbottom] - $::template::poly_to_activ - 2 * $pad}] [expr {$middle + $pad}]]
            }
            set y2 [expr {$y1 + 2 * $pad}]
            set ends [lsort -integer [list $gx $sx]]
            set x1 [expr {[lindex $ends 0] == $gx ? $gx - $half : $sx - $pad}]
            set x2 [expr {[lindex $ends 1] == $gx ? $gx + $half : $sx + $pad}]
            lappend shapes [rect poly $x1 $y1 $x2 $y2 $net]
            set yc [expr {($y1 + $y2) / 2}]
            lappend shapes [rect pc [expr {$sx - $half_cut}] [expr {$yc - $half_cut}] [expr {$sx + $half_cut}] [expr {$yc + $half_cut}] $net]
        }
    }

    # contacted diffusion terminals
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        if {[dict get $column kind] ne "diff"} continue
        foreach row {n p} {
            if {[dict get $column $row] eq "" || ![dict get $column $row contact]} continue
            dict lappend terminals [dict get $column $row net] [list $row $i [lindex $xs $i]]
        }
    }

    # a net that a bar carries through a break is routed on each side as a net of its own
    set crossed {}
    set side 0
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        if {[dict get $column kind] eq "cross"} {
            incr side
            lappend crossed [dict get $column low] [dict get $column high]
        }
        set sides($i) $side
    }
    if {$side > 0} {
        set split [dict create]
        dict for {net list} $terminals {
            foreach terminal $list {
                set key $net
                if {$net in $crossed && $sides([lindex $terminal 1]) > 0} {
                    set key $net/$sides([lindex $terminal 1])
                }
                dict lappend split $key $terminal
            }
        }
        set terminals $split
    }

    # a part of gates alone that rides a poly line needs no contact on its gates
    set lines [poly_lines $circuit $terminals]
    dict for {part place} $lines {
        if {$place ne "below"} continue
        foreach terminal [dict get $terminals $part] {
            set contact [dict get $gate_contacts [lindex $terminal 1]]
            set shapes [lsearch -all -inline -exact -not $shapes $contact]
        }
        dict unset terminals $part
    }
    set routed [route::route $circuit $frame $terminals [port_nets $circuit] $heights(n) $heights(p) $centres $lines]
    foreach shape [dict get $routed shapes] {lappend shapes $shape}
    foreach shape [poly_shapes $circuit $frame $columns $xs [array get heights] $terminals $lines [array get sides] $leader] {
        lappend shapes $shape
    }
    return [dict create sites $sites shapes $shapes pins [dict get $routed pins] columns $columns xs $xs]
}

# The parts of the nets that the circuit routes on poly lines: a part with gates alone rides the line
# below the n row, and one with diffusion alone the line above the p row, landed on each of its p contacts.
proc draw::poly_lines {circuit terminals} {
    set lines [dict create]
    if {![dict exists $circuit poly]} {return $lines}
    set name [dict get $circuit name]
    foreach part [dict keys $terminals] {
        if {[lindex [split $part /] 0] ni [dict get $circuit poly]} continue
        set kinds {}
        set landed {}
        foreach terminal [dict get $terminals $part] {
            lappend kinds [lindex $terminal 0]
            if {[lindex $terminal 0] eq "p"} {lappend landed [lindex $terminal 1]}
        }
        if {[lsort -unique $kinds] eq "gate"} {
            dict set lines $part below
            continue
        }
        if {"gate" in $kinds} {
            error "$name: $part has gates and diffusion, so no poly line can carry it"
        }
        foreach terminal [dict get $terminals $part] {
            lassign $terminal kind index
            if {$kind eq "n" && $index ni $landed} {
                error "$name: $part has an n contact without a p contact above it in column $index, so no poly line can carry it"
            }
        }
        dict set lines $part above
    }
    return $lines
}

# the poly lines, their gate extensions and contact pads, each clear of every other gate by a poly space
proc draw::poly_shapes {circuit frame columns xs heightpairs terminals lines sidepairs leader} {
    array set heights $heightpairs
    array set sides $sidepairs
    set name [dict get $circuit name]
    set half [expr {$::template::length / 2}]
    set pad [expr {$::template::poly_pad / 2}]
    set half_cut [expr {$::template::cont / 2}]
    set below $::template::line_below
    set above $::template::line_above
    set line $::template::poly_line
    set space $::template::poly_space
    set shapes {}
    set spans {below {} above {}}
    dict for {part place} $lines {
        lassign [split $part /] net side
        if {$side eq ""} {set side 0}
        set reach {}
        if {$place eq "below"} {
            # every gate of the part with an n device reaches down to the line, and every other is bridged to one
            set groups [dict create]
            foreach i [dict keys $leader] {
                set column [lindex $columns $i]
                if {[dict get $column net] ne $net || $sides($i) != $side} continue
                set extended [expr {[dict get $column n] ne ""}]
                if {![dict exists $groups [dict get $leader $i]]} {dict set groups [dict get $leader $i] 0}
                if {!$extended} continue
                dict set groups [dict get $leader $i] 1
                set x [lindex $xs $i]
                lassign [row_span $frame n [dict get $column n w]] bottom
                lappend shapes [rect poly [expr {$x - $half}] $below [expr {$x + $half}] [expr {$bottom - $::template::gate_endcap}] $net]
                lappend reach $x
            }
            dict for {first found} $groups {
                if {!$found} {error "$name: the gates of $part at column $first have no n device to reach the poly line below the n row"}
            }
            set x1 [expr {[tcl::mathfunc::min {*}$reach] - $half}]
            set x2 [expr {[tcl::mathfunc::max {*}$reach] + $half}]
            lappend shapes [rect poly $x1 $below $x2 [expr {$below + $line}] $net]
        } else {
            foreach terminal [dict get $terminals $part] {
                lassign $terminal kind index x
                if {$kind ne "p"} continue
                lappend shapes [rect poly [expr {$x - $pad}] $above [expr {$x + $pad}] [expr {$above + 2 * $pad}] $net]
                set middle [expr {$above + $pad}]
                lappend shapes [rect pc [expr {$x - $half_cut}] [expr {$middle - $half_cut}] [expr {$x + $half_cut}] [expr {$middle + $half_cut}] $net]
                lappend reach $x
            }
            set x1 [expr {[tcl::mathfunc::min {*}$reach] - $pad}]
            set x2 [expr {[tcl::mathfunc::max {*}$reach] + $pad}]
            lappend shapes [rect poly $x1 $above $x2 [expr {$above + $line}] $net]
        }

        # two lines on one side keep a poly space, and every gate that the line passes ends a poly space short of it
        foreach other [dict get $spans $place] {
            lassign $other o1 o2 onet
            if {$x1 < $o2 + $space && $o1 < $x2 + $space} {
                error "$name: the poly lines of $onet and $part [expr {$place eq "below" ? "below the n row" : "above the p row"}] overlap"
            }
        }
        dict lappend spans $place [list $x1 $x2 $part]
        set row [expr {$place eq "below" ? "n" : "p"}]
        for {set i 0} {$i < [llength $columns]} {incr i} {
            set column [lindex $columns $i]
            if {[dict get $column kind] ne "gate" || [dict get $column $row] eq ""} continue
            set x [lindex $xs $i]
            if {$x + $half + $space <= $x1 || $x - $half - $space >= $x2} continue
            if {$place eq "below" && [dict get $column net] eq $net && $sides($i) == $side} continue
            lassign [row_span $frame $row [dict get $column $row w]] y1 y2
            set gap [expr {$place eq "below" ? $y1 - $::template::gate_endcap - ($below + $line) : $above - ($y2 + $::template::gate_endcap)}]
            if {$gap < $space} {
                error "$name: the gate in column $i ends [expr {$gap / 1000.0}] um from the poly line of $part, less than a poly space"
            }
        }
    }
    return $shapes
}
