package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator draw.tcl]
source [file join $root generator lef.tcl]
source [file join $root char liberty.tcl]

# the library's cells, from signoff/sicle.toml
set cells [liberty::cells $root]

proc drawing {name} {
    return [draw::cell [topology::load [file join $::root cells $name.tcl]]]
}

# a routing grid point inside the rectangle with room for a via pad around it
proc on_grid {rect} {
    lassign $rect - x1 y1 x2 y2
    for {set x 240} {$x <= $x2} {incr x 480} {
        for {set y 0} {$y <= $y2} {incr y 420} {
            if {$x - 105 >= $x1 && $x + 105 <= $x2 && $y - 145 >= $y1 && $y + 145 <= $y2} {return 1}
        }
    }
    return 0
}

proc signal_ports {name} {
    set ports {}
    foreach port [dict get [topology::load [file join $::root cells $name.tcl]] ports] {
        if {[lindex $port 1] in {input output}} {lappend ports [lindex $port 0]}
    }
    return $ports
}

# width and height in nm of the committed LEF's SIZE of a cell
proc lef_size {name} {
    lassign [lef::size [file join $::root lef $name.lef] $name] width height
    return [list [expr {round($width * 1000)}] [expr {round($height * 1000)}]]
}

# least distance from the top of the n row to the bottom of the p row
proc row_gap {np_gap} {
    return [gap_of [draw::cell [topology::build [topology::parameters C2X1 celement [list np_gap $np_gap]]]]]
}

# the same for any drawing, or none when it has no device rows
proc gap_of {drawing} {
    set ntop {}
    set pbottom {}
    foreach shape [dict get $drawing shapes] {
        if {[lindex $shape 0] eq "ndiff"} {lappend ntop [lindex $shape 4]}
        if {[lindex $shape 0] eq "pdiff"} {lappend pbottom [lindex $shape 2]}
    }
    if {[llength $ntop] == 0 && [llength $pbottom] == 0} {return none}
    return [expr {[tcl::mathfunc::min {*}$pbottom] - [tcl::mathfunc::max {*}$ntop]}]
}

# library cells

foreach name $cells {
    # shown by a fault: positions with one site more than its right edge needs passed the old check,
    # which asked only that the drawing made no error, and fails this one for every cell with devices
    test place-cell-$name {the committed LEF's size, a pin for every signal port and no other, rows np_gap apart} -body {
        set circuit [topology::load [file join $root cells $name.tcl]]
        set drawing [draw::cell $circuit]
        set problems {}
        lassign [lef_size $name] width height
        set drawn [expr {[dict get $drawing sites] * $template::site}]
        if {$drawn != $width || $height != $template::height} {
            lappend problems "drawn $drawn by $template::height nm, LEF SIZE $width by $height nm"
        }
        set pins [lsort [dict keys [dict get $drawing pins]]]
        if {$pins ne [lsort [signal_ports $name]]} {
            lappend problems "pins '$pins', signal ports '[lsort [signal_ports $name]]'"
        }
        set wanted [expr {[llength [dict get $circuit devices]] ? round([dict get $circuit params np_gap] * 1000) : "none"}]
        if {[gap_of $drawing] ne $wanted} {
            lappend problems "rows [gap_of $drawing] nm apart, np_gap $wanted"
        }
        set problems
    } -result {}

    test place-pins-$name {every pin shape holds a grid point} -body {
        set missing {}
        set pins [dict get [drawing $name] pins]
        foreach port [signal_ports $name] {
            if {![dict exists $pins $port]} {lappend missing $port}
        }
        foreach {net rect} $pins {
            if {![on_grid $rect]} {lappend missing $rect}
        }
        set missing
    } -result {}

    test place-width-$name {whole sites, and nothing drawn past them} -body {
        set drawing [drawing $name]
        set width [expr {[dict get $drawing sites] * $template::site}]
        set outside {}
        foreach shape [dict get $drawing shapes] {
            lassign $shape layer x1 - x2
            if {$layer in {nwell psdhint}} continue
            if {$x1 < 0 || $x2 > $width} {lappend outside $shape}
        }
        set rail [lsearch -inline [dict get $drawing shapes] {m1 0 -220 * 220 VSS}]
        list [string is integer -strict [dict get $drawing sites]] [expr {[lindex $rail 3] == $width}] $outside
    } -result {1 1 {}}
}

# row gap

test place-gap-0.96 {} -body {
    row_gap 0.96
} -result 960

test place-gap-1.20 {} -body {
    row_gap 1.20
} -result 1200

# breaks with poly bars

proc mutex_columns {} {
    return [dict get [topology::load [file join $::root cells MUTEX2X1.tcl]] columns]
}

proc with_column {columns index column} {
    return [lreplace $columns $index $index $column]
}

test place-break-bars {each bar joins a gate on one side to its net's strap on the other} -body {
    set columns [mutex_columns]
    set i [lsearch -exact [lmap column $columns {dict get $column kind}] cross]
    set bars [place::crossing [dict create name T] $columns $i]
    lmap bar $bars {list [dict get $bar level] [dict get $bar net] [expr {[dict get $bar gate] - $i}] [expr {[dict get $bar strap] - $i}]}
} -result {{low Q1 -2 1} {high Q2 2 -1}}

test place-break-bars-swapped {the bars' nets given the other way round are found on the other sides} -body {
    set columns [mutex_columns]
    set i [lsearch -exact [lmap column $columns {dict get $column kind}] cross]
    set columns [with_column $columns $i [dict create kind cross low Q2 high Q1]]
    set bars [place::crossing [dict create name T] $columns $i]
    lmap bar $bars {list [dict get $bar net] [expr {[dict get $bar gate] - $i}] [expr {[dict get $bar strap] - $i}]}
} -result {{Q2 2 -1} {Q1 -2 1}}

test place-break-no-gate {a bar whose net has no gate beside the break is refused} -body {
    set columns [mutex_columns]
    set i [lsearch -exact [lmap column $columns {dict get $column kind}] cross]
    place::crossing [dict create name T] [with_column $columns $i [dict create kind cross low R1 high Q2]] $i
} -returnCodes error -result {T: the low bar of the break at column 15 finds no gate of R1 on one side and strap of R1 on the other}

test place-break-one-gate {two bars from one gate are refused} -body {
    set columns [mutex_columns]
    set i [lsearch -exact [lmap column $columns {dict get $column kind}] cross]
    place::crossing [dict create name T] [with_column $columns $i [dict create kind cross low Q1 high Q1]] $i
} -returnCodes error -result {T: both bars of the break at column 15 start from one gate}

test place-break-at-edge {a break needs two columns on either side} -body {
    set columns [mutex_columns]
    place::crossing [dict create name T] [linsert $columns 1 [dict create kind cross low Q1 high Q2]] 1
} -returnCodes error -result {T: a break needs a strap and a gate on either side, at column 1}

test place-break-clearance {a strap next to a break stands a pad and a poly space from the gate beyond it} -body {
    set circuit [topology::load [file join $::root cells MUTEX2X1.tcl]]
    set columns [dict get $circuit columns]
    set i [lsearch -exact [lmap column $columns {dict get $column kind}] cross]
    set xs [dict get [place::positions $circuit $columns] xs]
    set pitch [expr {$::template::cont + 2 * $::template::cont_in_poly + $::template::poly_space}]
    list [expr {[lindex $xs [expr {$i - 1}]] - [lindex $xs [expr {$i - 2}]] >= $pitch}] \
        [expr {[lindex $xs [expr {$i + 2}]] - [lindex $xs [expr {$i + 1}]] >= $pitch}] \
        [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs [expr {$i - 1}]] >= 2 * ($::template::cont / 2 + $::template::cont_in_activ) + $::template::activ_space}]
} -result {1 1 1}

test place-break-drawn {the arbiter's bars lie in the gap, clear of both rows, with one contact each under a strap} -body {
    set circuit [topology::load [file join $::root cells MUTEX2X1.tcl]]
    set drawing [draw::cell $circuit]
    set frame [place::frame $circuit]
    set low [expr {[dict get $frame ntop] + $::template::poly_to_activ}]
    set high [expr {[dict get $frame pbottom] - $::template::poly_to_activ}]
    set bars {}
    foreach shape [dict get $drawing shapes] {
        lassign $shape layer x1 y1 x2 y2 net
        if {$layer eq "poly" && $x2 - $x1 > 1000 && $net in {Q1 Q2}} {lappend bars [list $net [expr {$y1 >= $low && $y2 <= $high}]]}
    }
    lsort $bars
} -result {{Q1 1} {Q2 1}}

test place-break-notch {at gaps of 0.96 and 1.20 um each bar meets the pads' row, so that no notch opens against its own gate's pad} -body {
    set result {}
    foreach gap {0.96 1.20} {
        set circuit [topology::build [topology::parameters MGAP mutex [list np_gap $gap]]]
        set middle $::template::middle
        set pad [expr {$::template::cont / 2 + $::template::cont_in_poly}]
        foreach shape [dict get [draw::cell $circuit] shapes] {
            lassign $shape layer x1 y1 x2 y2 net
            if {$layer ne "poly" || $x2 - $x1 <= 1000 || $net ni {Q1 Q2}} continue
            lappend result $gap $net [expr {$y2 >= $middle - $pad && $y1 <= $middle + $pad}]
        }
    }
    set result
} -result {0.96 Q1 1 0.96 Q2 1 1.20 Q1 1 1.20 Q2 1}

test place-break-narrow-gap {a gap too narrow for both bars is refused} -setup {
    set saved $::template::gap_min
    set ::template::gap_min 700
} -body {
    draw::cell [topology::build [topology::parameters MUTEX2X1 mutex {np_gap 0.91}]]
} -cleanup {
    set ::template::gap_min $saved
} -returnCodes error -match glob -result {*the gap of 0.91 um is too narrow for the poly bars of a break*}

test place-break-wide-enough {the least gap that holds both bars draws} -setup {
    set saved $::template::gap_min
    set ::template::gap_min 700
} -body {
    string is integer [dict get [draw::cell [topology::build [topology::parameters MUTEX2X1 mutex {np_gap 0.92}]]] sites]
} -cleanup {
    set ::template::gap_min $saved
} -result 1

# gaps and poly lines

proc mutex_shapes {layer net} {
    set found {}
    foreach shape [dict get [drawing MUTEX2X1] shapes] {
        if {[lindex $shape 0] eq $layer && [lindex $shape 5] eq $net} {lappend found [lrange $shape 1 4]}
    }
    return $found
}

test place-gap-apart {the diffusion on either side of a gap stands an Activ space apart, and no bridge crosses it} -body {
    set circuit [topology::load [file join $::root cells MUTEX2X1.tcl]]
    set columns [dict get $circuit columns]
    set xs [dict get [place::positions $circuit $columns] xs]
    set leader [place::bridges $columns]
    set result {}
    foreach i [lsearch -all -exact [lmap column $columns {dict get $column kind}] gap] {
        set apart [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs [expr {$i - 1}]]}]
        set bridged 0
        dict for {gate first} $leader {
            if {$first < $i && $gate > $i} {set bridged 1}
        }
        lappend result [expr {$apart >= 2 * ($::template::cont / 2 + $::template::cont_in_activ) + $::template::activ_space}] $bridged
    }
    set result
} -result {1 0 1 0}

test place-gap-after-gate {a gap that follows a gate is refused} -body {
    set circuit [topology::load [file join $::root cells INVX1.tcl]]
    set columns [dict get $circuit columns]
    place::positions $circuit [linsert $columns 2 [dict create kind gap]]
} -returnCodes error -result {INVX1: a break must follow a contacted diffusion column, at column 2}

test place-gap-before-gate {a gap that a gate follows is refused} -body {
    set circuit [topology::load [file join $::root cells INVX1.tcl]]
    set columns [dict get $circuit columns]
    place::positions $circuit [linsert $columns 1 [dict create kind gap]]
} -returnCodes error -result {INVX1: a break must be followed by a contacted diffusion column, at column 2}

test place-line-below {GB1 and GB2 each ride one poly line below the n row, with a contacted pad at their strap} -body {
    set result {}
    foreach net {GB1 GB2} {
        set lines {}
        foreach rect [mutex_shapes poly $net] {
            lassign $rect x1 y1 x2 y2
            if {$y1 == $::template::line_below && $y2 == $::template::line_below + $::template::poly_line} {lappend lines $rect}
        }
        set pads [llength [lsearch -all -inline -index 1 [mutex_shapes pc $net] [expr {$::template::line_below + $::template::cont_in_poly}]]]
        lappend result [llength $lines] $pads
    }
    set result
} -result {1 1 1 1}

test place-line-gates-clear {every other net's gate ends at least a poly space above the lines below the n row} -body {
    set top [expr {$::template::line_below + $::template::poly_line}]
    set lowest ""
    foreach shape [dict get [drawing MUTEX2X1] shapes] {
        lassign $shape layer x1 y1 x2 y2 net
        if {$layer ne "poly" || $net in {GB1 GB2} || $y1 < $top} continue
        if {$lowest eq "" || $y1 < $lowest} {set lowest $y1}
    }
    expr {$lowest - $top >= $::template::poly_space}
} -result 1

proc lined {name net place} {
    set circuit [topology::load [file join $::root cells $name.tcl]]
    dict set circuit poly [list $net $place]
    return [draw::cell $circuit]
}

# MUTEX2X1 with its request nMOS drawn at a given width in nm
proc request_width {width} {
    set circuit [topology::load [file join $::root cells MUTEX2X1.tcl]]
    set columns {}
    foreach column [dict get $circuit columns] {
        if {[dict get $column kind] eq "gate" && [dict get $column n] ne "" && [dict get $column n device] in {MN1A MN2A}} {
            dict set column n w $width
        }
        lappend columns $column
    }
    dict set circuit columns $columns
    return [draw::cell $circuit]
}

test place-line-just-clear {request nMOS of 1.17 um end their gates a poly space above the lines, and 1.175 um is refused} -body {
    list [string is integer [dict get [request_width 1170] sites]] [catch {request_width 1175} problem] $problem
} -result {1 1 {MUTEX2X1: no layout: forward: MUTEX2X1: the poly line of GB1 comes 0.175 um from poly of R2, less than 0.18 um; backward: MUTEX2X1: the poly line of GB2 comes 0.175 um from poly of R1, less than 0.18 um}}

test place-line-above {a net on the line above the p row gets a pad over its p contact and Metal1 up to the pad's contact} -body {
    set drawing [lined INVX1 Y above]
    set pads {}
    set reach {}
    foreach shape [dict get $drawing shapes] {
        lassign $shape layer x1 y1 x2 y2 net
        if {$net ne "Y"} continue
        if {$layer eq "pc" && $y1 == $::template::line_above + $::template::cont_in_poly} {lappend pads $x1}
        if {$layer eq "m1"} {lappend reach $y2}
    }
    list [llength $pads] [tcl::mathfunc::max {*}$reach]
} -result [list 1 [expr {$::template::line_above + $::template::poly_pad - $::template::cont_in_poly + $::template::metal_endcap}]]

test place-line-too-close {a poly line that would pass a taller device closer than the kit's spacing is refused} -body {
    set circuit [topology::load [file join $::root cells MUTEX2X1.tcl]]
    set columns {}
    foreach column [dict get $circuit columns] {
        if {[dict get $column kind] eq "gate" && [dict get $column n] ne "" && [dict get $column n device] in {MN1A MN2A}} {
            dict set column n w 1500
        }
        lappend columns $column
    }
    dict set circuit columns $columns
    draw::cell $circuit
} -returnCodes error -result {MUTEX2X1: no layout: forward: MUTEX2X1: the poly line of GB1 comes 0.03 um from ndiff of a device, less than 0.07 um; backward: MUTEX2X1: the poly line of GB2 comes 0.03 um from ndiff of a device, less than 0.07 um}

test place-line-far-contact {a net whose contact in the far row has none beside it in the line's row is refused} -body {
    lined NAND2X1 Y below
} -returnCodes error -match glob -result {*NAND2X1: Y has a p contact in column * with no n contact beside it, so the poly line below the n row cannot reach it*}

test place-line-unknown {a poly line other than below or above is refused} -body {
    lined INVX1 Y beside
} -returnCodes error -match glob -result {*INVX1: Y rides no poly line 'beside', only below or above*}

cleanupTests
