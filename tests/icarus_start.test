package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root tests cases handshake_start.v]
set work [file normalize [file join [temporaryDirectory] icarus-start]]
file mkdir $work

proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc put {path data} {
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    return $path
}

proc built {args} {
    set path [file join $::root {*}$args]
    if {![file exists $path]} {
        error "[file join {*}$args] is missing, run make blocks and make models first"
    }
    return $path
}

# a scratch copy of the bench with one piece of text replaced, and the piece must be there
proc altered {name from to} {
    set data [text $::bench]
    if {[string first $from $data] < 0} {
        error "the bench holds no '$from'"
    }
    return [put [file join $::work $name] [string map [list $from $to] $data]]
}

# the bench on the routed block with the cells' models; the netlist takes the bench's timescale
proc simulate {bench {netlist {}}} {
    if {$netlist eq ""} {set netlist [built build blocks handshake handshake.v]}
    set models [lmap cell {MUTEX2X1 NAND2X1 C2X1 C2PX1 INVX1 TIE TAP FILL1} {built build verilog $cell.v}]
    set compiled [file join $::work bench.vvp]
    file delete $compiled
    set status [catch {exec iverilog -g2005 -gspecify -o $compiled $bench $netlist {*}$models 2>@1} output]
    set remarks [lsearch -all -inline -not -glob [split [string trim $output] \n] {*: warning: Choosing typ expression.}]
    set remarks [lsearch -all -inline -not -exact $remarks {child process exited abnormally}]
    if {$status || [llength $remarks] > 0} {
        error "iverilog: [join [lrange $remarks 0 2] { / }]"
    }
    if {[catch {exec vvp -n $compiled 2>@1} output]} {
        error "vvp: $output"
    }
    return [string trim $output]
}

# the literal blocks of an reStructuredText file, each as its lines with the indent taken off
proc literal_blocks {path} {
    set blocks {}
    set block {}
    set state text
    foreach line [split [text $path] \n] {
        if {$state eq "text"} {
            if {[regexp {::$} $line]} {set state opened}
        } elseif {$state eq "opened"} {
            if {[string trim $line] ne ""} {set state text}
            if {[string trim $line] eq ""} {set state inside}
        } elseif {[string trim $line] eq "" || [string match " *" $line]} {
            lappend block [string trim $line]
        } else {
            lappend blocks [lsearch -all -inline -not -exact $block ""]
            set block {}
            set state [expr {[regexp {::$} $line] ? "opened" : "text"}]
        }
    }
    if {$state eq "inside"} {lappend blocks [lsearch -all -inline -not -exact $block ""]}
    return $blocks
}

test icarus_start-empty {the routed block started empty runs one four-phase cycle with no x} -body {
    simulate $bench
} -result [join {
    {start ack1=0 ack2=0 pass1=0 lack=0 c1=0 c2=0 rreq=0 free=1111}
    {full ack1=1 ack2=0 pass1=1 lack=1 c1=1 c2=1 rreq=1 free=1000}
    {taken ack1=1 ack2=0 pass1=1 lack=1 c1=1 c2=1 rreq=1 free=0000}
    {emptied ack1=0 ack2=0 pass1=0 lack=0 c1=0 c2=0 rreq=0 free=0111}
    {idle ack1=0 ack2=0 pass1=0 lack=0 c1=0 c2=0 rreq=0 free=1111}} \n]

test icarus_start-none {with no start every stage stays at x} -body {
    set data [text $bench]
    set first [string first "    // every stage empty" $data]
    set last [string first "    task show" $data]
    simulate [put [file join $work none.v] [string replace $data $first [expr {$last - 1}]]]
} -result [join {
    {start ack1=x ack2=x pass1=x lack=x c1=x c2=x rreq=x free=1xxx}
    {full ack1=x ack2=x pass1=x lack=x c1=x c2=x rreq=x free=1xxx}
    {taken ack1=x ack2=x pass1=x lack=x c1=x c2=x rreq=x free=0xxx}
    {emptied ack1=x ack2=x pass1=x lack=x c1=x c2=x rreq=x free=0xxx}
    {idle ack1=x ack2=x pass1=x lack=x c1=x c2=x rreq=x free=1xxx}} \n]

test icarus_start-outputs-only {forcing only the C-element outputs leaves x after the release} -body {
    set path [altered outputs.v "        force dut.idle = 1'b0;\n        force dut.merged = 1'b0;\n        force dut.free = 4'b0000;\n        #5 force dut.idle = 1'b1;\n        force dut.free = 4'b1111;\n" "        #5;\n"]
    set path [put $path [string map [list "        release dut.idle;\n        release dut.merged;\n        release dut.free;\n" ""] [text $path]]]
    lindex [split [simulate $path] \n] 0
} -result {start ack1=x ack2=x pass1=x lack=x c1=x c2=x rreq=x free=1xxx}

test icarus_start-doc {the start in the block flow document is the bench's, line for line} -body {
    set snippets [lsearch -all -inline [literal_blocks [file join $root doc flow.rst]] {*force dut.*}]
    if {[llength $snippets] != 1} {
        error "[llength $snippets] literal blocks of the document force nets, one expected"
    }
    set lines [lmap line [split [text $bench] \n] {string trim $line}]
    set snippet [lindex $snippets 0]
    set at [lsearch -exact $lines [lindex $snippet 0]]
    expr {$at >= 0 && [lrange $lines $at [expr {$at + [llength $snippet] - 1}]] eq $snippet}
} -result 1

test icarus_start-literal-blocks {literal blocks are read up to the first line without an indent} -body {
    literal_blocks [put [file join $work blocks.rst] "Text::\n\n    one\n\n    two\nText\n\n::\n\n  three\n"]
} -result {{one two} three}

test icarus_start-no-netlist {a missing routed netlist is an error} -body {
    simulate $bench [file join $work none]
} -returnCodes error -match glob -result {iverilog: *none*}

file delete -force $work
cleanupTests
