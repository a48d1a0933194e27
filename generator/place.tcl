source [file join [file dirname [info script]] topology.tcl]

namespace eval place {
    namespace import ::tcl::mathfunc::*
}

# the gap is centred on the middle track in every cell, so that all wells meet at one height
proc place::frame {circuit} {
    set half [expr {[dict get $circuit params np_gap_nm] / 2}]
    set middle $::template::middle
    return [dict create middle $middle ntop [expr {$middle - $half}] pbottom [expr {$middle + $half}]]
}

proc place::site_snap {x} {
    # least site centre s with |x' - s| <= slack, and the column placed at x' >= x
    set site $::template::site
    set slack [expr {($::template::pin_width - $::template::cont) / 2}]
    set k [expr {int(ceil(double($x - $slack - $site / 2) / $site))}]
    if {$k < 0} {set k 0}
    set centre [::template::site_centre $k]
    return [list [max $x [expr {$centre - $slack}]] $centre]
}

proc place::is_rail {net} {
    return [expr {$net in {VDD VSS}}]
}

proc place::port_nets {circuit} {
    set nets {}
    foreach port [dict get $circuit ports] {
        lassign $port name direction
        if {$direction in {input output}} {lappend nets $name}
    }
    return $nets
}

# heights of diffusion regions in one row: a list, by column index, of the Activ height there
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
    }
    # a region runs between device gates; it takes the larger neighbour, and room for a contact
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
    set inputs {}
    set outputs {}
    foreach port [dict get $circuit ports] {
        lassign $port name direction
        if {$direction eq "input"} {lappend inputs $name}
        if {$direction eq "output"} {lappend outputs $name}
    }
    if {[dict get $column kind] eq "gate"} {
        return [expr {[dict get $column net] in $inputs}]
    }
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

# half the width of a column's metal; a pin strip may sit off the column by the slack
proc place::metal_half {circuit column} {
    if {[column_is_pin $circuit $column]} {
        return [expr {$::template::pin_width / 2 + ($::template::pin_width - $::template::cont) / 2}]
    }
    return [expr {$::template::metal_width / 2}]
}

# least distance between a contacted diffusion column and a gate column next to it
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

# gate columns of one net with no other gate between them share one poly bar in the gap
proc place::bridges {columns} {
    set leader [dict create]
    set previous ""
    set count [llength $columns]
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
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

# x positions of the columns, and the cell width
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
            if {$kind eq "gate"} {
                if {[dict get $previous kind] eq "diff" && [contacted $previous]} {
                    set x [expr {$last + [contact_to_gate $circuit $previous $column [neck $columns $i [expr {$i - 1}] $nheights $pheights]]}]
                } else {
                    # an uncontacted region: pitch from the gate before it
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
        set centre ""
        if {[column_is_pin $circuit $column]} {
            lassign [site_snap $x] x centre
        }
        lappend xs $x
        lappend centres $centre
    }
    # uncontacted regions sit midway between their gates
    for {set i 1} {$i < $count - 1} {incr i} {
        set column [lindex $columns $i]
        if {[dict get $column kind] eq "diff" && ![contacted $column]} {
            lset xs $i [expr {([lindex $xs [expr {$i - 1}]] + [lindex $xs [expr {$i + 1}]]) / 2}]
        }
    }
    set right [expr {[lindex $xs end] + $enclosure + $edge}]
    set sites [expr {int(ceil(double($right) / $::template::site))}]
    return [dict create xs $xs centres $centres sites $sites nheights $nheights pheights $pheights]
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

# row extents: y1 y2 of a device or region of height h in a row
proc place::row_span {frame row height} {
    if {$row eq "n"} {
        set top [dict get $frame ntop]
        return [list [expr {$top - $height}] $top]
    }
    set bottom [dict get $frame pbottom]
    return [list $bottom [expr {$bottom + $height}]]
}

# a shape, in nm, on one of Magic's layer types
proc place::rect {layer x1 y1 x2 y2 {net ""}} {
    return [list $layer [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2] $net]
}

# Euclidean gap between two rectangles
proc place::separation {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    set dx [max 0 [expr {$bx1 - $ax2}] [expr {$ax1 - $bx2}]]
    set dy [max 0 [expr {$by1 - $ay2}] [expr {$ay1 - $by2}]]
    return [expr {sqrt(double($dx) * $dx + double($dy) * $dy)}]
}

proc place::overlaps {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# metal shapes of different nets that come closer than the spacing rule
proc place::metal_conflicts {shapes} {
    set found {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $shapes $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $shapes $j]
            if {[lindex $a 5] eq [lindex $b 5] || [lindex $a 0] ne "m1" || [lindex $b 0] ne "m1"} continue
            if {[separation $a $b] < $::template::metal_space} {
                lappend found [list $a $b]
            }
        }
    }
    return $found
}

# cut positions (bottom y) of a contact stack filling y1..y2 from the outer end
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

proc place::cell {circuit} {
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

proc place::frame_shapes {circuit sites} {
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
proc place::psd_band {circuit sites} {
    set frame [frame $circuit]
    set width [expr {$sites * $::template::site}]
    set reach [expr {$::template::psd_over_pdiff - $::template::activ_space / 2}]
    return [rect psdhint [expr {-$reach}] [expr {[dict get $frame pbottom] - $::template::psd_over_pgate}] \
        [expr {$width + $reach}] [expr {$::template::height - $::template::strip / 2 - $::template::psd_to_ntie}]]
}

proc place::empty_cell {circuit} {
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
        set top [expr {[dict get $frame ntop]}]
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

# the drawing of one column order; errors when the metal cannot be routed
proc place::draw {circuit columns} {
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
            if {$i == 0} {set left [expr {$x - $enclosure}]}
            if {$i == $count - 1} {set right [expr {$x + $enclosure}]}
            # steps beside narrower gates
            set inner_left $left
            set inner_right $right
            foreach side {-1 1} {
                set j [expr {$i + $side}]
                if {$j < 0 || $j >= $count} continue
                set neighbour [lindex $columns $j]
                set nheight [lindex $heights($row) $j]
                if {$nheight < $height} {
                    lassign [row_span $frame $row $nheight] ny1 ny2
                    if {$side < 0} {
                        set inner_left [expr {$left + $::template::poly_to_activ}]
                        if {$nheight > 0} {lappend shapes [rect $layer $left $ny1 $inner_left $ny2]}
                    } else {
                        set inner_right [expr {$right - $::template::poly_to_activ}]
                        if {$nheight > 0} {lappend shapes [rect $layer $inner_right $ny1 $right $ny2]}
                    }
                }
            }
            lappend shapes [rect $layer $inner_left $y1 $inner_right $y2]
        }
    }

    # gates, their pads, and poly bars between gates of one net
    set pad [expr {$::template::cont / 2 + $::template::cont_in_poly}]
    set half_cut [expr {$::template::cont / 2}]
    set terminals [dict create]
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
        dict lappend terminals $net [list gate $i $x]
    }

    # contacted diffusion: terminals, placed later
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        if {[dict get $column kind] ne "diff"} continue
        foreach row {n p} {
            if {[dict get $column $row] eq "" || ![dict get $column $row contact]} continue
            dict lappend terminals [dict get $column $row net] [list $row $i [lindex $xs $i]]
        }
    }

    set pins [port_nets $circuit]
    set routed [route $circuit $frame $terminals $pins $heights(n) $heights(p) $centres]
    foreach shape [dict get $routed shapes] {lappend shapes $shape}
    return [dict create sites $sites shapes $shapes pins [dict get $routed pins] columns $columns xs $xs]
}

# Metal1 for every net: contact stacks, straps, pads, one track per net on either side of the gap
proc place::route {circuit frame terminals pins nheights pheights centres} {
    set middle [dict get $frame middle]
    set name [dict get $circuit name]

    # tracks just clear of the pin pads
    set offset [expr {$::template::pin_height / 2 + $::template::metal_space + $::template::metal_width / 2}]
    set track(n) [expr {$middle - $offset}]
    set track(p) [expr {$middle + $offset}]

    set nets [lsort [dict keys $terminals]]
    set routable {}
    foreach net $nets {
        if {[is_rail $net]} continue
        lappend routable $net
    }

    # band choice per net that needs a track
    set choices {}
    foreach net $routable {
        set columns {}
        foreach terminal [dict get $terminals $net] {lappend columns [lindex $terminal 1]}
        if {[llength [lsort -unique $columns]] > 1} {
            lappend choices $net
        }
    }
    set total [expr {1 << [llength $choices]}]
    set failures {}
    for {set mask 0} {$mask < $total} {incr mask} {
        set band [dict create]
        set index 0
        foreach net $choices {
            dict set band $net [expr {($mask >> $index) & 1 ? "p" : "n"}]
            incr index
        }
        # every assignment of nets to the two tracks, in order; the first clean one is taken
        if {[catch {metal $circuit $frame $terminals $band $pins $nheights $pheights $centres [array get track]} result]} {
            lappend failures $result
            continue
        }
        set conflicts [metal_conflicts [dict get $result shapes]]
        if {[llength $conflicts] == 0} {
            return $result
        }
        lappend failures "[llength $conflicts] metal spacing conflicts, first [lindex $conflicts 0]"
    }
    error "$name: Metal1 cannot be routed: [lindex $failures 0]"
}

proc place::metal {circuit frame terminals band pins nheights pheights centres trackpairs} {
    array set track $trackpairs
    set middle [dict get $frame middle]
    set mw [expr {$::template::metal_width / 2}]
    set pw [expr {$::template::pin_width / 2}]
    set endcap $::template::metal_endcap
    set cut $::template::cont
    set half_cut [expr {$cut / 2}]
    set pin_half_height [expr {$::template::pin_height / 2}]
    set height $::template::height
    set shapes {}
    set pinshapes {}
    set stacks {}

    # first pass: shapes but contact stacks, which grow once the rest is known
    foreach net [lsort [dict keys $terminals]] {
        set list [dict get $terminals $net]
        set rail [is_rail $net]
        set is_pin [expr {$net in $pins}]
        set columns {}
        foreach terminal $list {lappend columns [lindex $terminal 1]}
        set multi [expr {!$rail && [llength [lsort -unique $columns]] > 1}]
        set side [expr {$multi ? [dict get $band $net] : ""}]
        set xs {}
        foreach terminal $list {
            lassign $terminal kind index x
            lappend xs $x
            set centre [lindex $centres $index]
            set width [expr {$is_pin && $centre ne "" ? $pw : $mw}]
            set cx [expr {$is_pin && $centre ne "" ? $centre : $x}]
            if {$kind eq "gate"} {
                if {$is_pin && $centre ne ""} {
                    lappend shapes [rect m1 [expr {$cx - $pw}] [expr {$middle - $pin_half_height}] [expr {$cx + $pw}] [expr {$middle + $pin_half_height}] $net]
                    lappend pinshapes [lindex $shapes end]
                } else {
                    lappend shapes [rect m1 [expr {$x - $mw}] [expr {$middle - $half_cut - $endcap}] [expr {$x + $mw}] [expr {$middle + $half_cut + $endcap}] $net]
                }
                if {$multi} {
                    lappend shapes [rect m1 [expr {$cx - $width}] $middle [expr {$cx + $width}] [expr {$track($side) + ($side eq "n" ? -$mw : $mw)}] $net]
                }
                continue
            }
            # diffusion contact: stack region in its row
            set heights [expr {$kind eq "n" ? $nheights : $pheights}]
            lassign [row_span $frame $kind [lindex $heights $index]] y1 y2
            set y1 [expr {$y1 + $::template::cont_in_activ}]
            set y2 [expr {$y2 - $::template::cont_in_activ}]
            # one cut at the outer end to begin with
            set outer [expr {$kind eq "n" ? $y1 : $y2 - $cut}]
            dict lappend stacks $net [list $kind $index $x $cx $width $y1 $y2]
            set low [expr {$outer - $endcap}]
            set high [expr {$outer + $cut + $endcap}]
            if {$rail} {
                if {$kind eq "n"} {set low 0} else {set high $height}
                if {($net eq "VSS") != ($kind eq "n")} {
                    error "[dict get $circuit name]: $net contact in the $kind row"
                }
            }
            lappend shapes [rect m1 [expr {$cx - $width}] $low [expr {$cx + $width}] $high $net]
        }
        if {$rail} continue

        # straps: the same column contacted in both rows
        foreach terminal $list {
            lassign $terminal kind index x
            if {$kind ne "n"} continue
            foreach other $list {
                lassign $other okind oindex
                if {$okind eq "p" && $oindex == $index} {
                    set centre [lindex $centres $index]
                    set width [expr {$is_pin && $centre ne "" ? $pw : $mw}]
                    set cx [expr {$is_pin && $centre ne "" ? $centre : $x}]
                    lassign [row_span $frame n [lindex $nheights $index]] ny1
                    lassign [row_span $frame p [lindex $pheights $index]] - py2
                    lappend shapes [rect m1 [expr {$cx - $width}] [expr {$ny1 + $::template::cont_in_activ - $endcap}] \
                        [expr {$cx + $width}] [expr {$py2 - $::template::cont_in_activ + $endcap}] $net]
                    if {$is_pin} {lappend pinshapes [lindex $shapes end]}
                }
            }
        }

        if {$multi} {
            set y $track($side)
            set xmin [min {*}$xs]
            set xmax [max {*}$xs]
            lappend shapes [rect m1 [expr {$xmin - $mw}] [expr {$y - $mw}] [expr {$xmax + $mw}] [expr {$y + $mw}] $net]
            # contacts reach the track, through the gap when on the far side
            foreach terminal $list {
                lassign $terminal kind index x
                if {$kind eq "gate"} continue
                set heights [expr {$kind eq "n" ? $nheights : $pheights}]
                lassign [row_span $frame $kind [lindex $heights $index]] y1 y2
                set outer [expr {$kind eq "n" ? $y1 + $::template::cont_in_activ - $endcap : $y2 - $::template::cont_in_activ + $endcap}]
                lappend shapes [rect m1 [expr {$x - $mw}] $outer [expr {$x + $mw}] [expr {$y + ($y > $outer ? $mw : -$mw)}] $net]
            }
        }
    }

    # grow every contact stack toward the gap while no other net comes near
    set cutshapes {}
    foreach net [dict keys $stacks] {
        foreach entry [dict get $stacks $net] {
            lassign $entry kind index x cx width y1 y2
            set cutlayer [expr {$kind eq "n" ? "ndc" : "pdc"}]
            set all [stack $y1 $y2 [expr {$kind eq "p"}] 100]
            set chosen {}
            foreach y $all {
                set trial [rect m1 [expr {$cx - $width}] [expr {$y - $endcap}] [expr {$cx + $width}] [expr {$y + $cut + $endcap}] $net]
                set clear 1
                foreach shape $shapes {
                    if {[lindex $shape 5] eq $net || [lindex $shape 0] ne "m1"} continue
                    if {[separation $trial $shape] < $::template::metal_space} {set clear 0; break}
                }
                if {!$clear} break
                lappend chosen $y
                lappend shapes $trial
            }
            if {[llength $chosen] == 0} {
                error "no room for a contact on $net in column $index"
            }
            lappend shapes [rect m1 [expr {$cx - $width}] [expr {[min {*}$chosen] - $endcap}] [expr {$cx + $width}] [expr {[max {*}$chosen] + $cut + $endcap}] $net]
            foreach y $chosen {
                lappend cutshapes [rect $cutlayer [expr {$x - $half_cut}] $y [expr {$x + $half_cut}] [expr {$y + $cut}] $net]
            }
            # a pin on diffusion alone covers a track line with room for a via
            if {$net in $pins && [lindex $centres $index] ne ""} {
                set low [expr {[min {*}$chosen] - $endcap}]
                set high [expr {[max {*}$chosen] + $cut + $endcap}]
                set pin [pin_span $low $high]
                lappend shapes [rect m1 [expr {$cx - $width}] [lindex $pin 0] [expr {$cx + $width}] [lindex $pin 1] $net]
                lappend pinshapes [lindex $shapes end]
            }
        }
    }
    foreach shape $cutshapes {lappend shapes $shape}
    set pinlist {}
    foreach shape $pinshapes {
        lappend pinlist [lindex $shape 5] $shape
    }
    return [dict create shapes $shapes pins $pinlist]
}

# the least extension of low..high that holds a track line with half a via pad either side
proc place::pin_span {low high} {
    set track $::template::track
    set margin $::template::via_pad
    set best ""
    for {set k 1} {$k * $track < $::template::height} {incr k} {
        set y [expr {$k * $track}]
        set a [min $low [expr {$y - $margin}]]
        set b [max $high [expr {$y + $margin}]]
        if {$best eq "" || $b - $a < [lindex $best 1] - [lindex $best 0]} {
            set best [list $a $b]
        }
    }
    return $best
}
