package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char files.tcl]
source [file join $root generator corners.tcl]
set cases [file join $root tests cases docs]

# .ci/run installs docutils for this interpreter
set python python3

# docutils stops at the first warning. A heading folded into the paragraph above renders
# without any warning, so the paragraphs of the doctree are searched for an underline.
set renderer {
import re
import sys
try:
    from docutils import nodes
    from docutils.core import publish_doctree, publish_from_doctree
    from docutils.utils import SystemMessage
except ImportError as problem:
    sys.exit(f"docutils cannot be imported by {sys.executable}: {problem}")

underline = re.compile(r'^([=\-~^"\'`#*+.:_])\1{2,}$')
settings = {'report_level': 2, 'halt_level': 2, 'warning_stream': False, 'input_encoding': 'utf-8'}
failures = []
for path in sys.argv[1:]:
    try:
        with open(path, encoding='utf-8') as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as problem:
        failures.append(f"{path}: cannot be read: {problem}")
        continue
    try:
        tree = publish_doctree(text, source_path=path, settings_overrides=settings)
        publish_from_doctree(tree, writer_name='html', settings_overrides=settings)
    except SystemMessage as problem:
        failures.append(str(problem).split('\n')[0])
        continue

    source = text.split('\n')
    for paragraph in tree.findall(nodes.paragraph):
        lines = paragraph.astext().split('\n')
        for above, line in zip(lines, lines[1:]):
            if not underline.match(line):
                continue
            number = next((index + 1 for index in range(len(source) - 1)
                           if source[index].strip() == above and source[index + 1].strip() == line), 0)
            failures.append(f"{path}:{number}: heading '{above}' is folded into the paragraph above it")
if failures:
    sys.exit('\n'.join(failures))
print(f"rendered {len(sys.argv) - 1}")
}

proc render {files {interpreter {}}} {
    global python renderer
    if {$interpreter eq ""} {set interpreter $python}
    if {[llength $files] == 0} {error "no .rst file to render"}
    if {[catch {exec {*}$interpreter -c $renderer {*}$files 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error [string trim $output]
    }
    return $output
}

# every .rst outside build/
proc documents {folder} {
    set found [glob -nocomplain -type f -directory $folder *.rst]
    foreach inner [glob -nocomplain -type d -directory $folder *] {
        if {[file tail $inner] eq "build"} continue
        lappend found {*}[documents $inner]
    }
    return [lsort $found]
}

# the kit's C-element beside C2X1

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_liberty [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set sicle_liberty [file join $root build lib [corners::library tt].lib]
set slew 0.3294
set load 0.0648

# attributes of the named cells by group path, unnamed groups numbered within their parent
proc liberty_read {path cells} {
    if {[catch {open $path} handle]} {error "cannot read $path: $handle"}
    set lines [split [read $handle] \n]
    close $handle

    set data {}
    set stack {}
    set counts {}
    set seen {}
    set statement ""
    set comment 0
    set number 0
    foreach line $lines {
        incr number
        if {$comment} {
            if {[set end [string first */ $line]] < 0} continue
            set line [string range $line [expr {$end + 2}] end]
            set comment 0
        }
        regsub -all {/\*.*?\*/} $line {} line
        if {[set start [string first /* $line]] >= 0} {
            set line [string range $line 0 [expr {$start - 1}]]
            set comment 1
        }
        if {$statement eq ""} {set first $number}
        append statement [string trim $line]
        if {[string index $statement end] eq "\\"} {
            set statement [string range $statement 0 end-1]
            continue
        }
        set line $statement
        set statement ""
        if {$line eq ""} continue

        set keep [expr {[llength $stack] >= 2 && [lindex $stack 1] in [lmap cell $cells {list cell $cell}]}]
        if {[regexp {^(\w+)\s*\((.*)\)\s*\{$} $line -> type name]} {
            set name [string trim [string map {\" ""} $name]]
            set parent [join $stack /]
            if {$name eq ""} {
                dict incr counts "$parent/$type"
                set name "#[dict get $counts $parent/$type]"
            }
            lappend stack [list $type $name]
            if {$type eq "cell" && [llength $stack] == 2} {lappend seen $name}
        } elseif {$line eq "\}"} {
            if {[llength $stack] == 0} {error "$path:$first: closing brace outside any group"}
            set stack [lrange $stack 0 end-1]
        } elseif {[regexp {^(\w+)\s*:\s*(.*?)\s*;$} $line -> key value]} {
            if {$keep} {dict set data [join $stack /] $key [string trim $value \"]}
        } elseif {[regexp {^(\w+)\s*\((.*)\)\s*;$} $line -> key value]} {
            if {$keep} {dict set data [join $stack /] $key [liberty_numbers $path $first $value]}
        } else {
            error "$path:$first: unparsed line '$line'"
        }
    }
    if {[llength $stack] > 0} {error "$path: ends inside [join $stack /]"}
    foreach cell $cells {
        if {$cell ni $seen} {error "$path: no cell $cell"}
    }
    return $data
}

# numbers of a complex attribute
proc liberty_numbers {path number text} {
    set numbers {}
    foreach item [split [string map {\" ""} $text] ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {error "$path:$number: '$item' is not a number"}
        lappend numbers $item
    }
    return $numbers
}

proc liberty_group {data cell suffix} {
    set pattern [expr {$suffix eq "" ? "*/cell $cell" : "*/cell $cell/$suffix"}]
    set found [dict keys $data $pattern]
    if {[llength $found] != 1} {error "cell $cell has [llength $found] groups $suffix"}
    return [dict get $data [lindex $found 0]]
}

# OpenSTA takes the top of the pin's range for the longest path
proc pin_load {data cell pin edge} {
    set attributes [liberty_group $data $cell "pin $pin"]
    if {[dict exists $attributes ${edge}_capacitance_range]} {
        return [lindex [dict get $attributes ${edge}_capacitance_range] end]
    }
    if {![dict exists $attributes ${edge}_capacitance]} {error "$cell $pin has no $edge capacitance"}
    return [dict get $attributes ${edge}_capacitance]
}

# the one unconditional table of an arc
proc arc_table {data cell output related kind} {
    set found {}
    dict for {key attributes} $data {
        if {![string match "*/cell $cell/pin $output/timing #*" $key]} continue
        if {![dict exists $attributes related_pin] || [dict exists $attributes when]} continue
        if {[dict get $attributes related_pin] ne $related} continue
        foreach table [dict keys $data "$key/$kind *"] {lappend found [dict get $data $table]}
    }
    if {[llength $found] != 1} {error "cell $cell has [llength $found] tables $kind from $related to $output"}
    return [lindex $found 0]
}

# bilinear, extrapolated past the table's edge
proc table_value {table slew load} {
    set rows [dict get $table index_1]
    set columns [dict get $table index_2]
    set values [dict get $table values]
    if {[llength $values] != [llength $rows] * [llength $columns]} {error "table of [llength $values] values"}
    set row [neighbours $rows $slew]
    set column [neighbours $columns $load]
    set x1 [lindex $rows $row]
    set x2 [lindex $rows $row+1]
    set y1 [lindex $columns $column]
    set y2 [lindex $columns $column+1]
    set t [expr {($slew - $x1) / ($x2 - $x1)}]
    set u [expr {($load - $y1) / ($y2 - $y1)}]
    set width [llength $columns]
    set v11 [lindex $values [expr {$row * $width + $column}]]
    set v12 [lindex $values [expr {$row * $width + $column + 1}]]
    set v21 [lindex $values [expr {($row + 1) * $width + $column}]]
    set v22 [lindex $values [expr {($row + 1) * $width + $column + 1}]]
    return [expr {(1 - $t) * (1 - $u) * $v11 + (1 - $t) * $u * $v12 + $t * (1 - $u) * $v21 + $t * $u * $v22}]
}

proc neighbours {index value} {
    set last [expr {[llength $index] - 2}]
    for {set position 0} {$position < $last} {incr position} {
        if {$value < [lindex $index $position+1]} break
    }
    return $position
}

# gates in series, each loaded by the next one's pin. As in OpenSTA, a gate's output slew is
# the largest over the given inputs.
proc path_delay {data stages slew} {
    set total 0
    foreach stage $stages {
        lassign $stage cell inputs edge load
        set delay [table_value [arc_table $data $cell Y [lindex $inputs 0] cell_$edge] $slew $load]
        set slew [tcl::mathfunc::max {*}[lmap input $inputs {
            table_value [arc_table $data $cell Y $input ${edge}_transition] $slew $load
        }]]
        set total [expr {$total + $delay}]
    }
    return $total
}

# kit C-element, A rise, A fall, B rise and B fall
proc kit_table_delays {data} {
    global slew load
    set nand sg13g2_nand2_1
    set o21ai sg13g2_o21ai_1
    set rise_load [expr {$load + [pin_load $data $o21ai B1 rise]}]
    set fall_load [expr {$load + [pin_load $data $o21ai B1 fall]}]
    set delays {}
    foreach inputs {{A B} {B A}} held {{A1 A2} {A2 A1}} {
        lappend delays [path_delay $data [list [list $nand $inputs fall [pin_load $data $nand A fall]] \
            [list $nand A rise $rise_load]] $slew]
        lappend delays [path_delay $data [list [list $o21ai $held rise [pin_load $data $nand B rise]] \
            [list $nand B fall $fall_load]] $slew]
    }
    return $delays
}

# OpenSTA's arrivals at Y in ns
proc sta_delays {top} {
    global root kit_liberty sicle_liberty slew load
    set commands [list "read_liberty $kit_liberty" "read_liberty $sicle_liberty" \
        "read_verilog [file join $root tests cases docs celements.v]" "link_design $top" \
        "set_input_transition $slew \[get_ports {A B}\]" "set_load $load \[get_ports Y\]"]
    foreach input {A B} {
        foreach edge {rise fall} through {and_gate hold} {
            set via [expr {$top eq "kit_celement" ? "-through \[get_pins $through/Y\]" : ""}]
            lappend commands "report_checks -unconstrained -from \[get_ports $input\] $via -${edge}_to \[get_ports Y\] -digits 5"
        }
    }
    set script [file join [temporaryDirectory] docs-sta.tcl]
    set handle [open $script w]
    puts $handle [join $commands \n]
    close $handle
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    file delete $script
    if {$status} {error "sta failed: $output"}
    set complaints [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error|no paths found}]
    if {[llength $complaints] > 0} {error "sta: [join $complaints { / }]"}
    set arrivals [regexp -all -inline -line {^\s+([0-9.]+)\s+data arrival time$} $output]
    if {[llength $arrivals] != 8} {error "sta gave [expr {[llength $arrivals] / 2}] arrivals: $output"}
    return [lmap {line arrival} $arrivals {set arrival}]
}

proc picoseconds {delays} {
    return [lmap delay $delays {format %.1f [expr {$delay * 1000}]}]
}

test docs-render {every .rst of the repository renders without a warning} -body {
    set files [documents $root]
    list [expr {[llength $files] >= 4}] [render $files]
} -result [list 1 "rendered [llength [documents $root]]"]

test docs-clean {a clean case renders} -body {
    render [list [file join $cases clean.txt]]
} -result {rendered 1}

test docs-warning {a warning is fatal and names the file and line} -body {
    render [list [file join $cases clean.txt] [file join $cases warning.txt]]
} -returnCodes error -match glob -result {*warning.txt:7: (WARNING/2) Title underline too short.}

test docs-error {an unknown directive is fatal} -body {
    render [list [file join $cases error.txt]]
} -returnCodes error -match glob -result {*error.txt:4: (ERROR/3) Unknown directive type "nosuchdirective".}

test docs-folded {a heading without a blank line above it is found} -body {
    render [list [file join $cases folded.txt]]
} -returnCodes error -match glob -result {*folded.txt:5: heading 'Function tables' is folded into the paragraph above it}

test docs-missing {a missing file is an error} -body {
    render [list [file join $cases none.rst]]
} -returnCodes error -match glob -result {*none.rst: cannot be read:*}

test docs-no-files {an empty list is an error} -body {
    render {}
} -returnCodes error -result {no .rst file to render}

# -S leaves out site-packages, where docutils lives
test docs-no-docutils {an interpreter without docutils fails rather than skips} -body {
    render [list [file join $cases clean.txt]] [list $python -S]
} -returnCodes error -match glob -result {docutils cannot be imported by *}

test docs-kit-sta {OpenSTA's delays of the kit C-element at 0.3294 ns and 64.8 fF, A rise, A fall, B rise, B fall} -body {
    picoseconds [sta_delays kit_celement]
} -result {348.1 520.7 355.2 521.0}

test docs-kit-tables {the kit's tables, read and summed along the gates, give OpenSTA's delays within 1 ps} -body {
    set tables [kit_table_delays [liberty_read $kit_liberty {sg13g2_nand2_1 sg13g2_o21ai_1}]]
    lmap table $tables arrival [sta_delays kit_celement] {expr {abs($table - $arrival) <= 0.001}}
} -result {1 1 1 1}

test docs-c2x1-sta {OpenSTA's delays of C2X1 are its own table values at the same point} -body {
    set data [liberty_read $sicle_liberty C2X1]
    set tables [lmap {input edge} {A rise A fall B rise B fall} {table_value [arc_table $data C2X1 Y $input cell_$edge] $slew $load}]
    list [picoseconds [sta_delays sicle_celement]] [picoseconds $tables]
} -result {{326.9 337.4 336.4 359.1} {326.9 337.4 336.4 359.1}}

test docs-kit-area {the kit C-element's area is that of two NAND2 and an O21AI} -body {
    set data [liberty_read $kit_liberty {sg13g2_nand2_1 sg13g2_o21ai_1}]
    format %.2f [expr {2 * [dict get [liberty_group $data sg13g2_nand2_1 {}] area] + [dict get [liberty_group $data sg13g2_o21ai_1 {}] area]}]
} -result 23.59

test docs-kit-arbiter-area {the kit arbiter's area is that of two NAND2 and two inverters} -body {
    set data [liberty_read $kit_liberty {sg13g2_nand2_1 sg13g2_inv_1}]
    format %.2f [expr {2 * [dict get [liberty_group $data sg13g2_nand2_1 {}] area] + 2 * [dict get [liberty_group $data sg13g2_inv_1 {}] area]}]
} -result 25.40

test docs-liberty-read {a cell's groups, a condition's table left out, and the top of a capacitance range} -body {
    set data [liberty_read [file join $cases tiny.lib] gate]
    list [dict get [arc_table $data gate Y A cell_rise] values] [dict get [arc_table $data gate Y B cell_rise] values] \
        [pin_load $data gate A rise] [pin_load $data gate B rise]
} -result {{0.10 0.20 0.30 0.40} {0.15 0.25 0.35 0.45} 0.0025 0.003}

test docs-table-value {a point inside the table and points just past each edge} -body {
    set table [arc_table [liberty_read [file join $cases tiny.lib] gate] gate Y A cell_rise]
    lmap {slew load} {0.2 0.02 0.1 0.01 0.31 0.02 0.2 0.031 0.09 0.009} {format %.4f [table_value $table $slew $load]}
} -result {0.2500 0.1000 0.3600 0.3050 0.0850}

test docs-path-slew {the larger output slew is carried on whichever input it comes from} -body {
    set data [liberty_read [file join $cases tiny.lib] gate]
    set load [list gate A rise 0.02]
    list [format %.4f [path_delay $data [list [list gate {A B} rise 0.02] $load] 0.2]] \
        [format %.4f [path_delay $data [list [list gate {B A} rise 0.02] $load] 0.2]] \
        [format %.4f [path_delay $data [list [list gate B rise 0.02] $load] 0.2]]
} -result {0.8000 0.8500 0.5500}

test docs-liberty-missing {a missing Liberty file is named} -body {
    liberty_read [file join $cases none.lib] gate
} -returnCodes error -match glob -result {cannot read */none.lib: *}

test docs-liberty-garbled {a value that is not a number is named with its line} -body {
    liberty_read [file join $cases garbled.lib] gate
} -returnCodes error -match glob -result {*garbled.lib:23: 'x' is not a number}

test docs-liberty-unparsed {a line that is neither a group, an attribute nor a closing brace} -body {
    liberty_read [file join $cases unparsed.lib] gate
} -returnCodes error -match glob -result {*unparsed.lib:6: unparsed line 'pin Y \{'}

test docs-liberty-cut {a file that ends inside a group} -body {
    liberty_read [file join $cases cut.lib] gate
} -returnCodes error -match glob -result {*cut.lib: ends inside *}

test docs-liberty-no-cell {a cell that the file lacks} -body {
    liberty_read [file join $cases tiny.lib] {gate nocell}
} -returnCodes error -match glob -result {*tiny.lib: no cell nocell}

test docs-liberty-no-arc {an arc that the cell lacks} -body {
    arc_table [liberty_read [file join $cases tiny.lib] gate] gate Y A cell_fall
} -returnCodes error -result {cell gate has 0 tables cell_fall from A to Y}

# OpenROAD's tapcell on the handshake block's floorplan, taps in each of its six rows
proc tapcell_rows {distance} {
    global root pdk_root
    set here [pwd]
    cd $root
    set status [catch {exec env TAP_DISTANCE=$distance PDK_ROOT=$pdk_root \
        openroad -exit -no_init -no_splash tests/cases/docs/tapcell.tcl 2>@1} output]
    cd $here
    if {$status} {error "openroad failed: $output"}
    set counts [regexp -all -inline -line {^tapcell: ROW_\d+ (\d+)$} $output]
    if {[llength $counts] != 12} {error "no row counts in '$output'"}
    return [lmap {line count} $counts {set count}]
}

test docs-tapcell {tapcell leaves the second and fourth rows without a tap at 10 um and places none at 20 um} -body {
    list [tapcell_rows 10] [tapcell_rows 20]
} -result {{1 0 1 0 1 1} {0 0 0 0 0 0}}

# the rings' loop bounds from each arc's delay at its load on the routed SPEF

set corners {
    tt sicle_tt_1p20V_25C sg13g2_stdcell_typ_1p20V_25C
    ss sicle_ss_1p08V_125C sg13g2_stdcell_slow_1p08V_125C
    ff sicle_ff_1p32V_m40C sg13g2_stdcell_fast_1p32V_m40C
}

# delays in ps, keyed by instance, input pin and input edge (^ or v)
proc ring_delays {block liberty arcs} {
    global root
    set commands [list "read_liberty $liberty" "read_verilog [file join $root build blocks $block $block.v]" \
        "link_design $block" "read_spef [file join $root build blocks $block $block.spef]"]
    foreach {inst pin} $arcs {
        lappend commands "puts \"arc $inst $pin\"" "report_dcalc -from $inst/$pin -to $inst/Y -digits 5"
    }
    set script [file join [temporaryDirectory] docs-ring.tcl]
    set handle [open $script w]
    puts $handle [join $commands \n]
    close $handle
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    file delete $script
    if {$status} {error "sta failed: $output"}

    set delays {}
    foreach line [split $output \n] {
        if {[regexp {^arc (\S+) (\S+)$} $line -> inst pin]} continue
        if {[regexp {^\S+ ([\^v]) -> \S+ [\^v]$} $line -> edge]} continue
        if {[regexp {^Delay = ([0-9.]+)$} $line -> delay]} {
            dict set delays "$inst $pin $edge" [expr {1000 * $delay}]
        }
    }
    foreach {inst pin} $arcs {
        foreach edge {^ v} {
            if {![dict exists $delays "$inst $pin $edge"]} {error "sta gave no delay for $inst $pin $edge on $block"}
        }
    }
    return $delays
}

proc mean {first second} {
    return [expr {($first + $second) / 2.0}]
}

proc sum {delays args} {
    return [tcl::mathop::+ {*}[lmap key $args {dict get $delays $key}]]
}

# forward and backward delays of each stage, and the pass element's
proc ring5_stages {liberty} {
    set arcs {pass A}
    for {set k 0} {$k < 5} {incr k} {lappend arcs stage$k A stage$k B empty$k A}
    set delays [ring_delays ring5 $liberty $arcs]
    set forward {}
    set backward {}
    for {set k 0} {$k < 5} {incr k} {
        lappend forward [mean [sum $delays "stage$k A ^"] [sum $delays "stage$k A v"]]
        lappend backward [mean [sum $delays "empty$k A v" "stage$k B ^"] [sum $delays "empty$k A ^" "stage$k B v"]]
    }
    set pass [mean [sum $delays "pass A ^"] [sum $delays "pass A v"]]
    return [list $forward $backward $pass]
}

# the kit's pass element falls through whichever of its input NAND2 gates is later
proc kit_stages {liberty} {
    set arcs {pass_and A pass_hold A pass_out A pass_out B}
    for {set k 0} {$k < 5} {incr k} {
        lappend arcs stage${k}_and A stage${k}_and B stage${k}_hold A1 stage${k}_hold A2 stage${k}_out A stage${k}_out B empty$k A
    }
    set delays [ring_delays ring5_kit $liberty $arcs]
    set forward {}
    set backward {}
    for {set k 0} {$k < 5} {incr k} {
        lappend forward [mean [sum $delays "stage${k}_and A ^" "stage${k}_out A v"] [sum $delays "stage${k}_hold A1 v" "stage${k}_out B ^"]]
        lappend backward [mean [sum $delays "empty$k A v" "stage${k}_and B ^" "stage${k}_out A v"] \
            [sum $delays "empty$k A ^" "stage${k}_hold A2 v" "stage${k}_out B ^"]]
    }
    set fall [expr {max([sum $delays "pass_and A v" "pass_out A ^"], [sum $delays "pass_hold A v" "pass_out B ^"])}]
    set pass [mean [sum $delays "pass_and A ^" "pass_out A v"] $fall]
    return [list $forward $backward $pass]
}

# half-period bounds of the forward loop, the backward loop and the slowest pair, in ps
proc loop_bounds {stages tokens} {
    lassign $stages forward backward pass
    lset forward 0 [expr {[lindex $forward 0] + $pass}]
    set pair 0
    for {set k 0} {$k < 5} {incr k} {
        set pair [expr {max($pair, [lindex $forward [expr {($k + 1) % 5}]] + [lindex $backward $k])}]
    }
    return [list [expr {double([tcl::mathop::+ {*}$forward]) / $tokens}] [expr {double([tcl::mathop::+ {*}$backward]) / (5 - $tokens)}] $pair]
}

proc estimate {bounds} {
    set period [expr {2 * [tcl::mathfunc::max {*}$bounds]}]
    return [format "%.0f ps, %.0f MHz" $period [expr {1e6 / $period}]]
}

proc tenths {values} {
    return [lmap value $values {format %.1f $value}]
}

test docs-ring5-stages {ring5's forward and backward delays: t_f of stages 1 to 4, stage 0 and its pass element, t_b} -body {
    set rows {}
    foreach {corner sicle kit} $corners {
        lassign [ring5_stages [file join $root build lib $sicle.lib]] forward backward pass
        set inner [lrange $forward 1 end]
        lappend rows [list $corner [tenths [list [tcl::mathfunc::min {*}$inner] [tcl::mathfunc::max {*}$inner]]] \
            [tenths [list [lindex $forward 0] $pass [expr {[lindex $forward 0] + $pass}]]] \
            [tenths [list [tcl::mathfunc::min {*}$backward] [tcl::mathfunc::max {*}$backward]]]]
    }
    join $rows \n
} -result {tt {100.2 101.0} {91.0 81.9 172.9} {129.7 131.2}
ss {160.3 161.6} {144.4 132.0 276.4} {209.1 211.6}
ff {64.3 64.8} {59.3 52.7 112.0} {84.3 85.2}}

test docs-ring5-bounds {ring5's three loop bounds and the estimate in each mode} -body {
    set rows {}
    foreach {corner sicle kit} $corners {
        set stages [ring5_stages [file join $root build lib $sicle.lib]]
        foreach mode {two four} tokens {2 4} {
            set bounds [loop_bounds $stages $tokens]
            lappend rows [list $mode $corner [tenths $bounds] [estimate $bounds]]
        }
    }
    join [lsort -index 0 -decreasing $rows] \n
} -result {two tt {287.5 217.2 304.1} {608 ps, 1644 MHz}
two ss {460.0 350.2 488.0} {976 ps, 1025 MHz}
two ff {185.0 141.2 197.2} {394 ps, 2535 MHz}
four tt {143.8 651.5 304.1} {1303 ps, 767 MHz}
four ss {230.0 1050.5 488.0} {2101 ps, 476 MHz}
four ff {92.5 423.6 197.2} {847 ps, 1180 MHz}}

test docs-kit-ring-bounds {ring5_kit's estimate in each mode from the kit's Liberty on its own SPEF, and its two-token bounds} -body {
    set rows {}
    foreach {corner sicle kit} $corners {
        set stages [kit_stages [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib $kit.lib]]
        lappend rows [list $corner [estimate [loop_bounds $stages 2]] [estimate [loop_bounds $stages 4]] [tenths [loop_bounds $stages 2]]]
    }
    join $rows \n
} -result {tt {1075 ps, 930 MHz} {2308 ps, 433 MHz} {522.2 384.6 537.6}
ss {1688 ps, 592 MHz} {3618 ps, 276 MHz} {815.2 602.9 844.1}
ff {727 ps, 1376 MHz} {1554 ps, 643 MHz} {352.7 259.0 363.4}}

test docs-ring5-backward-arcs {ring5 at tt: C2X1's B to Y rising and falling and INVX1's delays, least and greatest over the stages} -body {
    set arcs {}
    for {set k 0} {$k < 5} {incr k} {lappend arcs stage$k B empty$k A}
    set delays [ring_delays ring5 $sicle_liberty $arcs]
    set rows {}
    foreach pattern {{stage* B ^} {stage* B v} {empty*}} {
        set values [dict values [dict filter $delays key $pattern]]
        lappend rows [tenths [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]]
    }
    set rows
} -result {{86.3 87.5} {105.1 106.2} {33.0 35.5}}

test docs-loop-bounds {each bound can be the largest, and the slowest pair is found wherever it lies} -body {
    set forward {100 100 100 100 100}
    set backward {130 130 130 130 130}
    set late {130 130 190 130 130}
    list [tenths [loop_bounds [list $forward $backward 70] 2]] [tenths [loop_bounds [list $forward $backward 0] 4]] \
        [tenths [loop_bounds [list $forward $late 0] 2]] [estimate {250 100 300}] [estimate {300 100 250}]
} -result {{285.0 216.7 300.0} {125.0 650.0 230.0} {250.0 236.7 290.0} {600 ps, 1667 MHz} {600 ps, 1667 MHz}}

test docs-ring-missing-arc {an arc that the block lacks is named} -body {
    ring_delays ring5 $sicle_liberty {stage0 A nocell A}
} -returnCodes error -match glob -result {*nocell*}

# energy tables in fJ
proc energy_table {data cell related kind} {
    set found [dict keys $data "*/cell $cell/pin Y/internal_power #*/$kind *"]
    set tables {}
    foreach key $found {
        if {[dict get $data [file dirname $key] related_pin] eq $related} {lappend tables [dict get $data $key values]}
    }
    if {[llength $tables] != 1} {error "cell $cell has [llength $tables] tables $kind from $related"}
    return [lmap value [lindex $tables 0] {expr {1000 * $value}}]
}

test docs-energy {INVX1's fall_power range, C2X1's A fall energy at the fastest slew from 1 fF to 0.3 pF, and C2X1NK's A fall range} -body {
    set data [liberty_read $sicle_liberty {INVX1 C2X1}]
    set inverter [lsort -real [energy_table $data INVX1 A fall_power]]
    set fall [energy_table $data C2X1 A fall_power]
    set study [charfiles::read_arcs [file join $root build study char tt C2X1NK.arcs]]
    set without {}
    foreach arc [dict get $study arcs] {
        if {[dict get $arc related] eq "A" && [dict get $arc edge] eq "fall"} {
            set without [lsort -real [lmap value [dict get $arc energy] {expr {1000 * $value}}]]
        }
    }
    list [format %.2f [lindex $inverter 0]] [format %.1f [lindex $inverter end]] \
        [format %.1f [lindex $fall 0]] [format %.1f [lindex $fall 6]] \
        [format %.1f [lindex $without 0]] [format %.1f [lindex $without end]]
} -result {-0.47 10.2 14.0 27.1 11.0 12.0}

# the handshake block routed with its DEF written after OpenRCX, in a copy of the flow
set klayout_python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]

proc small_metal2 {gds} {
    global root klayout_python
    if {[catch {exec $klayout_python [file join $root tests cases docs small_metal2.py] $gds 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error [string trim $output]
    }
    return $output
}

proc late_def_block {} {
    global root pdk_root flow_home
    set copy [file join [temporaryDirectory] docs-late-def]
    file delete -force $copy
    file mkdir [file join $copy flow] [file join $copy blocks] [file join $copy out]
    file copy [file join $root blocks handshake.v] [file join $copy blocks]

    # the copy of pnr.tcl finds the files it sources beside it, as in the repository
    foreach path [glob -directory [file join $root flow] *] {
        if {[file tail $path] ne "pnr.tcl"} {
            file link -symbolic [file join $copy flow [file tail $path]] $path
        }
    }
    foreach folder {char generator signoff} {
        file link -symbolic [file join $copy $folder] [file join $root $folder]
    }

    set handle [open [file join $root flow pnr.tcl]]
    set text [read $handle]
    close $handle
    set def "write_def \[file join \$out \$top.def\]\n"
    set spef "write_spef \[file join \$out \$top.spef\]\n"
    if {[string first $def $text] < 0 || [string first $spef $text] < 0} {error "flow/pnr.tcl writes no DEF or no SPEF"}
    set text [string map [list $def "" $spef "$spef$def"] $text]
    set handle [open [file join $copy flow pnr.tcl] w]
    puts -nonewline $handle $text
    close $handle

    set out [file join $copy out]
    if {[catch {exec env BLOCK=[file join $root blocks handshake.tcl] OUT=$out SICLE_BUILD=[file join $root build] \
        PDK_ROOT=$pdk_root FLOW_HOME=$flow_home openroad -exit -no_init [file join $copy flow pnr.tcl] 2>@1} output]} {
        error "openroad failed: [string range $output end-2000 end]"
    }
    set merge [list --def [file join $out handshake.def] --out [file join $out handshake.gds] \
        --lef [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
        --lef [file join $root build lef SicleSite.lef]]
    foreach cell {INVX1 NAND2X1 MUTEX2X1 C2X1 C2PX1 TIE TAP FILL1} {
        lappend merge --lef [file join $root build lef $cell.lef] --gds [file join $root build gds $cell.gds]
    }
    global klayout_python
    if {[catch {exec env PDK_ROOT=$pdk_root $klayout_python [file join $root flow merge.py] {*}$merge 2>@1} output]} {
        error "merge failed: $output"
    }
    return [small_metal2 [file join $out handshake.gds]]
}

test docs-late-def {a DEF written after extraction leaves eleven Metal2 landings under M2.d's area, the block as built none} -body {
    list [late_def_block] [small_metal2 [file join $root build blocks handshake handshake.gds]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] docs-late-def]
} -result {{11 11 0.061 0.061 0.061 0.061 0.061 0.061 0.061 0.061 0.061 0.061 0.061} {0 0}}

test docs-small-metal2-missing {a missing GDS is named} -body {
    small_metal2 [file join $cases none.gds]
} -returnCodes error -match glob -result {*none.gds*}

cleanupTests
