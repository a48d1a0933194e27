namespace eval logic {
    variable best {}
}

proc logic::pattern {width value} {
    return [format %0*b $width $value]
}

proc logic::combine {first second} {
    set position -1
    for {set index 0} {$index < [string length $first]} {incr index} {
        set one [string index $first $index]
        set other [string index $second $index]
        if {$one eq $other} continue
        if {$one eq "-" || $other eq "-" || $position >= 0} {
            return ""
        }
        set position $index
    }
    if {$position < 0} {
        return ""
    }
    return [string replace $first $position $position -]
}

proc logic::primes {terms} {
    set primes {}
    while {[llength $terms]} {
        set merged {}
        set used {}
        foreach first $terms {
            foreach second $terms {
                set joined [combine $first $second]
                if {$joined ne ""} {
                    lappend merged $joined
                    lappend used $first $second
                }
            }
        }
        foreach term $terms {
            if {$term ni $used} {lappend primes $term}
        }
        set terms [lsort -unique $merged]
    }
    return [lsort -unique $primes]
}

proc logic::covers {product minterm} {
    return [string match [string map {- ?} $product] $minterm]
}

proc logic::literals {products} {
    return [string length [string map {- ""} [join $products ""]]]
}

# products in input order, true literals ahead of inverted ones ahead of absent ones
proc logic::arrange {products} {
    set keys [lsort [lmap product $products {string map {1 a 0 b - c} $product}]]
    return [lmap key $keys {string map {a 1 b 0 c -} $key}]
}

# least cover by branch and bound: fewest products, then fewest literals
proc logic::search {primes uncovered chosen} {
    variable best
    if {[llength $uncovered] == 0} {
        set chosen [arrange $chosen]
        if {$best eq ""
            || [llength $chosen] < [llength $best]
            || ([llength $chosen] == [llength $best] && [literals $chosen] < [literals $best])
            || ([llength $chosen] == [llength $best] && [literals $chosen] == [literals $best]
                && [string compare $chosen $best] < 0)} {
            set best $chosen
        }
        return
    }
    if {$best ne "" && [llength $chosen] >= [llength $best]} return

    set fewest ""
    foreach minterm $uncovered {
        set over {}
        foreach prime $primes {
            if {[covers $prime $minterm]} {lappend over $prime}
        }
        if {$fewest eq "" || [llength $over] < [llength $fewest]} {
            set fewest $over
        }
    }
    foreach prime $fewest {
        set rest {}
        foreach minterm $uncovered {
            if {![covers $prime $minterm]} {lappend rest $minterm}
        }
        search $primes $rest [linsert $chosen end $prime]
    }
}

proc logic::sum_of_products {names ones} {
    variable best
    set width [llength $names]
    if {[llength $ones] == 0} {return 0}
    if {[llength $ones] == (1 << $width)} {return 1}

    set minterms [lmap value $ones {pattern $width $value}]
    set best ""
    search [primes $minterms] $minterms {}
    set products $best

    set terms {}
    foreach product $products {
        set factors {}
        foreach name $names bit [split $product ""] {
            switch -- $bit {
                1 {lappend factors $name}
                0 {lappend factors !$name}
            }
        }
        set term [join $factors *]
        if {[llength $products] > 1 && [llength $factors] > 1} {
            set term ($term)
        }
        lappend terms $term
    }
    return [join $terms +]
}
