source [file join [file dirname [file dirname [file normalize [info script]]]] char files.tcl]

namespace eval netlist {
    variable identifier {[A-Za-z_][A-Za-z0-9_$]*}
    variable keywords {module endmodule input output inout wire assign}
}

# An escaped identifier takes the name that OpenSTA, DEF and SPEF give it: a legal plain name
# loses its escape, and any other keeps its brackets, dividers and backslashes escaped, so
# that \a[3] stays apart from bit 3 of a bus a.
proc netlist::flat {escaped} {
    variable identifier
    set body [string range $escaped 1 end]
    if {[regexp "^$identifier\$" $body]} {
        return $body
    }
    return [regsub -all {[][/\\]} $body {\\&}]
}

# tokens with their lines
proc netlist::tokens {path text} {
    variable identifier

    # comments are blanked, not cut, so that line numbers hold
    regsub -all {//[^\n]*} $text {} text
    while {[set start [string first /* $text]] >= 0} {
        set end [string first */ $text [expr {$start + 2}]]
        if {$end < 0} {
            set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
            error "$path:$line: unclosed comment"
        }
        set comment [string range $text $start [expr {$end + 1}]]
        set text [string replace $text $start [expr {$end + 1}] [regsub -all {[^\n]} $comment { }]]
    }

    set tokens {}
    set line 1
    set previous 0
    foreach span [regexp -all -inline -indices "\\\\\\S+|$identifier|\[0-9\]+|\\S" $text] {
        lassign $span start end
        incr line [regexp -all \n [string range $text $previous $start]]
        set previous $start
        set word [string range $text $start $end]
        switch -regexp -- $word {
            {^\\} {set kind escaped; set word [flat $word]}
            {^[A-Za-z_]} {set kind word}
            {^[0-9]} {set kind number}
            default {set kind symbol}
        }
        lappend tokens [list $kind $word $line $start $end]
    }
    return [list $text $tokens]
}

# statements with their lines, text and tokens, endmodule on its own
proc netlist::statements {text tokens} {
    set statements {}
    set current {}
    foreach token $tokens {
        lassign $token kind word
        if {$kind eq "word" && $word eq "endmodule" && [llength $current] == 0} {
            lappend statements [statement $text [list $token] 1]
            continue
        }
        lappend current $token
        if {$kind eq "symbol" && $word eq ";"} {
            lappend statements [statement $text [lrange $current 0 end-1] 1]
            set current {}
        }
    }
    if {[llength $current] > 0} {
        lappend statements [statement $text $current 0]
    }
    return $statements
}

proc netlist::statement {text tokens closed} {
    if {[llength $tokens] == 0} {
        return [list 0 "" {} $closed]
    }
    set first [lindex $tokens 0]
    set last [lindex $tokens end]
    set written [string range $text [lindex $first 3] [lindex $last 4]]
    return [list [lindex $first 2] [regsub -all {\s+} $written " "] $tokens $closed]
}

# token matching within one statement
proc netlist::peek {state} {
    upvar $state cursor
    set token [lindex [dict get $cursor tokens] [dict get $cursor at]]
    return [lrange $token 0 1]
}

proc netlist::take {state {wanted ""}} {
    upvar $state cursor
    lassign [peek cursor] kind word
    if {$kind eq "" || ($wanted ne "" && !($kind eq "symbol" && $word eq $wanted))} {
        throw {NETLIST SYNTAX} ""
    }
    dict incr cursor at
    return $word
}

proc netlist::take_name {state} {
    upvar $state cursor
    variable keywords
    lassign [peek cursor] kind word
    if {$kind eq "escaped" || ($kind eq "word" && $word ni $keywords)} {
        dict incr cursor at
        return $word
    }
    throw {NETLIST SYNTAX} ""
}

proc netlist::at {state symbol} {
    upvar $state cursor
    lassign [peek cursor] kind word
    return [expr {$kind eq "symbol" && $word eq $symbol}]
}

proc netlist::finished {state} {
    upvar $state cursor
    return [expr {[dict get $cursor at] >= [llength [dict get $cursor tokens]]}]
}

proc netlist::number {state} {
    upvar $state cursor
    lassign [peek cursor] kind word
    if {$kind ne "number"} {
        throw {NETLIST SYNTAX} ""
    }
    dict incr cursor at
    return [scan $word %d]
}

# a net as written, with its bit select if any
proc netlist::reference {state} {
    upvar $state cursor
    set base [take_name cursor]
    if {![at cursor \[]} {
        return [list $base ""]
    }
    take cursor \[
    set index [number cursor]
    take cursor \]
    return [list $base $index]
}

proc netlist::range {state} {
    upvar $state cursor
    if {![at cursor \[]} {
        return ""
    }
    take cursor \[
    set high [number cursor]
    take cursor :
    set low [number cursor]
    take cursor \]
    return [list $high $low]
}

proc netlist::bits {base range} {
    if {$range eq ""} {
        return [list $base]
    }
    lassign $range first last
    set step [expr {$first <= $last ? 1 : -1}]
    set found {}
    for {set index $first} {$index != $last + $step} {incr index $step} {
        lappend found "$base\[$index\]"
    }
    return $found
}

# the words of one connection, up to its comma or the instance's closing parenthesis
proc netlist::piece {tokens start} {
    set depth 0
    set words {}
    foreach token [lrange $tokens $start end] {
        lassign $token kind word
        if {$kind eq "symbol"} {
            if {$word eq "("} {incr depth}
            if {$word eq ")" && [incr depth -1] < 0} break
            if {$word eq "," && $depth == 0} break
        }
        lappend words $word
    }
    return [join $words ""]
}

proc netlist::shown {reference} {
    lassign $reference base index
    return [expr {$index eq "" ? $base : "$base\[$index\]"}]
}

# one bit of a declared net
proc netlist::resolve {declared reference where what} {
    lassign $reference base index
    if {![dict exists $declared $base]} {
        error "$where: $what [shown $reference], which is not declared"
    }
    set range [dict get $declared $base range]
    if {$index eq ""} {
        if {$range ne ""} {
            error "$where: $what bus $base \[[join $range :]\], and one bit is taken"
        }
        return $base
    }
    if {$range eq ""} {
        error "$where: $what [shown $reference], but $base is not a bus"
    }
    lassign $range first last
    if {$index < min($first, $last) || $index > max($first, $last)} {
        error "$where: $what [shown $reference], outside $base \[[join $range :]\]"
    }
    return "$base\[$index\]"
}

proc netlist::read {path} {
    set text [charfiles::slurp $path "Verilog netlist"]
    lassign [tokens $path $text] text tokens
    set design [dict create path $path top "" ports {} directions {} nets {} instances {} cells {} pins {} \
        lines {} buses {} assigns {} merged {}]
    set header {}
    set declared {}
    set order {}
    set connections {}
    set assigns {}
    set ended 0
    set last 1
    if {[llength $tokens] > 0} {
        set last [lindex $tokens end 2]
    }

    foreach statement [statements $text $tokens] {
        lassign $statement line body words closed
        if {$body eq ""} continue
        set where "$path:$line"
        if {!$closed} {
            error "$where: '$body' has no ';'"
        }
        lassign [lindex $words 0] kind first
        if {$ended} {
            if {$kind eq "word" && $first eq "module"} {
                error "$where: module [lindex $words 1 1] follows [dict get $design top], and a netlist file holds one module"
            }
            error "$where: cannot read '$body' after endmodule"
        }
        set cursor [dict create tokens $words at 0]
        set problem ""
        try {
            if {[dict get $design top] eq ""} {
                if {$kind ne "word" || $first ne "module"} {
                    error "$where: cannot read '$body' where the module should start"
                }
                take cursor
                dict set design top [take_name cursor]
                set header_line $line
                if {[at cursor (]} {
                    take cursor (
                    while {![at cursor )]} {
                        set port [take_name cursor]
                        if {$port in $header} {
                            error "$where: port $port is listed twice"
                        }
                        lappend header $port
                        if {![at cursor )]} {take cursor ,}
                    }
                    take cursor )
                }
            } elseif {$kind eq "word" && $first eq "endmodule"} {
                take cursor
                set ended 1
            } elseif {$kind eq "word" && $first in {input output inout wire}} {
                take cursor
                set range [range cursor]
                while 1 {
                    set net [take_name cursor]
                    if {$first eq "wire"} {
                        if {[dict exists $declared $net]} {
                            error "$where: net $net is declared twice"
                        }
                        dict set declared $net [dict create range $range line $line]
                        lappend order $net
                    } elseif {$net ni $header} {
                        error "$where: cannot read '$body': '$net' is not a port of [dict get $design top]"
                    } elseif {[dict exists $declared $net direction]} {
                        error "$where: port $net is given a direction twice"
                    } elseif {[dict exists $declared $net]} {
                        error "$where: net $net is declared twice"
                    } else {
                        dict set declared $net [dict create range $range line $line direction $first]
                    }
                    if {[finished cursor]} break
                    take cursor ,
                }
            } elseif {$kind eq "word" && $first eq "assign"} {
                take cursor
                set left [reference cursor]
                take cursor =
                set right [reference cursor]
                lappend assigns [list $line $left $right]
            } else {
                set cell [take_name cursor]
                set instance [take_name cursor]
                if {$instance in [dict get $design instances]} {
                    error "$where: instance $instance appears twice"
                }
                take cursor (
                set pins {}
                while {![at cursor )]} {
                    set start [dict get $cursor at]
                    try {
                        take cursor .
                        set pin [take_name cursor]
                        take cursor (
                        set net ""
                        if {![at cursor )]} {
                            set net [reference cursor]
                        }
                        take cursor )
                    } trap {NETLIST SYNTAX} {} {
                        set problem "cannot read connection '[piece $words $start]' of $instance"
                        throw {NETLIST SYNTAX} ""
                    }
                    if {[dict exists $pins $pin]} {
                        error "$where: pin $pin of $instance is connected twice"
                    }
                    dict set pins $pin $net
                    if {![at cursor )]} {take cursor ,}
                }
                take cursor )
                dict lappend design instances $instance
                dict set design cells $instance $cell
                dict set design lines $instance $line
                dict set connections $instance $pins
            }
            if {![finished cursor]} {
                throw {NETLIST SYNTAX} ""
            }
        } trap {NETLIST SYNTAX} {} {
            if {$problem eq ""} {
                set problem "cannot read '$body'"
            }
            error "$where: $problem"
        }
    }

    if {[dict get $design top] eq ""} {
        error "$path:$last: no module"
    }
    if {!$ended} {
        error "$path:$last: module [dict get $design top] has no endmodule"
    }

    # ports, then wires, bit by bit
    foreach port $header {
        if {![dict exists $declared $port]} {
            error "$path:$header_line: port $port has no direction"
        }
        set entry [dict get $declared $port]
        foreach bit [bits $port [dict get $entry range]] {
            dict lappend design ports $bit
            dict lappend design nets $bit
            dict set design directions $bit [dict get $entry direction]
        }
    }
    foreach net $order {
        dict lappend design nets {*}[bits $net [dict get $declared $net range]]
    }
    dict for {net entry} $declared {
        if {[dict get $entry range] ne ""} {
            dict set design buses $net [dict get $entry range]
        }
    }

    # a joined net takes the name of the right-hand side, as in OpenROAD's database and SPEF
    set merged {}
    foreach entry $assigns {
        lassign $entry line left right
        set where "$path:$line"
        set left [resolve $declared $left $where "assign names"]
        set right [resolve $declared $right $where "assign names"]
        dict lappend design assigns [list $line $left $right]
        set from [expr {[dict exists $merged $left] ? [lindex [dict get $merged $left] 0] : $left}]
        set to [expr {[dict exists $merged $right] ? [lindex [dict get $merged $right] 0] : $right}]
        if {$from eq $to} continue
        dict for {net joined} $merged {
            if {[lindex $joined 0] eq $from} {
                dict set merged $net [list $to [lindex $joined 1]]
            }
        }
        dict set merged $from [list $to $line]
    }
    dict set design merged $merged

    foreach instance [dict get $design instances] {
        set where "$path:[dict get $design lines $instance]"
        set pins {}
        dict for {pin reference} [dict get $connections $instance] {
            set net ""
            if {$reference ne ""} {
                set net [name $design [resolve $declared $reference $where "$instance.$pin connects to"]]
            }
            dict set pins $pin $net
        }
        dict set design pins $instance $pins
    }
    return $design
}

# the one name of a net that assigns have joined to others
proc netlist::name {design net} {
    if {[dict exists $design merged $net]} {
        return [lindex [dict get $design merged $net] 0]
    }
    return $net
}

# line of the assign that joined a net to another, or ""
proc netlist::joined {design net} {
    if {[dict exists $design merged $net]} {
        return [lindex [dict get $design merged $net] 1]
    }
    return ""
}

# instance pins by net
proc netlist::connections {design} {
    set found {}
    foreach net [dict get $design nets] {dict set found $net {}}
    foreach instance [dict get $design instances] {
        dict for {pin net} [dict get $design pins $instance] {
            if {$net ne ""} {dict lappend found $net $instance:$pin}
        }
    }
    return $found
}
