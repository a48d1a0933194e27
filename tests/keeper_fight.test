package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches keeper_fight.tcl]

set flipped {fall 1 rise 1}
set work [file normalize [file join /tmp sicle-keeper-fight-[pid]]]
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

# the bench run from a tree of its own: C2X1's description, and its extracted netlist with each
# pattern replaced, each of which must be there
proc altered_bench {name args} {
    set top [file join $::work $name]
    put [file join $top cells C2X1.tcl] [text [file join $::root cells C2X1.tcl]]
    set source [file join $::root build ext C2X1.spice]
    if {![file exists $source]} {
        error "build/ext/C2X1.spice is missing, run make layout first"
    }
    set netlist [text $source]
    foreach {pattern replacement} $args {
        if {![regsub -all -line $pattern $netlist $replacement netlist]} {
            error "build/ext/C2X1.spice holds no '$pattern'"
        }
    }
    put [file join $top build ext C2X1.spice] $netlist
    set driver [put [file join $top driver.tcl] [join [list \
        [list source [file join $::root benches keeper_fight.tcl]] \
        [list set keeper_fight::root $top] \
        {exit [keeper_fight::main {C2X1 ss}]}] \n]]
    set status [catch {exec tclsh $driver} output]
    set figures [figures $output]
    return [list $status [dict get $figures flip_fall] [dict get $figures flip_rise] \
        [expr {[dict get $figures ratio_max] <= 0.25}] [lsearch -all -inline [split $output \n] {keeper_fight: *}]]
}

proc verdict {ratios flips} {
    set verdict [keeper_fight::judge $ratios $flips]
    return [list [dict get $verdict pass] [dict get $verdict ratio_max]]
}

proc figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return $figures
}

# judging
test keeper_fight-judge-at-limit {a ratio of exactly 0.25 passes} -body {
    verdict {fall 0.1 rise 0.25} $flipped
} -result {1 0.25}

test keeper_fight-judge-past-limit {a ratio of 0.2501 fails} -body {
    verdict {fall 0.1 rise 0.2501} $flipped
} -result {0 0.2501}

test keeper_fight-judge-largest-second {the larger ratio is judged when it comes second} -body {
    verdict {fall 0.1 rise 0.3} $flipped
} -result {0 0.3}

test keeper_fight-judge-largest-first {the larger ratio is judged when it comes first} -body {
    verdict {fall 0.3 rise 0.1} $flipped
} -result {0 0.3}

test keeper_fight-judge-no-flip {a cell that does not flip fails} -body {
    list [verdict {fall 0.1 rise 0.2} {fall 1 rise 0}] [verdict {fall 0.1 rise 0.2} {fall 0 rise 1}]
} -result {{0 0.2} {0 0.2}}

# shown by a fault: judge without "|| $ratio < 0" passed a negative ratio, and every other test here
test keeper_fight-judge-negative {a negative ratio is no keeper ratio, on either edge} -body {
    list [verdict {fall -0.1 rise 0.1} $flipped] [verdict {fall 0.1 rise -0.1} $flipped] \
        [dict get [keeper_fight::judge {fall -0.1 rise 0.1} $flipped] problems]
} -result {{0 {}} {0 {}} {{X falling: no keeper ratio (read '-0.1')}}}

test keeper_fight-judge-flip-missing {a missing or garbled flip reading fails} -body {
    list [verdict {fall 0.1 rise 0.2} {fall 1}] [verdict {fall 0.1 rise 0.2} {fall 1 rise yes}] \
        [verdict {fall 0.1 rise 0.2} {fall 1 rise ""}]
} -result {{0 0.2} {0 0.2} {0 0.2}}

test keeper_fight-judge-ratio-garbled {a missing, empty or non-numeric ratio fails} -body {
    set verdicts {}
    foreach ratios {{fall 0.1} {fall 0.1 rise ""} {fall 0.1 rise abc} {fall 0.1 rise nan} {fall 0.1 rise 0.2.1}} {
        lappend verdicts [verdict $ratios $flipped]
    }
    set verdicts
} -result {{0 {}} {0 {}} {0 {}} {0 {}} {0 {}}}

test keeper_fight-judge-problem {a failure names the edge and the limit} -body {
    dict get [keeper_fight::judge {fall 0.1 rise 0.3} $flipped] problems
} -result {{X rising: the keeper carries 0.3 of the stack's current, above 0.25}}

# ngspice logs
test keeper_fight-parse-good {numbers and failed measurements are read} -body {
    ngspice::measurements "No. of Data Rows : 1\nstack_current = 7.4e-05\n\
        meas tran core_rise when v(y)=0.972 rise=1 failed!\n\
        delay_fall          =  1.05e-10 targ=  1.13e-09 trig=  1.02e-09\n" {stack_current core_rise delay_fall}
} -result {stack_current 7.4e-05 core_rise failed delay_fall 1.05e-10}

test keeper_fight-parse-garbled-number {a garbled number is refused} -body {
    ngspice::measurements "stack_current = 7.4e-0x5\nkeeper_current = 1.6e-05\n" {stack_current keeper_current}
} -returnCodes error -result {ngspice log: stack_current reads '7.4e-0x5', not a number}

test keeper_fight-parse-empty-value {an empty value is refused} -body {
    ngspice::measurements "stack_current =\nkeeper_current = 1.6e-05\n" {stack_current keeper_current}
} -returnCodes error -result {ngspice log: stack_current reads '', not a number}

test keeper_fight-parse-missing {a measurement missing from the log is refused} -body {
    ngspice::measurements "stack_current = 7.4e-05\n" {stack_current keeper_current}
} -returnCodes error -result {ngspice log: keeper_current is missing}

test keeper_fight-parse-error {an ngspice error is refused even with numbers in the log} -body {
    ngspice::measurements "Error: unknown subckt: xn dd vdd 0 0 sg13_lv_nmoz\nstack_current = 7.4e-05\n\
        keeper_current = 1.6e-05\n" {stack_current keeper_current}
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt*}

test keeper_fight-parse-truncated {a truncated log is refused} -body {
    ngspice::measurements "Circuit: keeper fight c2x1 ss\nstack_cur" {stack_current keeper_current}
} -returnCodes error -result {ngspice log: stack_current is missing}

# decks and corners
test keeper_fight-corner-ss {ss comes from the limits file} -body {
    set corner [corners::corner ss]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
} -result {ss 1.08 125}

test keeper_fight-corner-unknown {an unknown corner stops the bench} -body {
    list [catch {exec tclsh [file join $root benches keeper_fight.tcl] C2X1 nokit} output] $output
} -result {1 {keeper_fight: C2X1 nokit: corner 'nokit' is not in signoff/sicle.limits.toml (one of tt, ss, ff)}}

test keeper_fight-deck-ammeters {the ammeters sit on the fighting devices' X terminals} -body {
    set circuit [topology::load [file join $root cells C2X1.tcl]]
    set corner [corners::corner ss]
    set found {}
    foreach edge {fall rise} {
        set lines [split [keeper_fight::dc_deck $circuit $corner $edge] \n]
        lappend found [lsearch -all -inline -regexp $lines {(stack|keeper)_x}]
    }
    set found
} -result {{{vstack X stack_x 0} {vkeeper keeper_x X 0} {xMNB stack_x B SN1 VSS sg13_lv_nmos w=1u l=0.13u} {xMKP1 keeper_x Y KP1 VDD sg13_lv_pmos w=0.15u l=0.13u}} {{vstack stack_x X 0} {vkeeper X keeper_x 0} {xMPB stack_x B SP1 VDD sg13_lv_pmos w=1.5u l=0.13u} {xMKN1 keeper_x Y KN1 VSS sg13_lv_nmos w=0.15u l=0.13u}}}

# the bench itself
test keeper_fight-no-keeper {a cell without a keeper fails the bench} -body {
    list [catch {exec tclsh [file join $root benches keeper_fight.tcl] INVX1 ss} output] $output
} -result {1 {keeper_fight: INVX1 ss: INVX1 has no keeper}}

foreach cell {C2X1 C2PX1} {
    test keeper_fight-$cell-ss "$cell passes at ss on its extracted netlist" -body {
        if {![file exists [file join $root build ext $cell.spice]]} {
            error "build/ext/$cell.spice is missing, run make layout first"
        }
        if {[catch {exec tclsh [file join $root benches keeper_fight.tcl] $cell ss} output]} {
            error "the bench failed:\n$output"
        }
        set figures [figures $output]
        list [dict get $figures flip_fall] [dict get $figures flip_rise] [expr {[dict get $figures ratio_max] <= 0.25}]
    } -result {1 1 1}
}

# Cells that fail to flip, on C2X1's extracted netlist at ss. The DC fight comes from the topology, so its
# ratios still pass; the transient must fail the cell.
# Keepers 10 um wide instead of 0.15 um hold X against the stacks. Shown by a fault: main with
# "if {0}" for "if {![dict get $verdict pass]}" printed passes, exited 0 and passed every older test.
test keeper_fight-keeper-too-strong {a cell whose keeper wins fails the bench on both edges} -body {
    altered_bench strong { w=0\.15u } { w=10u }
} -result {1 0 0 1 {{keeper_fight: C2X1 ss fails: X falling: the cell does not flip} {keeper_fight: C2X1 ss fails: X rising: the cell does not flip}}}

# The output inverter's pMOS on VSS instead of VDD: X flips both ways and Y never rises. Shown by a fault:
# run with "set fall [expr {$reset && $core_fall ne "failed"}]", judging the flip by X alone, read
# flip_fall 1 and passed every older test.
test keeper_fight-output-stuck {a cell whose Y does not follow X fails the bench} -body {
    altered_bench stuck {^(X\S+ Y \S+) VDD VDD sg13_lv_pmos} {\1 VSS VDD sg13_lv_pmos}
} -result {1 0 0 1 {{keeper_fight: C2X1 ss fails: X falling: the cell does not flip} {keeper_fight: C2X1 ss fails: X rising: the cell does not flip}}}

if {[string match /tmp/sicle-keeper-fight-* $work]} {
    file delete -force $work
}
cleanupTests
