source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval hold_calc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work ""
    variable patterns {10 01}
    variable levels {high low}

    # core sampling from the held rail
    variable closest 1e-7
    variable per_decade 20

    variable swing 0.9
    variable frequency 1e6
}

proc hold_calc::cell_name {cell} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "'$cell' is not a cell name"
    }
    return $cell
}

proc hold_calc::schematic {cell} {
    variable root
    foreach folder {build/cdl build/study/cdl} {
        set path [file join $root $folder [cell_name $cell].cdl]
        if {[file exists $path]} {return $path}
    }
    error "no schematic of $cell in build/cdl or build/study/cdl, run make first"
}

proc hold_calc::layout {cell} {
    variable root
    return [file join $root build extracted [cell_name $cell].spice]
}

proc hold_calc::line_of {path name} {
    set number 0
    foreach line [split [charfiles::slurp $path netlist] \n] {
        incr number
        if {[string equal -nocase [lindex [regexp -inline {\S+} $line] 0] $name]} {
            return "$path:$number"
        }
    }
    return $path
}

proc hold_calc::size {text} {
    return [regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(meg|[fpnumk])?$} $text]
}

# transistors sorted into inverter, keeper and stacks
proc hold_calc::shape {path cell} {
    set entry [charfiles::subcircuit $path $cell netlist]
    set ports [dict get $entry ports]
    foreach rail {Y VDD VSS} {
        if {[lsearch -exact -nocase $ports $rail] < 0} {
            error "$path: $cell has no port $rail"
        }
    }
    set inputs {}
    foreach port $ports {
        if {[string toupper $port] ni {Y VDD VSS}} {lappend inputs $port}
    }
    if {[llength $inputs] == 0} {
        error "$path: $cell has no input"
    }

    set devices {}
    foreach fields [dict get $entry elements] {
        set name [lindex $fields 0]
        if {[string match -nocase {[cr]*} $name]} continue
        set where [line_of $path $name]
        if {![string match -nocase {[mx]*} $name] || [llength $fields] < 8} {
            error "$where: '[join $fields { }]' is not a transistor with its four nets, model, w and l"
        }
        lassign $fields - drain gate source body model
        set type [expr {[string equal -nocase $model $::template::nmos] ? "n"
            : [string equal -nocase $model $::template::pmos] ? "p" : ""}]
        if {$type eq ""} {
            error "$where: $name has model $model, not $::template::nmos or $::template::pmos"
        }
        set parameters [lrange $fields 6 end]
        foreach key {w l} {
            set found [lsearch -inline -nocase -glob $parameters $key=*]
            if {$found eq "" || ![size [string range $found 2 end]]} {
                error "$where: $name has no $key that reads as a size"
            }
        }
        lappend devices [dict create name $name type $type drain [string toupper $drain] \
            gate [string toupper $gate] source [string toupper $source] body [string toupper $body] \
            model $model parameters $parameters]
    }

    set inverter {}
    foreach device $devices {
        if {"Y" in [list [dict get $device drain] [dict get $device source]] && [dict get $device gate] ne "Y"} {
            lappend inverter $device
        }
    }
    set cores [lsort -unique [lmap device $inverter {dict get $device gate}]]
    if {[llength $cores] != 1 || [lsort [lmap device $inverter {dict get $device type}]] ne {n p}} {
        error "$path: cannot tell $cell's core node from the devices driving Y"
    }
    set core [lindex $cores 0]

    set groups [dict create inverter $inverter nkeeper {} pkeeper {} pullup {} pulldown {}]
    set upper [lmap input $inputs {string toupper $input}]
    foreach device $devices {
        if {$device in $inverter} continue
        set gate [dict get $device gate]
        if {$gate eq "Y"} {
            dict lappend groups [dict get $device type]keeper $device
        } elseif {$gate in $upper} {
            dict lappend groups [expr {[dict get $device type] eq "n" ? "pulldown" : "pullup"}] $device
        } else {
            error "[line_of $path [dict get $device name]]: [dict get $device name] has its gate on $gate, neither Y nor an input"
        }
    }
    foreach group {pullup pulldown} {
        if {[llength [dict get $groups $group]] == 0} {
            error "$path: $cell has no $group stack"
        }
    }
    return [dict create cell $cell path $path ports $ports inputs $inputs core $core groups $groups \
        keeper [expr {[llength [dict get $groups nkeeper]] > 0 && [llength [dict get $groups pkeeper]] > 0}]]
}

proc hold_calc::pattern {shape pattern} {
    set inputs [dict get $shape inputs]
    if {![regexp {^[01]+$} $pattern] || [string length $pattern] != [llength $inputs]} {
        error "pattern '$pattern' does not give [join $inputs {, }] a 0 or 1 each"
    }
    if {[string first 0 $pattern] < 0 || [string first 1 $pattern] < 0} {
        error "pattern $pattern does not disagree, so [dict get $shape cell] drives its core and holds nothing"
    }
    return [lmap input $inputs level [split $pattern ""] {list $input $level}]
}

proc hold_calc::level {level} {
    if {$level ni {high low}} {
        error "level '$level' is neither high nor low"
    }
    return $level
}

proc hold_calc::header {title corner} {
    # tight tolerances, because the held levels sit microvolts from the rails
    return [list $title [ngspice::models $corner] ".temp [dict get $corner temp]" \
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9" ""]
}

proc hold_calc::supplies {corner} {
    return [list "vdd vdd 0 [ngspice::volts [dict get $corner vdd]]" "vss vss 0 0"]
}

proc hold_calc::inputs {corner levels} {
    set vdd [dict get $corner vdd]
    return [lmap pair $levels {
        lassign $pair input level
        format "vinput_%s %s 0 %s" [string tolower $input] [string tolower $input] [ngspice::volts [expr {$level * $vdd}]]
    }]
}

proc hold_calc::node {shape net core} {
    set net [string toupper $net]
    if {$net eq [dict get $shape core]} {return $core}
    if {$net in {Y VDD VSS} || $net in [lmap input [dict get $shape inputs] {string toupper $input}]} {
        return [string tolower $net]
    }
    return net_[string tolower $net]
}

proc hold_calc::device {shape device core} {
    set nets [lmap terminal {drain gate source body} {node $shape [dict get $device $terminal] $core}]
    return "x[dict get $device name] [join $nets { }] [dict get $device model] [join [dict get $device parameters] { }]"
}

# currents drawn out of the core by each group
proc hold_calc::currents_deck {title corner shape levels output points} {
    set lines [header $title $corner]
    lappend lines {*}[supplies $corner] {*}[inputs $corner $levels] \
        "vy y 0 [ngspice::volts [expr {$output * [dict get $corner vdd]}]]" "vcore core 0 0"
    set groups {}
    dict for {group devices} [dict get $shape groups] {
        if {$group eq "inverter" || [llength $devices] == 0} continue
        lappend groups $group
        lappend lines "v$group core core_$group 0"
        foreach device $devices {
            lappend lines [device $shape $device core_$group]
        }
    }
    lappend lines ""

    set commands {}
    dict for {point level} $points {
        lappend commands "alter vcore dc = [format %.9g $level]" op "echo point $point"
        foreach group $groups {
            lappend commands "let $group = v$group#branch" "print $group"
        }
    }
    return [list [join [concat $lines [ngspice::control $commands]] \n]\n $groups]
}

# output inverter at set core levels
proc hold_calc::inverter_deck {title corner shape points crossing} {
    set vdd [dict get $corner vdd]
    set lines [header $title $corner]
    lappend lines {*}[supplies $corner] "vcore core 0 0"
    foreach device [dict get $shape groups inverter] {
        lappend lines [device $shape $device core]
    }
    lappend lines ""
    set commands {}
    if {$crossing ne ""} {
        lappend commands "dc vcore 0 [ngspice::volts $vdd] [format %.6g [expr {$vdd / 4000.0}]]" \
            "meas dc core_crossing when v(y)=[ngspice::volts [expr {$crossing * $vdd}]] fall=1"
    }
    dict for {point level} $points {
        lappend commands "alter vcore dc = [format %.9g $level]" op "echo point $point" \
            "let output = v(y)" "let below = v(vdd) - v(y)" "print output" "print below"
    }
    return [join [concat $lines [ngspice::control $commands]] \n]\n
}

# core capacitance by an AC run
proc hold_calc::capacitance_deck {title corner shape entry levels level} {
    variable frequency
    set ports [dict get $entry ports]
    set lines [header $title $corner]
    lappend lines ".subckt probe [join $ports { }] [dict get $shape core]"
    foreach fields [dict get $entry elements] {
        lappend lines [join $fields { }]
    }
    lappend lines ".ends probe" "" {*}[supplies $corner] {*}[inputs $corner $levels] \
        "vcore core 0 dc [format %.9g $level] ac 1" \
        "xprobe [join [lmap port $ports {string tolower $port}] { }] core probe" ""
    set commands [list "ac lin 1 [format %g $frequency] [format %g $frequency]" \
        "let capacitance = -imag(vcore#branch) / (2 * pi * [format %g $frequency])" "print capacitance"]
    return [join [concat $lines [ngspice::control $commands]] \n]\n
}

# first balance out from the rail
proc hold_calc::balance {samples} {
    set samples [lsort -real -index 0 $samples]
    if {[llength $samples] < 2} {
        error "a balance needs at least two samples"
    }
    lassign [lindex $samples 0] previous_distance previous_current
    if {$previous_current >= 0} {
        return $previous_distance
    }
    foreach sample [lrange $samples 1 end] {
        lassign $sample distance current
        if {$current >= 0} {
            return [expr {$previous_distance + ($distance - $previous_distance) \
                * (-$previous_current) / ($current - $previous_current)}]
        }
        lassign $sample previous_distance previous_current
    }
    error "the restoring current stays negative out to [format %.4g $previous_distance] V from the rail"
}

proc hold_calc::interpolate {samples distance} {
    set samples [lsort -real -index 0 $samples]
    foreach earlier [lrange $samples 0 end-1] later [lrange $samples 1 end] {
        lassign $earlier from low
        lassign $later to high
        if {$distance >= $from && $distance <= $to} {
            return [expr {$to == $from ? $low : $low + ($high - $low) * ($distance - $from) / ($to - $from)}]
        }
    }
    error "[format %.4g $distance] V lies outside the samples"
}

proc hold_calc::distances {vdd} {
    variable closest
    variable per_decade
    set half [expr {$vdd / 2.0}]
    set found [list 0.0]
    for {set k [expr {round(log10($closest) * $per_decade)}]} {pow(10, $k / double($per_decade)) < $half} {incr k} {
        lappend found [expr {pow(10, $k / double($per_decade))}]
    }
    lappend found $half
    return $found
}

proc hold_calc::read_currents {log points groups} {
    set found [ngspice::points $log]
    set result {}
    foreach point [dict keys $points] {
        dict set result $point [ngspice::values $found $point $groups]
    }
    return $result
}

proc hold_calc::run_folder {corner name} {
    variable root
    variable work
    set top [expr {$work eq "" ? [file join $root build bench hold_calc] : $work}]
    return [file join $top [dict get $corner name] $name]
}

# Every current is taken as drawn out of the core, so a positive one pulls the core down. The
# balance counts all four groups, the stack on the keeper's side included.
proc hold_calc::held_level {cell corner_name pattern level} {
    set corner [corners::corner $corner_name]
    set level [level $level]
    set shape [shape [schematic $cell] $cell]
    set levels [pattern $shape $pattern]
    if {![dict get $shape keeper]} {
        error "$cell has no keeper, so it has no held level"
    }
    set vdd [dict get $corner vdd]
    set name [string tolower $cell]_${level}_$pattern

    # held 1 keeps the core low
    if {$level eq "high"} {
        set sign 1
        set rail 0.0
        set output 1
        set keeper nkeeper
        set opposing {pullup pkeeper}
    } else {
        set sign -1
        set rail $vdd
        set output 0
        set keeper pkeeper
        set opposing {pulldown nkeeper}
    }

    set points {}
    set index 0
    foreach distance [distances $vdd] {
        dict set points p[incr index] [expr {$rail + $sign * $distance}]
    }
    lassign [currents_deck "hold calc $cell [dict get $corner name], Y $level, pattern $pattern, core currents" \
        $corner $shape $levels $output $points] deck groups
    set currents [read_currents [ngspice::run [run_folder $corner ${name}_currents] $deck] $points $groups]

    set restoring {}
    set leaking {}
    set holding {}
    dict for {point level_volts} $points {
        set distance [expr {$sign * ($level_volts - $rail)}]
        set values [dict get $currents $point]
        set total 0.0
        set leak 0.0
        foreach group $groups {
            set total [expr {$total + [dict get $values $group]}]
            if {$group in $opposing} {
                set leak [expr {$leak - $sign * [dict get $values $group]}]
            }
        }
        lappend restoring [list $distance [expr {$sign * $total}]]
        lappend leaking [list $distance $leak]
        lappend holding [list $distance [expr {$sign * [dict get $values $keeper]}]]
    }
    set distance [balance $restoring]
    set core [expr {$rail + $sign * $distance}]
    set leakage [interpolate $leaking $distance]
    set capacity [lindex $holding end 1]
    if {$leakage <= 0 || $capacity <= 0} {
        error "$cell Y $level, pattern $pattern: leakage [format %.4g $leakage] A and keeper current\
            [format %.4g $capacity] A, expected both above zero"
    }

    set deck [inverter_deck "hold calc $cell [dict get $corner name], Y $level, pattern $pattern, output" \
        $corner $shape [dict create held $core] ""]
    set log [ngspice::run [run_folder $corner ${name}_output] $deck]
    set values [ngspice::values [ngspice::points $log] held {output below}]
    set offset [expr {$level eq "high" ? [dict get $values below] : [dict get $values output]}]
    set percent [expr {$level eq "high" ? 100.0 - 100.0 * $offset / $vdd : 100.0 * $offset / $vdd}]

    return [dict create cell $cell corner $corner_name pattern $pattern level $level \
        core_v $core core_offset_v $distance output_pct $percent output_offset_v $offset \
        keeper_a $capacity leakage_a $leakage ratio [expr {$capacity / $leakage}]]
}

# The core charges through dV at the net leakage of its mid level, the pull-down's subtracted from
# the pull-up's.
proc hold_calc::keeper_off {cell corner_name pattern} {
    variable swing
    set corner [corners::corner $corner_name]
    set shape [shape [schematic $cell] $cell]
    set levels [pattern $shape $pattern]
    if {[dict get $shape keeper]} {
        error "$cell has a keeper, so its held 1 does not drift"
    }
    set layout [layout $cell]
    set entry [charfiles::subcircuit $layout $cell netlist]
    set extracted [shape $layout $cell]
    if {[lsort [string toupper [dict get $entry ports]]] ne [lsort [string toupper [dict get $shape ports]]]} {
        error "$layout: the ports of $cell do not match its schematic's"
    }
    set name [string tolower $cell]_high_$pattern
    set title "hold calc $cell [dict get $corner name], Y high, pattern $pattern"

    set log [ngspice::run [run_folder $corner ${name}_transfer] [inverter_deck "$title, transfer" $corner $shape {} $swing]]
    set swing_v [dict get [ngspice::measurements $log core_crossing] core_crossing]
    if {$swing_v eq "failed"} {
        error "$cell: Y never falls through [expr {round($swing * 100)}] % of vdd as the core rises"
    }
    set middle [expr {$swing_v / 2.0}]

    lassign [currents_deck "$title, core currents" $corner $shape $levels 1 [dict create middle $middle]] deck groups
    set currents [dict get [read_currents [ngspice::run [run_folder $corner ${name}_currents] $deck] \
        [dict create middle $middle] $groups] middle]
    set pullup [expr {-[dict get $currents pullup]}]
    set pulldown [dict get $currents pulldown]
    set charging [expr {$pullup - $pulldown}]
    if {$charging <= 0} {
        error "$cell pattern $pattern: the pull-up leaks [format %.4g $pullup] A and the pull-down\
            [format %.4g $pulldown] A, so the core does not charge"
    }

    set log [ngspice::run [run_folder $corner ${name}_capacitance] \
        [capacitance_deck "$title, core capacitance" $corner $extracted $entry $levels $middle]]
    set capacitance [dict get [ngspice::measurements $log capacitance] capacitance]
    if {$capacitance eq "failed" || $capacitance <= 0} {
        error "$layout: the core capacitance reads '$capacitance'"
    }

    return [dict create cell $cell corner $corner_name pattern $pattern capacitance_f $capacitance \
        swing_v $swing_v pullup_a $pullup pulldown_a $pulldown charging_a $charging \
        time_s [expr {$capacitance * $swing_v / $charging}]]
}

proc hold_calc::figures {corner_name} {
    variable patterns
    variable levels
    set figures {}
    foreach level $levels {
        foreach pattern $patterns {
            set balance [held_level C2X1 $corner_name $pattern $level]
            set prefix c2x1_${level}_$pattern
            dict set figures ${prefix}_pct [format %.8f [dict get $balance output_pct]]
            dict set figures ${prefix}_offset_uv [format %.4g [expr {[dict get $balance output_offset_v] * 1e6}]]
            dict set figures ${prefix}_core_mv [format %.6f [expr {[dict get $balance core_v] * 1e3}]]
            dict set figures ${prefix}_keeper_ua [format %.4g [expr {[dict get $balance keeper_a] * 1e6}]]
            dict set figures ${prefix}_leakage_na [format %.4g [expr {[dict get $balance leakage_a] * 1e9}]]
            dict set figures ${prefix}_ratio [format %.4g [dict get $balance ratio]]
        }
    }
    foreach pattern $patterns {
        set drift [keeper_off C2X1NK $corner_name $pattern]
        set prefix c2x1nk_high_$pattern
        dict set figures ${prefix}_us [format %.4g [expr {[dict get $drift time_s] * 1e6}]]
        dict set figures ${prefix}_capacitance_ff [format %.4g [expr {[dict get $drift capacitance_f] * 1e15}]]
        dict set figures ${prefix}_swing_mv [format %.4g [expr {[dict get $drift swing_v] * 1e3}]]
        dict set figures ${prefix}_pullup_na [format %.4g [expr {[dict get $drift pullup_a] * 1e9}]]
        dict set figures ${prefix}_pulldown_na [format %.4g [expr {[dict get $drift pulldown_a] * 1e9}]]
        dict set figures ${prefix}_charging_na [format %.4g [expr {[dict get $drift charging_a] * 1e9}]]
    }
    return $figures
}

proc hold_calc::main {arguments} {
    return [bench::corner_main hold_calc "usage: tclsh benches/hold_calc.tcl ?-corner NAME?" hold_calc::figures ss $arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [hold_calc::main $argv]
}
