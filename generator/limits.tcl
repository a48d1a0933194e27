namespace eval limits {}

# the [[KIND]] tables of a TOML file, each as a dict of its plain key = value lines
proc limits::tables {path kind} {
    if {![file readable $path]} {
        error "$path: not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set tables {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            if {$inside} {lappend tables {}}
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        regexp {^"(.*)"$} $value -> value
        lset tables end [dict replace [lindex $tables end] $key $value]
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
