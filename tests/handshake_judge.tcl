namespace eval icarus_handshake {}

# The run against the pattern. The figures come back with the first problem found, or "" for a pass.
# Events of one time step are applied together before the pairs are compared, so that a grant falling
# in the step in which the other rises is no overlap.
proc icarus_handshake::judge {run pattern} {
    set level [dict create]
    foreach name {req1 req2 ack1 ack2 rreq rack grant1 grant2 pass1 pass2 stage0} {dict set level $name 0}
    set figures [dict create requests1 0 requests2 0 acknowledges1 0 acknowledges2 0 stage0 0 tokens 0 \
        handovers12 0 handovers21 0 same_step 0 apart_1ps 0 back_to_back 0]
    set owner ""
    set fell {ack1 "" ack2 ""}
    set rose {req1 "" req2 ""}
    set problem ""

    set events [dict get $run events]
    set index 0
    while {$problem eq "" && $index < [llength $events]} {
        set time [lindex $events $index 0]
        set step {}
        while {$index < [llength $events] && [lindex $events $index 0] eq $time} {
            lappend step [lindex $events $index]
            incr index
        }
        foreach event $step {
            lassign $event time name value
            if {$value ni {0 1}} {
                set problem "$name went to $value at $time ns"
                break
            }
            if {$value == [dict get $level $name]} {
                set problem "$name reported at its own level $value at $time ns"
                break
            }
            set rising [expr {$value == 1}]
            switch -glob -- $name {
                req? {
                    set client [string index $name end]
                    set other [expr {3 - $client}]
                    if {$rising} {
                        dict incr figures requests$client
                        if {[dict get $level grant$other]} {dict incr figures handovers$other$client}
                        if {[dict get $fell ack$client] eq $time} {dict incr figures back_to_back}
                        set before [dict get $rose req$other]
                        if {$before eq $time} {
                            dict incr figures same_step
                        } elseif {$before ne "" && abs($time - $before - 0.001) < 1e-6} {
                            dict incr figures apart_1ps
                        }
                        dict set rose $name $time
                    }
                }
                ack? {
                    set client [string index $name end]
                    if {$rising != [dict get $level req$client]} {
                        set problem "ack$client [expr {$rising ? "rose" : "fell"}] at $time ns while req$client was\
                            [dict get $level req$client]"
                        break
                    }
                    if {$rising} {
                        if {$owner ne $client} {
                            set holder [expr {$owner eq "" ? "no token in stage0" : "the token of client $owner"}]
                            set problem "ack$client rose at $time ns on $holder"
                            break
                        }
                        set owner ""
                        dict incr figures acknowledges$client
                    } else {
                        dict set fell $name $time
                    }
                }
                stage0 {
                    if {$rising} {
                        set passing {}
                        foreach pass {pass1 pass2} {
                            if {[dict get $level $pass]} {lappend passing $pass}
                        }
                        if {[llength $passing] != 1} {
                            set problem "stage0 rose at $time ns with pass1 [dict get $level pass1] and pass2\
                                [dict get $level pass2]"
                            break
                        }
                        if {$owner ne ""} {
                            set problem "stage0 rose at $time ns before the token of client $owner was acknowledged"
                            break
                        }
                        set owner [string index [lindex $passing 0] end]
                        dict incr figures stage0
                    }
                }
                rreq {
                    if {$rising} {dict incr figures tokens}
                }
            }
            dict set level $name $value
        }
        if {$problem ne ""} break
        foreach {first second} {grant1 grant2 pass1 pass2 ack1 ack2} {
            if {[dict get $level $first] && [dict get $level $second]} {
                set problem "$first and $second both high at $time ns"
                break
            }
        }
    }

    # counts against the pattern
    set count1 [llength [dict get $pattern client1]]
    set count2 [llength [dict get $pattern client2]]
    set total [expr {$count1 + $count2}]
    lassign [dict get $run end] kind at
    if {$problem eq "" && $kind ne "done"} {
        set problem [expr {$kind eq "cap" ? "the event cap was reached at $at ns" : "the block stopped, no end by the cap at $at ns"}]
        append problem ", after [dict get $figures requests1] of $count1 requests from client 1 and\
            [dict get $figures requests2] of $count2 from client 2"
    }
    if {$problem eq ""} {
        foreach {key wanted what} [list requests1 $count1 "requests from client 1" requests2 $count2 \
                "requests from client 2" acknowledges1 $count1 "acknowledges to client 1" acknowledges2 $count2 \
                "acknowledges to client 2" stage0 $total "rises of stage0" tokens $total "tokens out at rreq"] {
            if {[dict get $figures $key] != $wanted} {
                set problem "[dict get $figures $key] $what against $wanted"
                break
            }
        }
    }
    if {$problem eq ""} {
        foreach {key what} {handovers12 "handover from client 1 to 2" handovers21 "handover from client 2 to 1"
                same_step "pair of requests in one time step" apart_1ps "pair of requests 1 ps apart"
                back_to_back "back-to-back request"} {
            if {[dict get $figures $key] == 0} {
                set problem "the run holds no $what"
                break
            }
        }
    }
    return [list $figures $problem]
}

proc icarus_handshake::summary {figures} {
    dict with figures {}
    return "requests $requests1 and $requests2, acknowledges $acknowledges1 and $acknowledges2, stage0 rises $stage0,\
        tokens out $tokens, handovers $handovers12 from client 1 to 2 and $handovers21 from 2 to 1, $same_step pairs in\
        one step, $apart_1ps pairs 1 ps apart, $back_to_back back-to-back"
}
