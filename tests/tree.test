package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [temporaryDirectory] tree]
file delete -force $work
file mkdir $work

# a file that does one job stays short enough to read whole; test files are not counted
set limit 500
set product {generator/*.tcl char/*.tcl benches/*.tcl flow/*.tcl flow/*.py tests/*.tcl Makefile}

proc lines {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -all \n $text]
}

proc shown {path} {
    set path [file normalize $path]
    if {[string first $::root/ $path] == 0} {
        return [string range $path [string length $::root/] end]
    }
    return [file tail $path]
}

# files over the limit, each with its count
proc long_files {paths limit} {
    set found {}
    foreach path $paths {
        set count [lines $path]
        if {$count > $limit} {lappend found "[shown $path] $count"}
    }
    return $found
}

proc case {name count} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle [string repeat "set x 1\n" $count]
    close $handle
    return $path
}

proc tails {found} {
    lmap entry $found {list [file tail [lindex $entry 0]] [lindex $entry 1]}
}

test tree-limit {a file at the limit passes and one line more does not} -body {
    tails [long_files [list [case at 500] [case past 501]] 500]
} -result {{past 501}}

test tree-order {every long file is named, whichever comes first} -body {
    list [tails [long_files [list [case first 600] [case second 501]] 500]] \
        [tails [long_files [list [case second 501] [case first 600]] 500]]
} -result {{{first 600} {second 501}} {{second 501} {first 600}}}

test tree-missing {a file that cannot be read fails} -body {
    long_files [list [file join $work none.tcl]] 500
} -returnCodes error -match glob -result {*none.tcl not found}

test tree-product {no file of the product is over the limit} -body {
    set paths {}
    foreach pattern $product {
        lappend paths {*}[glob -nocomplain -directory $root $pattern]
    }
    list [expr {[llength $paths] > 20}] [long_files $paths $limit]
} -result {1 {}}

file delete -force $work
cleanupTests
