source [file join [file dirname [file dirname [file normalize [info script]]]] char files.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# a cell's description file and topology, from cells/ or cells/study/
proc bench::description {name} {
    variable root
    if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {error "'$name' is not a cell name"}
    foreach path [list [file join $root cells $name.tcl] [file join $root cells study $name.tcl]] {
        if {[file readable $path]} {return [list $path [topology::load $path]]}
    }
    error "no cell $name in cells/ or cells/study/"
}

# a path in the project as the generated decks name it
proc bench::source_name {path} {
    variable root
    set root_parts [file split $root]
    return [file join {*}[lrange [file split [file normalize $path]] [llength $root_parts] end]]
}

# A level in % of the supply to four places, rounded towards the failing side (up for a level that
# must stay low, down for one that must stay high), so that a level just past a limit never prints as the limit.
proc bench::percent {value vdd {direction up}} {
    set scaled [expr {100.0 * $value / $vdd * 1e4}]
    set rounded [expr {$direction eq "down" ? floor($scaled + 1e-6) : ceil($scaled - 1e-6)}]
    return [format %.4f [expr {$rounded / 1e4}]]
}

# figures and notes as signoff reads them
proc bench::report {result} {
    set lines {}
    dict for {name value} [dict get $result figures] {lappend lines "$name = $value"}
    foreach note [dict get $result notes] {lappend lines "note: $note"}
    return [join $lines \n]
}

# a post script's work: the run's log in $SIGNOFF_DIR turned into figures at $SIGNOFF_VDD
proc bench::post {figures} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {error "$name is not set"}
    }
    set path [file join $::env(SIGNOFF_DIR) run.log]
    set log [charfiles::slurp $path "ngspice log"]
    if {[catch {{*}$figures $log $::env(SIGNOFF_VDD)} result]} {error "$path: $result"}
    puts [report $result]
}

# options given as key and value pairs laid over their defaults; a lone or unknown option is refused
proc bench::options {defaults arguments} {
    if {[llength $arguments] % 2} {error "options come in pairs: '$arguments'"}
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {error "unknown option '$key' (one of [join [dict keys $options] {, }])"}
        dict set options $key $value
    }
    return $options
}

# the nodes of a cell's ports in its port order: each pin that the map names takes its node, a power pin
# vdd and a ground pin 0, and any other pin is refused with the bench's name
proc bench::wiring {bench name circuit map} {
    set nodes {}
    foreach port [dict get $circuit ports] {
        lassign $port pin direction
        if {[dict exists $map $pin]} {
            lappend nodes [dict get $map $pin]
        } elseif {$direction eq "power"} {
            lappend nodes vdd
        } elseif {$direction eq "ground"} {
            lappend nodes 0
        } else {
            error "$name: port $pin has no node in bench $bench"
        }
    }
    return $nodes
}

# the nodes of an arbiter's ports: requests r1 r2 and grants g1 g2 in the order of its function, then the supplies
proc bench::arbiter {bench name circuit} {
    set function [dict get $circuit function]
    if {![dict exists $function type] || [dict get $function type] ne "mutex"
        || [llength [dict get $function requests]] != 2 || [llength [dict get $function grants]] != 2} {
        error "$name has no two requests and two grants, so it is no arbiter for bench $bench"
    }
    lassign [dict get $function requests] r1 r2
    lassign [dict get $function grants] g1 g2
    return [wiring $bench $name $circuit [dict create $r1 r1 $r2 r2 $g1 g1 $g2 g2]]
}

# a bench script run from the command line: a refusal prints the script's name and the problem and exits 1
proc bench::script {name command} {
    if {[catch {uplevel #0 $command} problem]} {
        puts stderr "$name: $problem"
        exit 1
    }
}

# a deck writer's command line, -out PATH and the writer's own options, written aside
proc bench::write_deck {writer out arguments} {
    if {[llength $arguments] % 2} {error "options come in pairs: '$arguments'"}
    set options {}
    foreach {key value} $arguments {
        if {$key eq "-out"} {set out $value} else {lappend options $key $value}
    }
    set text [{*}$writer {*}$options]
    charfiles::put $out.part $text
    file rename -force $out.part $out
}

# a second method's command line, ?-corner NAME?, printed as the figures of that corner
proc bench::corner_main {name usage figures corner arguments} {
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-corner"} {
        set corner [lindex $arguments 1]
    } elseif {[llength $arguments] != 0} {
        puts stderr $usage
        return 2
    }
    if {[catch {{*}$figures $corner} result]} {
        puts stderr "$name: $corner: $result"
        return 1
    }
    puts "corner = $corner"
    dict for {key value} $result {
        puts "$key = $value"
    }
    return 0
}
