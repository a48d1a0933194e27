set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] generator topology.tcl]
source [file join [file dirname $here] char ngspice.tcl]
source [file join $here mutex_post.tcl]

namespace eval mutex {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches mutex.sp]

    variable defaults {
        -cell MUTEX2X1
        -zero_fs {100000 1}
        -zero_per_decade 2
        -balance_fs {10000 1}
        -balance_per_decade 3
        -resolution_fs 0.01
        -bisections 40
        -edge_ps 200
        -ramp_ps 50
        -stop_ns 2
        -step_ps 2
        -load_ff 5
        -settle_ps 100
        -growth_mv {20 200}
    }
}

# the deck's node for each port: requests r1 r2, grants g1 g2, then the supplies
proc mutex::nodes {name circuit} {
    set nodes [bench::arbiter mutex $name $circuit]
    foreach net {Q1 Q2} {
        if {$net ni [dict get $circuit nets]} {error "$name has no latch node $net for the growth probe"}
    }
    return $nodes
}

proc mutex::positive {option value} {
    if {![ngspice::number $value] || $value <= 0} {
        error "$option must be a number above 0, not '$value'"
    }
    return $value
}

# skew magnitudes in s, from the larger limit down in equal logarithmic steps
proc mutex::sweep {option limits per_decade} {
    if {[llength $limits] != 2} {error "$option takes two skews in fs, the larger first: '$limits'"}
    lassign $limits from to
    foreach value $limits {
        if {![ngspice::number $value] || $value < 0} {
            error "$option: '$value' is not a skew in fs"
        }
        if {$value == 0} {
            error "$option: a skew of 0 fs cannot be a step of a logarithmic sweep"
        }
    }
    if {$from <= $to} {
        error "$option {$limits}: the sweep runs down, so its first skew must be the larger"
    }
    if {![string is integer -strict $per_decade] || $per_decade < 1} {
        error "$option: '$per_decade' steps a decade is not a whole number above 0"
    }
    set steps [expr {$per_decade * log10(double($from) / $to)}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$option {$limits}: [format %.3g [expr {log10(double($from) / $to)}]] decades is no whole number of steps at $per_decade a decade"
    }
    set skews {}
    for {set step 0} {$step <= round($steps)} {incr step} {
        lappend skews [format %.4g [expr {$from * 1e-15 * pow(10, -double($step) / $per_decade)}]]
    }
    return $skews
}

proc mutex::options {arguments} {
    variable defaults
    set options [bench::options $defaults $arguments]
    foreach key {-resolution_fs -edge_ps -ramp_ps -settle_ps -stop_ns -step_ps -load_ff} {
        positive $key [dict get $options $key]
    }
    set bisections [dict get $options -bisections]
    if {![string is integer -strict $bisections] || $bisections < 1} {
        error "-bisections must be a whole number above 0, not '$bisections'"
    }
    set growth [dict get $options -growth_mv]
    if {[llength $growth] != 2} {error "-growth_mv takes two levels in mV, the lower first: '$growth'"}
    foreach level $growth {positive -growth_mv $level}
    if {[lindex $growth 0] >= [lindex $growth 1]} {
        error "-growth_mv {$growth}: the lower level must come first"
    }
    set settled [expr {[dict get $options -edge_ps] + [dict get $options -ramp_ps] + [dict get $options -settle_ps]}]
    if {$settled >= [dict get $options -stop_ns] * 1000} {
        error "-stop_ns [dict get $options -stop_ns] ends before the requests have settled at $settled ps"
    }
    return $options
}

# one run of the transient; the grant whose level ends higher is taken as the winner
proc mutex::run {point tran settled low high} {
    return [list \
        "  echo point $point" \
        "  reset" \
        "  $tran" \
        "  let last = length(time) - 1" \
        "  let lead = v(g1)\[last\] - v(g2)\[last\]" \
        "  meas tran growth_base find v(differ) at=${settled}p" \
        "  let growth = abs(v(differ) - growth_base)" \
        "  meas tran grow_low when growth=$low rise=1 td=${settled}p" \
        "  meas tran grow_high when growth=$high rise=1 td=${settled}p"]
}

proc mutex::deck {args} {
    set options [options $args]
    set name [dict get $options -cell]
    lassign [bench::description $name] path circuit
    set nodes [nodes $name $circuit]
    set zero [sweep -zero_fs [dict get $options -zero_fs] [dict get $options -zero_per_decade]]
    set around [sweep -balance_fs [dict get $options -balance_fs] [dict get $options -balance_per_decade]]
    set zero_points [concat $zero [lmap skew $zero {string cat - $skew}]]
    set balance_points [concat $around [lmap skew $around {string cat - $skew}]]

    # the earlier request of the widest skew must still start from 0
    set widest [lindex $zero 0]
    if {[dict get $options -edge_ps] * 1e-12 <= $widest / 2} {
        error "-edge_ps [dict get $options -edge_ps] leaves no room for half the widest skew of [expr {$widest * 1e12}] ps"
    }

    set stop [dict get $options -stop_ns]
    set step [dict get $options -step_ps]
    set tran "tran 1p [expr {$stop * 1000 + 1}]p 0 ${step}p"
    set resolution [expr {[dict get $options -resolution_fs] * 1e-15}]
    lassign [dict get $options -growth_mv] growth_low growth_high
    set settled [expr {[dict get $options -edge_ps] + [dict get $options -ramp_ps] + [dict get $options -settle_ps]}]
    set growth [list $settled [expr {$growth_low / 1000.0}] [expr {$growth_high / 1000.0}]]
    set load [dict get $options -load_ff]

    set lines [list \
        "* generated by benches/mutex.tcl from [bench::source_name $path]: request skew sweeps of $name around zero and around its balance skew s0" \
        "* R2 rises later than R1 by the skew s. The balance skew s0, at which neither request leads, is found by bisection in every run," \
        "* so that a mismatch sample is swept around its own s0. Grant levels are read at the stop time and as maxima over the whole run." \
        "" \
        "* A 1 TOhm shunt on every node keeps the growth probe defined when a layout fault leaves xdut.q1 or xdut.q2" \
        "* unnamed, so that such a run still reports its grants instead of stopping on a singular matrix." \
        ".option rshunt=1e12" \
        ".param edge=[dict get $options -edge_ps]p ramp=[dict get $options -ramp_ps]p stop=${stop}n" \
        ".param balance=0 trim=0 offset=0 skew={balance+trim+offset}" \
        "" \
        "vdd vdd 0 {vdd}" \
        "" \
        "* The requests are behavioural ramps without breakpoints. PWL corners less than a femtosecond apart" \
        "* stop ngspice with a time step too small, which the bisection would reach near a zero skew." \
        "br1 r1 0 v={vdd}*min(max((time-edge+skew/2)/ramp,0),1)" \
        "br2 r2 0 v={vdd}*min(max((time-edge-skew/2)/ramp,0),1)" \
        "xdut [join $nodes { }] $name" \
        "" \
        "* each grant drives a C2X1 input (3.3 fF at tt) and some 10 um of wire" \
        "cg1 g1 0 ${load}f" \
        "cg2 g2 0 ${load}f" \
        "" \
        "* the later request, for the winner's delay" \
        "blater later 0 v=min(v(r1),v(r2))" \
        "" \
        "* The latch nodes' growth is taken from their difference once the requests have settled, because" \
        "* mismatch holds a balanced latch with its nodes some 20 mV apart." \
        "bdiffer differ 0 v=v(xdut.q1)-v(xdut.q2)" \
        "" \
        ".meas tran skew_fs param='skew*1e15'" \
        ".meas tran balance_fs param='(balance+trim)*1e15'" \
        ".meas tran offset_fs param='offset*1e15'" \
        ".meas tran g1_end find v(g1) at={stop}" \
        ".meas tran g2_end find v(g2) at={stop}" \
        ".meas tran g1_peak max v(g1)" \
        ".meas tran g2_peak max v(g2)" \
        ".meas tran delay_g1 trig v(later) val={vdd/2} rise=1 targ v(g1) val={vdd/2} rise=1" \
        ".meas tran delay_g2 trig v(later) val={vdd/2} rise=1 targ v(g2) val={vdd/2} rise=1" \
        "" \
        ".control" \
        "set num_threads=1" \
        "echo growth_low_mv = $growth_low" \
        "echo growth_high_mv = $growth_high" \
        "echo resolution_fs = [dict get $options -resolution_fs]" \
        "echo zero_points = [llength $zero_points]" \
        "echo balance_points = [llength $balance_points]" \
        "" \
        "* sweep around zero; G1 wins above s0, so each point narrows the bracket low .. high" \
        "let low = -$widest" \
        "let high = $widest" \
        "let index = 0" \
        "foreach value [join $zero_points { }]" \
        "  let index = index + 1" \
        "  alterparam offset = \$value"]
    lappend lines {*}[run "zero_\$&index" $tran {*}$growth] \
        "  let skew_now = \$value" \
        "  if skew_now gt low" \
        "    if skew_now lt high" \
        "      if lead gt 0" \
        "        let high = skew_now" \
        "      else" \
        "        let low = skew_now" \
        "      end" \
        "    end" \
        "  end" \
        "  destroy all" \
        "end" \
        "" \
        "* bisection; ngspice hands a value on with six digits, so the rest goes to trim" \
        "let count = 0" \
        "while high - low gt $resolution" \
        "  let count = count + 1" \
        "  if count gt [dict get $options -bisections]" \
        "    break" \
        "  end" \
        "  let middle = (low + high) / 2" \
        "  set coarse = \"\$&middle\"" \
        "  let fine = middle - (\$coarse)" \
        "  alterparam balance = \$coarse" \
        "  alterparam trim = \$&fine" \
        "  alterparam offset = 0"
    lappend lines {*}[run "bisect_\$&count" $tran {*}$growth] \
        "  if lead gt 0" \
        "    let high = middle" \
        "  else" \
        "    let low = middle" \
        "  end" \
        "  destroy all" \
        "end" \
        "" \
        "* sweep around s0" \
        "let middle = (low + high) / 2" \
        "set coarse = \"\$&middle\"" \
        "let fine = middle - (\$coarse)" \
        "alterparam balance = \$coarse" \
        "alterparam trim = \$&fine" \
        "let index = 0" \
        "foreach value [join $balance_points { }]" \
        "  let index = index + 1" \
        "  alterparam offset = \$value"
    lappend lines {*}[run "balance_\$&index" $tran {*}$growth] \
        "  destroy all" \
        "end" \
        "quit" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# the cell's schematic with its transistors as the kit's subcircuits
proc mutex::schematic {path cell} {
    set lines {}
    foreach line [split [charfiles::slurp $path schematic] \n] {
        if {[string match -nocase {m*} $line]} {set line X$line}
        lappend lines $line
    }
    charfiles::subcircuit $path $cell schematic
    return [join $lines \n]\n
}

# the bench's deck run with ngspice on the extracted cell, or on its schematic before it is drawn
proc mutex::simulate {corner_name folder args} {
    variable root
    set netlist ""
    set options {}
    foreach {key value} $args {
        if {$key eq "-netlist"} {set netlist $value} else {lappend options $key $value}
    }
    set corner [corners::corner $corner_name]
    set text [deck {*}$options]
    set name [dict get [options $options] -cell]
    set folder [file normalize $folder]
    if {$netlist eq ""} {
        set netlist [file join $root build extracted $name.spice]
        if {![file readable $netlist]} {set netlist [file join $root build cdl $name.cdl]}
    }
    if {![file readable $netlist]} {error "no netlist of $name at $netlist, run make first"}
    set include $netlist
    if {[string match -nocase *.cdl $netlist]} {
        set include [file join [file dirname $folder] [file tail $folder].cdl.sp]
        charfiles::put $include [schematic $netlist $name]
    } else {
        charfiles::subcircuit $netlist $name netlist
    }

    set body [split [string trimright $text \n] \n]
    set header [list [lindex $body 0] [ngspice::models $corner] ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" ".include $include"]
    set log [ngspice::run $folder [join [concat $header [lrange $body 1 end]] \n]\n]
    return [figures $log [dict get $corner vdd]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::script mutex {bench::write_deck mutex::deck $mutex::deck $argv}
}
