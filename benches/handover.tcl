set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] generator topology.tcl]
source [file join [file dirname $here] char ngspice.tcl]
source [file join $here handover_post.tcl]

namespace eval handover {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches handover.sp]

    variable defaults {
        -cell MUTEX2X1
        -driver INVX1
        -receiver C2X1
        -released_ff {1 15 23.4 300}
        -waiting_ff {1 7}
        -both_ff 300
        -edge_ps 40
        -first_ns 1
        -second_ns 2
        -release_ns 12
        -stop_ns 30
        -step_ps 20
        -waves ""
    }
}

# the deck's nodes for a cell's ports, in its port order, from a map of pin names
proc handover::wiring {name circuit map} {
    set nodes {}
    foreach port [dict get $circuit ports] {
        lassign $port pin direction
        if {[dict exists $map $pin]} {
            lappend nodes [dict get $map $pin]
        } elseif {$direction eq "power"} {
            lappend nodes vdd
        } elseif {$direction eq "ground"} {
            lappend nodes 0
        } else {
            error "$name: port $pin has no node in bench handover"
        }
    }
    return $nodes
}

proc handover::arbiter {name circuit} {
    set function [dict get $circuit function]
    if {![dict exists $function type] || [dict get $function type] ne "mutex"
        || [llength [dict get $function requests]] != 2 || [llength [dict get $function grants]] != 2} {
        error "$name has no two requests and two grants, so it is no arbiter for bench handover"
    }
    lassign [dict get $function requests] r1 r2
    lassign [dict get $function grants] g1 g2
    return [wiring $name $circuit [dict create $r1 r1 $r2 r2 $g1 g1 $g2 g2]]
}

# a cell whose first input and output are named by the function's own pins
proc handover::stage {name circuit input output others} {
    set function [dict get $circuit function]
    set inputs {}
    set outputs {}
    foreach port [dict get $circuit ports] {
        lassign $port pin direction
        if {$direction eq "input"} {lappend inputs $pin}
        if {$direction eq "output"} {lappend outputs $pin}
    }
    if {[llength $outputs] != 1 || [llength $inputs] < 1} {
        error "$name has no single output and an input, so it cannot stand in bench handover"
    }
    set map [dict create [lindex $inputs 0] $input [lindex $outputs 0] $output]
    foreach pin [lrange $inputs 1 end] {dict set map $pin $others}
    return [wiring $name $circuit $map]
}

proc handover::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {error "options come in pairs: '$arguments'"}
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {error "unknown option '$key' (one of [join [dict keys $options] {, }])"}
        dict set options $key $value
    }
    foreach key {-edge_ps -first_ns -second_ns -release_ns -stop_ns -step_ps} {
        set value [dict get $options $key]
        if {![ngspice::number $value] || $value <= 0} {error "$key must be a number above 0, not '$value'"}
    }
    foreach key {-released_ff -waiting_ff -both_ff} {
        set loads [dict get $options $key]
        if {[llength $loads] == 0 && $key ne "-both_ff"} {error "$key gives no load"}
        foreach load $loads {
            if {![ngspice::number $load] || $load <= 0} {error "$key: '$load' is not a load in fF above 0"}
        }
    }
    set first [dict get $options -first_ns]
    set second [dict get $options -second_ns]
    set release [dict get $options -release_ns]
    set stop [dict get $options -stop_ns]
    if {!($first < $second && $second < $release && $release < $stop)} {
        error "the first request ($first ns), the second ($second ns), the release ($release ns) and the stop ($stop ns) must come in that order"
    }
    return $options
}

# released and waiting loads of every run, in fF: each released load against each waiting load, then each
# load of -both_ff on both grants
proc handover::cases {options} {
    set cases {}
    foreach released [dict get $options -released_ff] {
        foreach waiting [dict get $options -waiting_ff] {
            lappend cases [list $released $waiting]
        }
    }
    foreach both [dict get $options -both_ff] {
        lappend cases [list $both $both]
    }
    return $cases
}

proc handover::deck {args} {
    set options [options $args]
    set name [dict get $options -cell]
    lassign [bench::description $name] path circuit
    set dut [arbiter $name $circuit]
    set driver [dict get $options -driver]
    lassign [bench::description $driver] - driver_circuit
    set receiver [dict get $options -receiver]
    lassign [bench::description $receiver] - receiver_circuit
    set stop [dict get $options -stop_ns]
    set release [dict get $options -release_ns]
    set step [dict get $options -step_ps]

    set lines [list \
        "* generated by benches/handover.tcl from [bench::source_name $path]: the grant of $name passed from a released request to a waiting one" \
        "* The first request is granted, the second waits, and the first falls at the release. The lower of the two grants must" \
        "* stay below half the supply from the release on, for every pair of loads on the released and the waiting grant." \
        "" \
        ".param edge=[dict get $options -edge_ps]p release=${release}n stop=${stop}n" \
        ".param first=1 up1=[dict get $options -first_ns]n up2=[dict get $options -second_ns]n down1=release down2=1" \
        ".param load1=1f load2=1f" \
        "" \
        "vdd vdd 0 {vdd}" \
        "" \
        "* each request is the output of $driver driven by a straight ramp; down2=1 keeps a request high" \
        "ba1 a1 0 v={vdd}*(1-min(max((time-up1)/edge,0),1)+min(max((time-down1)/edge,0),1))" \
        "ba2 a2 0 v={vdd}*(1-min(max((time-up2)/edge,0),1)+min(max((time-down2)/edge,0),1))" \
        "xdrive1 [join [stage $driver $driver_circuit a1 r1 vdd] { }] $driver" \
        "xdrive2 [join [stage $driver $driver_circuit a2 r2 vdd] { }] $driver" \
        "xdut [join $dut { }] $name" \
        "" \
        "* each grant drives one input of $receiver, whose other inputs are high, and the load of the run" \
        "xreceive1 [join [stage $receiver $receiver_circuit g1 y1 vdd] { }] $receiver" \
        "xreceive2 [join [stage $receiver $receiver_circuit g2 y2 vdd] { }] $receiver" \
        "cg1 g1 0 {load1}" \
        "cg2 g2 0 {load2}" \
        "" \
        "* the released and the waiting grant and request, and the lower grant" \
        "bgone gone 0 v=first*v(g1)+(1-first)*v(g2)" \
        "bnext next 0 v=first*v(g2)+(1-first)*v(g1)" \
        "bdrop drop 0 v=first*v(r1)+(1-first)*v(r2)" \
        "blower lower 0 v=min(v(g1),v(g2))" \
        "bboth both 0 v=(v(g1)>{vdd/2})*(v(g2)>{vdd/2})" \
        "" \
        ".meas tran released_ff param='(first*load1+(1-first)*load2)*1e15'" \
        ".meas tran waiting_ff param='(first*load2+(1-first)*load1)*1e15'" \
        ".meas tran order param='2-first'" \
        ".meas tran gone_before find v(gone) at={release}" \
        ".meas tran next_before max v(next) from=0 to={release}" \
        "* The lower grant peaks where the two grants meet, which a sample of the maximum can step over," \
        "* so the level at the first meeting after the release is read as well." \
        ".meas tran lower_peak max v(lower) from={release} to={stop}" \
        ".meas tran meet_level find v(gone) when v(gone)=v(next) cross=1 from={release}" \
        ".meas tran both_high integ v(both) from={release} to={stop}" \
        ".meas tran gone_end find v(gone) at={stop}" \
        ".meas tran next_end find v(next) at={stop}" \
        ".meas tran handover trig v(drop) val={vdd/2} fall=1 targ v(next) val={vdd/2} rise=1" \
        "" \
        ".control" \
        "set num_threads=1" \
        "echo cases = [expr {2 * [llength [cases $options]]}]"]
    set waves [dict get $options -waves]
    if {$waves ne ""} {lappend lines "set wr_singlescale" "set wr_vecnames"}

    # R1 granted and released first, then R2
    set index 0
    foreach order {1 2} {
        foreach case [cases $options] {
            lassign $case released waiting
            incr index
            if {$order == 1} {
                set settings [list first 1 up1 [dict get $options -first_ns]n up2 [dict get $options -second_ns]n \
                    down1 ${release}n down2 1 load1 ${released}f load2 ${waiting}f]
            } else {
                set settings [list first 0 up1 [dict get $options -second_ns]n up2 [dict get $options -first_ns]n \
                    down1 1 down2 ${release}n load1 ${waiting}f load2 ${released}f]
            }
            lappend lines "echo point run_$index"
            foreach {key value} $settings {lappend lines "alterparam $key = $value"}
            lappend lines "reset" "tran 1p ${stop}n 0 ${step}p"
            if {$waves ne ""} {lappend lines "wrdata ${waves}_$index v(g1) v(g2)"}
            lappend lines "destroy all"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc handover::main {arguments} {
    variable deck
    bench::write_deck handover::deck $deck $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {handover::main $argv} problem]} {
        puts stderr "handover: $problem"
        exit 1
    }
}
