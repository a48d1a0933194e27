source [file join [file dirname [file dirname [file normalize [info script]]]] char files.tcl]

namespace eval icarus_sdf {}

proc icarus_sdf::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 $offset]] + 1}]
}

# the entries inside DELAYFILE as {keyword first last}, by their parentheses
proc icarus_sdf::entries {text where} {
    set entries {}
    set depth 0
    set quoted 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $text $index]
        if {$quoted} {
            if {$character eq "\""} {set quoted 0}
            continue
        }
        switch -- $character {
            "\"" {set quoted 1}
            "(" {
                incr depth
                if {$depth == 2} {set first $index}
            }
            ")" {
                if {$depth == 0} {
                    error "$where:[line_of $text $index]: a ')' with no '(' before it"
                }
                if {$depth == 2} {
                    if {![regexp {^\(\s*([A-Za-z]+)} [string range $text $first $index] -> keyword]} {
                        error "$where:[line_of $text $first]: an entry without a keyword"
                    }
                    lappend entries [list [string toupper $keyword] $first $index]
                }
                incr depth -1
            }
        }
    }
    if {$quoted || $depth != 0} {
        error "$where: the file ends inside an entry"
    }
    if {![regexp {^\s*\(\s*DELAYFILE\M} $text]} {
        error "$where: not an SDF file, no DELAYFILE"
    }
    return $entries
}

# A copy of the SDF that Icarus 13 reads. Its reader refuses the VOLTAGE and TEMPERATURE triples
# that OpenSTA writes, and its INTERCONNECT entries need -ginterconnect, under which vvp has crashed,
# so both are left out: the header lines, and the block's own cell that holds only wire delays.
# The instances named in omit are left out as well.
proc icarus_sdf::copy {source target {omit {}}} {
    set text [charfiles::slurp $source SDF]
    set spans {}
    set cells 0
    foreach entry [entries $text $source] {
        lassign $entry keyword first last
        set body [string range $text $first $last]
        if {$keyword in {VOLTAGE TEMPERATURE}} {
            lappend spans $first $last
        } elseif {$keyword eq "CELL"} {
            if {[regexp {\(\s*INSTANCE\s+([^()\s]+)\s*\)} $body -> instance] && $instance in $omit} {
                lappend spans $first $last
                continue
            }
            incr cells
            if {![regexp {\(\s*INTERCONNECT\M} $body]} continue
            set wire {\(\s*INTERCONNECT\s+\S+\s+\S+(\s*\([^()]*\))+\s*\)}
            set rest [regsub -all $wire $body ""]
            set frame {^\(\s*CELL\s*\(\s*CELLTYPE\s+"[^"]*"\s*\)\s*\(\s*INSTANCE\s*\)\s*\(\s*DELAY\s*\(\s*ABSOLUTE\s*\)\s*\)\s*\)$}
            if {![regexp $frame $rest]} {
                error "$source:[line_of $text $first]: a cell with wire delays that is not the block's\
                    own cell of INTERCONNECT entries alone"
            }
            lappend spans $first $last
            incr cells -1
        }
    }
    if {$cells == 0} {
        error "$source: no cell delays"
    }

    # each left-out entry goes with its line, where it has one to itself
    set copy ""
    set start 0
    foreach {first last} $spans {
        set line_start [expr {[string last \n $text $first] + 1}]
        if {[string trim [string range $text $line_start [expr {$first - 1}]]] eq ""} {
            set first $line_start
        }
        set line_end [string first \n $text $last]
        if {$line_end >= 0 && [string trim [string range $text [expr {$last + 1}] $line_end]] eq ""} {
            set last $line_end
        }
        append copy [string range $text $start [expr {$first - 1}]]
        set start [expr {$last + 1}]
    }
    append copy [string range $text $start end]

    return [charfiles::put $target $copy]
}

# every IOPATH as {instance from to rise fall line condition}, each of rise and fall a min typ max
# list in ns; a conditional IOPATH follows its COND on the next line and closes it
proc icarus_sdf::iopaths {path} {
    set text [charfiles::slurp $path SDF]
    set instance ""
    set condition ""
    set found {}
    set number {-?[0-9]+(?:\.[0-9]+)?}
    set triple "\\(\\s*($number)?:($number)?:($number)?\\s*\\)"
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {\(\s*INSTANCE\s*([^()\s]*)\s*\)} $line -> instance]} continue
        if {[regexp {^\s*\(COND\s+(.*\S)\s*$} $line -> condition]} continue
        if {![regexp {\mIOPATH\M} $line]} {
            set condition ""
            continue
        }
        set close [expr {$condition eq "" ? "\\)" : "\\)\\s*\\)"}]
        if {![regexp "^\\s*\\(IOPATH\\s+(\\S+)\\s+(\\S+)\\s+${triple}(?:\\s+${triple})?\\s*${close}\\s*\$" $line \
                -> from to rise_min rise_typ rise_max fall_min fall_typ fall_max]} {
            error "$path:$line_number: cannot read '[string trim $line]'"
        }
        if {$instance eq ""} {
            error "$path:$line_number: an IOPATH outside an instance"
        }
        set rise [list $rise_min $rise_typ $rise_max]
        set fall [expr {$fall_typ eq "" && $fall_min eq "" ? $rise : [list $fall_min $fall_typ $fall_max]}]
        foreach value [concat $rise $fall] {
            if {$value eq ""} {
                error "$path:$line_number: an empty value in '[string trim $line]'"
            }
        }
        lappend found [list $instance $from $to $rise $fall $line_number $condition]
        set condition ""
    }
    if {[llength $found] == 0} {
        error "$path: no IOPATH"
    }
    return $found
}

# the IOPATHs with a zero in any value, as instance/from to lines with their line numbers
proc icarus_sdf::zero_paths {path} {
    set zeros {}
    foreach path_entry [iopaths $path] {
        lassign $path_entry instance from to rise fall line_number condition
        foreach value [concat $rise $fall] {
            if {$value == 0} {
                set when [expr {$condition eq "" ? "" : " when $condition"}]
                lappend zeros "$instance $from to $to$when (line $line_number)"
                break
            }
        }
    }
    return $zeros
}

# every INTERCONNECT as {from to values line}, the values in ns
proc icarus_sdf::wires {path} {
    set text [charfiles::slurp $path SDF]
    set found {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {\mINTERCONNECT\M} $line]} continue
        if {![regexp {^\s*\(INTERCONNECT\s+(\S+)\s+(\S+)((?:\s+\([-0-9.:]*\))+)\s*\)\s*$} $line -> from to triples]} {
            error "$path:$line_number: cannot read '[string trim $line]'"
        }
        set values {}
        foreach value [split [regsub -all {[()\s]+} $triples :] :] {
            if {$value eq ""} continue
            if {![string is double -strict $value]} {
                error "$path:$line_number: cannot read '[string trim $line]'"
            }
            lappend values $value
        }
        lappend found [list $from $to $values $line_number]
    }
    return $found
}
