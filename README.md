# SICLE

SICLE is a library of C-elements, an arbiter and their support cells for the IHP SG13G2 process, for self-timed control that must switch faster than C-elements built from sg13g2_stdcell gates. The cells in the table below are built. The cells of the plan that are not drawn yet are listed with the rest of the open work in `signoff/pending`. The cells use sg13_lv_nmos and sg13_lv_pmos devices at L = 0.13 um on a 1.2 V supply, and sit on a template of their own, 5.04 um high on a 0.48 um site (SicleSite), which does not abut the kit's cells.

Each cell is one parameter line in `cells/`. A Tcl generator turns it into a topology, from which `generator/cdl.tcl` writes the CDL schematic and `generator/layout.tcl`, run in Magic with the kit's magicrc, draws the layout and writes GDS, LEF and an ext2spice netlist. The characteriser in `char/` drives ngspice: it measures each cell's function table on that netlist, times each cell at tt, ss and ff on the netlist from `signoff extract`, and writes the Liberty files and the Verilog models (doc/characterisation.rst). Blocks of SICLE cells are placed and routed by `flow/pnr.tcl` in OpenROAD from the cells' LEF and merged to GDS by `flow/merge.py` in KLayout (doc/flow.rst).

## Cells

| Cell | Ports | Function |
|---|---|---|
| INVX1 | A, Y | Y = !A |
| NAND2X1 | A, B, Y | Y = !(A & B) |
| C2X1 | A, B, Y | Y rises when A and B are 1, falls when both are 0, else holds |
| C2PX1 | A, P, Y | Y rises when A and P are 1, falls when A is 0, else holds |
| MUTEX2X1 | R1, R2, G1, G2 | G1 and G2 never both 1; a grant rises on its request, stays until the request falls, and passes to a waiting request once it has fallen (doc/arbiter.rst) |
| TIE | HI, LO | HI = 1, LO = 0 |
| TAP | none | well and substrate ties over the whole cell |
| FILL1 | none | one site of rails, wells and tap strips |

## Tools

The build needs Magic, Netgen, KLayout, ngspice 45, OpenROAD, Icarus Verilog, tclsh 8.6 with tcltest, GNU make, a Python with the `klayout` module (`$PYTHON_EXE`, default `python3`), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the OpenRCX rules of the OpenROAD flow's ihp-sg13g2 platform under `$FLOW_HOME` (default `/opt/orfs/flow`). The `signoff` command, which the project does not ship, is needed by the build too, because timing is characterised on the netlists that `signoff extract` writes. Only a last line of `SIGNOFF PASS` from `signoff run signoff/sicle.toml` signs the library off. `SIGNOFF OPEN` means that every failure is on the pending list, which is not a sign-off.

## Commands

    make            # builds the library: CDL, GDS, LEF and extracted netlists, function tables,
                    # Liberty at tt, ss and ff in build/lib/, Verilog models in build/verilog/,
                    # the keeper-off study in build/study/, and the routed blocks in build/blocks/
                    # (handshake, and the rings ring5 and ring5_kit with their CDL in build/cdl/)
    make decks      # writes benches/hold.sp, benches/mutex.sp and benches/handover.sp again from the cell descriptions
    make block BLOCK=blocks/NAME.tcl
                    # places, routes and merges one block into build/blocks/NAME/, with NAME.sdf from OpenSTA on its SPEF
    make check      # every cell and block built again, unit tests (the Icarus ring and handshake tests
                    # and the second run of ring5 among them), cell variants (4-input among them)
                    # through signoff's drc, lvs, lef and abutment,
                    # signoff run signoff/sicle.toml with bench ring in both of the ring's modes, bench hold,
                    # benches mutex and handover,
                    # and the c2px1_swap and keeper_contact faults,
                    # then signoff/pending printed

Every `blocks/NAME.tcl` (top module NAME) is a block that `make blocks` builds, so a new block needs no edit of the Makefile. A block file gives `die` and `core`, or `utilisation 0.6`, from which the flow sizes them. The flow refuses a cell input that no net drives. A failed build leaves the last good block in `build/blocks/NAME` and its log in `build/blocks/NAME.part/pnr.log` (doc/flow.rst). The library's cells are listed once, in the `[library]` table of signoff/sicle.toml, which the Makefile and the Liberty writer read.

`make check` fails when signoff ends in FAIL or ERROR. `make views` copies the LEF, CDL, Liberty and Verilog just built into `lef/`, `cdl/`, `lib/` and `verilog/`, which signoff compares with the next build.

The Liberty files are `sicle_tt_1p20V_25C.lib`, `sicle_ss_1p08V_125C.lib` and `sicle_ff_1p32V_m40C.lib`, at the conditions of the kit's own sg13g2_stdcell files. C2X1 is a `statetable` cell. Each Verilog model holds a UDP written from the measured function table and a specify block whose delays are read from the characterised arcs at 0.04 ns input slew and 0.007 pF load, which stand for a cell inside the routed handshake block, typical from tt, minimum from ff and maximum from ss (Characterisation, section Verilog models).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one parameter line for each cell, and in cells/study/ the cells of studies |
| generator/ | template constants, the limits file's reader and its corners (corners.tcl), topology with the NAND and arbiter builders (gates.tcl), column placement (place.tcl), Metal1 routing (route.tcl), drawing with the poly lines below and above the rows (draw.tcl), the LEF size reader (lef.tcl), CDL writer, Magic layout script |
| char/ | ngspice runs and the one reader of their logs (ngspice.tcl), the table index (index.tcl), readers of function tables, arcs and SPICE or CDL subcircuits (files.tcl), function tables, arcs, the logic minimiser (logic.tcl), the Liberty writer (liberty.tcl with liberty_cell.tcl), the Verilog writer, the keeper-off comparison |
| benches/ | ngspice benches and their drivers: the plumbing shared by the deck writers, post scripts and second methods (bench.tcl), the hold deck's writer (hold.tcl) and post script (hold_post.tcl), for the ring's second run (ring_post.tcl) the routed block as a subcircuit (routed.tcl) and the cut-down deck (ring_deck.tcl), the arbiter's deck writer (mutex.tcl) and post script (mutex_post.tcl), its second methods and comparisons (mutex_calc.tcl with mutex_growth.tcl), and the arbiter's handover bench (handover.tcl, handover_post.tcl) with its second run (handover_calc.tcl) |
| blocks/ | block Verilog and each block's flow settings: the handshake block (two clients arbitrated onto a pipeline) with its two timing constraint files, the five-stage Muller ring ring5 and its copy from kit gates ring5_kit |
| flow/ | block file reader (settings.tcl), structural Verilog reader (netlist.tcl), SPEF reader (spef.tcl), OpenROAD place and route (pnr.tcl) with its SDF step (sdf.tcl), KLayout GDS merge |
| lef/, cdl/, lib/, verilog/ | committed views, each naming its generator in its first line |
| signoff/ | sicle.toml, the locked sicle.limits.toml, pending, and keeper_off.toml for the study cell's extraction |
| tests/ | tcltest files run by tests/all.tcl, cases/ with the inputs the project writes (cell variants, the C2X1 CDL case, block settings and Verilog, a two-cell DEF and the handshake start testbench), faults/ with the planted faults, and beside them the Icarus ring test's state explorer (ring_states.tcl), its SDF copy for Icarus (icarus_sdf.tcl), the Icarus run shared by the ring and handshake tests (icarus_run.tcl) and the handshake test's checks of a run (handshake_judge.tcl) |
| doc/ | template, block flow, characterisation, arbiter and design review notes |
