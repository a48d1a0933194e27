package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow settings.tcl]
set work [file join [temporaryDirectory] settings]
file delete -force $work
file mkdir $work

proc block_file {name text} {
    set path [file join $::work $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc script {args} {
    set status [catch {exec tclsh [file join $::root flow settings.tcl] {*}$args 2>@1} output]
    list $status [string map {"\nchild process exited abnormally" ""} $output]
}

set base "verilog blocks/ring5.v\ntop ring5\nsite SicleSite\n"

test settings-defaults {keys not given take the flow's defaults} -body {
    set settings [block::settings [block_file defaults "${base}utilisation 0.5\n"]]
    lmap key {library tap fill tap_distance density utilisation} {dict get $settings $key}
} -result {sicle TAP FILL1 20 0.7 0.5}

test settings-twice {the last of two values would otherwise win} -body {
    block::settings [block_file twice "${base}utilisation 0.5\ndensity 0.6\ndensity 0.8\n"]
} -returnCodes error -match glob -result {*/twice.tcl: density is given twice}

test settings-script-key {the Makefile reads the Verilog and the library through the script} -body {
    list [script [file join $root blocks ring5_kit.tcl] verilog] [script [file join $root blocks ring5_kit.tcl] library] \
        [script [file join $root blocks handshake.tcl] library]
} -result {{0 blocks/ring5_kit.v} {0 kit} {0 sicle}}

test settings-script-refused {a garbled block file stops the script with exit 1} -body {
    script [block_file garbled "verilog \{blocks/ring5.v\n"] verilog
} -match glob -result {1 {settings: */garbled.tcl is not a list of keys and values}}

test settings-script-missing {} -body {
    script [file join $work none.tcl] verilog
} -match glob -result {1 {settings: block file */none.tcl not found}}

test settings-script-no-key {} -body {
    script [file join $root blocks handshake.tcl] utilisation
} -match glob -result {1 {settings: */handshake.tcl gives no utilisation}}

test settings-script-usage {} -body {
    script [file join $root blocks handshake.tcl]
} -result {1 {usage: tclsh flow/settings.tcl BLOCK.tcl KEY}}

foreach {name line message} {
    tap-zero {tap_distance 0} {tap_distance must be a distance above 0 um, not 0}
    density-high {density 1.01} {density must be in (0, 1], not 1.01}
    density-zero {density 0} {density must be in (0, 1], not 0}
    utilisation-high {utilisation 0.71} {utilisation 0.71 is more than the placement density 0.7}
    library {library nokit} {library must be sicle or kit, not nokit}
} {
    test settings-refused-$name {just past each limit} -body {
        set text $base
        if {![string match utilisation* $line]} {append text "utilisation 0.5\n"}
        block::settings [block_file $name "$text$line\n"]
    } -returnCodes error -match glob -result "*/$name.tcl: $message"
}

test settings-density-one {a density of exactly 1 is allowed} -body {
    dict get [block::settings [block_file one "${base}utilisation 0.5\ndensity 1\n"]] density
} -result 1

file delete -force $work
cleanupTests
