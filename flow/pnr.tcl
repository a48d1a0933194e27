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
source [file join $root flow settings.tcl]
source [file join $root flow netlist.tcl]
source [file join $root flow sdf.tcl]

# block settings
set block_file [need_file [need BLOCK] "block file"]
set out [need OUT]
file mkdir $out
set pdk_root [need PDK_ROOT]
set flow_home [need FLOW_HOME]
set threads [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 1}]

if {[catch {block::settings $block_file} settings]} {
    fail $settings
}
dict with settings {}
set verilog [file join $root $verilog]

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
        source [file join $root generator corners.tcl]
        if {[catch {corners::library tt} library_name]} {
            fail $library_name
        }
        set liberty [file join $build lib $library_name.lib]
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
if {[catch {netlist::read [need_file $verilog "block Verilog"]} design]} {
    fail $design
}
foreach inst [dict get $design instances] {
    set master [dict get $design cells $inst]
    if {$master ni $masters} {
        fail "$verilog:[dict get $design lines $inst]: instance $inst is of $master, which is not in the library"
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

# every cell input on a net that something drives: an input or inout port of the block,
# or a cell's output (a TIE among them); a floating gate is a defect in silicon, an open output is not
set floating {}
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] in {POWER GROUND} || [$mterm getIoType] ne "INPUT"} continue
        set pin "instance [$inst getName] pin [$mterm getName]"
        set net [$iterm getNet]
        if {$net eq "NULL"} {
            lappend floating "$pin is not connected"
            continue
        }
        set driven 0
        foreach bterm [$net getBTerms] {
            if {[$bterm getIoType] in {INPUT INOUT}} {set driven 1}
        }
        foreach other [$net getITerms] {
            if {[[$other getMTerm] getIoType] in {OUTPUT INOUT}} {set driven 1}
        }
        if {!$driven} {
            lappend floating "$pin is on net [$net getName], which no port or cell output drives"
        }
    }
}
if {[llength $floating] > 0} {
    fail "$verilog: [join [lsort $floating] {; }]"
}

# site and tap pitch, the largest whole number of sites within twice the tap distance
set site_master ""
foreach lib [[ord::get_db] getLibs] {
    set found [$lib findSite $site]
    if {$found ne "NULL"} {set site_master $found}
}
if {$site_master eq ""} {
    fail "$block_file: the library has no site $site"
}
set site_width [$site_master getWidth]
set row_height [$site_master getHeight]
if {$tap ne ""} {
    set tap_master [[ord::get_db] findMaster $tap]
    set tap_width [$tap_master getWidth]
    set pitch [expr {2 * [um $tap_distance] / $site_width * $site_width}]
    if {$pitch < $tap_width} {
        fail [format "%s: tap_distance %s um is less than half the width of %s, %.2f um" \
            $block_file $tap_distance $tap [expr {$tap_width / double([um 1])}]]
    }
}

# taps of a row from left to right: at the row's start and then every pitch, so that no
# point of a row lies farther than tap_distance from a tap (LU.a, LU.b), and one more at
# the row's end when the last stretch is longer than that; a block of the kit's cells,
# which tie their own wells, names no tap
proc tap_places {left right} {
    if {$::tap eq ""} {return {}}
    set places {}
    for {set x $left} {$x + $::tap_width <= $right} {incr x $::pitch} {
        lappend places $x
    }
    if {[llength $places] > 0 && $right - ([lindex $places end] + $::tap_width) > [um $::tap_distance]} {
        lappend places [expr {$right - $::tap_width}]
    }
    return $places
}

# a die sized for the utilisation: rows of whole sites, the core's corner on the pin grid
# (4 sites in, one row up, since OpenROAD starts the core a whole number of rows above the die's
# origin), one row's height above the core; of the row counts whose rows are wide enough for the
# widest cell beside a tap and for two supply straps, the one with the squarest core, each row
# as short as the cells and their taps at the utilisation allow
if {[info exists utilisation]} {
    set cell_area 0.0
    set widest 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
        set widest [expr {max($widest, [$master getWidth])}]
    }
    set tap_area [expr {$tap eq "" ? 0.0 : double($tap_width) * [$tap_master getHeight]}]
    set narrowest [expr {max($widest + ($tap eq "" ? 0 : $tap_width), [um $strap_offset] + [um $strap_pitch])}]
    set narrowest [expr {($narrowest + $site_width - 1) / $site_width}]
    set best ""
    for {set row_count 1} {1} {incr row_count} {
        set sites [expr {max($narrowest, int(ceil($cell_area / ($utilisation * $row_count * $row_height * $site_width))))}]
        while {1} {
            set width [expr {$sites * $site_width}]
            set taken [expr {$cell_area + $row_count * [llength [tap_places 0 $width]] * $tap_area}]
            if {$taken <= $utilisation * $row_count * $row_height * $width} break
            if {[incr sites] > 20000} {
                fail "$block_file: utilisation $utilisation is too low, the taps alone take more than that of a row"
            }
        }
        set height [expr {$row_count * $row_height}]
        set aspect [expr {max($width, $height) / double(min($width, $height))}]
        if {$best eq "" || $aspect < [lindex $best 0]} {
            set best [list $aspect $row_count $width $taken]
        }
        if {$height >= $width} break
    }
    lassign $best - row_count width taken
    set left [expr {4 * $site_width}]
    set bottom $row_height
    set core_box [list $left $bottom [expr {$left + $width}] [expr {$bottom + $row_count * $row_height}]]
    set die_box [list 0 0 [expr {2 * $left + $width}] [expr {2 * $bottom + $row_count * $row_height}]]
    set core [lmap value $core_box {format %g [expr {$value / double([um 1])}]}]
    set die [lmap value $die_box {format %g [expr {$value / double([um 1])}]}]
    puts [format "pnr: sized for utilisation %s: %d rows of %d sites, cells and taps %.1f %%, die {%s}" \
        $utilisation $row_count [expr {$width / $site_width}] [expr {100.0 * $taken / ($row_count * $row_height * $width)}] $die]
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

# taps where tap_places puts them in each row
set count 0
foreach row $rows {
    set box [$row getBBox]
    set places [tap_places [$box xMin] [$box xMax]]
    if {$tap ne "" && [llength $places] == 0} {
        fail "die of $block_file too small: a row is narrower than $tap"
    }
    foreach x $places {
        set inst [odb::dbInst_create $block $tap_master TAP_$count]
        $inst setOrient [$row getOrient]
        $inst setLocation $x [$box yMin]
        $inst setPlacementStatus FIRM
        incr count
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

# delays for simulation, timed on the SPEF as written
read_spef [file join $out $top.spef]
if {[catch {sdf::write [file join $out $top.sdf]} problem]} {
    fail "SDF: $problem"
}
lassign $problem broken passes
puts "pnr: wrote $top.sdf, $broken edges of broken loops timed through report_dcalc, slews settled in $passes passes"
