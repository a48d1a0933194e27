# openroad -exit -no_init flow/pnr.tcl, with BLOCK naming blocks/BLOCK.tcl and OUT the run folder

proc fail {message} {
    puts stderr "pnr: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc need_file {path what} {
    if {![file isfile $path]} {
        fail "$what $path not found"
    }
    return $path
}

proc um {value} {
    return [ord::microns_to_dbu $value]
}

set root [file dirname [file dirname [file normalize [info script]]]]

# block settings
set block_file [need_file [need BLOCK] "block file"]
set out [need OUT]
file mkdir $out
set pdk_root [need PDK_ROOT]
set flow_home [need FLOW_HOME]
set threads [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 1}]

set settings [dict create library sicle tap TAP fill FILL1 tap_distance 20 \
    hor_layers Metal3 ver_layers Metal2 signal_layers Metal2-Metal5 strap_pitch 9.6 strap_offset 2.4 density 0.7]
set handle [open $block_file]
set text [read $handle]
close $handle
if {[catch {dict size $text}]} {
    fail "$block_file is not a list of keys and values"
}
foreach {key value} $text {
    if {$key ni [dict keys $settings] && $key ni {verilog top site die core}} {
        fail "$block_file: unknown key $key"
    }
    dict set settings $key $value
}
foreach key {verilog top site die core} {
    if {![dict exists $settings $key]} {
        fail "$block_file: no $key"
    }
}
dict with settings {}
set verilog [file join $root $verilog]
foreach box {die core} {
    set numbers [set $box]
    if {[llength $numbers] != 4 || [catch {foreach number $numbers {expr {double($number)}}}]} {
        fail "$block_file: $box must be four numbers in um"
    }
}

# libraries
set tech_lef [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
switch $library {
    sicle {
        set build [expr {[info exists ::env(SICLE_BUILD)] ? $::env(SICLE_BUILD) : [file join $root build]}]
        set site_lef [file join $build lef SicleSite.lef]
        set lefs [list $site_lef]
        foreach lef [lsort [glob -nocomplain -directory [file join $build lef] *.lef]] {
            if {$lef ne $site_lef} {lappend lefs $lef}
        }
        if {[llength $lefs] == 1} {
            fail "no cell LEF in [file join $build lef]: run make layout first"
        }
        set liberty [file join $build lib sicle_tt_1p20V_25C.lib]
    }
    kit {
        set lefs [list [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
        set liberty [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    }
    default {
        fail "$block_file: library must be sicle or kit, not $library"
    }
}
read_lef [need_file $tech_lef "technology LEF"]
set masters {}
foreach lef $lefs {
    read_lef [need_file $lef LEF]
}

# typical timing, for the path report after extraction; placement and routing use none
read_liberty [need_file $liberty Liberty]
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        lappend masters [$master getName]
    }
}

# netlist, whose cells are named before linking because a cell unknown to the
# library would otherwise become a black box
set handle [open [need_file $verilog "block Verilog"]]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text
foreach {- master inst} [regexp -all -inline {\m([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(\s*\.} $text] {
    if {$master ni $masters} {
        fail "$verilog: instance $inst is of $master, which is not in the library"
    }
}
read_verilog $verilog
if {[catch {link_design $top} problem]} {
    fail "$verilog: $problem"
}
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {$master ni $masters} {
        fail "$verilog: instance [$inst getName] is of $master, which is not in the library"
    }
}
foreach cell [concat $tap $fill] {
    if {$cell ni $masters} {
        fail "the library has no $cell cell"
    }
}

# floorplan
initialize_floorplan -site $site -die_area $die -core_area $core
set rows [$block getRows]
if {[llength $rows] == 0} {
    fail "the core of $block_file holds no row of $site"
}

# tracks on the cells' pin grid: sites every 0.48 um, Metal1 tracks every 0.42 um
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# taps at each row's start and then every twice the latch-up distance, so that no
# point of a row lies farther than tap_distance from a tap (LU.a, LU.b); a block of
# the kit's cells, which tie their own wells, names no tap
set count 0
if {$tap ne ""} {
    set tap_master [[ord::get_db] findMaster $tap]
    set tap_width [$tap_master getWidth]
    set site_width [[[lindex $rows 0] getSite] getWidth]
    set pitch [expr {2 * [um $tap_distance] / $site_width * $site_width}]
    foreach row $rows {
        set box [$row getBBox]
        set places {}
        for {set x [$box xMin]} {$x + $tap_width <= [$box xMax]} {incr x $pitch} {
            lappend places $x
        }
        if {[llength $places] == 0} {
            fail "die of $block_file too small: a row is narrower than $tap"
        }
        if {[$box xMax] - ([lindex $places end] + $tap_width) > [um $tap_distance]} {
            lappend places [expr {[$box xMax] - $tap_width}]
        }
        foreach x $places {
            set inst [odb::dbInst_create $block $tap_master TAP_$count]
            $inst setOrient [$row getOrient]
            $inst setLocation $x [$box yMin]
            $inst setPlacementStatus FIRM
            incr count
        }
    }
}
puts "pnr: placed $count taps"

# cells and taps against the rows
set row_area 0.0
foreach row $rows {
    set box [$row getBBox]
    set row_area [expr {$row_area + double([$box dx]) * [$box dy]}]
}
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
}
set square [expr {double([um 1]) * [um 1]}]
if {$cell_area > $density * $row_area} {
    fail [format "die of %s too small: cells and taps take %.2f um2, more than %g of the rows' %.2f um2" \
        $block_file [expr {$cell_area / $square}] $density [expr {$row_area / $square}]]
}

# supply grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 0.84 -pitch $strap_pitch -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# placement
set_routing_layers -signal $signal_layers
global_placement -skip_io -density $density
place_pins -hor_layers $hor_layers -ver_layers $ver_layers -min_distance 2 -min_distance_in_tracks
global_placement -density $density
detailed_placement
optimize_mirroring
check_placement
filler_placement $fill
global_connect
check_placement

# routing
global_route -congestion_iterations 50
set_thread_count $threads
detailed_route -or_seed 1 -droute_end_iter 64 -output_drc [file join $out route_drc.rpt] -verbose 0
set violations [detailed_route_num_drvs]
puts "pnr: router violations $violations"
if {$violations != 0} {
    fail "the router left $violations violations, see [file join $out route_drc.rpt]"
}

# results, written before extraction because OpenRCX reorders the wires in memory
# and drops the router's minimum-area patches (M2.d) on the way
set die_box [$block getDieArea]
puts [format "pnr: die %.2f um by %.2f um, utilisation %.1f %%, router violations %d" \
    [expr {[$die_box dx] / double([um 1])}] [expr {[$die_box dy] / double([um 1])}] \
    [expr {100.0 * $cell_area / $row_area}] $violations]
report_wire_length -net * -detailed_route -summary
write_db [file join $out $top.odb]
write_def [file join $out $top.def]
write_verilog [file join $out $top.v]
write_abstract_lef -bloat_occupied_layers [file join $out $top.lef]

# parasitics with the kit's OpenRCX rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [need_file [file join $flow_home platforms ihp-sg13g2 rcx_patterns.rules] "extraction rules"]
write_spef [file join $out $top.spef]

# the longest path through the block on its own parasitics, unconstrained because the block has no clock
report_checks -unconstrained -path_delay max -format end
