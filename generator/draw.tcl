source [file join [file dirname [info script]] route.tcl]

namespace eval draw {
    namespace import ::tcl::mathfunc::* ::place::frame ::place::row_span ::place::rect ::place::stack \
        ::place::port_nets ::place::positions ::place::bridges ::place::crossing ::place::is_break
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
            if {$i == 0 || [is_break [lindex $columns [expr {$i - 1}]]]} {set left [expr {$x - $enclosure}]}
            if {$i == $count - 1 || [is_break [lindex $columns [expr {$i + 1}]]]} {set right [expr {$x + $enclosure}]}

            # steps beside narrower gates
            set inner_left $left
            set inner_right $right
            foreach side {-1 1} {
                set j [expr {$i + $side}]
                if {$j < 0 || $j >= $count} continue
                if {[is_break [lindex $columns $j]]} continue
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
            lappend shapes [rect poly [expr {[lindex $xs $first] - $pad}] [expr {$middle - $pad}] [expr {$x + $pad}] [expr {$middle + $pad}] $net]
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

    # the gates of a part that rides a poly line reach down or up to it, so they need no contact
    set lines [poly_lines $circuit $terminals]
    dict for {part place} $lines {
        set kept {}
        foreach terminal [dict get $terminals $part] {
            if {[lindex $terminal 0] eq "gate"} {
                set contact [dict get $gate_contacts [lindex $terminal 1]]
                set shapes [lsearch -all -inline -exact -not $shapes $contact]
            } else {
                lappend kept $terminal
            }
        }
        dict set terminals $part $kept
    }
    set routed [route::route $circuit $frame $terminals [port_nets $circuit] $heights(n) $heights(p) $centres $lines]
    foreach shape [dict get $routed shapes] {lappend shapes $shape}
    foreach shape [poly_shapes $circuit $frame $columns $xs [array get heights] $terminals $lines [array get sides] $leader $shapes] {
        lappend shapes $shape
    }
    return [dict create sites $sites shapes $shapes pins [dict get $routed pins] columns $columns xs $xs]
}

# The parts of the nets that the circuit routes on poly lines: each part with diffusion of a net that
# the circuit names rides the line it names, below the n row or above the p row, landed on each of its
# contacts in that row; a contact in the other row must sit in a strap above or below one of those.
# A part of gates alone is routed in Metal1.
proc draw::poly_lines {circuit terminals} {
    set lines [dict create]
    if {![dict exists $circuit poly]} {return $lines}
    set name [dict get $circuit name]
    set named [dict get $circuit poly]
    foreach part [dict keys $terminals] {
        set net [lindex [split $part /] 0]
        if {![dict exists $named $net]} continue
        set place [dict get $named $net]
        if {$place ni {below above}} {error "$name: $net rides no poly line '$place', only below or above"}
        set near [expr {$place eq "below" ? "n" : "p"}]
        set far [expr {$place eq "below" ? "p" : "n"}]
        set landed {}
        set others {}
        foreach terminal [dict get $terminals $part] {
            lassign $terminal kind index
            if {$kind eq $near} {lappend landed $index}
            if {$kind eq $far} {lappend others $index}
        }
        if {[llength $landed] + [llength $others] == 0} continue
        foreach index $others {
            if {$index ni $landed} {
                error "$name: $part has a $far contact in column $index with no $near contact beside it, so the poly line $place the $near row cannot reach it"
            }
        }
        dict set lines $part $place
    }
    return $lines
}

# the poly lines with their contact pads and gate extensions, each a poly space from every other
# net's poly and from every diffusion
proc draw::poly_shapes {circuit frame columns xs heightpairs terminals lines sidepairs leader shapes} {
    array set sides $sidepairs
    set name [dict get $circuit name]
    set half [expr {$::template::length / 2}]
    set pad [expr {$::template::poly_pad / 2}]
    set half_cut [expr {$::template::cont / 2}]
    set line $::template::poly_line
    set added {}
    dict for {part place} $lines {
        lassign [split $part /] net side
        if {$side eq "" && [lsearch -exact [dict keys $terminals] $net/1] >= 0} {set side 0}
        set row [expr {$place eq "below" ? "n" : "p"}]
        set bottom [expr {$place eq "below" ? $::template::line_below : $::template::line_above}]
        set own {}
        set reach {}

        # a pad on each contact in the line's row
        foreach terminal [dict get $terminals $part] {
            lassign $terminal kind index x
            if {$kind ne $row} continue
            lappend own [rect poly [expr {$x - $pad}] $bottom [expr {$x + $pad}] [expr {$bottom + 2 * $pad}] $net]
            set middle [expr {$bottom + $pad}]
            lappend own [rect pc [expr {$x - $half_cut}] [expr {$middle - $half_cut}] [expr {$x + $half_cut}] [expr {$middle + $half_cut}] $net]
            lappend reach [expr {$x - $pad}] [expr {$x + $pad}]
        }

        # every gate of the part with a device in the line's row reaches to the line, and every other is bridged to one
        set groups [dict create]
        foreach i [dict keys $leader] {
            set column [lindex $columns $i]
            if {[dict get $column net] ne $net || ($side ne "" && $sides($i) != $side)} continue
            set first [dict get $leader $i]
            if {![dict exists $groups $first]} {dict set groups $first 0}
            if {[dict get $column $row] eq ""} continue
            dict set groups $first 1
            set x [lindex $xs $i]
            lassign [place::row_span $frame $row [dict get $column $row w]] y1 y2
            if {$place eq "below"} {
                lappend own [rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$y1 - $::template::gate_endcap}] $net]
            } else {
                lappend own [rect poly [expr {$x - $half}] [expr {$y2 + $::template::gate_endcap}] [expr {$x + $half}] [expr {$bottom + $line}] $net]
            }
            lappend reach [expr {$x - $half}] [expr {$x + $half}]
        }
        dict for {first found} $groups {
            if {!$found} {error "$name: the gates of $part at column $first have no device in the $row row to reach the poly line $place it"}
        }
        lappend own [rect poly [tcl::mathfunc::min {*}$reach] $bottom [tcl::mathfunc::max {*}$reach] [expr {$bottom + $line}] $net]

        foreach shape $own {
            if {[lindex $shape 0] ne "poly"} continue
            foreach other [concat $shapes $added] {
                set layer [lindex $other 0]
                set limit [expr {$layer eq "poly" ? $::template::poly_space : $layer in {ndiff pdiff} ? $::template::poly_to_activ : ""}]
                if {$limit eq "" || ($layer eq "poly" && [lindex $other 5] eq $net)} continue
                if {[route::separation $shape $other] < $limit} {
                    error "$name: the poly line of $part comes [expr {[route::separation $shape $other] / 1000.0}] um from $layer of [expr {[lindex $other 5] eq "" ? "a device" : [lindex $other 5]}], less than [expr {$limit / 1000.0}] um"
                }
            }
        }
        foreach shape $own {lappend added $shape}
    }
    return $added
}
