package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches hold.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases hold]
set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-hold-[pid]]]
file mkdir $work

# ngspice::run sets PDK for ngspice, and it is put back before cleanupTests compares the environment
set pdk [expr {[info exists env(PDK)] ? [list $env(PDK)] : ""}]

# the figures of the ss case log with some of its lines changed
proc figures {{changes {}} {vdd 1.08}} {
    set log [case_log ss]
    foreach {from to} $changes {
        if {[string first $from $log] < 0} {error "test setup: '$from' is not in the case log"}
        set log [string map [list $from $to] $log]
    }
    return [hold::figures $log $vdd]
}

proc post {changes} {
    return [post_script hold_post.tcl {SIGNOFF_DIR SIGNOFF_VDD} $changes]
}

# the deck
test hold-deck-current {the committed deck is the one that benches/hold.tcl writes now} -body {
    expr {[hold::deck] eq [text [file join $root benches hold.sp]]}
} -result 1

test hold-deck-cells {every library cell with a keeper is held, and the study cell stands for keeper off} -body {
    set deck [hold::deck]
    lsort -unique [regexp -all -inline -line {\S+$} [join [regexp -all -inline -line {^x.*$} $deck] \n]]
} -result {C2PX1 C2X1 C2X1NK}

test hold-deck-wiring {a held 1 starts from every input at 1 and drops the inputs that are 0 in the pattern} -body {
    set deck [hold::deck]
    list [regexp -line -inline {^xc2x1_high_10 .*$} $deck] [regexp -line -inline {^xc2x1_low_10 .*$} $deck] \
        [regexp -line -inline {^xc2px1_high_10 .*$} $deck]
} -result {{{xc2x1_high_10 hi fall c2x1_high_10 vdd 0 C2X1}} {{xc2x1_low_10 rise lo c2x1_low_10 vdd 0 C2X1}} {{xc2px1_high_10 hi fall c2px1_high_10 vdd 0 C2PX1}}}

test hold-patterns-c2x1 {both inputs of C2X1 apart, in either order} -body {
    hold::patterns C2X1 [topology::load [file join $root cells C2X1.tcl]]
} -result {01 10}

test hold-patterns-plus {C2PX1 holds only while A is 1 and P is 0, because A at 0 drives Y low} -body {
    hold::patterns C2PX1 [topology::load [file join $root cells C2PX1.tcl]]
} -result 10

test hold-patterns-three {a three-input C-element holds at every vector but all 0 and all 1} -body {
    llength [hold::patterns C3TEST [topology::load [file join $root tests cases C3TEST.tcl]]]
} -result 6

test hold-pattern-agrees {a pattern whose inputs agree is refused} -body {
    hold::deck -cells C2X1 -patterns {C2X1 {10 11}}
} -returnCodes error -result {C2X1: pattern 11 drives Y to 1, so its inputs do not disagree}

test hold-pattern-plus-agrees {a pattern that drives C2PX1 low is refused} -body {
    hold::deck -cells C2PX1 -patterns {C2PX1 01}
} -returnCodes error -result {C2PX1: pattern 01 drives Y to 0, so its inputs do not disagree}

test hold-pattern-garbled {a pattern of the wrong length or with other digits is refused} -body {
    list [catch {hold::deck -cells C2X1 -patterns {C2X1 101}} one] $one \
        [catch {hold::deck -cells C2X1 -patterns {C2X1 1x}} two] $two
} -result {1 {C2X1: pattern '101' is not 2 digits of 0 and 1, one for each of A, B} 1 {C2X1: pattern '1x' is not 2 digits of 0 and 1, one for each of A, B}}

test hold-pattern-other-cell {patterns for a cell that is not held are refused} -body {
    hold::deck -cells C2X1 -patterns {C2PX1 10}
} -returnCodes error -result {-patterns names C2PX1, which is not a held cell}

test hold-no-keeper {a cell without a keeper is refused as a held cell} -body {
    list [catch {hold::deck -cells INVX1} one] $one [catch {hold::deck -cells C2X1NK} two] $two
} -result {1 {INVX1 has no keeper, so it cannot be asked to hold with its inputs apart} 1 {C2X1NK has no keeper, so it cannot be asked to hold with its inputs apart}}

test hold-study-keeper {a study cell with a keeper cannot stand for keeper off} -body {
    hold::deck -cells C2X1 -study C2PX1
} -returnCodes error -result {C2PX1 is no C-element drawn without its keeper, so it cannot stand for keeper off}

test hold-unknown-cell {a cell with no description is refused} -body {
    hold::deck -cells C9X1
} -returnCodes error -result {no cell C9X1 in cells/ or cells/study/}

test hold-window-short {a window shorter than the settling time is refused, one just longer is taken} -body {
    list [catch {hold::deck -window_us 0.01} one] $one [catch {hold::deck -window_us 0.0101}]
} -result {1 {-window_us 0.01 is shorter than the settling time of 10 ns} 0}

test hold-settle-early {settling that ends before the inputs have moved is refused} -body {
    hold::deck -settle_ns 2.05
} -returnCodes error -result {-settle_ns 2.05 ends before the inputs have moved at 2.05 ns}

test hold-options {an unknown option, a lone option and a step that is no number are refused} -body {
    list [catch {hold::deck -window 5} one] $one [catch {hold::deck -step_ns} two] $two \
        [catch {hold::deck -step_ns fast} three] $three
} -result {1 {unknown option '-window' (one of -cells, -patterns, -study, -window_us, -settle_ns, -step_ns)} 1 {options come in pairs: '-step_ns'} 1 {-step_ns must be a number above 0, not 'fast'}}

test hold-main-keeps {a refused command line leaves the last deck in place} -body {
    set out [file join $work kept.sp]
    charfiles::put $out "last good\n"
    set status [catch {exec tclsh [file join $root benches hold.tcl] -out $out -cells INVX1 2>@1} output]
    list $status [text $out] [string match "*INVX1 has no keeper*" $output]
} -result [list 1 "last good\n" 1]

# the figures
test hold-figures-case {the case log gives the window, each cell's worst levels and the keeper-off time} -body {
    set result [figures]
    lmap name {window_us C2X1_high_pct C2X1_low_pct C2PX1_high_pct C2PX1_low_pct keeper_off_us C2X1NK_low_pct} {figure $result $name}
} -result {1000.000 99.9999 0.0001 99.9999 0.0001 5.688 0.0002}

test hold-figures-distances {each pattern's distance from its rail is printed in uV, worst over the window and at its end} -body {
    set result [figures]
    lmap name {C2X1_high_10_uv C2X1_high_10_end_uv C2X1_low_01_uv C2X1_low_01_end_uv} {figure $result $name}
} -result {0.6508 0.3134 0.7299 0.6427}

test hold-figures-percent {a level is printed in percent of the supply that the corner gives} -body {
    set changes {{c2x1_low_10_rail    =  6.576379e-07} {c2x1_low_10_rail    =  6.0e-02}}
    list [figure [figures $changes 1.2] C2X1_low_pct] [figure [figures $changes 1.08] C2X1_low_pct]
} -result {5.0000 5.5556}

test hold-worst-high-first {the lowest held 1 is picked with the worse pattern first} -body {
    figure [figures {{c2x1_high_01_rail   =  3.645530e-07} {c2x1_high_01_rail   =  1.8e-01}}] C2X1_high_pct
} -result 83.3333

test hold-worst-high-second {the lowest held 1 is picked with the worse pattern second} -body {
    figure [figures {{c2x1_high_10_rail   =  6.508296e-07} {c2x1_high_10_rail   =  1.8e-01}}] C2X1_high_pct
} -result 83.3333

test hold-worst-low-first {the highest held 0 is picked with the worse pattern first} -body {
    figure [figures {{c2x1_low_01_rail    =  7.299091e-07} {c2x1_low_01_rail    =  2.16e-01}}] C2X1_low_pct
} -result 20.0000

test hold-worst-low-second {the highest held 0 is picked with the worse pattern second} -body {
    figure [figures {{c2x1_low_10_rail    =  6.576379e-07} {c2x1_low_10_rail    =  2.16e-01}}] C2X1_low_pct
} -result 20.0000

test hold-keeper-off-order {the earliest loss is picked whichever pattern comes first} -body {
    set first [figure [figures {{c2x1nk_high_01_t    =   1.01305e-05} {c2x1nk_high_01_t    =   3.00000e-06}}] keeper_off_us]
    set second [figure [figures] keeper_off_us]
    list $first $second
} -result {2.998 5.688}

test hold-high-past-limit {a held 1 just below 90 % never prints as 90} -body {
    figure [figures {{c2x1_high_01_rail   =  3.645530e-07} {c2x1_high_01_rail   =  1.080001e-01}}] C2X1_high_pct
} -result 89.9999

test hold-low-past-limit {a held 0 just above 10 % never prints as 10} -body {
    figure [figures {{c2x1_low_10_rail    =  6.576379e-07} {c2x1_low_10_rail    =  1.080001e-01}}] C2X1_low_pct
} -result 10.0001

test hold-levels-at-limits {levels exactly at the limits print as the limits} -body {
    set result [figures {{c2x1_high_01_rail   =  3.645530e-07} {c2x1_high_01_rail   =  1.08e-01}
        {c2x1_low_10_rail    =  6.576379e-07} {c2x1_low_10_rail    =  1.08e-01}}]
    list [figure $result C2X1_high_pct] [figure $result C2X1_low_pct]
} -result {90.0000 10.0000}

test hold-ends-early {a run that ends before the window's end fails} -body {
    figures {{reached_ms          =  1.000010e+00} {reached_ms          =  0.600000e+00}}
} -returnCodes error -result {the run ends at 600.000 us, before the window's end at 1000.010 us}

test hold-no-crossing {a keeper-off pattern that never loses its tenth is said, and the other still gives the time} -body {
    set result [figures {{c2x1nk_high_10_t    =   5.68973e-06} {c2x1nk_high_10_t    =   failed}}]
    list [figure $result keeper_off_us] [lindex [dict get $result notes] 0]
} -result {10.13 {C2X1NK held 1 with inputs 10 loses less than 10 % of its swing over the window}}

test hold-no-crossing-at-all {with no loss at all, keeper_off_us is not printed and the note says why} -body {
    set result [figures {{c2x1nk_high_10_t    =   5.68973e-06} {c2x1nk_high_10_t    =   failed}
        {c2x1nk_high_01_t    =   1.01305e-05} {c2x1nk_high_01_t    =   failed}}]
    list [dict exists $result figures keeper_off_us] [lindex [dict get $result notes] 2]
} -result {0 {C2X1NK keeps every held 1 over the window, so keeper_off_us is not printed}}

test hold-keeper-off-low {the keeper-off cell's held 0 is reported as not crossing 10 %, or as crossing it} -body {
    set below [lindex [dict get [figures] notes] end]
    set above [lindex [dict get [figures {{c2x1nk_low_01_rail  =  1.909383e-06} {c2x1nk_low_01_rail  =  2.0e-01}}] notes] end]
    list $below $above
} -result {{C2X1NK held 0 reaches at most 0.0002 % of the supply and does not cross 10 % in the window} {C2X1NK held 0 reaches at most 18.5186 % of the supply and crosses 10 % in the window}}

test hold-level-failed {a held level whose measurement failed voids the figures} -body {
    figures {{c2x1_low_01_rail    =  7.299091e-07 at=  1.843000e-08} {c2x1_low_01_rail    =  failed}}
} -returnCodes error -result {ngspice log: c2x1_low_01_rail reads 'failed', not a level}

test hold-level-garbled {a level that is no number is refused} -body {
    figures {{c2x1_low_01_rail    =  7.299091e-07} {c2x1_low_01_rail    =  7.2x9091e-07}}
} -returnCodes error -result {ngspice log: c2x1_low_01_rail reads '7.2x9091e-07', not a level}

test hold-level-end-missing {a pattern without its level at the window's end is refused} -body {
    figures {{c2x1_low_01_end     =  6.427475e-07} {}}
} -returnCodes error -result {ngspice log: c2x1_low_01_end is missing}

test hold-error-line {an ngspice error in the log voids the figures} -body {
    figures {{Total analysis time} {Error: timestep too small
Total analysis time}}
} -returnCodes error -result {ngspice: Error: timestep too small}

test hold-missing-time {a log without the run's times is refused} -body {
    figures {{stop_ms             =  1.00001e+00} {}}
} -returnCodes error -result {ngspice log: stop_ms is missing}

test hold-empty-log {a log with no measurement at all is refused} -body {
    hold::figures "Note: No compatibility mode selected!\n" 1.08
} -returnCodes error -result {ngspice log: reached_ms is missing}

test hold-bad-supply {a supply that is no voltage is refused} -body {
    figures {} 0
} -returnCodes error -result {the supply is '0', not a voltage above 0}

# the post script
test hold-post-case {the post script prints the figures and notes of a run folder} -body {
    set folder [file join $work post]
    file mkdir $folder
    file copy -force [file join $cases ss.log.txt] [file join $folder run.log]
    lassign [post [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.08]] status output
    list $status [regexp -line -inline {^C2X1_high_pct = .*$} $output] [regexp -line -inline {^keeper_off_us = .*$} $output] \
        [llength [regexp -all -line -inline {^note: } $output]]
} -result {0 {{C2X1_high_pct = 99.9999}} {{keeper_off_us = 5.688}} 1}

test hold-post-missing {the post script fails on a folder with no run.log} -body {
    set folder [file join $work empty]
    file mkdir $folder
    lassign [post [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.08]] status output
    list $status [string match "hold_post: *run.log*" $output]
} -result {1 1}

test hold-post-garbled {the post script fails on a log that is not the bench's} -body {
    set folder [file join $work garbled]
    file mkdir $folder
    charfiles::put [file join $folder run.log] "this is not an ngspice log\n"
    lassign [post [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.08]] status output
    list $status $output
} -result [list 1 "hold_post: [file join $work garbled run.log]: ngspice log: reached_ms is missing"]

test hold-post-environment {the post script fails without its supply} -body {
    post [list SIGNOFF_DIR $work]
} -result {1 {hold_post: SIGNOFF_VDD is not set}}

# the coarse step
test hold-step {the 1 us step gives the same worst levels as a 1 ns step over the first 10 us at ss} -body {
    set coarse [dict get [hold::simulate ss [file join $work coarse] -window_us 10 -step_ns 1000] figures]
    set fine [dict get [hold::simulate ss [file join $work fine] -window_us 10 -step_ns 1] figures]
    set apart {}
    dict for {name value} $fine {
        if {![string match *_pct $name]} continue
        if {abs([dict get $coarse $name] - $value) > 0.01} {lappend apart "$name [dict get $coarse $name] against $value"}
    }
    set off [expr {abs([dict get $coarse keeper_off_us] / [dict get $fine keeper_off_us] - 1)}]
    if {$off > 0.05} {lappend apart "keeper_off_us [dict get $coarse keeper_off_us] against [dict get $fine keeper_off_us]"}
    set apart
} -cleanup {
    if {$pdk eq ""} {unset -nocomplain env(PDK)} else {set env(PDK) [lindex $pdk 0]}
} -result {}

file delete -force $work
cleanupTests
