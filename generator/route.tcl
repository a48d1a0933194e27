source [file join [file dirname [info script]] place.tcl]

namespace eval route {
    namespace import ::tcl::mathfunc::* ::place::is_rail ::place::rect ::place::row_span ::place::stack
}

# Euclidean gap between two rectangles
proc route::separation {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    set dx [max 0 [expr {$bx1 - $ax2}] [expr {$ax1 - $bx2}]]
    set dy [max 0 [expr {$by1 - $ay2}] [expr {$ay1 - $by2}]]
    return [expr {sqrt(double($dx) * $dx + double($dy) * $dy)}]
}

# Metal1 pairs of different nets closer than the spacing rule
proc route::metal_conflicts {shapes} {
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

# the least extension of low..high that holds a track line with half a via pad either side
proc route::pin_span {low high} {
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

# every net that spans columns takes one of two Metal1 tracks, one on either side of the gap, but for
# the parts that poly lines carry
proc route::route {circuit frame terminals pins nheights pheights centres {lines {}}} {
    set middle [dict get $frame middle]
    set name [dict get $circuit name]

    # tracks just clear of the pin pads
    set offset [expr {$::template::pin_height / 2 + $::template::metal_space + $::template::metal_width / 2}]
    set track(n) [expr {$middle - $offset}]
    set track(p) [expr {$middle + $offset}]

    # nets that need a track
    set choices {}
    foreach net [lsort [dict keys $terminals]] {
        if {[is_rail $net] || [dict exists $lines $net]} continue
        set columns {}
        foreach terminal [dict get $terminals $net] {lappend columns [lindex $terminal 1]}
        if {[llength [lsort -unique $columns]] > 1} {
            lappend choices $net
        }
    }

    # every assignment of nets to the two tracks is tried in order, and the first clean one is taken
    set total [expr {1 << [llength $choices]}]
    set failures {}
    for {set mask 0} {$mask < $total} {incr mask} {
        set band [dict create]
        set index 0
        foreach net $choices {
            dict set band $net [expr {($mask >> $index) & 1 ? "p" : "n"}]
            incr index
        }
        if {[catch {metal $circuit $frame $terminals $band $pins $nheights $pheights $centres [array get track] $lines} result]} {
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

proc route::metal {circuit frame terminals band pins nheights pheights centres trackpairs {lines {}}} {
    array set track $trackpairs
    set middle [dict get $frame middle]
    set half_metal [expr {$::template::metal_width / 2}]
    set half_pin [expr {$::template::pin_width / 2}]
    set endcap $::template::metal_endcap
    set cut $::template::cont
    set half_cut [expr {$cut / 2}]
    set pin_half_height [expr {$::template::pin_height / 2}]
    set height $::template::height
    set shapes {}
    set pinshapes {}
    set stacks {}

    # contact stacks grow last, once the other shapes are known
    foreach net [lsort [dict keys $terminals]] {
        set net_terminals [dict get $terminals $net]
        set rail [is_rail $net]
        set is_pin [expr {$net in $pins}]
        set columns {}
        foreach terminal $net_terminals {lappend columns [lindex $terminal 1]}
        set multi [expr {!$rail && ![dict exists $lines $net] && [llength [lsort -unique $columns]] > 1}]
        set landed [expr {[dict exists $lines $net] ? ([dict get $lines $net] eq "below" ? "n" : "p") : ""}]
        set side [expr {$multi ? [dict get $band $net] : ""}]
        set xs {}
        foreach terminal $net_terminals {
            lassign $terminal kind index x
            lappend xs $x
            set centre [lindex $centres $index]
            set half_width [expr {$is_pin && $centre ne "" ? $half_pin : $half_metal}]
            set metal_x [expr {$is_pin && $centre ne "" ? $centre : $x}]
            if {$kind eq "gate"} {
                if {$is_pin && $centre ne ""} {
                    lappend shapes [rect m1 [expr {$metal_x - $half_pin}] [expr {$middle - $pin_half_height}] [expr {$metal_x + $half_pin}] [expr {$middle + $pin_half_height}] $net]
                    lappend pinshapes [lindex $shapes end]
                } else {
                    lappend shapes [rect m1 [expr {$x - $half_metal}] [expr {$middle - $half_cut - $endcap}] [expr {$x + $half_metal}] [expr {$middle + $half_cut + $endcap}] $net]
                }
                if {$multi} {
                    lappend shapes [rect m1 [expr {$metal_x - $half_width}] $middle [expr {$metal_x + $half_width}] [expr {$track($side) + ($side eq "n" ? -$half_metal : $half_metal)}] $net]
                }
                continue
            }

            # diffusion contact region, with one cut at its outer end for now
            set heights [expr {$kind eq "n" ? $nheights : $pheights}]
            lassign [row_span $frame $kind [lindex $heights $index]] y1 y2
            set y1 [expr {$y1 + $::template::cont_in_activ}]
            set y2 [expr {$y2 - $::template::cont_in_activ}]
            set outer [expr {$kind eq "n" ? $y1 : $y2 - $cut}]
            dict lappend stacks $net [list $kind $index $x $metal_x $half_width $y1 $y2]
            set low [expr {$outer - $endcap}]
            set high [expr {$outer + $cut + $endcap}]
            if {$rail} {
                if {$kind eq "n"} {set low 0} else {set high $height}
                if {($net eq "VSS") != ($kind eq "n")} {
                    error "[dict get $circuit name]: $net contact in the $kind row"
                }
            }
            # a contact of a net on a poly line reaches over the contact of its pad on that line
            if {$kind eq $landed && $kind eq "p"} {
                set high [expr {$::template::line_above + $::template::poly_pad - $::template::cont_in_poly + $endcap}]
            } elseif {$kind eq $landed} {
                set low [expr {$::template::line_below + $::template::cont_in_poly - $endcap}]
            }
            lappend shapes [rect m1 [expr {$metal_x - $half_width}] $low [expr {$metal_x + $half_width}] $high $net]
        }
        if {$rail} continue

        # straps where a column is contacted in both rows
        foreach terminal $net_terminals {
            lassign $terminal kind index x
            if {$kind ne "n"} continue
            foreach other $net_terminals {
                lassign $other other_kind other_index
                if {$other_kind eq "p" && $other_index == $index} {
                    set centre [lindex $centres $index]
                    set half_width [expr {$is_pin && $centre ne "" ? $half_pin : $half_metal}]
                    set metal_x [expr {$is_pin && $centre ne "" ? $centre : $x}]
                    lassign [row_span $frame n [lindex $nheights $index]] ny1
                    lassign [row_span $frame p [lindex $pheights $index]] - py2
                    lappend shapes [rect m1 [expr {$metal_x - $half_width}] [expr {$ny1 + $::template::cont_in_activ - $endcap}] \
                        [expr {$metal_x + $half_width}] [expr {$py2 - $::template::cont_in_activ + $endcap}] $net]
                    if {$is_pin} {lappend pinshapes [lindex $shapes end]}
                }
            }
        }

        # track, reached from the far row across the gap
        if {$multi} {
            set y $track($side)
            set xmin [min {*}$xs]
            set xmax [max {*}$xs]
            lappend shapes [rect m1 [expr {$xmin - $half_metal}] [expr {$y - $half_metal}] [expr {$xmax + $half_metal}] [expr {$y + $half_metal}] $net]
            foreach terminal $net_terminals {
                lassign $terminal kind index x
                if {$kind eq "gate"} continue
                set heights [expr {$kind eq "n" ? $nheights : $pheights}]
                lassign [row_span $frame $kind [lindex $heights $index]] y1 y2
                set outer [expr {$kind eq "n" ? $y1 + $::template::cont_in_activ - $endcap : $y2 - $::template::cont_in_activ + $endcap}]
                lappend shapes [rect m1 [expr {$x - $half_metal}] $outer [expr {$x + $half_metal}] [expr {$y + ($y > $outer ? $half_metal : -$half_metal)}] $net]
            }
        }
    }

    # every contact stack grows toward the gap while no other net comes near
    set cutshapes {}
    foreach net [dict keys $stacks] {
        foreach entry [dict get $stacks $net] {
            lassign $entry kind index x metal_x half_width y1 y2
            set cutlayer [expr {$kind eq "n" ? "ndc" : "pdc"}]
            set all [stack $y1 $y2 [expr {$kind eq "p"}] 100]
            set chosen {}
            foreach y $all {
                set trial [rect m1 [expr {$metal_x - $half_width}] [expr {$y - $endcap}] [expr {$metal_x + $half_width}] [expr {$y + $cut + $endcap}] $net]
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
            lappend shapes [rect m1 [expr {$metal_x - $half_width}] [expr {[min {*}$chosen] - $endcap}] [expr {$metal_x + $half_width}] [expr {[max {*}$chosen] + $cut + $endcap}] $net]
            foreach y $chosen {
                lappend cutshapes [rect $cutlayer [expr {$x - $half_cut}] $y [expr {$x + $half_cut}] [expr {$y + $cut}] $net]
            }

            # a pin on diffusion alone covers a track line with room for a via
            if {$net in $pins && [lindex $centres $index] ne ""} {
                set low [expr {[min {*}$chosen] - $endcap}]
                set high [expr {[max {*}$chosen] + $cut + $endcap}]
                set pin [pin_span $low $high]
                lappend shapes [rect m1 [expr {$metal_x - $half_width}] [lindex $pin 0] [expr {$metal_x + $half_width}] [lindex $pin 1] $net]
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
