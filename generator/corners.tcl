source [file join [file dirname [file normalize [info script]]] limits.tcl]

namespace eval corners {
    variable limits [file join [file dirname [file dirname [file normalize [info script]]]] signoff sicle.limits.toml]
}

# the file to read and the name that messages give it
proc corners::file_of {path} {
    variable limits
    if {$path eq ""} {
        return [list $limits signoff/sicle.limits.toml]
    }
    return [list $path $path]
}

# a plain decimal that Tcl reads as a finite double; nan, inf, hex and 1e999 are refused
proc corners::decimal {text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    return [expr {[regexp $pattern $text] && [regexp $pattern [format %.6g $text]]}]
}

# the Liberty library of a corner, such as sicle_ff_1p32V_m40C
proc corners::library_name {corner} {
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    set degrees [string map {- m . p} [format %.6g [dict get $corner temp]]]
    return "sicle_[dict get $corner name]_${volts}V_${degrees}C"
}

# every [[corner]] table of the limits file in its order, checked, with its library name added
proc corners::all {{path ""}} {
    lassign [file_of $path] path where
    set corners {}
    set first {}
    foreach entry [limits::located $path {[[corner]]}] {
        lassign $entry start table lines
        if {![dict exists $table name]} {
            error "$where:$start: a \[\[corner\]\] table has no name"
        }
        set name [dict get $table name]

        # names reach file names and make targets
        if {![regexp {^[a-z][a-z0-9]*$} $name]} {
            error "$where:[dict get $lines name]: corner name '$name' is not lower-case letters and digits"
        }
        if {[dict exists $first $name]} {
            error "$where:[dict get $lines name]: corner $name appears twice, first at line [dict get $first $name]"
        }
        dict set first $name [dict get $lines name]

        foreach key {process vdd temp} {
            if {![dict exists $table $key] || [dict get $table $key] eq ""} {
                error "$where:$start: corner $name has no $key"
            }
        }
        if {![regexp {^[a-z]+$} [dict get $table process]]} {
            error "$where:[dict get $lines process]: process of corner $name is '[dict get $table process]', not a model section such as tt"
        }
        foreach key {vdd temp} {
            if {![decimal [dict get $table $key]]} {
                error "$where:[dict get $lines $key]: $key of corner $name is '[dict get $table $key]', not a number"
            }
        }
        if {[dict get $table vdd] <= 0} {
            error "$where:[dict get $lines vdd]: vdd of corner $name is [dict get $table vdd], not above zero"
        }
        dict set table library [library_name $table]
        lappend corners $table
    }
    if {[llength $corners] == 0} {
        error "$where: no \[\[corner\]\] table"
    }
    return $corners
}

proc corners::names {{path ""}} {
    return [lmap corner [all $path] {dict get $corner name}]
}

proc corners::corner {name {path ""}} {
    set corners [all $path]
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    set names [lmap corner $corners {dict get $corner name}]
    error "corner '$name' is not in [lindex [file_of $path] 1] (one of [join $names {, }])"
}

proc corners::library {name {path ""}} {
    return [dict get [corner $name $path] library]
}

# for the Makefile: -names prints the corners and -libraries their Liberty libraries, in file order
proc corners::main {arguments} {
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {-names -libraries}} {
        puts stderr "usage: tclsh generator/corners.tcl -names|-libraries"
        return 2
    }
    if {[catch {all} corners]} {
        puts stderr "corners: $corners"
        return 1
    }
    set key [dict get {-names name -libraries library} [lindex $arguments 0]]
    puts [join [lmap corner $corners {dict get $corner $key}] { }]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [corners::main $argv]
}
