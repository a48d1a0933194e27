namespace eval lef {}

# width and height in um of a macro's SIZE
proc lef::size {path cell} {
    if {[catch {open $path} handle]} {
        error "$path: LEF not found"
    }
    set lines [split [read $handle] \n]
    close $handle

    set number 0
    set start 0
    set inside 0
    set size {}
    foreach line $lines {
        incr number
        regsub {#.*} $line {} line
        set line [string trim $line]
        if {[regexp {^MACRO\s+(\S+)$} $line -> name] && $name eq $cell} {
            if {$start} {
                error "$path:$number: a second MACRO $cell, the first at line $start"
            }
            set start $number
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {[regexp {^END\s+(\S+)$} $line -> name] && $name eq $cell} {
            set inside 0
        } elseif {[regexp {^SIZE\M} $line]} {
            if {$size ne ""} {
                error "$path:$number: a second SIZE in MACRO $cell"
            }
            if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]} {
                error "$path:$number: cannot read '$line', 'SIZE WIDTH BY HEIGHT ;' expected"
            }
            foreach value [list $width $height] {
                if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value] || $value == 0} {
                    error "$path:$number: SIZE of $cell holds '$value', not a decimal number above zero"
                }
            }
            set size [list $width $height]
        }
    }

    if {!$start} {
        error "$path: no MACRO $cell"
    }
    if {$inside} {
        error "$path:$start: MACRO $cell has no END $cell, the LEF is cut off"
    }
    if {$size eq ""} {
        error "$path:$start: MACRO $cell has no SIZE"
    }
    return $size
}
