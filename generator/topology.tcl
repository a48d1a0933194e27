source [file join [file dirname [info script]] template.tcl]

namespace eval topology {
    variable kinds {inverter buffer nand celement mutex tie tap fill}
    variable defaults {
        inverter {drive 1}
        buffer   {drive 2}
        nand     {inputs 2}
        celement {inputs 2 roles {} names {} keeper on gated off drive 1}
        mutex    {}
        tie      {}
        tap      {sites 2}
        fill     {sites 1}
    }
}

# cell description file: one line "cell NAME KIND key value ..."
proc topology::read {path} {
    if {![file readable $path]} {
        error "$path: cell description not found"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend lines $line
    }
    if {[llength $lines] != 1} {
        error "$path: expected one 'cell' line, found [llength $lines] lines"
    }
    set line [lindex $lines 0]
    if {[catch {llength $line} count] || $count < 3 || [lindex $line 0] ne "cell"} {
        error "$path: expected 'cell NAME KIND key value ...', got '$line'"
    }
    set name [lindex $line 1]
    if {$name ne [file rootname [file tail $path]]} {
        error "$path: cell name '$name' does not match the file name"
    }
    return [parameters $name [lindex $line 2] [lrange $line 3 end] $path]
}

proc topology::parameters {name kind settings {where ""}} {
    variable kinds
    variable defaults
    if {$where eq ""} {set where $name}
    if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
        error "$where: cell name '$name' must be upper case letters and digits"
    }
    if {$kind ni $kinds} {
        error "$where: unknown cell kind '$kind' (one of [join $kinds {, }])"
    }
    if {[llength $settings] % 2} {
        error "$where: parameters must be key value pairs: '$settings'"
    }
    set params [dict get $defaults $kind]
    dict set params np_gap [expr {$::template::gap_min / 1000.0}]
    set given {}
    foreach {key value} $settings {
        if {$key in $given} {
            error "$where: parameter '$key' is given twice"
        }
        lappend given $key
        if {![dict exists $params $key]} {
            error "$where: parameter '$key' does not apply to a $kind (takes [join [dict keys $params] {, }])"
        }
        dict set params $key $value
    }
    set params [check $kind $params $where]
    return [dict create name $name kind $kind params $params]
}

proc topology::integer_in {where key value allowed} {
    if {![string is integer -strict $value] || $value ni $allowed} {
        error "$where: $key must be one of [join $allowed {, }], got '$value'"
    }
}

proc topology::check {kind params where} {
    set gap [dict get $params np_gap]
    if {![string is double -strict $gap]} {
        error "$where: np_gap must be a number in um, got '$gap'"
    }
    set gap_nm [expr {round($gap * 1000)}]
    if {$gap_nm < $::template::gap_min} {
        error "$where: np_gap $gap um is below the template's minimum of [expr {$::template::gap_min / 1000.0}] um"
    }
    if {$gap_nm > $::template::gap_max} {
        error "$where: np_gap $gap um leaves no room for the devices (at most [expr {$::template::gap_max / 1000.0}] um)"
    }
    if {$gap_nm % 10} {
        error "$where: np_gap $gap um is off the 0.01 um grid"
    }
    dict set params np_gap_nm $gap_nm

    switch $kind {
        inverter - buffer {
            integer_in $where drive [dict get $params drive] {1 2 4}
        }
        nand {
            integer_in $where inputs [dict get $params inputs] {2 3}
        }
        tap - fill {
            integer_in $where sites [dict get $params sites] {1 2 3 4 5 6 7 8}
            if {$kind eq "tap" && [dict get $params sites] < 2} {
                error "$where: a tap needs 2 sites or more for its contact column"
            }
        }
        celement {
            set inputs [dict get $params inputs]
            integer_in $where inputs $inputs {2 3 4}
            integer_in $where drive [dict get $params drive] {1 2 4}
            foreach key {keeper gated} {
                if {[dict get $params $key] ni {on off}} {
                    error "$where: $key must be on or off, got '[dict get $params $key]'"
                }
            }
            set roles [dict get $params roles]
            if {$roles eq ""} {
                set roles [lrepeat $inputs both]
            }
            if {[llength $roles] != $inputs} {
                error "$where: roles gives [llength $roles] roles for $inputs inputs"
            }
            foreach role $roles {
                if {$role ni {both plus minus}} {
                    error "$where: role '$role' is not one of both, plus, minus"
                }
            }
            # with no shared input a plus and a minus input can turn both stacks on at once
            if {"both" ni $roles} {
                error "$where: roles '$roles' give no input acting on both edges of Y"
            }
            dict set params roles $roles
            set names [dict get $params names]
            if {$names eq ""} {
                set names [lrange {A B C D} 0 [expr {$inputs - 1}]]
            }
            if {[llength $names] != $inputs || [llength [lsort -unique $names]] != $inputs} {
                error "$where: names must give $inputs distinct input names, got '$names'"
            }
            # internal nets and device names of the topology are not free for inputs
            foreach input $names {
                if {$input in {I X Y Z VDD VSS CLK NCK NLO NHI} || [regexp {^(SN|SP|KN|KP)[0-9]+$} $input]
                    || ![regexp {^[A-Z][A-Z0-9]*$} $input]} {
                    error "$where: '$input' cannot name an input"
                }
            }
            dict set params names $names
            if {[dict get $params gated] eq "on" && [dict get $params keeper] eq "on"} {
                error "$where: a gated cell has no output inverter to drive a keeper, so it takes keeper off"
            }
            if {[dict get $params gated] eq "on" && [dict get $params drive] != 1} {
                error "$where: a gated cell drives Y from its core, so it takes drive 1"
            }
        }
    }
    return $params
}

# circuit and device placement

proc topology::build {description} {
    set kind [dict get $description kind]
    set params [dict get $description params]
    set circuit [dict create name [dict get $description name] kind $kind params $params \
        ports {} devices {} columns {} function {} sites 0]
    set circuit [build_$kind $circuit $params]
    dict set circuit nets [nets $circuit]
    return $circuit
}

proc topology::load {path} {
    return [build [read $path]]
}

# room for a device between its tap strip and the gap, which a wider gap and a poly line beside the row narrow
proc topology::room {circuit type} {
    set half [expr {[dict get $circuit params np_gap_nm] / 2}]
    set edge $::template::row_edge
    if {[dict exists $circuit poly]} {set edge [dict get $::template::poly_row_edge $type]}
    return [expr {$::template::middle - $half - $edge}]
}

proc topology::device {circuit name type drain gate source width} {
    set width [expr {min($width, [room $circuit $type])}]
    set bulk [expr {$type eq "n" ? "VSS" : "VDD"}]
    dict lappend circuit devices [dict create name $name type $type d $drain g $gate s $source b $bulk \
        w $width l $::template::length]
    return $circuit
}

proc topology::diff {circuit nnet ncontact pnet pcontact} {
    set n [expr {$nnet eq "" ? {} : [dict create net $nnet contact $ncontact]}]
    set p [expr {$pnet eq "" ? {} : [dict create net $pnet contact $pcontact]}]
    dict lappend circuit columns [dict create kind diff n $n p $p]
    return $circuit
}

proc topology::gate {circuit net ndevice nwidth pdevice pwidth} {
    set nwidth [expr {min($nwidth, [room $circuit n])}]
    set pwidth [expr {min($pwidth, [room $circuit p])}]
    set n [expr {$ndevice eq "" ? {} : [dict create device $ndevice w $nwidth]}]
    set p [expr {$pdevice eq "" ? {} : [dict create device $pdevice w $pwidth]}]
    dict lappend circuit columns [dict create kind gate net $net n $n p $p]
    return $circuit
}

# a break in both rows' diffusion that no poly bar crosses
proc topology::gap {circuit} {
    dict lappend circuit columns [dict create kind gap]
    return $circuit
}

proc topology::supplies {circuit} {
    dict lappend circuit ports {VDD power} {VSS ground}
    return $circuit
}

# inverter fingers after a column already placed, which is a rail when first_rail is 1
proc topology::fingers {circuit input output count first_rail prefix nwidth pwidth} {
    set at_rail $first_rail
    for {set finger 0} {$finger < $count} {incr finger} {
        set suffix [expr {$count > 1 ? $finger : ""}]
        set circuit [device $circuit MN$prefix$suffix n $output $input VSS $nwidth]
        set circuit [device $circuit MP$prefix$suffix p $output $input VDD $pwidth]
        set circuit [gate $circuit $input MN$prefix$suffix $nwidth MP$prefix$suffix $pwidth]
        if {$at_rail} {
            set circuit [diff $circuit $output 1 $output 1]
        } else {
            set circuit [diff $circuit VSS 1 VDD 1]
        }
        set at_rail [expr {!$at_rail}]
    }
    return $circuit
}

# output inverter from its first column, ending on a rail column that what follows can share
proc topology::inverter_to_rail {circuit input drive} {
    set start_rail [expr {$drive % 2 == 0}]
    if {$start_rail} {
        set circuit [diff $circuit VSS 1 VDD 1]
    } else {
        set circuit [diff $circuit Y 1 Y 1]
    }
    return [fingers $circuit $input Y $drive $start_rail I $::template::inverter_n $::template::inverter_p]
}

proc topology::build_inverter {circuit params} {
    set drive [dict get $params drive]
    dict set circuit ports {{A input} {Y output}}
    set circuit [supplies $circuit]
    set circuit [inverter_to_rail $circuit A $drive]
    dict set circuit function {type comb Y {!A}}
    return $circuit
}

proc topology::build_buffer {circuit params} {
    set drive [dict get $params drive]
    dict set circuit ports {{A input} {Y output}}
    set circuit [supplies $circuit]
    set circuit [diff $circuit Z 1 Z 1]
    set circuit [fingers $circuit A Z 1 0 A $::template::inverter_n $::template::inverter_p]
    set circuit [fingers $circuit Z Y $drive 1 Y $::template::inverter_n $::template::inverter_p]
    dict set circuit function {type comb Y {A}}
    return $circuit
}

proc topology::build_tie {circuit params} {
    dict set circuit ports {{HI output} {LO output}}
    set circuit [supplies $circuit]
    # the output devices' gates hang on diode-connected devices, never on a port
    set circuit [device $circuit MND n NLO NLO VSS $::template::tie_diode_n]
    set circuit [device $circuit MPH p HI NLO VDD $::template::tie_out_p]
    set circuit [device $circuit MNL n LO NHI VSS $::template::tie_out_n]
    set circuit [device $circuit MPD p NHI NHI VDD $::template::tie_diode_p]
    set circuit [diff $circuit NLO 1 HI 1]
    set circuit [gate $circuit NLO MND $::template::tie_diode_n MPH $::template::tie_out_p]
    set circuit [diff $circuit VSS 1 VDD 1]
    set circuit [gate $circuit NHI MNL $::template::tie_out_n MPD $::template::tie_diode_p]
    set circuit [diff $circuit LO 1 NHI 1]
    dict set circuit function {type const HI 1 LO 0}
    return $circuit
}

proc topology::build_tap {circuit params} {
    set circuit [supplies $circuit]
    dict set circuit sites [dict get $params sites]
    dict set circuit function {type none}
    return $circuit
}

proc topology::build_fill {circuit params} {
    set circuit [supplies $circuit]
    dict set circuit sites [dict get $params sites]
    dict set circuit function {type none}
    return $circuit
}

proc topology::build_celement {circuit params} {
    set inputs [dict get $params inputs]
    set names [dict get $params names]
    set roles [dict get $params roles]
    set gated [expr {[dict get $params gated] eq "on"}]
    set keeper [expr {[dict get $params keeper] eq "on"}]
    set drive [dict get $params drive]

    # inputs that share both stacks come first, then the single-stack ones
    set order {}
    foreach wanted {both plus minus} {
        foreach input $names role $roles {
            if {$role eq $wanted} {lappend order [list $input $role]}
        }
    }
    set down {}
    set up {}
    foreach entry $order {
        lassign $entry input role
        if {$role ne "minus"} {lappend down $input}
        if {$role ne "plus"} {lappend up $input}
    }
    set columns {}
    foreach entry $order {lappend columns [lindex $entry 0]}
    if {$gated} {
        lappend down NCK
        lappend up CLK
        lappend columns NCK CLK
    }

    # devices are sized by the height of their own stack
    set width(n) [dict get $::template::stack_n [llength $down]]
    set width(p) [dict get $::template::stack_p [llength $up]]

    set core [expr {$gated ? "Y" : "X"}]
    set ports {}
    foreach input $names {lappend ports [list $input input]}
    if {$gated} {lappend ports {CLK input} {NCK input}}
    lappend ports {Y output}
    dict set circuit ports $ports
    set circuit [supplies $circuit]

    # with no keeper the inverter goes first and shares the stack's rails
    if {!$gated && !$keeper} {
        set circuit [inverter_to_rail $circuit X $drive]
    } else {
        set circuit [diff $circuit VSS 1 VDD 1]
    }

    # stacks, from the rails up to the core node
    array set stack [list n $down p $up]
    array set net {n VSS p VDD}
    array set placed {n 0 p 0}
    set last [expr {[llength $columns] - 1}]
    set index -1
    foreach input $columns {
        incr index
        foreach type {n p} {
            set transistor($type) ""
            if {$input ni $stack($type)} continue
            incr placed($type)
            set letter [string toupper $type]
            set next [expr {$placed($type) == [llength $stack($type)] ? $core : "S$letter$placed($type)"}]
            set transistor($type) M$letter$input
            set circuit [device $circuit $transistor($type) $type $next $input $net($type) $width($type)]
            set net($type) $next
        }
        set circuit [gate $circuit $input $transistor(n) $width(n) $transistor(p) $width(p)]
        set contact [expr {$index == $last}]
        set circuit [diff $circuit $net(n) $contact $net(p) $contact]
    }

    # keeper, series minimum devices gated by Y
    if {$keeper} {
        set keepers(n) [dict get $::template::keeper_n $inputs]
        set keepers(p) [dict get $::template::keeper_p $inputs]
        set count [expr {max($keepers(n), $keepers(p))}]
        set keeper_width $::template::keeper_width
        array set net {n X p X}
        array set rail {n VSS p VDD}
        for {set index 0} {$index < $count} {incr index} {
            foreach type {n p} {
                set transistor($type) ""
                if {$index >= $keepers($type)} continue
                set letter [string toupper $type]
                set next [expr {$index == $keepers($type) - 1 ? $rail($type) : "K$letter[expr {$index + 1}]"}]
                set transistor($type) MK$letter[expr {$index + 1}]
                set circuit [device $circuit $transistor($type) $type $net($type) Y $next $keeper_width]
                set net($type) $next
            }
            set circuit [gate $circuit Y $transistor(n) $keeper_width $transistor(p) $keeper_width]
            set contact [expr {$index == $count - 1}]
            set circuit [diff $circuit $net(n) $contact $net(p) $contact]
        }
        set circuit [fingers $circuit X Y $drive 1 I $::template::inverter_n $::template::inverter_p]
    }

    dict set circuit function [dict create type celement set $down reset $up invert $gated \
        enable [expr {$gated ? {CLK 0 NCK 1} : {}}]]
    return $circuit
}

proc topology::nets {circuit} {
    set nets {}
    foreach port [dict get $circuit ports] {lappend nets [lindex $port 0]}
    foreach device [dict get $circuit devices] {
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# the names of a cell's ports in their order, or of those of one direction (input, output, power, ground)
proc topology::port_names {circuit {direction ""}} {
    set names {}
    foreach port [dict get $circuit ports] {
        if {$direction eq "" || [lindex $port 1] eq $direction} {lappend names [lindex $port 0]}
    }
    return $names
}

# device count of one type
proc topology::count {circuit type} {
    set count 0
    foreach device [dict get $circuit devices] {
        if {[dict get $device type] eq $type} {incr count}
    }
    return $count
}

source [file join [file dirname [info script]] gates.tcl]
