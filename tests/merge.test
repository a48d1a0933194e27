package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set tech_lef [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set good [file join $root tests cases merge_two_cells.def]
set work [file join [temporaryDirectory] merge]
file mkdir $work

# stderr joins the result, so that only the exit status makes an error
proc merge {def out {gds_files {}} {lef_files {}}} {
    if {$gds_files eq ""} {set gds_files [lsort [glob -directory [file join $::root build gds] *.gds]]}
    if {$lef_files eq ""} {set lef_files [lsort [glob -directory [file join $::root build lef] *.lef]]}
    set command [list $::python [file join $::root flow merge.py] --def $def --lef $::tech_lef]
    foreach lef $lef_files {lappend command --lef $lef}
    foreach gds $gds_files {lappend command --gds $gds}
    exec {*}$command --out $out 2>@1
}

proc edited {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc contents {path} {
    set handle [open $path]
    fconfigure $handle -translation binary
    set data [read $handle]
    close $handle
    return $data
}

# facts read from a GDS
proc facts {gds} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
activ = layout.layer(1, 0)
poly = layout.layer(5, 0)
cut = layout.layer(19, 0)
print("top", top.name)
print("cells", *sorted(cell.name for cell in layout.each_cell()))
instances = []
for instance in top.each_inst():
    if not instance.cell.name.startswith("VIA_"):
        trans = instance.dcplx_trans
        instances.append("{%s %s %g %g}" % (instance.cell.name, str(trans).split()[0], trans.disp.x, trans.disp.y))
print("instances", *sorted(instances))
labels = []
layers = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if not top.shapes(index).is_empty():
        layers.append(f"{info.layer}/{info.datatype}")
    labels += [f"{{{info.layer}/{info.datatype} {shape.text_string}}}" for shape in top.shapes(index).each() if shape.is_text()]
print("labels", *sorted(labels))
print("layers", *sorted(layers))
print("cuts", sum(1 for shape in top.begin_shapes_rec(cut)))
for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
    if not cell.name.startswith("VIA_") and cell.cell_index() != top.cell_index():
        print("content", cell.name, int(not cell.bbox_per_layer(activ).empty()), int(not cell.bbox_per_layer(poly).empty()))
}
    set facts {}
    foreach line [split [exec $::python -c $script $gds] \n] {
        dict lappend facts [lindex $line 0] {*}[lrange $line 1 end]
    }
    return $facts
}

set out [file join $work merge_two_cells.gds]
merge $good $out
set merged [facts $out]

test merge-cells {the cells' GDS, each once and under its own name} -body {
    list [dict get $merged top] [dict get $merged cells] [dict get $merged content]
} -result {merge_two_cells {C2X1 INVX1 VIA_Via1_YY VIA_via1_pin merge_two_cells} {C2X1 1 1 INVX1 1 1}}

# N is r0 at the DEF point, FS is m0 moved up by the 5.04 um cell height
test merge-placement {instances at their DEF positions and orientations} -body {
    dict get $merged instances
} -result {{C2X1 m0 0.48 10.08} {INVX1 r0 0.96 0}}

test merge-pins {pin labels on the Metal2 text layer of the top cell} -body {
    dict get $merged labels
} -result {{10/25 a} {10/25 y}}

test merge-routing {wires, rails and pins on Metal1, Metal2 and the Metal2 pin layer, two Via1 cuts} -body {
    list [dict get $merged layers] [dict get $merged cuts]
} -result {{10/0 10/2 10/25 189/4 8/0} 2}

test merge-repeat {a second run writes the same bytes} -body {
    set again [file join $work again.gds]
    merge $good $again
    expr {[contents $out] eq [contents $again]}
} -result 1

# a refused merge leaves the GDS of an earlier run as it was: the result is the refusal, whether the
# earlier GDS is unchanged, whether a partial file is left beside it, and the message; catches
# `if os.path.exists(options.out): os.remove(options.out)` put after merge.py's parse_args
proc refused {def name {gds_files {}} {lef_files {}}} {
    set gds [file join $::work $name]
    file copy -force $::out $gds
    set status [catch {merge $def $gds $gds_files $lef_files} message]
    list $status [expr {[contents $gds] eq [contents $::out]}] [file exists $gds.part] $message
}

test merge-no-gds {a cell without GDS is refused} -body {
    set gds [list [file join $root build gds INVX1.gds] [file join $root build gds C2X1.gds]]
    refused [edited tie.def [string map {"u1 INVX1" "u1 TIE"} [contents $good]]] tie.gds $gds
} -match glob -result {1 1 0 {*cell TIE has no GDS among the --gds files*}}

test merge-truncated {a DEF cut off in COMPONENTS is refused} -body {
    set text [contents $good]
    refused [edited cut.def [string range $text 0 [string first "- u2" $text]-1]] cut.gds
} -match glob -result {1 1 0 {*cut.def: *}}

test merge-missing-def {} -body {
    refused [file join $work none.def] nodef.gds
} -match glob -result {1 1 0 {*none.def: not found*}}

test merge-missing-gds {} -body {
    set gds [list [file join $root build gds INVX1.gds] [file join $root build gds C2X1.gds] [file join $work none.gds]]
    refused $good missing.gds $gds
} -match glob -result {1 1 0 {*none.gds: not found*}}

# the INVX1 is 1.44 um wide in a die 5.76 um wide
test merge-outside-die {a cell placed across the die's right edge is refused} -body {
    refused [edited right.def [string map {"u1 INVX1 + PLACED ( 960 0 ) N" "u1 INVX1 + PLACED ( 4800 0 ) N"} [contents $good]]] right.gds
} -match glob -result {1 1 0 {*component u1: INVX1 at (4.8, 0) to (6.24, 5.04) um reaches outside the die (0, 0) to (5.76, 10.08) um*}}

test merge-outside-die-below {a cell placed below the die is refused} -body {
    refused [edited below.def [string map {"u1 INVX1 + PLACED ( 960 0 ) N" "u1 INVX1 + PLACED ( 960 -5040 ) N"} [contents $good]]] below.gds
} -match glob -result {1 1 0 {*component u1: INVX1 at (0.96, -5.04) to (2.4, 0) um reaches outside the die*}}

# turned east, the 5.04 um height lies along x: from 1.44 um it ends at 6.48 um
test merge-outside-die-turned {a turned cell is measured turned} -body {
    refused [edited east.def [string map {"u1 INVX1 + PLACED ( 960 0 ) N" "u1 INVX1 + PLACED ( 1440 0 ) E"} [contents $good]]] east.gds
} -match glob -result {1 1 0 {*component u1: INVX1 at (1.44, 0) to (6.48, 1.44) um reaches outside the die*}}

test merge-inside-die-edge {a cell that ends on the die's edge is merged} -body {
    set def [edited edge.def [string map {"u1 INVX1 + PLACED ( 960 0 ) N" "u1 INVX1 + PLACED ( 4320 0 ) N"} [contents $good]]]
    merge $def [file join $work edge.gds]
    file exists [file join $work edge.gds]
} -result 1

test merge-unplaced {a component without a place is refused} -body {
    refused [edited unplaced.def [string map {"u1 INVX1 + PLACED ( 960 0 ) N" "u1 INVX1 + UNPLACED"} [contents $good]]] unplaced.gds
} -match glob -result {1 1 0 {*unplaced.def: COMPONENTS 2 in the DEF but 1 placed components*}}

test merge-outside-die-nm {a cell one nm past the die's right edge is refused} -body {
    refused [edited past.def [string map {"u1 INVX1 + PLACED ( 960 0 ) N" "u1 INVX1 + PLACED ( 4321 0 ) N"} [contents $good]]] past.gds
} -match glob -result {1 1 0 {*component u1: INVX1 at (4.321, 0) to (5.761, 5.04) um reaches outside the die*}}

# KLayout reads this DEF without an error, because it ends after a complete section
test merge-cut-after-section {a DEF cut off after its COMPONENTS section is refused} -body {
    set text [contents $good]
    refused [edited section.def [string range $text 0 [string first "PINS 2" $text]-1]] section.gds
} -match glob -result {1 1 0 {*section.def: no COMPONENTS line or no END DESIGN at the end, the DEF is cut off or garbled*}}

test merge-no-components {a DEF without a COMPONENTS section is refused} -body {
    set text [contents $good]
    refused [edited nocomponents.def [string replace $text [string first "COMPONENTS 2" $text] [string first "PINS 2" $text]-1]] nocomponents.gds
} -match glob -result {1 1 0 {*nocomponents.def: no COMPONENTS line or no END DESIGN at the end*}}

test merge-component-count {a COMPONENTS line above or below the components that follow is refused} -body {
    set text [contents $good]
    list [refused [edited more.def [string map {"COMPONENTS 2 ;" "COMPONENTS 3 ;"} $text]] more.gds] \
        [refused [edited fewer.def [string map {"COMPONENTS 2 ;" "COMPONENTS 1 ;"} $text]] fewer.gds]
} -match glob -result {{1 1 0 {*more.def: the COMPONENTS section is garbled or does not hold the 3 statements its header gives*}} {1 1 0 {*fewer.def: the COMPONENTS section is garbled or does not hold the 1 statements its header gives*}}}

# KLayout reads a NETS section one net short without an error and leaves that net's wires out
test merge-section-count {a NETS section above or below the count in its header is refused} -body {
    set text [contents $good]
    list [refused [edited nets_more.def [string map {"NETS 3 ;" "NETS 4 ;"} $text]] nets_more.gds] \
        [refused [edited nets_fewer.def [string map {"NETS 3 ;" "NETS 2 ;"} $text]] nets_fewer.gds]
} -match glob -result {{1 1 0 {*nets_more.def: the NETS section is garbled or does not hold the 4 statements its header gives*}} {1 1 0 {*nets_fewer.def: the NETS section is garbled or does not hold the 2 statements its header gives*}}}

test merge-no-design {a DEF without a DESIGN line is refused} -body {
    refused [edited nodesign.def [string map {"DESIGN merge_two_cells ;\n" ""} [contents $good]]] nodesign.gds
} -match glob -result {1 1 0 {*nodesign.def: no DESIGN name, or more than one top cell after reading*}}

test merge-no-diearea {a DEF without a DIEAREA, or with one of zero height, is refused} -body {
    set text [contents $good]
    list [refused [edited nodie.def [string map {"DIEAREA ( 0 0 ) ( 5760 10080 ) ;\n" ""} $text]] nodie.gds] \
        [refused [edited flat.def [string map {"( 5760 10080 ) ;" "( 5760 0 ) ;"} $text]] flat.gds]
} -match glob -result {{1 1 0 {*nodie.def: no DIEAREA, or one that encloses nothing*}} {1 1 0 {*flat.def: no DIEAREA, or one that encloses nothing*}}}

# the cells' LEF files, with INVX1's left out or edited
proc lef_files {{edit {}}} {
    set files {}
    foreach lef [lsort [glob -directory [file join $::root build lef] *.lef]] {
        if {[file tail $lef] eq "INVX1.lef"} {
            if {$edit eq ""} continue
            set lef [edited INVX1.lef [string map $edit [contents $lef]]]
        }
        lappend files $lef
    }
    return $files
}

test merge-no-lef-macro {a cell without a LEF macro is refused} -body {
    refused $good nomacro.gds {} [lef_files]
} -match glob -result {1 1 0 {*component u1: cell INVX1 has no LEF macro among the --lef files*}}

test merge-no-size {a LEF macro without a SIZE, or with one of zero width, is refused} -body {
    list [refused $good nosize.gds {} [lef_files {"  SIZE 1.440 BY 5.040 ;\n" ""}]] \
        [refused $good zero.gds {} [lef_files {"SIZE 1.440 BY" "SIZE 0.000 BY"}]]
} -match glob -result {{1 1 0 {*component u1: the LEF macro of INVX1 gives no SIZE, or one of zero area*}} {1 1 0 {*component u1: the LEF macro of INVX1 gives no SIZE, or one of zero area*}}}

test merge-lef-garbled {a garbled LEF SIZE is refused with its file and line} -body {
    refused $good garbled.gds {} [lef_files {"BY 5.040" "BY 5.O40"}]
} -match glob -result {1 1 0 {*/INVX1.lef: Not a floating-point value: 5.O40 *line=10, cell=INVX1, file=INVX1.lef*}}

file delete -force $work
cleanupTests
