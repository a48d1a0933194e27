package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests icarus_ring.tcl]
source [file join $root flow sdf.tcl]
source [file join $root generator corners.tcl]

set cases [file join $root tests cases icarus]
set work [file normalize [file join /tmp sicle-sdf-[pid]]]
file mkdir $work

proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc put {path data} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    return $path
}

proc built {args} {
    set path [file join $::root {*}$args]
    if {![file exists $path]} {
        error "[file join {*}$args] is missing, run make blocks and make models first"
    }
    return $path
}

proc blocks {} {
    return [lmap path [lsort [glob -directory [file join $::root blocks] *.tcl]] {file rootname [file tail $path]}]
}

# instance, pins and values of every IOPATH, without line numbers, in file order
proc delays {path} {
    return [lmap entry [icarus_sdf::iopaths $path] {lrange $entry 0 4}]
}

# OpenSTA on ring5 as the flow runs it, from the routed Verilog and the SPEF; prints the broken edges
proc sta_sdf {netlist sdf} {
    set script [put [file join $::work sta_sdf.tcl] [join [list \
        "read_liberty [built build lib [corners::library tt].lib]" \
        "read_verilog $netlist" \
        "link_design ring5" \
        "read_spef [built build blocks ring5 ring5.spef]" \
        "source [file join $::root flow sdf.tcl]" \
        "sdf::write $sdf" \
        "foreach edge \[sdf::edges\] {if {\[\$edge is_disabled_loop\]} {puts \"broken \[get_full_name \[\$edge from_pin\]\]\"}}" \
        "puts \"edges \[llength \[sdf::edges\]\]\""] \n]]
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta failed: $output"
    }
    set broken {}
    set count ""
    foreach line [split $output \n] {
        if {[regexp {^broken (\S+)$} $line -> pin]} {
            lappend broken $pin
        } elseif {[regexp {^edges (\d+)$} $line -> count]} {
        } elseif {[string trim $line] ne ""} {
            error "sta: '$line'"
        }
    }
    return [list [lsort $broken] $count]
}

# the routed ring5 with its declarations first and its instances in reverse order
proc reversed {} {
    set text [text [built build blocks ring5 ring5.v]]
    regexp {^(.*?;)(.*)endmodule\s*$} $text -> header body
    set declarations {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|inout|wire)\M} $statement]} {
            lappend declarations " $statement;"
        } else {
            set instances [linsert $instances 0 " $statement;"]
        }
    }
    return [put [file join $::work ring5_reversed.v] "$header\n[join [concat $declarations $instances] \n]\nendmodule\n"]
}

# problem lines of iverilog and vvp on the ring bench with an SDF, the run folder's path cut
proc icarus_problems {sdf {flags {}}} {
    set folder [file join $::work icarus]
    file mkdir $folder
    set ring [ring_states::build [built build blocks ring5 ring5.v] [file join $::root benches ring.sp]]
    set bench [put [file join $folder bench.v] [icarus_ring::bench $ring 10 $sdf]]
    set models [lmap cell [dict get $ring cells] {built build verilog $cell.v}]
    set compiled [file join $folder bench.vvp]
    exec iverilog -g2005 -gspecify {*}$flags -o $compiled $bench [built build blocks ring5 ring5.v] {*}$models 2>@1
    set status [catch {exec vvp -n $compiled 2>@1} output]
    set problems [lsearch -all -inline -regexp [split $output \n] {^(SDF\M|Error:)}]
    return [list $status [lmap line $problems {string map [list $::work/ ""] $line}]]
}

# stage1's simulated rise and fall from A, with the SDF's copy for Icarus
proc stage_delays {sdf} {
    set folder [file join $::work stage]
    set copy [icarus_sdf::copy $sdf [file join $folder icarus.sdf]]
    set models [lmap cell {C2X1 C2PX1 INVX1 TIE TAP FILL1} {built build verilog $cell.v}]
    set compiled [file join $folder bench.vvp]
    exec iverilog -g2005 -gspecify -DSDF="$copy" -o $compiled [file join $::cases ring5_stage1.v] \
        [built build blocks ring5 ring5.v] {*}$models 2>@1
    set output [exec vvp -n $compiled 2>@1]
    if {![regexp {^rise (\S+)\nfall (\S+)$} [string trim $output] -> rise fall]} {
        error "unparsed vvp output '$output'"
    }
    return [list $rise $fall]
}

# the blocks' files
test sdf-blocks-no-zero {no IOPATH of any routed block's SDF is zero} -body {
    set zeros {}
    foreach block [blocks] {
        foreach zero [icarus_sdf::zero_paths [built build blocks $block $block.sdf]] {
            lappend zeros "$block: $zero"
        }
    }
    list [llength [blocks]] $zeros
} -result {3 {}}

test sdf-from-spef {the flow's SDF for ring5 holds the delays that OpenSTA gives on the routed Verilog and the SPEF} -body {
    set sdf [file join $work from_spef.sdf]
    lassign [sta_sdf [built build blocks ring5 ring5.v] $sdf] broken count
    list $broken [expr {[delays $sdf] eq [delays [built build blocks ring5 ring5.sdf]]}] \
        [expr {[llength [delays $sdf]] == $count}]
} -result {{pass/A stage0/B stage2/A stage3/A stage4/A} 1 1}

test sdf-loops-elsewhere {with the instances in reverse order OpenSTA breaks other arcs, and every IOPATH keeps its delay} -body {
    set sdf [file join $work reversed.sdf]
    lassign [sta_sdf [reversed] $sdf] broken
    list $broken [expr {[lsort [delays $sdf]] eq [lsort [delays [built build blocks ring5 ring5.sdf]]]}]
} -result {{pass/A stage0/B stage1/B stage2/B stage3/B} 1}

# a wire delay under half the bench's 1 ps precision would round to nothing in Icarus
test sdf-wires-below-precision {every INTERCONNECT of ring5 is below 0.5 ps, so the Icarus run loses nothing without them} -body {
    set wires [icarus_sdf::wires [built build blocks ring5 ring5.sdf]]
    set long [lsearch -all -inline -not [lmap wire $wires {
        expr {[tcl::mathfunc::max {*}[lindex $wire 2]] < 0.0005 ? "" : [lrange $wire 0 1]}}] ""]
    list [expr {[llength $wires] > 0}] $long
} -result {1 {}}

# the annotated delay in simulation
test sdf-stage-delay {stage1's A to Y delays in Icarus are the SDF's to the picosecond} -body {
    set sdf [built build blocks ring5 ring5.sdf]
    set entry [lsearch -inline -index 0 [lsearch -all -inline -index 1 [icarus_sdf::iopaths $sdf] A] stage1]
    lassign $entry - - - rise fall
    lassign [stage_delays $sdf] simulated_rise simulated_fall
    list [expr {$simulated_rise eq [format %.3f [lindex $rise 1]]}] [expr {$simulated_fall eq [format %.3f [lindex $fall 1]]}] \
        [expr {$simulated_rise < 0.2 && $simulated_fall < 0.2}]
} -result {1 1 1}

test sdf-stage-delay-moved {a changed IOPATH value moves the simulated delay with it} -body {
    set sdf [built build blocks ring5 ring5.sdf]
    set lines [split [text $sdf] \n]
    set at [lsearch -regexp $lines {\(INSTANCE stage1\)}]
    set line [lsearch -start $at -regexp $lines {IOPATH A Y}]
    lset lines $line "    (IOPATH A Y (0.2500:0.2500:0.2500) (0.3170:0.3170:0.3170))"
    stage_delays [put [file join $work moved.sdf] [join $lines \n]]
} -result {0.250 0.317}

# Icarus 13 and the SDF as OpenSTA writes it
test sdf-icarus-header {Icarus refuses the VOLTAGE and TEMPERATURE triples that OpenSTA writes} -body {
    set sdf [built build blocks ring5 ring5.sdf]
    set lines [split [text $sdf] \n]
    set expected [lmap index [lsearch -all -regexp $lines {^\s*\((VOLTAGE|TEMPERATURE) }] {expr {$index + 1}}]
    lassign [icarus_problems $sdf] status problems
    set found {}
    foreach problem $problems {
        if {[regexp {:(\d+): Chosen value not defined\.$} $problem -> number]} {lappend found $number}
    }
    list [llength $expected] [expr {$found eq $expected}]
} -result {2 1}

test sdf-icarus-wires {Icarus finds no net for an INTERCONNECT without -ginterconnect, and refuses one with it} -body {
    set sdf [built build blocks ring5 ring5.sdf]
    set headless [put [file join $work headless.sdf] [regsub -all -line {^\s*\((VOLTAGE|TEMPERATURE) .*\n} [text $sdf] ""]]
    set count [llength [icarus_sdf::wires $sdf]]
    lassign [icarus_problems $headless] - plain
    lassign [icarus_problems $headless -ginterconnect] status flagged
    list [expr {[llength [lsearch -all $plain {Error: Could not find net*}]] == $count}] \
        [expr {$status != 0 || [llength $flagged] > 0}]
} -result {1 1}

test sdf-icarus-copy {the copy for Icarus runs without a problem line} -body {
    set copy [icarus_sdf::copy [built build blocks ring5 ring5.sdf] [file join $work clean.sdf]]
    icarus_problems $copy
} -result {0 {}}

# the copy for Icarus
test sdf-copy {the copy leaves out VOLTAGE, TEMPERATURE and the wire cell and keeps every other line} -body {
    set sdf [built build blocks ring5 ring5.sdf]
    set copy [icarus_sdf::copy $sdf [file join $work copy.sdf]]
    set original [split [text $sdf] \n]
    set kept [split [text $copy] \n]
    set wires [llength [icarus_sdf::wires $sdf]]
    list [expr {[llength $original] - [llength $kept] == 2 + $wires + 8}] \
        [lsearch -all -regexp $kept {VOLTAGE|TEMPERATURE|INTERCONNECT|CELLTYPE "ring5"}] \
        [expr {[delays $copy] eq [delays $sdf]}] [llength [lsearch -all -regexp $kept {SDFVERSION|DESIGN|TIMESCALE|PROCESS}]]
} -result {1 {} 1 4}

set header "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"ring3\")\n (VOLTAGE 1.200::1.200)\n (TIMESCALE 1ns)\n"
set inverter " (CELL\n  (CELLTYPE \"INVX1\")\n  (INSTANCE empty0)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A Y (0.0352:0.0352:0.0352) (0.0332:0.0332:0.0332))\n   )\n  )\n )\n"
set wire_cell " (CELL\n  (CELLTYPE \"ring3\")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n    (INTERCONNECT empty0/Y stage0/B (0.0002:0.0002:0.0002) (0.0002:0.0002:0.0002))\n   )\n  )\n )\n"

test sdf-copy-small {a small file keeps its cell and loses its header triple and wire cell} -body {
    set source [put [file join $work small.sdf] "$header$wire_cell$inverter)\n"]
    text [icarus_sdf::copy $source [file join $work small_copy.sdf]]
} -result "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"ring3\")\n (TIMESCALE 1ns)\n$inverter)\n"

test sdf-copy-refused {a cell of wire and cell delays, unbalanced parentheses, another format, no cell or no file is refused} -body {
    set mixed [string map {"(IOPATH A Y" "(INTERCONNECT empty0/Y stage0/B (0.1:0.1:0.1))\n    (IOPATH A Y"} $inverter]
    set results {}
    foreach {name data} [list \
        mixed "$header$mixed)\n" \
        open "$header$inverter" \
        closed "$header$inverter))\n" \
        other "(LIBRARY\n$inverter)\n" \
        empty "$header$wire_cell)\n"] {
        catch {icarus_sdf::copy [put [file join $work $name.sdf] $data] [file join $work refused.sdf]} problem
        lappend results [string map [list $work/ ""] $problem]
    }
    catch {icarus_sdf::copy [file join $work nothing.sdf] [file join $work refused.sdf]} problem
    lappend results [string map [list $work/ ""] $problem]
} -result {{mixed.sdf:6: a cell with wire delays that is not the block's own cell of INTERCONNECT entries alone} {open.sdf: the file ends inside an entry} {closed.sdf:15: a ')' with no '(' before it} {other.sdf: not an SDF file, no DELAYFILE} {empty.sdf: no cell delays} {nothing.sdf: SDF not found}}

# the IOPATH reader
test sdf-zero-paths {a zero anywhere in an IOPATH is found, a small delay is not} -body {
    set cells ""
    foreach {instance values} {
        stage0 "(0.0000:0.0864:0.0865) (0.1050:0.1050:0.1050)"
        stage1 "(0.0911:0.0911:0.0911) (0.1099:0.1099:0.0000)"
        stage2 "(0.0000:0.0000:0.0000)"
        stage3 "(0.0001:0.0001:0.0001) (0.0001:0.0001:0.0001)"
    } {
        append cells " (CELL\n  (CELLTYPE \"C2X1\")\n  (INSTANCE $instance)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A Y $values)\n   )\n  )\n )\n"
    }
    icarus_sdf::zero_paths [put [file join $work zeros.sdf] "$header$cells)\n"]
} -result {{stage0 A to Y (line 11)} {stage1 A to Y (line 20)} {stage2 A to Y (line 29)}}

test sdf-iopaths-condition {a conditional IOPATH is read with its condition, and a zero in it is found} -body {
    set cell " (CELL\n  (CELLTYPE \"sg13g2_o21ai_1\")\n  (INSTANCE stage0_hold)\n  (DELAY\n   (ABSOLUTE\n\
        (IOPATH B1 Y (0.0539:0.0585:0.0631) (0.0517:0.0554:0.0590))\n\
        (COND (A1 == 1'b0 && A2 == 1'b1)\n\
         (IOPATH B1 Y (0.0000:0.0585:0.0631) (0.0517:0.0554:0.0590)))\n   )\n  )\n )\n"
    set source [put [file join $work condition.sdf] "$header$cell)\n"]
    list [lmap entry [icarus_sdf::iopaths $source] {lindex $entry 6}] [icarus_sdf::zero_paths $source]
} -result {{{} {(A1 == 1'b0 && A2 == 1'b1)}} {{stage0_hold B1 to Y when (A1 == 1'b0 && A2 == 1'b1) (line 13)}}}

test sdf-iopaths-garbled {an unreadable or empty value, an IOPATH outside a cell, no IOPATH or no file is refused} -body {
    set results {}
    foreach {name data} [list \
        word "$header[string map {0.0332:0.0332 0.0332:n/a} $inverter])\n" \
        empty "$header[string map {0.0352:0.0352:0.0352 0.0352::0.0352} $inverter])\n" \
        outside "$header    (IOPATH A Y (0.1:0.1:0.1))\n)\n" \
        none "$header$wire_cell)\n"] {
        catch {icarus_sdf::iopaths [put [file join $work $name.sdf] $data]} problem
        lappend results [string map [list $work/ ""] $problem]
    }
    catch {icarus_sdf::iopaths [file join $work nothing.sdf]} problem
    lappend results [string map [list $work/ ""] $problem]
} -result {{word.sdf:11: cannot read '(IOPATH A Y (0.0352:0.0352:0.0352) (0.0332:n/a:0.0332))'} {empty.sdf:11: an empty value in '(IOPATH A Y (0.0352::0.0352) (0.0332:0.0332:0.0332))'} {outside.sdf:6: an IOPATH outside an instance} {none.sdf: no IOPATH} {nothing.sdf: SDF not found}}

test sdf-wires-garbled {an INTERCONNECT that cannot be read is refused with its line} -body {
    set source [put [file join $work wire.sdf] "$header[string map {"0.0002:0.0002:0.0002) (" "0.0002:0.0002:0.0002)x("} $wire_cell])\n"]
    catch {icarus_sdf::wires $source} problem
    string map [list $work/ ""] $problem
} -result {wire.sdf:11: cannot read '(INTERCONNECT empty0/Y stage0/B (0.0002:0.0002:0.0002)x(0.0002:0.0002:0.0002))'}

# report_dcalc figures
set arc_report "Pi model C2=0.0006 Rpi=0.0427 C1=0.0073, Ceff=0.0079\nTable value = 0.0875\nPVT scale factor = 1.0000\nDelay = 0.0875\n\nTable value = 0.0492\nSlew = 0.0492\nDriver waveform slew = 0.0477\n"

test sdf-figures {the delay and the driver waveform slew are read, or the table slew where no waveform is given} -body {
    list [sdf::arc_figures $arc_report arc] [sdf::arc_figures [string map {"Driver waveform slew = 0.0477\n" ""} $arc_report] arc]
} -result {{0.0875 0.0477} {0.0875 0.0492}}

test sdf-figures-garbled {an unreadable, missing or second figure is refused} -body {
    set results {}
    foreach report [list \
        [string map {"Delay = 0.0875" "Delay = n/a"} $arc_report] \
        [string map {"Delay = 0.0875\n" ""} $arc_report] \
        "$arc_report\nSlew = 0.0500\n"] {
        catch {sdf::arc_figures $report "report_dcalc of stage0/B"} problem
        lappend results [string range $problem 0 60]
    }
    set results
} -result {{report_dcalc of stage0/B, line 4: cannot read 'Delay = n/a'} {report_dcalc of stage0/B: no 'Delay' line in 'Pi model C2=0.0} {report_dcalc of stage0/B, line 10: a second 'Slew' line}}

test sdf-merge {the larger slew for max and the smaller for min, in either order} -body {
    list [sdf::merge max {0.0492 0.0477}] [sdf::merge max {0.0477 0.0492}] [sdf::merge min {0.0492 0.0477}] \
        [sdf::merge min {0.0477 0.0492}] [sdf::merge max {}]
} -result {0.0492 0.0492 0.0477 0.0477 {}}

file delete -force $work
cleanupTests
