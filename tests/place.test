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
} -returnCodes error -result {T: the low bar of the break at column 7 finds no gate of R1 on one side and strap of R1 on the other}

test place-break-one-gate {two bars from one gate are refused} -body {
    set columns [mutex_columns]
    set i [lsearch -exact [lmap column $columns {dict get $column kind}] cross]
    place::crossing [dict create name T] [with_column $columns $i [dict create kind cross low Q1 high Q1]] $i
} -returnCodes error -result {T: both bars of the break at column 7 start from one gate}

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
        if {$layer eq "poly" && $x2 - $x1 > 1000} {lappend bars [list $net [expr {$y1 >= $low && $y2 <= $high}]]}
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
            if {$layer ne "poly" || $x2 - $x1 <= 1000} continue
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

cleanupTests
