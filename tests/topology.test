package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator topology.tcl]

proc cell {name} {
    return [topology::load [file join $::root cells $name.tcl]]
}

proc variant {settings} {
    return [topology::build [topology::parameters CTEST celement $settings]]
}

proc counts {circuit} {
    return [list [topology::count $circuit n] [topology::count $circuit p]]
}

# names of the devices whose terminal matches, e.g. g Y
proc devices {circuit terminal net} {
    set names {}
    foreach device [dict get $circuit devices] {
        if {[dict get $device $terminal] eq $net} {lappend names [dict get $device name]}
    }
    return [lsort $names]
}

proc terminals {circuit name} {
    foreach device [dict get $circuit devices] {
        if {[dict get $device name] eq $name} {
            return [list [dict get $device d] [dict get $device g] [dict get $device s]]
        }
    }
    error "no device $name"
}

# the series path from one net to another through devices of one type gated by gates,
# as net gate net gate ... net
proc chain {circuit type from to gates} {
    set path [list $from]
    set net $from
    set used {}
    while {$net ne $to} {
        set next ""
        foreach device [dict get $circuit devices] {
            set name [dict get $device name]
            if {[dict get $device type] ne $type || [dict get $device g] ni $gates || $name in $used} continue
            if {[dict get $device s] eq $net} {
                set next [list $name [dict get $device g] [dict get $device d]]
            } elseif {[dict get $device d] eq $net} {
                set next [list $name [dict get $device g] [dict get $device s]]
            }
            if {$next ne ""} break
        }
        if {$next eq ""} {return [concat $path dead]}
        lassign $next name gate net
        lappend used $name
        lappend path $gate $net
    }
    return $path
}

proc refusal {kind settings} {
    catch {topology::parameters CTEST $kind $settings} message
    return $message
}

# library cells

test topology-INVX1 {one inverter from A to Y} -body {
    set c [cell INVX1]
    list [counts $c] [terminals $c MNI] [terminals $c MPI] [topology::port_names $c]
} -result {{1 1} {Y A VSS} {Y A VDD} {A Y VDD VSS}}

test topology-C2X1-counts {six n, five p} -body {
    counts [cell C2X1]
} -result {6 5}

test topology-C2X1-nets {} -body {
    lsort [dict get [cell C2X1] nets]
} -result {A B KN1 KN2 KP1 SN1 SP1 VDD VSS X Y}

test topology-C2X1-inverter {core X drives Y} -body {
    set c [cell C2X1]
    list [terminals $c MNI] [terminals $c MPI] [devices $c g X]
} -result {{Y X VSS} {Y X VDD} {MNI MPI}}

test topology-C2X1-stacks {A then B from either rail to X} -body {
    set c [cell C2X1]
    list [chain $c n VSS X {A B}] [chain $c p VDD X {A B}]
} -result {{VSS A SN1 B X} {VDD A SP1 B X}}

test topology-C2X1-keeper {} -body {
    set c [cell C2X1]
    list [devices $c g Y] [chain $c n X VSS Y] [chain $c p X VDD Y]
} -result {{MKN1 MKN2 MKN3 MKP1 MKP2} {X Y KN1 Y KN2 Y VSS} {X Y KP1 Y VDD}}

test topology-TIE {outputs never drive a gate} -body {
    set c [cell TIE]
    list [counts $c] [terminals $c MPH] [terminals $c MNL] [terminals $c MND] [terminals $c MPD] \
        [devices $c g HI] [devices $c g LO]
} -result {{2 2} {HI NLO VDD} {LO NHI VSS} {NLO NLO VSS} {NHI NHI VDD} {} {}}

test topology-TAP {} -body {
    set c [cell TAP]
    list [counts $c] [dict get $c nets] [dict get $c sites]
} -result {{0 0} {VDD VSS} 2}

test topology-FILL1 {} -body {
    set c [cell FILL1]
    list [counts $c] [dict get $c nets] [dict get $c sites]
} -result {{0 0} {VDD VSS} 1}

# variants

test topology-inputs4 {four in each stack, six keeper nMOS and three keeper pMOS} -body {
    set c [variant {inputs 4}]
    list [counts $c] [chain $c n VSS X {A B C D}] [chain $c p VDD X {A B C D}]
} -result {{11 8} {VSS A SN1 B SN2 C SN3 D X} {VDD A SP1 B SP2 C SP3 D X}}

test topology-inputs4-nets {keeper chains of the 4-input variant} -body {
    set c [variant {inputs 4}]
    list [chain $c n X VSS Y] [chain $c p X VDD Y] [devices $c g X] [devices $c d Y]
} -result {{X Y KN1 Y KN2 Y KN3 Y KN4 Y KN5 Y VSS} {X Y KP1 Y KP2 Y VDD} {MNI MPI} {MNI MPI}}

test topology-inputs3 {} -body {
    set c [variant {inputs 3}]
    list [counts $c] [chain $c n VSS X {A B C}] [chain $c p VDD X {A B C}] [chain $c n X VSS Y] [chain $c p X VDD Y]
} -result {{8 7} {VSS A SN1 B SN2 C X} {VDD A SP1 B SP2 C X} {X Y KN1 Y KN2 Y KN3 Y VSS} {X Y KP1 Y KP2 Y VDD}}

test topology-stack-widths {each stack sized by its own height} -body {
    set plus [variant {names {A P} roles {both plus}}]
    set gated [variant {gated on keeper off}]
    set widths {}
    foreach {c name} [list $plus MNA $plus MPA $gated MNA $gated MPA] {
        foreach device [dict get $c devices] {
            if {[dict get $device name] eq $name} {lappend widths [dict get $device w]}
        }
    }
    set widths
} -result {1000 1200 1200 1560}

test topology-plus-nets {} -body {
    set c [variant {names {A P} roles {both plus}}]
    list [dict get $c nets] [chain $c n X VSS Y] [chain $c p X VDD Y]
} -result {{A P Y VDD VSS SN1 X KN1 KP1 KN2} {X Y KN1 Y KN2 Y VSS} {X Y KP1 Y VDD}}

test topology-plus {a plus input sits in the pull-down only} -body {
    set c [variant {names {A P} roles {both plus}}]
    list [counts $c] [chain $c n VSS X {A P}] [chain $c p VDD X {A P}] [devices $c g P]
} -result {{6 4} {VSS A SN1 P X} {VDD A X} MNP}

test topology-minus {a minus input sits in the pull-up only} -body {
    set c [variant {names {A M} roles {both minus}}]
    list [counts $c] [chain $c n VSS X {A M}] [chain $c p VDD X {A M}] [devices $c g M]
} -result {{5 5} {VSS A X} {VDD A SP1 M X} MPM}

test topology-gated {clocked stacks straight onto Y} -body {
    set c [variant {gated on keeper off}]
    list [counts $c] [topology::port_names $c] [chain $c n VSS Y {A B NCK}] [chain $c p VDD Y {A B CLK}] \
        [expr {"X" in [dict get $c nets]}]
} -result {{3 3} {A B CLK NCK Y VDD VSS} {VSS A SN1 B SN2 NCK Y} {VDD A SP1 B SP2 CLK Y} 0}

test topology-drive2 {} -body {
    set c [variant {drive 2}]
    list [counts $c] [devices $c g X] [devices $c d Y]
} -result {{7 6} {MNI0 MNI1 MPI0 MPI1} {MNI0 MNI1 MPI0 MPI1}}

test topology-drive4 {} -body {
    set c [variant {drive 4}]
    list [counts $c] [devices $c g X]
} -result {{9 8} {MNI0 MNI1 MNI2 MNI3 MPI0 MPI1 MPI2 MPI3}}

test topology-keeper-off {} -body {
    set c [variant {keeper off}]
    list [counts $c] [devices $c g Y] [devices $c g X]
} -result {{3 3} {} {MNI MPI}}

# refusals

test topology-gap-low {} -body {
    refusal celement {np_gap 0.95}
} -match glob -result {*np_gap 0.95 um is below the template's minimum of 0.96 um}

test topology-gap-least {} -body {
    dict get [topology::parameters CTEST celement {np_gap 0.96}] params np_gap_nm
} -result 960

test topology-gap-default {the default gap is the specification's least} -body {
    list $::template::gap_min [dict get [topology::parameters CTEST celement {}] params np_gap_nm]
} -result {960 960}

test topology-inputs1 {} -body {
    refusal celement {inputs 1}
} -match glob -result {*inputs must be one of 2, 3, 4, got '1'}

test topology-inputs5 {} -body {
    refusal celement {inputs 5}
} -match glob -result {*inputs must be one of 2, 3, 4, got '5'}

test topology-role {} -body {
    refusal celement {roles {both either}}
} -match glob -result {*role 'either' is not one of both, plus, minus}

test topology-roles-plus {no input for the pull-up} -body {
    refusal celement {roles {plus plus}}
} -match glob -result {*give no input acting on both edges of Y}

test topology-roles-minus {no input for the pull-down} -body {
    refusal celement {roles {minus minus}}
} -match glob -result {*give no input acting on both edges of Y}

test topology-roles-plus-minus {A = 1 and B = 0 would turn both stacks on} -body {
    refusal celement {roles {plus minus}}
} -match glob -result {*give no input acting on both edges of Y}

test topology-gated-keeper {} -body {
    refusal celement {gated on keeper on}
} -match glob -result {*gated cell*takes keeper off}

test topology-input-inverter {an input named I would share the inverter's device names} -body {
    refusal celement {names {A I}}
} -match glob -result {*'I' cannot name an input*}

test topology-input-core {} -body {
    refusal celement {names {X B}}
} -match glob -result {*'X' cannot name an input*}

test topology-input-stack-net {} -body {
    refusal celement {names {A SN1}}
} -match glob -result {*'SN1' cannot name an input*}

test topology-input-free {} -body {
    dict get [topology::parameters CTEST celement {names {A SN}}] params names
} -result {A SN}

test topology-parameter {} -body {
    refusal celement {width 2}
} -match glob -result {*parameter 'width' does not apply to a celement*}

test topology-parameter-twice {the last of two values would otherwise win} -body {
    refusal celement {inputs 2 inputs 3}
} -match glob -result {*parameter 'inputs' is given twice}

test topology-parameter-once {} -body {
    dict get [topology::parameters CTEST celement {inputs 3 drive 2}] params inputs
} -result 3

test topology-kind {} -body {
    refusal nor {}
} -match glob -result {*unknown cell kind 'nor'*}

# NAND gates

test topology-NAND2X1 {two series nMOS from VSS to Y, two parallel pMOS} -body {
    set circuit [cell NAND2X1]
    list [counts $circuit] [chain $circuit n VSS Y {A B}] [devices $circuit g A] [terminals $circuit MPA] [terminals $circuit MPB] \
        [dict get $circuit function]
} -result {{2 2} {VSS A SN1 B Y} {MNA MPA} {VDD A Y} {Y B VDD} {type comb Y {!(A & B)}}}

test topology-nand3 {} -body {
    set circuit [topology::build [topology::parameters NTEST nand {inputs 3}]]
    list [counts $circuit] [chain $circuit n VSS Y {A B C}] [dict get $circuit function Y]
} -result {{3 3} {VSS A SN1 B SN2 C Y} {!(A & B & C)}}

test topology-nand-inputs4 {} -body {
    refusal nand {inputs 4}
} -match glob -result {*inputs must be one of 2, 3, got '4'*}

test topology-nand-inputs1 {} -body {
    refusal nand {inputs 1}
} -match glob -result {*inputs must be one of 2, 3, got '1'*}

# arbiter

test topology-MUTEX2X1-latch {each latch node is a NAND3 of its request, the other node and the other grant's complement} -body {
    set circuit [cell MUTEX2X1]
    list [counts $circuit] [chain $circuit n VSS Q1 {R1 GB2 Q2}] [lmap name {MN2A MN2H MN2B} {terminals $circuit $name}] \
        [devices $circuit d Q1] [devices $circuit d Q2] \
        [lsort [lmap name {MP1A MP1B MP1HA MP1HB} {terminals $circuit $name}]]
} -result {{10 12} {VSS R1 SH1 GB2 SN1 Q2 Q1} {{SH2 R2 VSS} {SN2 GB1 SH2} {Q2 Q1 SN2}} {MN1B MP1A MP1B MP1HA MP1HB} {MN2B MP2A MP2B MP2HA MP2HB} {{Q1 GB2 VDD} {Q1 GB2 VDD} {Q1 Q2 VDD} {Q1 R1 VDD}}}

test topology-MUTEX2X1-sense {each grant's complement is an inverter of that grant, and gates only the other half's hold devices} -body {
    set circuit [cell MUTEX2X1]
    list [terminals $circuit MNI1] [terminals $circuit MPI1] [terminals $circuit MNI2] [terminals $circuit MPI2] \
        [devices $circuit g GB1] [devices $circuit g GB2]
} -result {{GB1 G1 VSS} {GB1 G1 VDD} {GB2 G2 VSS} {GB2 G2 VDD} {MN2H MP2HA MP2HB} {MN1H MP1HA MP1HB}}

test topology-MUTEX2X1-filter {each grant's pull-up is supplied from the other latch node} -body {
    set circuit [cell MUTEX2X1]
    list [terminals $circuit MNG1] [terminals $circuit MPG1] [terminals $circuit MNG2] [terminals $circuit MPG2]
} -result {{G1 Q1 VSS} {G1 Q1 Q2} {G2 Q2 VSS} {G2 Q2 Q1}}

test topology-port-directions {the ports of one direction keep the cell's port order, and a direction with no port gives none} -body {
    set c [cell MUTEX2X1]
    list [topology::port_names $c input] [topology::port_names $c output] [topology::port_names $c power] \
        [topology::port_names $c ground] [topology::port_names [cell FILL1] input]
} -result {{R1 R2} {G1 G2} VDD VSS {}}

test topology-MUTEX2X1-poly {the grants' complements ride the poly line below the n row} -body {
    dict get [cell MUTEX2X1] poly
} -result {GB1 below GB2 below}

test topology-poly-room {a cell with a poly line narrows its devices to the room the lines leave} -body {
    set circuit [cell MUTEX2X1]
    list [topology::room $circuit n] [topology::room $circuit p] [topology::room [cell C2X1] n]
} -result {1170 1000 1560}

test topology-MUTEX2X1-ports {} -body {
    set circuit [cell MUTEX2X1]
    list [dict get $circuit ports] [dict get $circuit function]
} -result {{{R1 input} {R2 input} {G1 output} {G2 output} {VDD power} {VSS ground}} {type mutex requests {R1 R2} grants {G1 G2}}}

test topology-mutex-parameter {an arbiter takes no drive} -body {
    refusal mutex {drive 1}
} -match glob -result {*parameter 'drive' does not apply to a mutex*}

# description files

test topology-file-missing {} -body {
    catch {topology::read [file join [temporaryDirectory] NONE.tcl]} message
    set message
} -match glob -result {*NONE.tcl: cell description not found}

test topology-file-two {} -body {
    catch {topology::read [makeFile "cell TWO inverter\ncell TWO inverter" TWO.tcl]} message
    set message
} -match glob -result {*expected one 'cell' line, found 2 lines}

test topology-file-word {} -body {
    catch {topology::read [makeFile "device WORD inverter" WORD.tcl]} message
    set message
} -match glob -result {*expected 'cell NAME KIND key value ...'*}

test topology-file-name {} -body {
    catch {topology::read [makeFile "cell INVX1 inverter" OTHER.tcl]} message
    set message
} -match glob -result {*cell name 'INVX1' does not match the file name}

test topology-file-odd {} -body {
    catch {topology::read [makeFile "cell ODD inverter drive" ODD.tcl]} message
    set message
} -match glob -result {*parameters must be key value pairs*}

test topology-file-braces {} -body {
    catch {topology::read [makeFile "cell BRACE celement roles \{both both" BRACE.tcl]} message
    set message
} -match glob -result {*expected 'cell NAME KIND key value ...'*}

# kit

test topology-kit {} -body {
    template::check_kit ihp-sg13g2
} -result ihp-sg13g2

test topology-nokit {} -body {
    catch {template::check_kit nokit} message
    set message
} -match glob -result {*'nokit'*}

cleanupTests
