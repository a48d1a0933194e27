namespace eval block {
    variable defaults {library sicle tap TAP fill FILL1 tap_distance 20 hor_layers Metal3 ver_layers Metal2
        signal_layers Metal2-Metal5 strap_pitch 9.6 strap_offset 2.4 density 0.7}
    variable required {verilog top site}
    variable optional {die core utilisation}
}

# a block file: keys and values as one Tcl list, with the defaults filled in
proc block::settings {path} {
    variable defaults
    variable required
    variable optional
    if {![file isfile $path]} {
        error "block file $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}]} {
        error "$path is not a list of keys and values"
    }
    set settings $defaults
    set given {}
    foreach {key value} $text {
        if {$key ni [dict keys $defaults] && $key ni [concat $required $optional]} {
            error "$path: unknown key $key"
        }
        if {$key in $given} {
            error "$path: $key is given twice"
        }
        lappend given $key
        dict set settings $key $value
    }
    foreach key $required {
        if {![dict exists $settings $key]} {
            error "$path: no $key"
        }
    }

    # the die and core, or a utilisation from which the flow sizes them
    if {[dict exists $settings utilisation]} {
        foreach key {die core} {
            if {[dict exists $settings $key]} {
                error "$path: gives both $key and utilisation, give a die and core or a utilisation"
            }
        }
    } else {
        if {![dict exists $settings die] && ![dict exists $settings core]} {
            error "$path: gives neither a die and core nor a utilisation"
        }
        foreach key {die core} {
            if {![dict exists $settings $key]} {
                error "$path: no $key"
            }
            set numbers [dict get $settings $key]
            if {[llength $numbers] != 4 || [catch {foreach number $numbers {expr {double($number)}}}]} {
                error "$path: $key must be four numbers in um"
            }
        }
    }

    # a tap distance of 0 would never advance the tap loop
    number $path tap_distance [dict get $settings tap_distance] 0 Inf "a distance above 0 um"
    number $path density [dict get $settings density] 0 1 "in (0, 1]"
    number $path strap_pitch [dict get $settings strap_pitch] 0 Inf "a pitch above 0 um"
    number $path strap_offset [dict get $settings strap_offset] -Inf Inf "a number in um"
    if {[dict exists $settings utilisation]} {
        set utilisation [dict get $settings utilisation]
        number $path utilisation $utilisation 0 1 "in (0, 1]"
        if {$utilisation > [dict get $settings density]} {
            error "$path: utilisation $utilisation is more than the placement density [dict get $settings density]"
        }
    }
    if {[dict get $settings library] ni {sicle kit}} {
        error "$path: library must be sicle or kit, not [dict get $settings library]"
    }
    return $settings
}

proc block::number {path key value low high what} {
    if {[catch {expr {double($value)}} number] || $number <= $low || $number > $high || $number == Inf} {
        error "$path: $key must be $what, not $value"
    }
}

# tclsh flow/settings.tcl BLOCK.tcl KEY prints one setting, for the Makefile
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/settings.tcl BLOCK.tcl KEY"
        exit 2
    }
    lassign $argv path key
    if {[catch {block::settings $path} settings]} {
        puts stderr "settings: $settings"
        exit 1
    }
    if {![dict exists $settings $key]} {
        puts stderr "settings: $path gives no $key"
        exit 1
    }
    puts [dict get $settings $key]
}
