package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char logic.tcl]

test logic-and {one product} -body {
    logic::sum_of_products {A B} {3}
} -result {A*B}

test logic-exclusive-or {two products that share no literal} -body {
    logic::sum_of_products {A B} {1 2}
} -result {(A*!B)+(!A*B)}

test logic-majority {three primes, each needed} -body {
    logic::sum_of_products {A B C} {3 5 6 7}
} -result {(A*B)+(A*C)+(B*C)}

test logic-nand {single literals stand without brackets} -body {
    logic::sum_of_products {A B} {0 1 2}
} -result {!A+!B}

test logic-four-inputs {a cover of four minterms each} -body {
    logic::sum_of_products {A B C D} {0 2 5 7 8 10 13 15}
} -result {(B*D)+(!B*!D)}

test logic-constants {no minterm gives 0 and every minterm gives 1} -body {
    list [logic::sum_of_products {A B} {}] [logic::sum_of_products {A B} {0 1 2 3}]
} -result {0 1}

test logic-combine {terms one bit apart merge, others do not} -body {
    list [logic::combine 101 100] [logic::combine 101 010] [logic::combine 1-1 1-0] [logic::combine 1-1 11-] [logic::combine 11 11]
} -result {10- {} 1-- {} {}}

test logic-primes {the primes of A*B + A*!B + !A*B} -body {
    logic::primes {11 10 01}
} -result {-1 1-}

test logic-arrange {true literals ahead of inverted ones ahead of absent ones} -body {
    logic::arrange {-1 01 1- 10}
} -result {10 1- 01 -1}

cleanupTests
