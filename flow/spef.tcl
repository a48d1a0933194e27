source [file join [file dirname [file dirname [file normalize [info script]]]] char files.tcl]

namespace eval spef {}

proc spef::read {path} {
    set text [charfiles::slurp $path SPEF]
    set spef [dict create design "" delimiter : capacitance_unit "" resistance_unit "" names {} nets {} order {}]
    set section header
    set net ""
    set number 0
    set units {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6 OHM 1 KOHM 1e3}

    foreach line [split $text \n] {
        incr number
        regsub {//.*$} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set key [lindex $fields 0]
        set where "$path:$number"

        switch -- $key {
            *SPEF - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW - *DIVIDER - *BUS_DELIMITER - *T_UNIT - *L_UNIT {
                if {$section ne "header"} {error "$where: $key after the header"}
                continue
            }
            *DESIGN {
                if {[llength $fields] != 2} {error "$where: cannot read '[string trim $line]'"}
                dict set spef design [string trim [lindex $fields 1] \"]
                continue
            }
            *DELIMITER {
                if {[llength $fields] != 2 || [string length [lindex $fields 1]] != 1} {
                    error "$where: cannot read '[string trim $line]'"
                }
                dict set spef delimiter [lindex $fields 1]
                continue
            }
            *C_UNIT - *R_UNIT {
                lassign $fields - scale unit
                set unit [string toupper $unit]
                set kind [expr {$key eq "*C_UNIT" ? "F" : "OHM"}]
                if {[llength $fields] != 3 || ![charfiles::number $scale] || ![dict exists $units $unit] || ![string match *$kind $unit]} {
                    error "$where: cannot read '[string trim $line]'"
                }
                dict set spef [expr {$key eq "*C_UNIT" ? "capacitance_unit" : "resistance_unit"}] [expr {$scale * [dict get $units $unit]}]
                continue
            }
            *NAME_MAP - *PORTS {
                set section [string tolower [string range $key 1 end]]
                continue
            }
            *D_NET {
                if {$section ni {header name_map ports end}} {
                    error "$where: *D_NET inside another net"
                }
                if {[llength $fields] != 3 || ![charfiles::number [lindex $fields 2]]} {
                    error "$where: cannot read '[string trim $line]'"
                }
                set net [unmap $spef [lindex $fields 1] $where]
                if {[dict exists $spef nets $net]} {
                    error "$where: net $net has a second *D_NET"
                }
                dict set spef nets $net [dict create line $number conn {} cap {} res {}]
                dict lappend spef order $net
                set section net
                continue
            }
            *CONN - *CAP - *RES {
                if {$section ni {net conn cap res}} {
                    error "$where: $key outside a *D_NET"
                }
                set section [string tolower [string range $key 1 end]]
                continue
            }
            *END {
                if {$section ni {net conn cap res}} {
                    error "$where: *END outside a *D_NET"
                }
                set section end
                continue
            }
        }

        switch -- $section {
            name_map {
                if {[llength $fields] != 2 || ![regexp {^\*[0-9]+$} $key]} {
                    error "$where: cannot read name map entry '[string trim $line]'"
                }
                dict set spef names $key [lindex $fields 1]
            }
            ports {
                if {[llength $fields] < 2 || [lindex $fields 1] ni {I O B}} {
                    error "$where: cannot read port '[string trim $line]'"
                }
            }
            conn {
                lassign $fields kind node direction
                if {$kind ni {*I *P} || $direction ni {I O B}} {
                    error "$where: cannot read connection '[string trim $line]'"
                }
                set cell ""
                set rest [lrange $fields 3 end]
                while {[llength $rest] > 0} {
                    set rest [lassign $rest option]
                    switch -- $option {
                        *D {set rest [lassign $rest cell]}
                        *C {set rest [lrange $rest 2 end]}
                        *L {set rest [lrange $rest 1 end]}
                        *S {set rest [lrange $rest 2 end]}
                        default {error "$where: cannot read connection '[string trim $line]'"}
                    }
                }
                set entry [dict get $spef nets $net]
                dict lappend entry conn [dict create line $number kind $kind node [unmap $spef $node $where] \
                    direction $direction cell $cell]
                dict set spef nets $net $entry
            }
            cap - res {
                set count [llength $fields]
                set value [lindex $fields end]
                if {![charfiles::number $key] || $count < 3 || $count > 4 || ($section eq "res" && $count != 4)} {
                    error "$where: cannot read [expr {$section eq "cap" ? "capacitance" : "resistance"}] '[string trim $line]'"
                }
                if {![charfiles::number $value] || $value < 0} {
                    error "$where: '$value' is not a value of zero or more"
                }
                set nodes [lmap node [lrange $fields 1 end-1] {unmap $spef $node $where}]
                set entry [dict get $spef nets $net]
                dict lappend entry $section [dict create line $number nodes $nodes value $value]
                dict set spef nets $net $entry
            }
            default {
                error "$where: cannot read '[string trim $line]'"
            }
        }
    }

    if {$section ni {end name_map ports header}} {
        error "$path: the last *D_NET has no *END"
    }
    foreach key {capacitance_unit resistance_unit} unit {*C_UNIT *R_UNIT} {
        if {[dict get $spef $key] eq ""} {error "$path: no $unit line"}
    }
    return $spef
}

# name map lookup
# SPEF escapes are taken out of the name returned, so that free\[0\] reads as the bus bit free[0].
proc spef::unmap {spef name where} {
    set delimiter [dict get $spef delimiter]
    set cut [string first $delimiter $name]
    set head [expr {$cut < 0 ? $name : [string range $name 0 [expr {$cut - 1}]]}]
    set tail [expr {$cut < 0 ? "" : [string range $name $cut end]}]
    if {[string index $head 0] eq "*"} {
        if {![dict exists $spef names $head]} {
            error "$where: $head is not in the name map"
        }
        set head [dict get $spef names $head]
    }
    return [regsub -all {\\(.)} $head$tail {\1}]
}
