package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator route.tcl]

# spacing checks

test route-space-179 {} -body {
    set a {m1 0 0 200 200 P}
    set b {m1 379 0 579 200 Q}
    list [llength [route::metal_conflicts [list $a $b]]] [llength [route::metal_conflicts [list $b $a]]]
} -result {1 1}

test route-space-180 {} -body {
    set a {m1 0 0 200 200 P}
    set b {m1 0 380 200 580 Q}
    list [llength [route::metal_conflicts [list $a $b]]] [llength [route::metal_conflicts [list $b $a]]]
} -result {0 0}

test route-space-same-net {} -body {
    set a {m1 0 0 200 200 P}
    list [llength [route::metal_conflicts [list $a {m1 210 0 400 200 P}]]] \
        [llength [route::metal_conflicts [list $a {m1 100 100 300 300 P}]]]
} -result {0 0}

test route-separation-diagonal {} -body {
    format %.1f [route::separation {m1 0 0 200 200 P} {m1 330 330 500 500 Q}]
} -result 183.8

test route-space-diagonal-179.6 {dx = dy = 127} -body {
    llength [route::metal_conflicts {{m1 0 0 200 200 P} {m1 327 327 500 500 Q}}]
} -result 1

test route-space-diagonal-181.0 {dx = dy = 128} -body {
    llength [route::metal_conflicts {{m1 0 0 200 200 P} {m1 328 328 500 500 Q}}]
} -result 0

cleanupTests
