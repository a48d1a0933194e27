package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set block [file join $root build blocks handshake]

# OpenSTA on the routed handshake block with the typical Liberty and the block's own parasitics
proc sta_run {commands} {
    global root
    set script [file normalize [file join [temporaryDirectory] sta-handshake.tcl]]
    set handle [open $script w]
    puts $handle [join $commands \n]
    close $handle
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    file delete $script
    if {$status} {error "sta failed: $output"}
    return $output
}

proc load_block {} {
    global root block
    return [list "cd $root" \
        "read_liberty build/lib/sicle_tt_1p20V_25C.lib" \
        "read_verilog [file join $block handshake.v]" \
        "link_design handshake" \
        "read_spef [file join $block handshake.spef]" \
        "set_input_transition 0.1 \[all_inputs\]" \
        "set_load 0.01 \[all_outputs\]"]
}

# the supplies and the spare cells' open outputs are the only drivers without parasitics
test sta-clean {the Liberty, routed Verilog and SPEF load with no warning and annotate every routed net} -body {
    set output [sta_run [concat [load_block] {{report_parasitic_annotation -report_unannotated}}]]
    set complaints [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
    set unannotated {}
    foreach line [split $output \n] {
        if {[regexp {^ (\S+)$} $line -> driver]} {lappend unannotated $driver}
    }
    list $complaints [lsort $unannotated]
} -result {{} {VDD VSS spare_c2/Y spare_c2p/Y spare_inv/Y}}

test sta-longest-path {the longest path runs from rack through every stage to lack} -body {
    set output [sta_run [concat [load_block] {{report_checks -unconstrained -from [get_ports rack] -to [get_ports lack]}}]]
    set stages [regexp -all -inline {stage[0-9]/Y} $output]
    regexp {([0-9.]+)\s+data arrival time} $output -> arrival
    list $stages [expr {$arrival > 0.3 && $arrival < 1.5}]
} -result {{stage3/Y stage2/Y stage1/Y stage0/Y} 1}

test sta-missing-spef {a missing parasitics file is an error} -body {
    set commands [load_block]
    lset commands 4 "read_spef [file join $block none.spef]"
    sta_run $commands
} -returnCodes error -match glob -result {sta failed:*none.spef*}

cleanupTests
