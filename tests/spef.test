package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow spef.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases ring]
set own [file join $root tests cases spef]
set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-spef-[pid]]]
file mkdir $work

# node names of each element of a net
proc nodes {spef net section} {
    return [lmap element [dict get $spef nets $net $section] {
        expr {$section eq "conn" ? [dict get $element node] : [dict get $element nodes]}
    }]
}

# reading
test spef-pair {the pair's units, nets, pins, capacitors and resistors are read} -body {
    set spef [spef::read [file join $cases pair.spef.txt]]
    list [dict get $spef design] [dict get $spef delimiter] [dict get $spef capacitance_unit] \
        [dict get $spef resistance_unit] [dict get $spef order] [nodes $spef mid conn] [nodes $spef mid cap] \
        [nodes $spef mid res] [lmap resistor [dict get $spef nets mid res] {dict get $resistor line}]
} -result {pair : 1e-15 1000.0 {a mid y} {second:A first:Y} {first:Y mid:1 second:A {mid:1 second:Y}} {{first:Y mid:1} {mid:1 second:A}} {41 42}}

# bus bits escaped, as OpenRCX writes them, and plain
test spef-escaped {escaped names and bus bits are read as the bits they name, through the name map or written out} -body {
    set spef [spef::read [file join $own bus.spef.txt]]
    join [list [join [dict get $spef order]] [join [nodes $spef free\[0\] conn]] \
        [join [lmap ends [nodes $spef free\[0\] res] {join $ends -}]] [join [lindex [nodes $spef free\[0\] cap] end]] \
        [join [nodes $spef free\[1\] conn]]] ", "
} -result {free[0] free[1], free[0] stage[0]:B, free[0]-free[0]:1 free[0]:1-stage[0]:B, stage[0]:B back:2, stage1:Y free[1]}

test spef-units {units are read in farads and ohms} -body {
    set spef [spef::read [variant pair.spef.txt "*C_UNIT 1 FF\n*R_UNIT 1 KOHM" "*C_UNIT 1 PF\n*R_UNIT 1 OHM"]]
    list [dict get $spef capacitance_unit] [dict get $spef resistance_unit]
} -result {1e-12 1}

# refusals
test spef-missing {a missing SPEF is refused with its path} -body {
    spef::read [file join $work none.spef]
} -returnCodes error -result "[file join $work none.spef]: SPEF not found"

test spef-unparsed {a line that is not read is refused with its line} -body {
    spef::read [variant pair.spef.txt "1 *4:A 0.5" "1 *4:A 0.5 0.7 1"]
} -returnCodes error -result "[file join $work pair.spef.txt]:28: cannot read capacitance '1 *4:A 0.5 0.7 1'"

test spef-too-few {a capacitor or resistor one field short is refused with its line} -body {
    set results {}
    foreach {from to} {"1 *4:A 0.5" "1 0.5" "2 *2:1 *5:A 0.012" "2 *2:1 0.012"} {
        lappend results [catch {spef::read [variant pair.spef.txt $from $to]} problem] $problem
    }
    set results
} -result [list 1 "[file join $work pair.spef.txt]:28: cannot read capacitance '1 0.5'" \
    1 "[file join $work pair.spef.txt]:42: cannot read resistance '2 *2:1 0.012'"]

test spef-keyword {an unknown keyword is refused} -body {
    spef::read [variant pair.spef.txt "*D_NET *3 0.6" "*R_NET *3 0.6"]
} -returnCodes error -result "[file join $work pair.spef.txt]:45: cannot read '*R_NET *3 0.6'"

test spef-garbled {a garbled value is refused} -body {
    spef::read [variant pair.spef.txt "1 *4:Y *2:1 0.03" "1 *4:Y *2:1 0.0x3"]
} -returnCodes error -result "[file join $work pair.spef.txt]:41: '0.0x3' is not a value of zero or more"

# the product fault: the SPEF value check written as '$value < -1', which lets a negative value through
test spef-negative {a capacitance or resistance just below zero is refused, and one of zero is taken} -body {
    set results {}
    foreach {from to} {"2 *2:1 0.6" "2 *2:1 -0.001" "1 *4:Y *2:1 0.03" "1 *4:Y *2:1 -0.001"} {
        lappend results [catch {spef::read [variant pair.spef.txt $from $to]} problem] $problem
    }
    set spef [spef::read [variant pair.spef.txt "2 *2:1 0.6" "2 *2:1 0"]]
    lappend results [dict get [lindex [dict get $spef nets mid cap] 1] value]
} -result [list 1 "[file join $work pair.spef.txt]:37: '-0.001' is not a value of zero or more" \
    1 "[file join $work pair.spef.txt]:41: '-0.001' is not a value of zero or more" 0]

test spef-no-unit {a SPEF without its capacitance unit is refused} -body {
    spef::read [variant pair.spef.txt "*C_UNIT 1 FF\n" ""]
} -returnCodes error -result "[file join $work pair.spef.txt]: no *C_UNIT line"

test spef-unit-kind {a unit of the wrong kind is refused with its line} -body {
    list [catch {spef::read [variant pair.spef.txt "*C_UNIT 1 FF" "*C_UNIT 1 OHM"]} problem] $problem \
        [catch {spef::read [variant pair.spef.txt "*R_UNIT 1 KOHM" "*R_UNIT 1 FF"]} problem] $problem
} -result [list 1 "[file join $work pair.spef.txt]:7: cannot read '*C_UNIT 1 OHM'" \
    1 "[file join $work pair.spef.txt]:8: cannot read '*R_UNIT 1 FF'"]

test spef-name-map-garbled {a garbled name map entry is refused with its line} -body {
    spef::read [variant pair.spef.txt "*5 second" "*5 second extra"]
} -returnCodes error -result "[file join $work pair.spef.txt]:16: cannot read name map entry '*5 second extra'"

test spef-name-map-missing {a node or net that the name map lacks is refused with its line} -body {
    list [catch {spef::read [variant pair.spef.txt "*I *5:A I" "*I *9:A I"]} problem] $problem \
        [catch {spef::read [variant pair.spef.txt "*D_NET *3 0.6" "*D_NET *8 0.6"]} problem] $problem
} -result [list 1 "[file join $work pair.spef.txt]:33: *9 is not in the name map" \
    1 "[file join $work pair.spef.txt]:45: *8 is not in the name map"]

test spef-end {a net without its *END is refused} -body {
    set data [text [file join $cases pair.spef.txt]]
    set last [save pair.spef.txt [string range $data 0 [string last "*END" $data]-1]]
    list [catch {spef::read $last} problem] $problem \
        [catch {spef::read [variant pair.spef.txt "*END\n\n*D_NET *2" "\n*D_NET *2"]} problem] $problem
} -result [list 1 "[file join $work pair.spef.txt]: the last *D_NET has no *END" \
    1 "[file join $work pair.spef.txt]:30: *D_NET inside another net"]

file delete -force $work
cleanupTests
