read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/SicleSite.lef
foreach cell {INVX1 NAND2X1 MUTEX2X1 C2X1 C2PX1 TIE TAP FILL1} {
    read_lef build/lef/$cell.lef
}
read_verilog blocks/handshake.v
link_design handshake

# the floorplan of blocks/handshake.tcl, then OpenROAD's own tap placement
initialize_floorplan -site SicleSite -die_area {0 0 23.04 40.32} -core_area {1.92 5.04 21.12 35.28}
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master TAP

set block [ord::get_db_block]
foreach row [$block getRows] {
    set bottom [[$row getBBox] yMin]
    set count 0
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq "TAP" && [lindex [$inst getLocation] 1] == $bottom} {
            incr count
        }
    }
    puts "tapcell: [$row getName] $count"
}
