source [file join [file dirname [file normalize [info script]]] ring_states.tcl]

namespace eval icarus_run {
    namespace import ::ring_states::shown
}

# the cells' models, and Icarus on PATH
proc icarus_run::models {cells models test} {
    set paths {}
    foreach cell $cells {
        set path [file join $models $cell.v]
        if {![file isfile $path]} {
            error "[shown $path]: Verilog model of $cell not found"
        }
        lappend paths $path
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found on PATH, and the $test test needs Icarus Verilog"
        }
    }
    return $paths
}

# the testbench compiled with the netlist and models, and run; the output of vvp is returned
proc icarus_run::run {folder bench netlist paths generator} {
    set compiled [file join $folder bench.vvp]
    file delete $compiled

    # the netlist has no timescale of its own, so it follows the bench
    set status [catch {exec iverilog -g2005 -gspecify -o $compiled $bench $netlist {*}$paths 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    charfiles::put [file join $folder iverilog.log] "# iverilog output, from $generator\n$output\n"
    set remarks [lsearch -all -inline -not -glob [split [string trim $output] \n] {*: warning: Choosing typ expression.}]
    if {$status || ![file isfile $compiled]} {
        error "iverilog failed: [expr {[llength $remarks] > 0 ? [join [lrange $remarks 0 2] { / }] : $output}]"
    }
    if {[llength $remarks] > 0} {
        error "iverilog: [join [lrange $remarks 0 2] { / }]"
    }

    set status [catch {exec vvp -n $compiled 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    charfiles::put [file join $folder vvp.log] "# vvp output, from $generator\n$output\n"
    if {$status} {
        error "vvp failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# the routed netlist's own SDF beside it, unless another or none is named
proc icarus_run::sdf {options} {
    set sdf [dict get $options -sdf]
    if {$sdf eq ""} {
        set sdf [file rootname [dict get $options -netlist]].sdf
    }
    if {$sdf ne "none"} {
        set sdf [file normalize $sdf]
    }
    dict set options -sdf $sdf
    return $options
}
