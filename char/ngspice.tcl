source [file join [file dirname [file dirname [file normalize [info script]]]] generator template.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] generator corners.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # lines that void a run, unless a failed measurement explains them
    variable voiding {(?i)^\s*(error|fatal)|simulation interrupted|no simulations run|timestep too small|singular matrix|aborted|undefined parameter|expression err|cannot compute}
}

proc ngspice::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc ngspice::models {corner} {
    if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
    set path [file join $::env(PDK_ROOT) $::template::kit libs.tech ngspice models cornerMOSlv.lib]
    if {![file readable $path]} {
        error "$path not found"
    }
    return ".lib $path mos_[dict get $corner process]"
}

# ports of a subcircuit in a netlist, in their order
proc ngspice::ports {path cell} {
    return [dict get [charfiles::subcircuit $path $cell netlist] ports]
}

# deck node names of a subcircuit's ports, in its order, which must be exactly the given pins and the supplies
proc ngspice::nodes {netlist cell pins} {
    set nodes {}
    foreach port [ports $netlist $cell] {
        set name [string toupper $port]
        if {$name ni [concat $pins VDD VSS]} {
            error "$netlist: port $port of $cell is not one of its pins [join $pins { }]"
        }
        lappend nodes [string tolower $name]
    }
    foreach pin [concat $pins VDD VSS] {
        if {[string tolower $pin] ni $nodes} {
            error "$netlist: $cell has no port $pin"
        }
    }
    return $nodes
}

proc ngspice::control {commands} {
    return [concat {.control} {{set num_threads=1}} $commands {quit .endc .end}]
}

# one ngspice process in its own folder; the log is returned and a failed run is an error
proc ngspice::run {folder deck} {
    if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
    set ::env(PDK) $::template::kit
    set spiceinit [file join $::env(PDK_ROOT) $::template::kit libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "$spiceinit not found"
    }

    # a stale log must never be read as this run's
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp >& ngspice.log} problem]
    } finally {
        cd $here
    }
    set log ""
    set path [file join $folder ngspice.log]
    if {[file readable $path]} {
        set handle [open $path]
        set log [read $handle]
        close $handle
    }
    if {$status} {
        if {[catch {points $log} reason]} {
            error "$path: $reason"
        }
        error "$path: ngspice failed: $problem"
    }
    return $log
}

# A failed measurement is logged as "Error: measure NAME", as a meas line ending in "failed!" or as
# NAME = failed. It leaves follow-on lines behind: "Undefined parameter [NAME]", an expression
# error that names it, and a "Cannot compute substitute" after either. Those are excused at the
# point of the failure, and every other error line voids the run.
proc ngspice::judge {point lines} {
    variable voiding
    set failed {}
    foreach line $lines {
        if {[regexp -nocase {^\s*error: measure\s+(\S+)} $line -> name]
            || [regexp -nocase {^\s*\.?meas\S*\s+\S+\s+(\S+)\s.*failed!} $line -> name]
            || [regexp -nocase {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*failed\s*$} $line -> name]} {
            lappend failed [string tolower $name]
        }
    }

    # a "Cannot compute" line keeps the verdict of the line before it
    set excused 0
    foreach line $lines {
        if {![regexp $voiding $line]} continue
        if {[regexp -nocase {^\s*error: measure\s} $line]} continue
        if {[regexp -nocase {undefined parameter \[([^\]]+)\]} $line -> name]} {
            set excused [expr {[string tolower $name] in $failed}]
        } elseif {[regexp -nocase {expression err\S*\s*(.*)$} $line -> expression]} {
            set excused 0
            foreach name $failed {
                if {[regexp -nocase "\\m$name\\M" $expression]} {set excused 1}
            }
        } elseif {![regexp -nocase {^\s*cannot compute} $line]} {
            set excused 0
        }
        if {!$excused} {
            set where [expr {$point eq "" ? "" : " at point $point"}]
            error "ngspice$where: [string trim $line]"
        }
    }
    return $failed
}

# measurements grouped by the "point NAME" lines that the deck echoes before each one, those ahead
# of the first point under the empty name; a failed measurement reads "failed"
proc ngspice::points {log} {
    set blocks [dict create "" {}]
    set point ""
    foreach line [split $log \n] {
        if {[regexp {^point\s+(\S+)\s*$} $line -> point]} {
            if {[dict exists $blocks $point]} {
                error "ngspice log: point $point appears twice"
            }
            dict set blocks $point {}
            continue
        }
        dict lappend blocks $point $line
    }

    set points {}
    dict for {point lines} $blocks {
        set failed [judge $point $lines]
        set found {}
        foreach line $lines {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)((\s+\w+=\s*\S+)*)\s*$} $line -> name value]} {
                dict set found [string tolower $name] $value
            }
        }
        foreach name $failed {
            dict set found $name failed
        }
        dict set points $point $found
    }
    return $points
}

proc ngspice::pick {found names where} {
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice log: $name is missing$where"
        }
        set value [dict get $found $name]
        if {$value ne "failed" && ![number $value]} {
            error "ngspice log: $name reads '$value'$where, not a number"
        }
        dict set result $name $value
    }
    return $result
}

# the named values of one point, each a number
proc ngspice::values {points point names} {
    if {$point eq "" || ![dict exists $points $point]} {
        error "ngspice log: point $point is missing"
    }
    set found [dict get $points $point]

    # ngspice drops a whole print line when one of its measurements failed, so failures are named first
    foreach name $names {
        if {[dict exists $found $name] && [dict get $found $name] eq "failed"} {
            error "ngspice log: measurement $name failed at point $point"
        }
    }
    return [pick $found $names " at point $point"]
}

# the named values of a log without points, each a number or "failed"
proc ngspice::measurements {log names} {
    set points [points $log]
    if {[dict size $points] > 1} {
        error "ngspice log: [expr {[dict size $points] - 1}] points, where none were expected"
    }
    return [pick [dict get $points ""] $names ""]
}

proc ngspice::volts {value} {
    return [format %.6g $value]
}

# A wrdata file written with wr_singlescale and wr_vecnames: a header of time and the vector
# names, then one row per time point. The rows come back as {time value ...} in the order of names.
proc ngspice::waveforms {path names} {
    set lines [split [string trim [charfiles::slurp $path waveform]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [concat time $names]
    if {[string tolower $header] ne [string tolower $expected]} {
        error "$path: the header reads '[join $header { }]', not '[join $expected { }]'"
    }
    set rows {}
    set previous ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "$path:$number: [llength $fields] values where [llength $expected] are expected"
        }
        foreach field $fields {
            if {![number $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            error "$path:$number: time $time lies before $previous"
        }
        set previous $time
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] time points, too few for a waveform"
    }
    return $rows
}
