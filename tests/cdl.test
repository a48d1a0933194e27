package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator cdl.tcl]
source [file join $root char liberty.tcl]

# the library's cells, from signoff/sicle.toml
set cells [liberty::cells $root]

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

# a device as the topology gives it: name, drain, gate, source, bulk, model, width and length in nm
proc device_fields {device} {
    set model [dict get {n sg13_lv_nmos p sg13_lv_pmos} [dict get $device type]]
    return [list [dict get $device name] [dict get $device d] [dict get $device g] [dict get $device s] \
        [dict get $device b] $model [dict get $device w] [dict get $device l]]
}

# the same fields read from a written M line, its sizes from um back to nm
proc line_fields {line} {
    lassign $line name drain gate source bulk model
    set sizes {}
    foreach field [lrange $line 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {error "cannot read '$field' in '$line'"}
        dict set sizes $key $value
    }
    foreach key {w l} {
        if {![dict exists $sizes $key] || ![regexp {^([0-9.]+)u$} [dict get $sizes $key] -> um]} {
            error "no $key in um in '$line'"
        }
        dict set sizes $key [expr {round($um * 1000)}]
    }
    if {[dict get $sizes m] ne "1" || [dict get $sizes ng] ne "1"} {
        error "m and ng must be 1 in '$line'"
    }
    return [list $name $drain $gate $source $bulk $model [dict get $sizes w] [dict get $sizes l]]
}

# devices written otherwise than wanted, each with what was wanted
proc differences {written wanted} {
    set found {}
    foreach line $written device $wanted {
        if {$line ne $device} {lappend found [list written $line wanted $device]}
    }
    return $found
}

test cdl-C2X1 {matches the netlist written from the topology's description by reading each device} -body {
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

    # shown by a fault: cdl::text with drain and gate swapped passed the old check of device names
    # here, failing cdl-C2X1 alone, and fails this test for every cell that has devices
    test cdl-devices-$name {one M line per device, with the topology's terminals, model and sizes} -body {
        set circuit [topology::load [file join $root cells $name.tcl]]
        set wanted {}
        foreach device [dict get $circuit devices] {
            lappend wanted [device_fields $device]
        }
        set written [lmap line [lsearch -all -inline [netlist $name] M*] {line_fields $line}]
        list [expr {[llength $written] == [llength $wanted]}] [differences $written $wanted]
    } -result {1 {}}
}

test cdl-write-missing {} -body {
    catch {cdl::write [file join [temporaryDirectory] NONE.tcl] [file join [temporaryDirectory] cdl]} message
    set message
} -match glob -result {*NONE.tcl: cell description not found}

# blocks from their structural Verilog
set block_cases [file join $root tests cases cdl]

proc block {name} {
    return [lindex [cdl::block_text [file join $::block_cases $name.v] [file join $::root cells]] 1]
}

test cdl-block-pair {cell ports in their CDL order, open pins on nets of their own} -body {
    lrange [split [block pair] \n] 1 end
} -result {{.SUBCKT pair a y VDD VSS} {*.PININFO a:I y:O VDD:B VSS:B} {Xfirst a hi middle VDD VSS C2X1} {Xsecond middle y VDD VSS INVX1} {Xtie hi tie_LO VDD VSS TIE} {Xspare hi middle spare_Y VDD VSS C2PX1} {.ENDS pair} {}}

test cdl-block-ring5 {the ring's twelve instances and its one port} -body {
    set text [lindex [cdl::block_text [file join $root blocks ring5.v] [file join $root cells]] 1]
    set lines [split $text \n]
    list [lsearch -inline $lines {.SUBCKT *}] [llength [lsearch -all $lines X*]] \
        [lsearch -inline $lines {Xpass *}] [lsearch -inline $lines {Xempty4 *}]
} -result {{.SUBCKT ring5 y0 VDD VSS} 12 {Xpass y4 hi back VDD VSS C2PX1} {Xempty4 y0 free4 VDD VSS INVX1}}

test cdl-block-bus {a bus is taken bit by bit} -body {
    lrange [split [block bus] \n] 1 end
} -result {{.SUBCKT bus a y VDD VSS} {*.PININFO a:I y:O VDD:B VSS:B} {Xfirst a middle[1] VDD VSS INVX1} {Xsecond middle[1] middle[0] VDD VSS INVX1} {Xthird middle[0] y VDD VSS INVX1} {.ENDS bus} {}}

test cdl-block-assign {a net joined to a port by an assign takes the port's name, and an escaped name keeps its escapes} -body {
    lrange [split [block joined] \n] 1 end
} -result {{.SUBCKT joined a y VDD VSS} {*.PININFO a:I y:O VDD:B VSS:B} {Xfirst a middle\[0\] VDD VSS INVX1} {Xsecond middle\[0\] y VDD VSS INVX1} {.ENDS joined} {}}

foreach {name message} {
    feedthrough {*feedthrough.v:6: ports y and z are one net, which a subcircuit cannot show}
    garbled {*garbled.v:4: cannot read 'assign y = ~a'}
    no_direction {*no_direction.v:1: port y has no direction}
    supply_pin {*supply_pin.v:4: first connects VDD, which is not a signal pin of INVX1}
    two_modules {*two_modules.v:4: module second follows first, and a netlist file holds one module}
    undeclared {*undeclared.v:4: first.Y connects to middle, which is not declared}
    unknown_cell {*unknown_cell.v:4: first is of NOR2X1, which has no cell file *NOR2X1.tcl}
    unknown_pin {*unknown_pin.v:4: first connects Z, which is not a signal pin of INVX1}
} {
    test cdl-block-$name "a refused block: $name" -body {
        block $name
    } -returnCodes error -match glob -result $message
}

test cdl-block-missing {a missing Verilog file is refused} -body {
    block none
} -returnCodes error -match glob -result {*none.v: Verilog netlist not found}

test cdl-block-script {the script writes the block's CDL and names a refused file} -body {
    set out [file join [temporaryDirectory] cdl-block]
    exec tclsh [file join $root generator cdl.tcl] -block $out [file join $block_cases pair.v]
    set status [catch {exec tclsh [file join $root generator cdl.tcl] -block $out [file join $block_cases garbled.v]} message]
    set written [file exists [file join $out pair.cdl]]
    file delete -force $out
    list $written $status [string match {cdl: *garbled.v:4: *} $message]
} -result {1 1 1}

cleanupTests
