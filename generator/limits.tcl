source [file join [file dirname [file dirname [file normalize [info script]]]] char files.tcl]

namespace eval limits {}

# the [[KIND]] tables of a TOML file, each as a dict of its plain key = value lines
proc limits::tables {path kind} {
    return [sections $path "\[\[$kind\]\]"]
}

# the one top-level [NAME] table of a TOML file, as a dict of its plain key = value lines
proc limits::table {path name} {
    set found [sections $path "\[$name\]"]
    if {[llength $found] != 1} {
        error "$path: [llength $found] \[$name\] tables, expected one"
    }
    return [lindex $found 0]
}

# a one-line TOML array of plain strings, such as ["INVX1", "C2X1"], as a list
proc limits::strings {path what value} {
    if {![regexp {^\[(.*)\]$} $value -> inner]} {
        error "$path: $what is '$value', not an array of strings"
    }
    set items {}
    set fields [split $inner ,]
    # TOML allows one comma after the last item
    if {[llength $fields] > 0 && [string trim [lindex $fields end]] eq ""} {
        set fields [lrange $fields 0 end-1]
    }
    foreach field $fields {
        if {![regexp {^\s*"([^"\\]*)"\s*$} $field -> item]} {
            error "$path: $what holds '[string trim $field]', not a plain string"
        }
        lappend items $item
    }
    return $items
}

# the tables under every header line equal to HEADER, each as a dict of its plain key = value lines
proc limits::sections {path header} {
    return [lmap entry [located $path $header] {lindex $entry 1}]
}

# the same tables, each as its header's line number, its dict and the line number of each key
proc limits::located {path header} {
    set text [charfiles::slurp $path "TOML file"]

    set tables {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq $header}]
            if {$inside} {lappend tables [list $number {} {}]}
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        regexp {^"(.*)"$} $value -> value
        lassign [lindex $tables end] start table lines
        lset tables end [list $start [dict replace $table $key $value] [dict replace $lines $key $number]]
    }
    return $tables
}

# one bound of a named [[spec]] row
proc limits::spec {path name bound} {
    foreach table [tables $path spec] {
        if {![dict exists $table name] || [dict get $table name] ne $name} continue
        if {![dict exists $table $bound] || ![string is double -strict [dict get $table $bound]]} {
            error "$path: spec row $name has no numeric $bound"
        }
        return [dict get $table $bound]
    }
    error "$path: no spec row named $name"
}
