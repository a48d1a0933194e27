package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator cdl.tcl]

set cells {INVX1 C2X1 TIE TAP FILL1}

proc netlist {name} {
    set path [file join $::root cells $name.tcl]
    return [split [cdl::text [topology::load $path] $path] \n]
}

proc ordered_ports {circuit} {
    set ports {}
    foreach direction {input output power ground} {
        foreach port [dict get $circuit ports] {
            if {[lindex $port 1] eq $direction} {lappend ports [lindex $port 0]}
        }
    }
    return $ports
}

# comment lines aside, the same lines in any device order
proc normal {lines} {
    set kept {}
    foreach line $lines {
        if {$line eq "" || [string match {\* *} $line]} continue
        lappend kept $line
    }
    return [lsort $kept]
}

test cdl-C2X1 {matches the netlist written from the circuit} -body {
    set handle [open [file join $root tests cases C2X1.cdl]]
    set expected [split [read $handle] \n]
    close $handle
    expr {[normal [netlist C2X1]] eq [normal $expected]}
} -result 1

test cdl-C2X1-order {the comparison sees a changed device line} -body {
    set lines [netlist C2X1]
    set index [lsearch -glob $lines {MKN3 *}]
    lset lines $index [string map {w=0.15u w=0.3u} [lindex $lines $index]]
    set handle [open [file join $root tests cases C2X1.cdl]]
    set expected [split [read $handle] \n]
    close $handle
    expr {[normal $lines] eq [normal $expected]}
} -result 0

foreach name $cells {
    test cdl-subckt-$name {ports in the order inputs, outputs, VDD, VSS} -body {
        set circuit [topology::load [file join $root cells $name.tcl]]
        set line [lsearch -inline [netlist $name] ".SUBCKT *"]
        list [lindex $line 1] [expr {[lrange $line 2 end] eq [ordered_ports $circuit]}] [lrange $line end-1 end]
    } -result [list $name 1 {VDD VSS}]

    test cdl-devices-$name {one M line per device} -body {
        set circuit [topology::load [file join $root cells $name.tcl]]
        set names {}
        foreach device [dict get $circuit devices] {lappend names [dict get $device name]}
        set lines {}
        foreach line [lsearch -all -inline [netlist $name] M*] {lappend lines [lindex $line 0]}
        expr {$lines eq $names}
    } -result 1
}

test cdl-write-missing {} -body {
    catch {cdl::write [file join [temporaryDirectory] NONE.tcl] [file join [temporaryDirectory] cdl]} message
    set message
} -match glob -result {*NONE.tcl: cell description not found}

cleanupTests
