package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches hold_calc.tcl]
source [file join $root benches hold.tcl]
source [file join $root tests helpers.tcl]
set work [file normalize [file join [temporaryDirectory] hold-calc]]
file delete -force $work
file mkdir $work
set hold_calc::work [file join $work runs]
set schematic [file join $root build cdl C2X1.cdl]

# ngspice::run sets PDK for ngspice, and it is put back before cleanupTests compares the environment
set pdk [expr {[info exists env(PDK)] ? [list $env(PDK)] : ""}]

# C2X1's schematic with one edit
proc edited {name from to} {
    set data [text $::schematic]
    set start [string first $from $data]
    if {$start < 0} {error "test setup: '$from' is not in build/cdl/C2X1.cdl"}
    return [save $name [string replace $data $start [expr {$start + [string length $from] - 1}] $to]]
}

proc groups {shape} {
    set names {}
    dict for {group devices} [dict get $shape groups] {
        lappend names $group [lmap device $devices {dict get $device name}]
    }
    return $names
}

# a build tree with only the given files
proc tree {name args} {
    set top [file join $::work $name]
    file delete -force $top
    foreach path $args {
        file mkdir [file dirname [file join $top $path]]
        file copy [file join $::root $path] [file join $top $path]
    }
    return $top
}

proc in_tree {top script} {
    set saved $hold_calc::root
    set hold_calc::root $top
    try {
        return [uplevel 1 $script]
    } finally {
        set hold_calc::root $saved
    }
}

proc command {args} {
    set status [catch {exec tclsh [file join $::root benches hold_calc.tcl] {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc printed {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return $figures
}

# runs at ss, each made once
proc calculation {} {
    if {![info exists ::calculation]} {
        lassign [command -corner ss] status output
        if {$status} {error "hold_calc failed:\n$output"}
        set ::calculation [printed $output]
    }
    return $::calculation
}

proc bench {} {
    if {![info exists ::bench]} {
        set ::bench [dict get [hold::simulate ss [file join $::work bench]] figures]
    }
    return $::bench
}

# Y's distance from its rail at the end of the bench's window, where the cell has settled, must
# agree with the calculated one within 20 %. That refuses a factor of two, and a level read at the
# wrong rail, because a held 0 stands twice as far from its rail as a held 1 at ss.
proc held_agrees {calculated measured} {
    if {abs($measured / $calculated - 1) <= 0.2} {
        return within
    }
    return "bench $measured uV, calculation $calculated uV"
}

# within 30 %, so half or twice the bench's time is out
proc time_agrees {calculated measured} {
    if {abs($calculated / $measured - 1) <= 0.3} {
        return within
    }
    return "bench $measured us, calculation $calculated us"
}

# the balance
test hold_calc-balance-between {the balance is interpolated between the samples on either side of zero} -body {
    hold_calc::balance {{0 -1.0} {1.0 -0.5} {2.0 0.5} {3.0 1.0}}
} -result 1.5

test hold_calc-balance-order {the samples may come in any order} -body {
    list [hold_calc::balance {{3.0 1.0} {2.0 0.5} {1.0 -0.5} {0 -1.0}}] \
        [hold_calc::balance {{2.0 0.5} {0 -1.0} {3.0 1.0} {1.0 -0.5}}]
} -result {1.5 1.5}

test hold_calc-balance-nearest {of two balances the one nearer the rail is taken, whichever is listed first} -body {
    list [hold_calc::balance {{0 -1.0} {1.0 1.0} {2.0 -1.0} {3.0 3.0}}] \
        [hold_calc::balance {{3.0 3.0} {2.0 -1.0} {1.0 1.0} {0 -1.0}}]
} -result {0.5 0.5}

test hold_calc-balance-zero {a sample with no restoring current is itself the balance} -body {
    hold_calc::balance {{0 -2.0} {1.0 -1.0} {2.0 0.0} {3.0 1.0}}
} -result 2.0

test hold_calc-balance-rail {a core that holds at its rail balances there} -body {
    hold_calc::balance {{0 0.5} {1.0 1.0}}
} -result 0

test hold_calc-balance-last {a balance just before the last sample is found, one just past it is not} -body {
    list [format %.4f [hold_calc::balance {{0 -1.0} {1.0 -1e-6} {2.0 1e-12}}]] \
        [catch {hold_calc::balance {{0 -1.0} {1.0 -1e-6} {2.0 -1e-12}}} message] $message
} -result {2.0000 1 {the restoring current stays negative out to 2 V from the rail}}

test hold_calc-balance-short {one sample is no balance} -body {
    hold_calc::balance {{0 -1.0}}
} -returnCodes error -result {a balance needs at least two samples}

test hold_calc-interpolate {a current is read between samples, and not outside them} -body {
    list [hold_calc::interpolate {{2.0 4.0} {0 0.0}} 0.5] [catch {hold_calc::interpolate {{0 0.0} {2.0 4.0}} 2.5} message] $message
} -result {1.0 1 {2.5 V lies outside the samples}}

test hold_calc-distances {the core is sampled from its rail out to half the supply, 0.1 uV first} -body {
    set distances [hold_calc::distances 1.08]
    list [lindex $distances 0] [format %.3g [lindex $distances 1]] [lindex $distances end] \
        [expr {$distances eq [lsort -real $distances]}]
} -result {0.0 1e-07 0.54 1}

# the schematic
test hold_calc-shape-c2x1 {C2X1's devices fall into the inverter, the keeper halves and the stacks} -body {
    set shape [hold_calc::shape $schematic C2X1]
    list [dict get $shape core] [dict get $shape inputs] [dict get $shape keeper] [groups $shape]
} -result {X {A B} 1 {inverter {MNI MPI} nkeeper {MKN1 MKN2 MKN3} pkeeper {MKP1 MKP2} pullup {MPA MPB} pulldown {MNA MNB}}}

test hold_calc-shape-study {C2X1NK has the stacks and no keeper, in its schematic and its extracted netlist} -body {
    set drawn [hold_calc::shape [file join $root build study cdl C2X1NK.cdl] C2X1NK]
    set extracted [hold_calc::shape [file join $root build extracted C2X1NK.spice] C2X1NK]
    list [dict get $drawn keeper] [groups $drawn] [dict get $extracted core] [dict get $extracted keeper]
} -result {0 {inverter {MNI MPI} nkeeper {} pkeeper {} pullup {MPA MPB} pulldown {MNA MNB}} X 0}

test hold_calc-shape-missing {a missing netlist is refused} -body {
    hold_calc::shape [file join $work none.cdl] C2X1
} -returnCodes error -result "[file join $work none.cdl]: netlist not found"

test hold_calc-shape-no-subcircuit {a netlist without C2X1 is refused} -body {
    list [catch {hold_calc::shape [save empty.cdl "* nothing\n"] C2X1} message] $message \
        [catch {hold_calc::shape [edited other.cdl ".SUBCKT C2X1 " ".SUBCKT C2X2 "] C2X1} message] $message
} -result [list 1 "[file join $work empty.cdl] holds no .subckt" 1 "[file join $work other.cdl] holds no subcircuit C2X1"]

test hold_calc-shape-no-width {a device without a readable width is refused with its line} -body {
    list [catch {hold_calc::shape [edited width.cdl "MKN2 KN1 Y KN2 VSS sg13_lv_nmos m=1 w=0.15u" \
        "MKN2 KN1 Y KN2 VSS sg13_lv_nmos m=1 w=0.15uu"] C2X1} message] $message \
        [catch {hold_calc::shape [edited nowidth.cdl "MNB X B SN1 VSS sg13_lv_nmos m=1 w=1u " \
        "MNB X B SN1 VSS sg13_lv_nmos m=1 "] C2X1} message] $message
} -result [list 1 "[file join $work width.cdl]:10: MKN2 has no w that reads as a size" \
    1 "[file join $work nowidth.cdl]:6: MNB has no w that reads as a size"]

test hold_calc-shape-model {a device of another model is refused with its line} -body {
    hold_calc::shape [edited model.cdl "MPA SP1 A VDD VDD sg13_lv_pmos" "MPA SP1 A VDD VDD sg13_hv_pmos"] C2X1
} -returnCodes error -result "[file join $work model.cdl]:5: MPA has model sg13_hv_pmos, not sg13_lv_nmos or sg13_lv_pmos"

test hold_calc-shape-short {a cut device line is refused} -body {
    hold_calc::shape [edited short.cdl "MNI Y X VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1" "MNI Y X VSS"] C2X1
} -returnCodes error -result "[file join $work short.cdl]:13: 'MNI Y X VSS' is not a transistor with its four nets, model, w and l"

test hold_calc-shape-no-output {a cell without Y, or without an inverter on it, is refused} -body {
    list [catch {hold_calc::shape [edited port.cdl ".SUBCKT C2X1 A B Y VDD VSS" ".SUBCKT C2X1 A B Z VDD VSS"] C2X1} message] $message \
        [catch {hold_calc::shape [edited inverter.cdl "MPI Y X VDD VDD" "MPI Y A VDD VDD"] C2X1} message] $message
} -result [list 1 "[file join $work port.cdl]: C2X1 has no port Y" \
    1 "[file join $work inverter.cdl]: cannot tell C2X1's core node from the devices driving Y"]

test hold_calc-shape-stray-gate {a device whose gate is neither Y nor an input is refused} -body {
    hold_calc::shape [edited gate.cdl "MKP2 KP1 Y VDD" "MKP2 KP1 KN1 VDD"] C2X1
} -returnCodes error -result "[file join $work gate.cdl]:11: MKP2 has its gate on KN1, neither Y nor an input"

# patterns, levels, cells and corners
test hold_calc-pattern-agree {a pattern whose inputs agree is refused} -body {
    set shape [hold_calc::shape $schematic C2X1]
    list [catch {hold_calc::pattern $shape 11} message] $message [catch {hold_calc::pattern $shape 00} message] $message
} -result {1 {pattern 11 does not disagree, so C2X1 drives its core and holds nothing} 1 {pattern 00 does not disagree, so C2X1 drives its core and holds nothing}}

test hold_calc-pattern-garbled {a pattern that does not give each input a 0 or 1 is refused} -body {
    set shape [hold_calc::shape $schematic C2X1]
    lmap pattern {1x 100 0 {}} {catch {hold_calc::pattern $shape $pattern} message; set message}
} -result {{pattern '1x' does not give A, B a 0 or 1 each} {pattern '100' does not give A, B a 0 or 1 each} {pattern '0' does not give A, B a 0 or 1 each} {pattern '' does not give A, B a 0 or 1 each}}

test hold_calc-pattern-order {a pattern sets the inputs in the order of the ports} -body {
    hold_calc::pattern [hold_calc::shape $schematic C2X1] 10
} -result {{A 1} {B 0}}

test hold_calc-held-bad-input {a bad level, corner, pattern or cell stops the held level before ngspice} -body {
    set messages {}
    foreach arguments {{C2X1 ss 10 middle} {C2X1 nokit 10 high} {C2X1 ss 11 high} {C2X1NK ss 10 high}
        {NOCELL ss 10 high} {../C2X1 ss 10 high}} {
        catch {hold_calc::held_level {*}$arguments} message
        lappend messages $message
    }
    join $messages \n
} -result "level 'middle' is neither high nor low
corner 'nokit' is not in signoff/sicle.limits.toml (one of tt, ss, ff)
pattern 11 does not disagree, so C2X1 drives its core and holds nothing
C2X1NK has no keeper, so it has no held level
no schematic of NOCELL in build/cdl or build/study/cdl, run make first
'../C2X1' is not a cell name"

test hold_calc-keeper-off-bad-input {a cell with a keeper, or a pattern that agrees, stops the keeper-off time} -body {
    list [catch {hold_calc::keeper_off C2X1 ss 10} message] $message [catch {hold_calc::keeper_off C2X1NK ss 00} message] $message
} -result {1 {C2X1 has a keeper, so its held 1 does not drift} 1 {pattern 00 does not disagree, so C2X1NK drives its core and holds nothing}}

test hold_calc-keeper-off-missing {a missing extracted netlist stops the keeper-off time} -body {
    set top [tree missing build/study/cdl/C2X1NK.cdl]
    in_tree $top {hold_calc::keeper_off C2X1NK ss 10}
} -returnCodes error -result "[file join $work missing build extracted C2X1NK.spice]: netlist not found"

test hold_calc-keeper-off-garbled {an extracted netlist without the output inverter stops the keeper-off time} -body {
    set top [tree garbled build/study/cdl/C2X1NK.cdl build/extracted/C2X1NK.spice]
    set path [file join $top build extracted C2X1NK.spice]
    set data [text $path]
    if {![regsub -line {^X1 VDD x Y VDD .*$} $data {} data]} {error "test setup: no X1 in the extracted netlist"}
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    in_tree $top {hold_calc::keeper_off C2X1NK ss 10}
} -returnCodes error -result "[file join $work garbled build extracted C2X1NK.spice]: cannot tell C2X1NK's core node from the devices driving Y"

test hold_calc-command-corner {an unknown corner stops the command with its reason} -body {
    command -corner nokit
} -result {1 {hold_calc: nokit: corner 'nokit' is not in signoff/sicle.limits.toml (one of tt, ss, ff)}}

test hold_calc-command-usage {a stray argument stops the command} -body {
    list [command -corner] [command -cell C2X1]
} -result {{2 {usage: tclsh benches/hold_calc.tcl ?-corner NAME?}} {2 {usage: tclsh benches/hold_calc.tcl ?-corner NAME?}}}

# the calculation at ss
test hold_calc-ss-levels {at ss a held 1 keeps the core within 1 mV of VSS and a held 0 within 1 mV of VDD} -body {
    set figures [calculation]
    lmap pattern {10 01} {
        list [expr {[dict get $figures c2x1_high_${pattern}_core_mv] < 1.0}] \
            [expr {[dict get $figures c2x1_low_${pattern}_core_mv] > 1079.0}] \
            [expr {[dict get $figures c2x1_high_${pattern}_ratio] > 100 && [dict get $figures c2x1_low_${pattern}_ratio] > 100}]
    }
} -result {{1 1 1} {1 1 1}}

# the margins themselves
test hold_calc-margin-held {the held margin takes 20 % either way, and refuses a factor of two and a swapped level} -body {
    list [held_agrees 0.5 0.401] [held_agrees 0.5 0.599] [held_agrees 0.5 0.399] [held_agrees 0.5 0.601] \
        [held_agrees 0.5 1.0] [held_agrees 0.5 0.25] [held_agrees 0.3129 0.6427]
} -result {within within {bench 0.399 uV, calculation 0.5 uV} {bench 0.601 uV, calculation 0.5 uV} {bench 1.0 uV, calculation 0.5 uV} {bench 0.25 uV, calculation 0.5 uV} {bench 0.6427 uV, calculation 0.3129 uV}}

test hold_calc-margin-time {the time margin refuses a time just past 30 % either way, and half and twice the bench's} -body {
    lmap calculated {7.1 12.9 6.9 13.1 5.0 20.0} {time_agrees $calculated 10.0}
} -result {within within {bench 10.0 us, calculation 6.9 us} {bench 10.0 us, calculation 13.1 us} {bench 10.0 us, calculation 5.0 us} {bench 10.0 us, calculation 20.0 us}}

# against the bench at ss
test hold_calc-bench-held {C2X1's held levels at ss agree with the bench's at the end of its window within 20 %} -body {
    set figures [calculation]
    set measured [bench]
    set verdicts {}
    foreach level {high low} {
        foreach pattern {10 01} {
            set calculated [dict get $figures c2x1_${level}_${pattern}_offset_uv]
            lappend verdicts $level $pattern [held_agrees $calculated [dict get $measured C2X1_${level}_${pattern}_end_uv]]
        }
    }
    set verdicts
} -result {high 10 within high 01 within low 10 within low 01 within}

test hold_calc-bench-keeper-off {C2X1NK's keeper-off times at ss agree with the bench's within 30 %} -body {
    set figures [calculation]
    set measured [bench]
    lmap pattern {10 01} {
        list $pattern [time_agrees [dict get $figures c2x1nk_high_${pattern}_us] [dict get $measured C2X1NK_high_${pattern}_us]]
    }
} -result {{10 within} {01 within}}

if {$pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) [lindex $pdk 0]
}
file delete -force $work
cleanupTests
