source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval mutex {
    # a grant is given above the first share of the supply, and the loser must stay below the second
    variable given_pct 90
    variable quiet_pct 10

    # the log-linear part ends at the first skew whose delay lies further than this share of tau off the line
    variable straight 0.1
    variable fit_least 4

    variable levels {g1_end g2_end g1_peak g2_peak}
    variable timings {delay_g1 delay_g2 grow_low grow_high}
}

# four significant digits, written out without an exponent
proc mutex::femtoseconds {value} {
    if {$value == 0} {return 0}
    set places [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    set text [format %.*f $places [format %.4g $value]]
    if {[string first . $text] >= 0} {set text [string trimright [string trimright $text 0] .]}
    return $text
}

# one point of a sweep: its skews in fs, levels in V and times in s, "failed" where no crossing was found
proc mutex::point {points name} {
    variable levels
    variable timings
    set found [dict get $points $name]
    set where " at point $name"
    set values [ngspice::pick $found [concat {skew_fs balance_fs offset_fs} $levels $timings] $where]
    foreach key [concat {skew_fs balance_fs offset_fs} $levels] {
        if {[dict get $values $key] eq "failed"} {error "ngspice log: $key failed$where"}
    }
    return $values
}

# the grants of one point: the winner, whether exactly one grant was given, and the loser's peak
proc mutex::judge {values vdd} {
    variable given_pct
    variable quiet_pct
    set given [expr {$vdd * $given_pct / 100.0}]
    set quiet [expr {$vdd * $quiet_pct / 100.0}]
    set one [dict get $values g1_end]
    set two [dict get $values g2_end]
    set winner [expr {$one > $two ? "g1" : "g2"}]
    set loser [expr {$winner eq "g1" ? "g2" : "g1"}]
    set peak [expr {max([dict get $values ${loser}_peak], [dict get $values ${loser}_end])}]
    set good [expr {[dict get $values ${winner}_end] > $given && $peak < $quiet}]
    return [dict create winner $winner good $good peak $peak]
}

# least squares of delay in ps against the log of the skew from s0 in fs, with its rms residual
proc mutex::line {samples} {
    set count [llength $samples]
    set sum_x 0.0
    set sum_y 0.0
    foreach sample $samples {
        lassign $sample offset delay
        set sum_x [expr {$sum_x + log($offset)}]
        set sum_y [expr {$sum_y + $delay}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach sample $samples {
        lassign $sample offset delay
        set dx [expr {log($offset) - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($delay - $mean_y)}]
    }
    if {$sxx == 0} {return ""}
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set squares 0.0
    foreach sample $samples {
        lassign $sample offset delay
        set squares [expr {$squares + ($delay - $intercept - $slope * log($offset)) ** 2}]
    }
    return [list [expr {-$slope}] $intercept [expr {sqrt($squares / $count)}]]
}

# Points are taken from the smallest skew from s0 outwards, a whole skew (both sides) at a
# time, and the first skew that leaves the line through those before it ends the fit.
proc mutex::fit {samples} {
    variable straight
    variable fit_least
    set groups [dict create]
    foreach sample [lsort -real -index 0 $samples] {
        dict lappend groups [format %.4g [lindex $sample 0]] $sample
    }
    set magnitudes [dict keys $groups]
    if {[llength $magnitudes] < 2} {
        return [dict create refused "the delay is known at [llength $magnitudes] skew from s0, fewer than 2"]
    }
    set taken [concat [dict get $groups [lindex $magnitudes 0]] [dict get $groups [lindex $magnitudes 1]]]
    set result [line $taken]
    foreach magnitude [lrange $magnitudes 2 end] {
        lassign $result tau intercept
        if {$tau <= 0} break
        set off 0
        foreach sample [dict get $groups $magnitude] {
            lassign $sample offset delay
            if {abs($delay - $intercept + $tau * log($offset)) > $straight * $tau} {set off 1}
        }
        if {$off} break
        lappend taken {*}[dict get $groups $magnitude]
        set result [line $taken]
    }
    lassign $result tau intercept residual
    if {$tau <= 0} {
        return [dict create refused "the delay does not grow as the skew from s0 shrinks"]
    }
    if {[llength $taken] < $fit_least} {
        return [dict create refused "[llength $taken] log-linear points, fewer than $fit_least"]
    }
    set offsets [lmap sample $taken {lindex $sample 0}]
    return [dict create tau $tau residual $residual points [llength $taken] \
        from [tcl::mathfunc::min {*}$offsets] to [tcl::mathfunc::max {*}$offsets]]
}

# the figures of one run
proc mutex::figures {log vdd} {
    if {![ngspice::number $vdd] || $vdd <= 0} {error "the supply is '$vdd', not a voltage above 0"}
    set points [ngspice::points $log]
    set settings [ngspice::pick [dict get $points ""] {growth_low_mv growth_high_mv resolution_fs zero_points balance_points} ""]
    dict for {key value} $settings {
        if {$value eq "failed" || $value <= 0} {error "ngspice log: $key reads '$value', not a number above 0"}
    }

    # every point of both sweeps, in the deck's order
    set sweeps [dict create zero {} bisect {} balance {}]
    dict for {name found} $points {
        if {$name eq ""} continue
        if {![regexp {^(zero|bisect|balance)_([0-9]+)$} $name -> sweep number]} {error "ngspice log: unknown point $name"}
        if {$number != [llength [dict get $sweeps $sweep]] + 1} {error "ngspice log: point $name is out of order"}
        dict lappend sweeps $sweep $name
    }
    foreach sweep {zero balance} {
        set count [llength [dict get $sweeps $sweep]]
        if {$count != [dict get $settings ${sweep}_points]} {
            error "ngspice log: $count points of the sweep around $sweep, where the deck has [dict get $settings ${sweep}_points]"
        }
    }

    # grants at every point of both sweeps
    set errors 0
    set worst ""
    set notes {}
    set judged {}
    foreach sweep {zero balance} {
        foreach name [dict get $sweeps $sweep] {
            set values [point $points $name]
            set verdict [judge $values $vdd]
            dict set judged $name [dict merge $values $verdict]
            if {![dict get $verdict good]} {
                incr errors
                lappend notes "grant error at $name (skew [femtoseconds [dict get $values skew_fs]] fs): G1 ends at\
                    [bench::percent [dict get $values g1_end] $vdd] % and peaks at [bench::percent [dict get $values g1_peak] $vdd] %,\
                    G2 ends at [bench::percent [dict get $values g2_end] $vdd] % and peaks at [bench::percent [dict get $values g2_peak] $vdd] %"
            }
            if {$worst eq "" || [dict get $verdict peak] > $worst} {set worst [dict get $verdict peak]}
        }
    }
    set figures [dict create grant_errors $errors]

    # least skew: every larger skew around zero, in both orders, gives exactly one grant
    set magnitudes [dict create]
    foreach name [dict get $sweeps zero] {
        set magnitude [expr {abs([dict get $judged $name skew_fs])}]
        set key [femtoseconds $magnitude]
        if {![dict exists $magnitudes $key]} {dict set magnitudes $key 1}
        if {![dict get $judged $name good]} {dict set magnitudes $key 0}
    }
    set least ""
    foreach key [lsort -real -decreasing [dict keys $magnitudes]] {
        if {![dict get $magnitudes $key]} break
        set least $key
    }
    if {$least ne ""} {
        dict set figures least_skew_fs $least
    } else {
        lappend notes "the largest skew around zero already gives a grant error, so least_skew_fs is not printed"
    }
    dict set figures loser_peak_pct [bench::percent $worst $vdd]

    # s0 is the same at every point around it
    set balances [lsort -unique [lmap name [dict get $sweeps balance] {dict get $judged $name balance_fs}]]
    if {[llength $balances] != 1} {error "ngspice log: the points around s0 disagree on s0 ([join $balances {, }] fs)"}
    set balance [lindex $balances 0]
    set resolution [dict get $settings resolution_fs]

    # the winner must lie on the side of s0 that its request leads
    set sides 0
    set samples {}
    set growth {}
    foreach sweep {zero balance} {
        foreach name [dict get $sweeps $sweep] {
            set values [dict get $judged $name]
            set offset [expr {[dict get $values skew_fs] - $balance}]
            if {$sweep eq "balance"} {set offset [dict get $values offset_fs]}
            if {abs($offset) <= $resolution} continue
            set side [expr {$offset > 0 ? "g1" : "g2"}]
            if {[dict get $values winner] ne $side} {
                incr sides
                lappend notes "[string toupper [dict get $values winner]] wins at $name, [femtoseconds $offset] fs from s0"
            }
            if {$sweep ne "balance"} continue
            set delay [dict get $values delay_[dict get $values winner]]
            if {$delay ne "failed"} {lappend samples [list [expr {abs($offset)}] [expr {$delay * 1e12}]]}
            if {[dict get $values grow_low] ne "failed" && [dict get $values grow_high] ne "failed"} {
                dict lappend growth [femtoseconds [expr {abs($offset)}]] \
                    [expr {([dict get $values grow_high] - [dict get $values grow_low]) * 1e12}]
            }
        }
    }

    # tau by the fit and by node growth at the smallest skew from s0
    set fit [fit $samples]
    if {[dict exists $fit refused]} {
        lappend notes "no tau fit: [dict get $fit refused]"
    } else {
        dict set figures tau_ps [format %.3f [dict get $fit tau]]
    }
    dict set figures s0_fs [format %.2f $balance]
    if {![dict exists $fit refused]} {
        dict set figures fit_from_fs [femtoseconds [dict get $fit from]]
        dict set figures fit_to_fs [femtoseconds [dict get $fit to]]
        dict set figures fit_points [dict get $fit points]
        dict set figures fit_residual_ps [format %.3f [dict get $fit residual]]
    }
    set ratio [expr {log([dict get $settings growth_high_mv] / double([dict get $settings growth_low_mv]))}]
    if {[dict size $growth] == 0} {
        lappend notes "no point around s0 crosses both growth levels, so tau_growth_ps is not printed"
    } else {
        set nearest [lindex [lsort -real [dict keys $growth]] 0]
        set times [dict get $growth $nearest]
        set mean [expr {[tcl::mathop::+ {*}$times] / [llength $times] / $ratio}]
        dict set figures tau_growth_ps [format %.3f $mean]
        lappend notes "tau_growth_ps from [llength $times] points $nearest fs from s0, between\
            [dict get $settings growth_low_mv] and [dict get $settings growth_high_mv] mV"
    }
    dict set figures side_errors $sides
    dict set figures bisections [llength [dict get $sweeps bisect]]
    return [dict create figures $figures notes $notes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::script mutex_post {bench::post mutex::figures}
}
