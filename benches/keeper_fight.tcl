source [file join [file dirname [file dirname [file normalize [info script]]]] generator topology.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

namespace eval keeper_fight {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limit 0.25
    variable ramp 50e-12
    variable rise_at 1e-9
    variable fall_at 4e-9
    variable stop 7e-9
    variable step 1e-12
    variable edges {fall rise}
    variable words {fall falling rise rising}
}

proc keeper_fight::word {edge} {
    variable words
    return [dict get $words $edge]
}

proc keeper_fight::judge {ratios flips} {
    variable edges
    variable limit
    set problems {}
    set largest ""
    set complete 1
    foreach edge $edges {
        set ratio ""
        if {[dict exists $ratios $edge]} {set ratio [dict get $ratios $edge]}
        if {![ngspice::number $ratio] || $ratio < 0} {
            lappend problems "X [word $edge]: no keeper ratio (read '$ratio')"
            set complete 0
            continue
        }
        if {$largest eq "" || $ratio > $largest} {set largest $ratio}
        if {$ratio > $limit} {
            lappend problems "X [word $edge]: the keeper carries [format %.4g $ratio] of the stack's current, above $limit"
        }
    }
    if {!$complete} {set largest ""}
    foreach edge $edges {
        set flip ""
        if {[dict exists $flips $edge]} {set flip [dict get $flips $edge]}
        if {$flip eq "0"} {
            lappend problems "X [word $edge]: the cell does not flip"
        } elseif {$flip ne "1"} {
            lappend problems "X [word $edge]: no flip reading (read '$flip')"
        }
    }
    return [dict create pass [expr {[llength $problems] == 0}] ratio_max $largest problems $problems]
}

proc keeper_fight::size {nm} {
    return [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]u
}

proc keeper_fight::header {title corner} {
    return [list $title [ngspice::models $corner] ".temp [dict get $corner temp]" ""]
}

# stack against keeper with X held at mid-supply, from the topology
proc keeper_fight::dc_deck {circuit corner edge} {
    set vdd [dict get $corner vdd]
    set function [dict get $circuit function]
    if {$edge eq "fall"} {
        set stack_type n
        set stack_names [lmap input [dict get $function set] {string cat MN $input}]
        set keeper_type p
        set input_level $vdd
        set output_level 0
    } else {
        set stack_type p
        set stack_names [lmap input [dict get $function reset] {string cat MP $input}]
        set keeper_type n
        set input_level 0
        set output_level $vdd
    }

    set lines [header "keeper fight [dict get $circuit name] [dict get $corner name], X [word $edge]" $corner]
    lappend lines "vdd VDD 0 [ngspice::volts $vdd]" "vss VSS 0 0" "vx X 0 [ngspice::volts [expr {$vdd / 2.0}]]" \
        "vy Y 0 [ngspice::volts $output_level]"
    foreach input [dict get $circuit params names] {
        lappend lines "vinput_$input $input 0 [ngspice::volts $input_level]"
    }

    # ammeters read positive when the stack pulls X toward its rail and the keeper pulls it back
    if {$edge eq "fall"} {
        lappend lines "vstack X stack_x 0" "vkeeper keeper_x X 0" ""
    } else {
        lappend lines "vstack stack_x X 0" "vkeeper X keeper_x 0" ""
    }

    set stack_count 0
    set keeper_count 0
    foreach device [dict get $circuit devices] {
        set name [dict get $device name]
        set type [dict get $device type]
        set group ""
        if {$type eq $stack_type && $name in $stack_names} {
            set group stack
        } elseif {$type eq $keeper_type && [string match MK[string toupper $keeper_type]* $name]} {
            set group keeper
        }
        foreach terminal {d s} {
            if {$group ne "" && [dict get $device $terminal] eq "X"} {
                dict set device $terminal ${group}_x
                incr ${group}_count
            }
        }
        set model [expr {$type eq "n" ? $::template::nmos : $::template::pmos}]
        lappend lines [format "x%s %s %s %s %s %s w=%s l=%s" $name [dict get $device d] [dict get $device g] \
            [dict get $device s] [dict get $device b] $model [size [dict get $device w]] [size [dict get $device l]]]
    }
    if {$stack_count == 0 || $keeper_count == 0} {
        error "[dict get $circuit name]: no stack or no keeper device on X for X [word $edge]"
    }

    lappend lines ""
    return [join [concat $lines [ngspice::control {op {let stack_current = vstack#branch} \
        {let keeper_current = vkeeper#branch} {print stack_current} {print keeper_current}}]] \n]\n
}

# ports and core node of the extracted subcircuit
proc keeper_fight::extracted {path cell} {
    set entry [charfiles::subcircuit $path $cell netlist]
    set gates {}
    foreach fields [dict get $entry elements] {
        if {[string match -nocase {[xm]*} [lindex $fields 0]] && [llength $fields] >= 6} {
            lassign $fields name drain gate source
            if {($drain eq "Y" || $source eq "Y") && $gate ne "Y" && $gate ni $gates} {
                lappend gates $gate
            }
        }
    }
    if {[llength $gates] != 1} {
        error "$path: cannot tell the core node from the gates driving Y ([join $gates {, }])"
    }
    return [dict create ports [dict get $entry ports] core [lindex $gates 0]]
}

# every input switches at once, on the extracted netlist
proc keeper_fight::tran_deck {circuit corner netlist} {
    variable ramp
    variable rise_at
    variable fall_at
    variable stop
    variable step
    set cell [dict get $circuit name]
    set vdd [dict get $corner vdd]
    set layout [extracted $netlist $cell]

    set inputs [dict get $circuit params names]
    set wanted [lsort [concat $inputs Y VDD VSS]]
    if {[lsort [dict get $layout ports]] ne $wanted} {
        error "$netlist: ports [dict get $layout ports] of $cell do not match the topology's [join $wanted { }]"
    }
    set connections {}
    foreach port [dict get $layout ports] {
        lappend connections [expr {$port in $inputs ? "inputs" : [string tolower $port]}]
    }

    set core "v(xdut.[dict get $layout core])"
    set high [ngspice::volts [expr {0.9 * $vdd}]]
    set low [ngspice::volts [expr {0.1 * $vdd}]]
    set wave [format "pwl(0 0 %g 0 %g %s %g %s %g 0)" $rise_at [expr {$rise_at + $ramp}] [ngspice::volts $vdd] \
        $fall_at [ngspice::volts $vdd] [expr {$fall_at + $ramp}]]

    set lines [header "keeper fight $cell [dict get $corner name], extracted netlist" $corner]
    lappend lines ".include [file normalize $netlist]" "" \
        "vdd vdd 0 [ngspice::volts $vdd]" "vss vss 0 0" "vinputs inputs 0 $wave" \
        "xdut [join $connections { }] $cell" ""
    set commands [list "tran [format %g $step] [format %g $stop]" \
        "meas tran core_start find $core at=[format %g $rise_at]" \
        "meas tran output_start find v(y) at=[format %g $rise_at]" \
        "meas tran output_settled find v(y) at=[format %g $fall_at]" \
        "meas tran output_end find v(y) at=[format %g $stop]" \
        "meas tran core_fall when $core=$low fall=1 td=[format %g $rise_at]" \
        "meas tran output_high when v(y)=$high rise=1 td=[format %g $rise_at]" \
        "meas tran core_rise when $core=$high rise=1 td=[format %g $fall_at]" \
        "meas tran output_low when v(y)=$low fall=1 td=[format %g $fall_at]"]
    return [join [concat $lines [ngspice::control $commands]] \n]\n
}

proc keeper_fight::simulate {folder deck} {
    return [ngspice::run $folder $deck]
}

proc keeper_fight::show {name value} {
    puts "$name = $value"
}

proc keeper_fight::run {cell corner_name} {
    variable root
    variable edges
    variable fall_at
    set circuit [topology::load [file join $root cells $cell.tcl]]
    set params [dict get $circuit params]
    if {[dict get $circuit kind] ne "celement" || [dict get $params keeper] ne "on"} {
        error "$cell has no keeper"
    }
    set netlist [file join $root build ext $cell.spice]
    if {![file readable $netlist]} {
        error "build/ext/$cell.spice not found, run make layout first"
    }
    set corner [corners::corner $corner_name]
    set folder [file join $root build bench keeper_fight $cell $corner_name]
    show cell $cell
    show corner $corner_name

    set ratios {}
    foreach edge $edges {
        set log [simulate [file join $folder dc_$edge] [dc_deck $circuit $corner $edge]]
        set values [ngspice::measurements $log {stack_current keeper_current}]
        dict with values {}
        if {$stack_current eq "failed" || $keeper_current eq "failed" || $stack_current <= 0 || $keeper_current <= 0} {
            error "X [word $edge]: stack current $stack_current A and keeper current $keeper_current A, expected both above zero"
        }
        show stack_${edge}_ua [format %.4g [expr {$stack_current * 1e6}]]
        show keeper_${edge}_ua [format %.4g [expr {$keeper_current * 1e6}]]
        dict set ratios $edge [expr {$keeper_current / $stack_current}]
        show ratio_$edge [format %.4g [dict get $ratios $edge]]
    }

    set log [simulate [file join $folder tran] [tran_deck $circuit $corner $netlist]]
    set levels {core_start output_start output_settled output_end}
    set values [ngspice::measurements $log [concat $levels {core_fall output_high core_rise output_low}]]
    foreach name $levels {
        if {[dict get $values $name] eq "failed"} {
            error "the level $name was not measured"
        }
    }
    dict with values {}

    # each flip starts from the state the previous edge left, so a cell that powers up wrong cannot pass
    set vdd [dict get $corner vdd]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set reset [expr {$core_start > $high && $output_start < $low}]
    set fall [expr {$reset && $core_fall ne "failed" && $output_high ne "failed" \
        && $output_high < $fall_at && $output_settled > $high}]
    set rise [expr {$fall && $core_rise ne "failed" && $output_low ne "failed" && $output_end < $low}]
    set flips [dict create fall $fall rise $rise]
    foreach edge $edges {
        show flip_$edge [dict get $flips $edge]
    }
    set verdict [judge $ratios $flips]
    show ratio_max [format %.4g [dict get $verdict ratio_max]]
    return $verdict
}

proc keeper_fight::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh benches/keeper_fight.tcl CELL \[CORNER\]"
        return 2
    }
    lassign $arguments cell corner
    if {$corner eq ""} {set corner ss}
    if {[catch {run $cell $corner} verdict]} {
        puts stderr "keeper_fight: $cell $corner: $verdict"
        return 1
    }
    if {![dict get $verdict pass]} {
        foreach problem [dict get $verdict problems] {
            puts "keeper_fight: $cell $corner fails: $problem"
        }
        return 1
    }
    puts "keeper_fight: $cell $corner passes"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [keeper_fight::main $argv]
}
