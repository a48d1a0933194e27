# series nMOS from VSS to Y, parallel pMOS sharing VDD contacts between them
proc topology::build_nand {circuit params} {
    set inputs [dict get $params inputs]
    set names [lrange {A B C} 0 [expr {$inputs - 1}]]
    set ports {}
    foreach input $names {lappend ports [list $input input]}
    lappend ports {Y output}
    dict set circuit ports $ports
    set circuit [supplies $circuit]
    set nwidth [dict get $::template::stack_n $inputs]
    set pwidth [dict get $::template::stack_p 1]

    set circuit [diff $circuit VSS 1 Y 1]
    set below VSS
    set index 0
    foreach input $names {
        incr index
        set above [expr {$index == $inputs ? "Y" : "SN$index"}]
        set circuit [device $circuit MN$input n $above $input $below $nwidth]
        set rail [expr {$index % 2 ? "VDD" : "Y"}]
        set other [expr {$index % 2 ? "Y" : "VDD"}]
        set circuit [device $circuit MP$input p $rail $input $other $pwidth]
        set circuit [gate $circuit $input MN$input $nwidth MP$input $pwidth]
        set circuit [diff $circuit $above [expr {$index == $inputs}] $rail 1]
        set below $above
    }
    dict set circuit function [dict create type comb Y "!([join $names { & }])"]
    return $circuit
}

# Two cross-coupled NAND3 latch halves, Q1 = !(R1 & Q2 & GB2) and Q2 = !(R2 & Q1 & GB1), and a
# metastability filter: each grant inverter takes its pull-up from the other latch node, so a grant
# rises only once that node stands a pMOS threshold above its own. GB1 senses the G1 pin through an
# inverter and holds the foot of Q2's pull-down stack open until G1 has fallen, so that a waiting
# request takes the grant only from a grant that has been withdrawn, whatever load either grant drives.
# Each half is one diffusion run from the grant's strap to the latch node's strap at the break, and
# the sense inverter an island of its own at the cell edge, from which GB1 passes under the grant's
# strap on the poly line below the n row. Poly bars under the two straps at the break carry Q1 and Q2 across.
proc topology::build_mutex {circuit params} {
    dict set circuit ports {{R1 input} {R2 input} {G1 output} {G2 output}}
    dict set circuit poly {GB1 below GB2 below}
    set circuit [supplies $circuit]
    set latch_n $::template::mutex_latch_n
    set latch_p $::template::mutex_latch_p
    set request_n $::template::mutex_request_n
    set request_p $::template::mutex_request_p
    set hold_n $::template::mutex_hold_n
    set hold_p $::template::mutex_hold_p
    set filter_n $::template::mutex_filter_n
    set filter_p $::template::mutex_filter_p
    set sense_n $::template::mutex_sense_n
    set sense_p $::template::mutex_sense_p

    # half 1: the inverter that senses G1, the filter of G1, then the NAND3 that drives Q2
    set circuit [device $circuit MNI1 n GB1 G1 VSS $sense_n]
    set circuit [device $circuit MPI1 p GB1 G1 VDD $sense_p]
    set circuit [device $circuit MNG1 n G1 Q1 VSS $filter_n]
    set circuit [device $circuit MPG1 p G1 Q1 Q2 $filter_p]
    set circuit [device $circuit MN2A n SH2 R2 VSS $request_n]
    set circuit [device $circuit MP2A p Q2 R2 VDD $request_p]
    set circuit [device $circuit MN2H n SN2 GB1 SH2 $hold_n]
    set circuit [device $circuit MP2HA p Q2 GB1 VDD $hold_p]
    set circuit [device $circuit MP2HB p Q2 GB1 VDD $hold_p]
    set circuit [device $circuit MN2B n Q2 Q1 SN2 $latch_n]
    set circuit [device $circuit MP2B p Q2 Q1 VDD $latch_p]
    set circuit [diff $circuit GB1 1 GB1 1]
    set circuit [gate $circuit G1 MNI1 $sense_n MPI1 $sense_p]
    set circuit [diff $circuit VSS 1 VDD 1]
    set circuit [gap $circuit]
    set circuit [diff $circuit G1 1 G1 1]
    set circuit [gate $circuit Q1 MNG1 $filter_n MPG1 $filter_p]
    set circuit [diff $circuit VSS 1 Q2 1]
    set circuit [gate $circuit R2 MN2A $request_n MP2A $request_p]
    set circuit [diff $circuit SH2 0 VDD 1]
    set circuit [gate $circuit GB1 MN2H $hold_n MP2HA $hold_p]
    set circuit [diff $circuit SN2 0 Q2 1]
    set circuit [gate $circuit GB1 "" 0 MP2HB $hold_p]
    set circuit [diff $circuit SN2 0 VDD 1]
    set circuit [gate $circuit Q1 MN2B $latch_n MP2B $latch_p]
    set circuit [diff $circuit Q2 1 Q2 1]

    dict lappend circuit columns [dict create kind cross low Q1 high Q2]

    # half 2, the mirror image
    set circuit [device $circuit MN1B n Q1 Q2 SN1 $latch_n]
    set circuit [device $circuit MP1B p Q1 Q2 VDD $latch_p]
    set circuit [device $circuit MP1HB p Q1 GB2 VDD $hold_p]
    set circuit [device $circuit MN1H n SN1 GB2 SH1 $hold_n]
    set circuit [device $circuit MP1HA p Q1 GB2 VDD $hold_p]
    set circuit [device $circuit MN1A n SH1 R1 VSS $request_n]
    set circuit [device $circuit MP1A p Q1 R1 VDD $request_p]
    set circuit [device $circuit MNG2 n G2 Q2 VSS $filter_n]
    set circuit [device $circuit MPG2 p G2 Q2 Q1 $filter_p]
    set circuit [device $circuit MNI2 n GB2 G2 VSS $sense_n]
    set circuit [device $circuit MPI2 p GB2 G2 VDD $sense_p]
    set circuit [diff $circuit Q1 1 Q1 1]
    set circuit [gate $circuit Q2 MN1B $latch_n MP1B $latch_p]
    set circuit [diff $circuit SN1 0 VDD 1]
    set circuit [gate $circuit GB2 "" 0 MP1HB $hold_p]
    set circuit [diff $circuit SN1 0 Q1 1]
    set circuit [gate $circuit GB2 MN1H $hold_n MP1HA $hold_p]
    set circuit [diff $circuit SH1 0 VDD 1]
    set circuit [gate $circuit R1 MN1A $request_n MP1A $request_p]
    set circuit [diff $circuit VSS 1 Q1 1]
    set circuit [gate $circuit Q2 MNG2 $filter_n MPG2 $filter_p]
    set circuit [diff $circuit G2 1 G2 1]
    set circuit [gap $circuit]
    set circuit [diff $circuit VSS 1 VDD 1]
    set circuit [gate $circuit G2 MNI2 $sense_n MPI2 $sense_p]
    set circuit [diff $circuit GB2 1 GB2 1]

    dict set circuit function {type mutex requests {R1 R2} grants {G1 G2}}
    return $circuit
}
