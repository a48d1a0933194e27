package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator limits.tcl]

proc limits_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test limits-np-gap {the locked row} -body {
    limits::spec [file join $root signoff sicle.limits.toml] np_gap min
} -result 0.96

test limits-corners {} -body {
    set names {}
    foreach corner [limits::tables [file join $root signoff sicle.limits.toml] corner] {
        lappend names [dict get $corner name] [dict get $corner vdd]
    }
    set names
} -result {tt 1.2 ss 1.08 ff 1.32}

test limits-missing-file {} -body {
    limits::spec [file join [temporaryDirectory] none.toml] np_gap min
} -returnCodes error -match glob -result {*none.toml: TOML file not found}

test limits-missing-row {} -body {
    limits::spec [limits_file row.toml "\[\[spec\]\]\nname = \"np_gap_other\"\nmin = 1\n"] np_gap min
} -returnCodes error -match glob -result {*no spec row named np_gap}

test limits-missing-bound {} -body {
    limits::spec [limits_file bound.toml "\[\[spec\]\]\nname = \"np_gap\"\nmax = 1\n"] np_gap min
} -returnCodes error -match glob -result {*spec row np_gap has no numeric min}

test limits-garbled-bound {} -body {
    limits::spec [limits_file word.toml "\[\[spec\]\]\nname = \"np_gap\"\nmin = \"wide\"\n"] np_gap min
} -returnCodes error -match glob -result {*has no numeric min}

test limits-garbled-line {} -body {
    limits::tables [limits_file line.toml "\[\[spec\]\]\nname np_gap\n"] spec
} -returnCodes error -match glob -result {*line.toml:2: cannot read 'name np_gap'}

test limits-two-rows {the named row wins whichever comes first} -body {
    set text "\[\[spec\]\]\nname = \"a\"\nmin = 1\n\[\[spec\]\]\nname = \"b\"\nmin = 2\n"
    list [limits::spec [limits_file ab.toml $text] a min] [limits::spec [limits_file ab.toml $text] b min]
} -result {1 2}

cleanupTests
