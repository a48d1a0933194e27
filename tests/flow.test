package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [file join [temporaryDirectory] pnr-runs]]
file mkdir $work

# runs flow/pnr.tcl on a block file; stderr joins the result, so that only the exit status makes an error,
# and a run that never ends fails after 10 minutes
proc pnr {block out args} {
    set changes [concat [list BLOCK $block OUT $out] $args]
    set saved [dict create]
    foreach {name value} $changes {
        if {[info exists ::env($name)]} {dict set saved $name $::env($name)}
        set ::env($name) $value
    }
    set status [catch {exec timeout 600 openroad -exit -no_init [file join $::root flow pnr.tcl] 2>@1} log]

    # element by element, because unsetting the whole array cuts it from the environment
    foreach {name value} $changes {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    if {$status} {
        set failures [lsearch -all -inline [split $log \n] {pnr: *}]
        return -code error [expr {$failures eq "" ? [lindex [split $log \n] end] : [lindex $failures end]}]
    }
    return $log
}

proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc case {name body} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $body
    close $handle
    return $path
}

# rows and placed cells of a DEF, in DEF units
proc def_rows {def} {
    set rows {}
    foreach {- x y count step} [regexp -all -inline {ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+)} $def] {
        lappend rows [list $x $y [expr {$x + $count * $step}]]
    }
    return $rows
}

proc def_cells {def master} {
    return [regexp -all -inline "\\- \\S+ $master \[^;\]*\\( (\\d+) (\\d+) \\)" $def]
}

# wire length by layer, summed over the segments of the DEF's routed nets in DEF units
proc def_wire_length {def} {
    set nets [string range $def [string first "\nNETS " $def] [string first "\nEND NETS" $def]]
    set lengths [dict create]
    set words [regexp -all -inline {\S+} $nets]
    set layer ""
    set last ""
    set count [llength $words]
    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $words $i]
        switch -regexp -- $word {
            {^(ROUTED|NEW|FIXED|COVER)$} {
                incr i
                set layer [lindex $words $i]
                set last ""
            }
            {^\($} {
                if {$layer eq ""} {
                    set i [lsearch -start $i $words ")"]
                    continue
                }
                set x [lindex $words [expr {$i + 1}]]
                set y [lindex $words [expr {$i + 2}]]
                set close [lsearch -start $i $words ")"]
                if {$last ne ""} {
                    lassign $last lx ly
                    if {$x eq "*"} {set x $lx}
                    if {$y eq "*"} {set y $ly}
                    dict incr lengths $layer [expr {abs($x - $lx) + abs($y - $ly)}]
                }
                set last [list $x $y]
                set i $close
            }
            {^RECT$} {
                set i [lsearch -start $i $words ")"]
            }
            {^Via(\d)_} {
                regexp {^Via(\d)} $word - cut
                regexp {Metal(\d)} $layer - metal
                set layer Metal[expr {$metal == $cut ? $cut + 1 : $cut}]
            }
            {^;$} {set last ""; set layer ""}
        }
    }
    return $lengths
}
set handshake [file join $root blocks handshake.tcl]

test flow-repeat {two runs from one build write the same DEF} -body {
    set first_log [pnr $handshake [file join $work first]]
    pnr $handshake [file join $work second]
    expr {[text [file join $work first handshake.def]] eq [text [file join $work second handshake.def]]}
} -result 1

# facts of a database read back in OpenROAD: its top, instances, supply pins left off their
# nets, and signal nets with a routed wire
proc odb_facts {path} {
    set body {
        set block [ord::get_db_block]
        set open 0
        foreach inst [$block getInsts] {
            foreach iterm [$inst getITerms] {
                if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {incr open}
            }
        }
        set wired 0
        foreach net [$block getNets] {
            if {[$net getSigType] eq "SIGNAL" && [$net getWire] ne "NULL"} {incr wired}
        }
        puts "odb: top [$block getName] instances [llength [$block getInsts]] open $open wired $wired"
    }
    set script [case odb.tcl "[list read_db $path]\n$body"]
    set line [lsearch -inline [split [exec openroad -exit -no_init $script 2>@1] \n] {odb: *}]
    return [lrange $line 1 end]
}

# instance names and masters of a structural Verilog, sorted; read here only to count
proc verilog_instances {path} {
    set text [text $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set instances {}
    foreach {- master name} [regexp -all -inline {\m([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(\s*\.} $text] {
        lappend instances [list $name $master]
    }
    return [lsort $instances]
}

# the DEF's components, as name, master and x, and the signal nets of its NETS section
proc def_components {def} {
    set section [string range $def [string first "\nCOMPONENTS " $def] [string first "\nEND COMPONENTS" $def]]
    return [regexp -all -inline -line {^\s*- (\S+) (\S+) .*(?:PLACED|FIXED) \( (\d+) \d+ \)} $section]
}

proc def_nets {def} {
    set section [string range $def [string first "\nNETS " $def] [string first "\nEND NETS" $def]]
    return [lsort [regexp -all -inline -line {(?:^\s*- )\S+} $section]]
}

# catches filler_placement dropped from pnr.tcl: the cells and taps then leave sites empty
test flow-outputs-components {the DEF holds the Verilog's instances, the log's taps, and fillers in every other site} -body {
    set def [text [file join $work first handshake.def]]
    set cells {}
    set taps 0
    set width 0
    set widths [dict create TAP 960 FILL1 480 INVX1 1440 NAND2X1 1920 MUTEX2X1 11520 C2X1 3840 C2PX1 3840 TIE 1920]
    foreach {- name master x} [def_components $def] {
        switch $master {
            TAP {incr taps}
            FILL1 {}
            default {lappend cells [list $name $master]}
        }
        incr width [dict get $widths $master]
    }
    regexp {placed (\d+) taps} $first_log - logged
    set rows 0
    foreach row [def_rows $def] {
        lassign $row left y right
        incr rows [expr {$right - $left}]
    }
    regexp {COMPONENTS (\d+) ;} $def - count
    list [expr {[lsort $cells] eq [verilog_instances [file join $root blocks handshake.v]]}] \
        [expr {$taps == $logged && $taps > 0}] [expr {$width == $rows}] [expr {$count == [llength [def_components $def]] / 4}]
} -result {1 1 1 1}

# catches extract_parasitics dropped from pnr.tcl: the SPEF then holds no net
test flow-outputs-spef {the SPEF gives a capacitance for every signal net of the DEF, under the top's name} -body {
    set spef [text [file join $work first handshake.spef]]
    set names [dict create]
    foreach {- number name} [regexp -all -inline -line {^\*(\d+) (\S+)$} $spef] {
        dict set names $number $name
    }
    set nets {}
    foreach {- number total} [regexp -all -inline -line {^\*D_NET \*(\d+) ([\d.eE+-]+)$} $spef] {
        if {$total > 0} {lappend nets [string map {\\ {}} [dict get $names $number]]}
    }
    set def_nets [lmap net [def_nets [text [file join $work first handshake.def]]] {string range $net [string first - $net]+2 end}]
    list [regexp {\*DESIGN "handshake"} $spef] [expr {[lsort $nets] eq $def_nets}] [llength $def_nets]
} -result {1 1 23}

# catches the second global_connect dropped from pnr.tcl: the fillers' supply pins are then on no net
test flow-outputs-odb {the database and routed Verilog are the routed block under the top's name} -body {
    set def [text [file join $work first handshake.def]]
    set verilog [text [file join $work first handshake.v]]
    set routed [lsort [lmap {- name} [regexp -all -inline -line {^\s*[A-Z]\w* (\w+) \(} $verilog] {set name}]]
    set placed [lsort [lmap {- name - -} [def_components $def] {set name}]]
    list {*}[odb_facts [file join $work first handshake.odb]] [regexp {DESIGN handshake ;} $def] \
        [regexp {^module handshake \(} $verilog] [expr {$routed eq $placed}] [llength $placed]
} -result {top handshake instances 119 open 0 wired 23 1 1 1 119}

# the router's report against the DEF's own segments, to 5 %
test flow-wire-length {wire length by layer as pnr reports it} -body {
    set measured [def_wire_length [text [file join $work first handshake.def]]]
    set result {}
    foreach {- layer length} [regexp -all -inline -line {^(Metal\d)\s+([\d.]+)um\s+\d+%$} $first_log] {
        set second [expr {[dict get $measured $layer] / 1000.0}]
        lappend result $layer [expr {abs($length - $second) <= 0.05 * $second}]
    }
    set result
} -result {Metal2 1 Metal3 1}

test flow-wire-length-sum {the DEF reader on a path of known length} -body {
    def_wire_length "NETS 1 ;\n- n ( u1 A ) ( u2 Y ) + USE SIGNAL\n  + ROUTED Metal1 ( 240 420 ) Via1_YY ( * 1260 ) Via2_YX ( 1200 * )\n  NEW Metal2 ( 240 840 ) RECT ( -100 -300 100 300 ) ;\nEND NETS"
} -result {Metal2 840 Metal3 960}

# no point of a row farther than 20 um from a tap of that row (LU.a, LU.b)
test flow-taps {every row of the block holds taps} -body {
    set def [text [file join $work first handshake.def]]
    set taps [def_cells $def TAP]
    set worst 0
    foreach row [def_rows $def] {
        lassign $row left y right
        set edges {}
        foreach {- x ty} $taps {
            if {$ty == $y} {lappend edges $x [expr {$x + 960}]}
        }
        if {$edges eq ""} {return "row at $y has no tap"}
        for {set point $left} {$point <= $right} {incr point 480} {
            set near [tcl::mathfunc::min {*}[lmap edge $edges {expr {abs($point - $edge)}}]]
            set worst [expr {max($worst, $near)}]
        }
    }
    expr {$worst <= 20000}
} -result 1

test flow-wide-taps {a 60 um row holds taps at its start and 39.84 um on, the last site under 40 um} -body {
    set block [case wide.tcl "verilog tests/cases/block_one.v\ntop block_one\nsite SicleSite\ndie {0 0 63.84 15.12}\ncore {1.92 5.04 61.92 10.08}\n"]
    pnr $block [file join $work wide]
    lsort -stride 3 -index 1 -integer [def_cells [text [file join $work wide block_one.def]] TAP]
} -match glob -result {* 1920 5040 * 41760 5040}

# the rows must not be filled past the placement density of 0.7
test flow-fit {cells and taps at 0.625 of the rows place and route} -body {
    regexp {utilisation 62.5 %} [pnr [file join $root tests cases block_fit.tcl] [file join $work fit]]
} -result 1

test flow-tight {cells and taps at 0.714 of the rows are refused} -body {
    pnr [file join $root tests cases block_tight.tcl] [file join $work tight]
} -returnCodes error -match glob -result {*die of *block_tight.tcl too small: cells and taps take 12.10 um2, more than 0.7 of the rows' 16.93 um2}

test flow-unknown-cell {} -body {
    pnr [file join $root tests cases block_unknown.tcl] [file join $work unknown]
} -returnCodes error -match glob -result {*instance second is of NAND9X1, which is not in the library}

test flow-garbled-netlist {a netlist that the reader refuses stops the run before OpenROAD reads it, and names the line} -body {
    set verilog [case garbled.v [string map {"(.A(a), .Y(y))" "(a, y)"} [text [file join $root tests cases block_unknown.v]]]]
    set block [case garbled.tcl [string map [list tests/cases/block_unknown.v $verilog] [text [file join $root tests cases block_unknown.tcl]]]]
    pnr $block [file join $work garbled]
} -returnCodes error -match glob -result {pnr: *garbled.v:4: cannot read connection 'a' of first}

test flow-kit {a block of the kit's cells on CoreSite, without taps} -body {
    set log [pnr [file join $root tests cases block_kit.tcl] [file join $work kit]]
    list [regexp {placed 0 taps} $log] [regexp {router violations 0} $log] \
        [llength [def_cells [text [file join $work kit block_kit.def]] sg13g2_inv_1]]
} -result {1 1 6}

test flow-kit-sicle-cell {a kit block naming a SICLE cell} -body {
    set verilog [case mixed.v [string map {"sg13g2_inv_1 second" "INVX1 second"} [text [file join $root tests cases block_kit.v]]]]
    set block [case mixed.tcl [string map [list tests/cases/block_kit.v $verilog] [text [file join $root tests cases block_kit.tcl]]]]
    pnr $block [file join $work mixed]
} -returnCodes error -match glob -result {*instance second is of INVX1, which is not in the library}

test flow-no-lef {a build with no cell LEF} -body {
    file mkdir [file join $work empty lef]
    pnr $handshake [file join $work nolef] SICLE_BUILD [file join $work empty]
} -returnCodes error -match glob -result {*no cell LEF in *empty/lef: run make layout first}

test flow-no-site-lef {a build whose site LEF is missing} -body {
    file mkdir [file join $work nosite lef]
    file copy -force [file join $root build lef INVX1.lef] [file join $work nosite lef]
    pnr $handshake [file join $work nosite-out] SICLE_BUILD [file join $work nosite]
} -returnCodes error -match glob -result {*LEF *nosite/lef/SicleSite.lef not found}

test flow-no-liberty {a build whose typical Liberty is missing} -body {
    file mkdir [file join $work nolib lef]
    foreach lef [glob -directory [file join $root build lef] *.lef] {
        file copy -force $lef [file join $work nolib lef]
    }
    pnr $handshake [file join $work nolib-out] SICLE_BUILD [file join $work nolib]
} -returnCodes error -match glob -result {*Liberty *nolib/lib/sicle_tt_1p20V_25C.lib not found}

test flow-no-tech-lef {a kit root without the technology LEF} -body {
    pnr $handshake [file join $work notech] PDK_ROOT [file join $work nokit]
} -returnCodes error -match glob -result {*technology LEF *sg13g2_tech.lef not found}

test flow-no-verilog {} -body {
    pnr [case noverilog.tcl "verilog tests/cases/none.v\ntop none\nsite SicleSite\ndie {0 0 9.6 15.12}\ncore {1.92 5.04 7.68 10.08}\n"] [file join $work noverilog]
} -returnCodes error -match glob -result {*block Verilog *tests/cases/none.v not found}

test flow-no-block {} -body {
    pnr [file join $work none.tcl] [file join $work noblock]
} -returnCodes error -match glob -result {*block file *none.tcl not found}

test flow-garbled-block {a block file that is no list of keys and values} -body {
    pnr [case garbled.tcl "verilog blocks/handshake.v\ntop\n"] [file join $work garbled]
} -returnCodes error -match glob -result {*garbled.tcl is not a list of keys and values}

test flow-unknown-key {} -body {
    pnr [case key.tcl "[text $handshake]seed 3\n"] [file join $work key]
} -returnCodes error -match glob -result {*key.tcl: unknown key seed}

test flow-short-die {a die of three numbers} -body {
    pnr [case die.tcl [string map {"die {0 0 23.04 40.32}" "die {0 0 23.04}"} [text $handshake]]] [file join $work die]
} -returnCodes error -match glob -result {*die.tcl: die must be four numbers in um}

test flow-wrong-library {a library other than sicle or kit} -body {
    pnr [case library.tcl "[text $handshake]library nokit\n"] [file join $work library]
} -returnCodes error -match glob -result {*library must be sicle or kit, not nokit}

# a refused block leaves the outputs of an earlier run in its OUT as they were; the result is the
# refusal, whether every earlier file is unchanged, and the message; catches
# `file delete -force $out` put before pnr.tcl's `file mkdir $out`
proc files {folder} {
    set files [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        set handle [open $path rb]
        dict set files [file tail $path] [read $handle]
        close $handle
    }
    return $files
}

proc refused {block args} {
    set out [file join $::work kept]
    file delete -force $out
    file copy [file join $::work first] $out
    set before [files $out]
    set status [catch {pnr $block $out {*}$args} message]
    list $status [expr {[dict size $before] >= 6 && [files $out] eq $before}] $message
}

test flow-tap-distance-zero {a tap distance of 0 is refused at once, not looped on} -body {
    refused [case tap0.tcl "[text $handshake]tap_distance 0\n"]
} -match glob -result {1 1 {pnr: *tap0.tcl: tap_distance must be a distance above 0 um, not 0}}

test flow-tap-distance-negative {} -body {
    refused [case tapneg.tcl "[text $handshake]tap_distance -5\n"]
} -match glob -result {1 1 {pnr: *tapneg.tcl: tap_distance must be a distance above 0 um, not -5}}

test flow-tap-distance-short {a tap distance whose pitch is no whole site is refused, not looped on} -body {
    refused [case tapshort.tcl "[text $handshake]tap_distance 0.2\n"]
} -match glob -result {1 1 {pnr: *tapshort.tcl: tap_distance 0.2 um is less than half the width of TAP, 0.96 um}}

test flow-tap-distance-word {} -body {
    refused [case tapword.tcl "[text $handshake]tap_distance far\n"]
} -match glob -result {1 1 {pnr: *tapword.tcl: tap_distance must be a distance above 0 um, not far}}

test flow-density-high {} -body {
    refused [case dense.tcl "[text $handshake]density 1.5\n"]
} -match glob -result {1 1 {pnr: *dense.tcl: density must be in (0, 1], not 1.5}}

test flow-density-zero {} -body {
    refused [case sparse.tcl "[text $handshake]density 0\n"]
} -match glob -result {1 1 {pnr: *sparse.tcl: density must be in (0, 1], not 0}}

# floating gates, each named: an input with no net, one with no pin given, and inputs on nets that
# nothing drives or only an output port names; the open output of the fourth cell is allowed
test flow-floating-input {cell inputs without a driver are refused} -body {
    refused [file join $root tests cases block_float.tcl]
} -match glob -result {1 1 {pnr: *block_float.v: instance first pin B is not connected; instance fourth pin A is on net z, which no port or cell output drives; instance second pin A is on net loose, which no port or cell output drives; instance third pin P is not connected}}

test flow-floating-input-kit {a kit cell's input left open is refused the same way} -body {
    set verilog [case kitfloat.v [string map {"sg13g2_inv_1 second (.A(middle)" "sg13g2_nand2_1 second (.A(middle), .B()"} [text [file join $root tests cases block_kit.v]]]]
    refused [case kitfloat.tcl [string map [list tests/cases/block_kit.v $verilog] [text [file join $root tests cases block_kit.tcl]]]]
} -match glob -result {1 1 {pnr: *kitfloat.v: instance second pin B is not connected}}

# the sized core: 8 C2X1 and 8 INVX1 take 88 sites, a 48-site row two taps (its start and, 22.08 um
# on, its end), so 4 rows of 48 sites hold 104 of 192 sites; 47 sites would hold 104 of 188, 55.3 %
test flow-utilisation {a block giving a utilisation in place of a die is sized, and its log counts the taps as the sizing did} -body {
    set log [pnr [file join $root tests cases block_pipe.tcl] [file join $work pipe]]
    regexp {sized for utilisation 0.55: (\d+) rows of (\d+) sites, cells and taps ([\d.]+) %, die \{([^\}]*)\}} $log - rows sites sized die
    regexp {pnr: die ([\d.]+) um by ([\d.]+) um, utilisation ([\d.]+) %, router violations 0} $log - width height logged
    list $rows $sites $sized $logged $die $width $height [regexp {placed 8 taps} $log] \
        [regexp {DIEAREA \( 0 0 \) \( 26880 30240 \)} [text [file join $work pipe block_pipe.def]]]
} -result {4 48 54.2 54.2 {0 0 26.88 30.24} 26.88 30.24 1 1}

test flow-utilisation-and-die {a block giving both a die and a utilisation is refused} -body {
    refused [case both.tcl "[text $handshake]utilisation 0.6\n"]
} -match glob -result {1 1 {pnr: *both.tcl: gives both die and utilisation, give a die and core or a utilisation}}

test flow-utilisation-and-core {} -body {
    refused [case bothcore.tcl "[text [file join $root tests cases block_pipe.tcl]]core {1.92 5.04 17.28 25.20}\n"]
} -match glob -result {1 1 {pnr: *bothcore.tcl: gives both core and utilisation, give a die and core or a utilisation}}

test flow-no-die-no-utilisation {a block giving neither a die nor a utilisation is refused} -body {
    refused [case neither.tcl "verilog blocks/handshake.v\ntop handshake\nsite SicleSite\n"]
} -match glob -result {1 1 {pnr: *neither.tcl: gives neither a die and core nor a utilisation}}

test flow-utilisation-high {} -body {
    refused [case full.tcl [string map {0.55 1.5} [text [file join $root tests cases block_pipe.tcl]]]]
} -match glob -result {1 1 {pnr: *full.tcl: utilisation must be in (0, 1], not 1.5}}

test flow-utilisation-zero {} -body {
    refused [case empty.tcl [string map {0.55 0} [text [file join $root tests cases block_pipe.tcl]]]]
} -match glob -result {1 1 {pnr: *empty.tcl: utilisation must be in (0, 1], not 0}}

test flow-utilisation-density {a utilisation above the placement density is refused} -body {
    refused [case over.tcl [string map {0.55 0.8} [text [file join $root tests cases block_pipe.tcl]]]]
} -match glob -result {1 1 {pnr: *over.tcl: utilisation 0.8 is more than the placement density 0.7}}

# make block into a folder of the test's own; the library's prerequisites are dropped, so that a stale
# build is not remade here; the result is the exit status and the output's last line other than make's own error.
# The three failures catch `rm -rf $(BLOCK_RUNS)/$(1)` put back at the start of the block recipe
set blocks [file join $work made]
set block_one [case block_one.tcl [text [file join $root tests cases block_fit.tcl]]]
proc make_block {args} {
    # run as a make of its own, so that make check's level and job flags do not reach it
    set status [catch {exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make --no-print-directory -C $::root block BLOCK=$::block_one BLOCK_OUT=$::blocks BLOCK_NEEDS_sicle= {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status [lindex [lsearch -all -inline -not -regexp [split [string trimright $output \n] \n] {^make(\[[0-9]+\])?: \*\*\* }] end]]
}

test flow-make-block {make block builds a block of any file into BLOCK_OUT/NAME, and nothing else is left} -body {
    case block_one.tcl [text [file join $root tests cases block_fit.tcl]]
    list [make_block] [lsort [glob -tails -directory $blocks *]] [dict keys [files [file join $blocks block_one]]]
} -result {{0 {pnr: die 7.68 um by 15.12 um, utilisation 62.5 %, router violations 0}} block_one {block_one.def block_one.gds block_one.lef block_one.odb block_one.sdf block_one.spef block_one.v pnr.log route_drc.rpt}}

set good_block [files [file join $blocks block_one]]

test flow-make-garbled-die {a failed pnr leaves the last good block in place} -body {
    case block_one.tcl [string map {"die {0 0 7.68 15.12}" "die {0 0 7.68}"} [text [file join $root tests cases block_fit.tcl]]]
    list {*}[make_block] [expr {[files [file join $blocks block_one]] eq $good_block}]
} -match glob -result {2 {make: *block_one kept} 1}

test flow-make-unknown-cell {} -body {
    set verilog [case unknown.v [string map {"INVX1 inverter" "NAND9X1 inverter"} [text [file join $root tests cases block_one.v]]]]
    case block_one.tcl [string map [list tests/cases/block_one.v $verilog] [text [file join $root tests cases block_fit.tcl]]]
    list {*}[make_block] [expr {[files [file join $blocks block_one]] eq $good_block}] \
        [regexp {instance inverter is of NAND9X1} [text [file join $blocks block_one.part pnr.log]]]
} -match glob -result {2 {make: *block_one kept} 1 1}

test flow-make-merge-fails {a failed merge after a good pnr leaves the last good block in place} -body {
    case block_one.tcl [text [file join $root tests cases block_fit.tcl]]
    list {*}[make_block PYTHON_EXE=false] [expr {[files [file join $blocks block_one]] eq $good_block}]
} -match glob -result {2 {make: merge failed, *block_one kept} 1}

test flow-make-no-block {} -body {
    make_block BLOCK=[file join $work none.tcl]
} -match glob -result {2 {Makefile:*: \*\*\* make block needs BLOCK=blocks/NAME.tcl naming a block file, not "*none.tcl".  Stop.}}

test flow-make-blocks {make blocks builds every blocks/NAME.tcl, ring5_kit merged from the kit's LEF and GDS} -body {
    set plan [exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make --no-print-directory -C $root -n blocks BLOCK_OUT=[file join $work planned] BLOCK_NEEDS_sicle=]
    set built [lsort [lmap {- name} [regexp -all -inline -line {^BLOCK=blocks/(\w+)\.tcl } $plan] {set name}]]
    set kit [regexp -line {merge\.py --def \S+/ring5_kit\.part/ring5_kit\.def --lef \S+ --lef \S+/sg13g2_stdcell\.lef --gds \S+/sg13g2_stdcell\.gds --out} $plan]
    expr {$built eq [lsort [lmap path [glob -directory [file join $root blocks] *.tcl] {file rootname [file tail $path]}]] && $kit}
} -result 1

file delete -force $work
cleanupTests
