Block flow
==========

SICLE cells are placed and routed by OpenROAD from their LEF views alone, and the routed block is streamed to GDS from its DEF and the cells' own GDS. ``flow/pnr.tcl`` is the library's reference flow and ``flow/merge.py`` its GDS merge. A user's own OpenROAD flow needs the settings below to take SICLE cells, and it can follow ``flow/pnr.tcl`` step by step.

Running the flow
----------------

Each block has a settings file ``blocks/BLOCK.tcl``, a list of keys and values, and its top module must be named as the file. Every ``blocks/BLOCK.tcl`` is a block: ``make blocks`` builds them all, and ``make block BLOCK=blocks/BLOCK.tcl`` builds one, so a new block needs no edit of the Makefile. A block file kept elsewhere is built the same way into ``build/blocks/BLOCK``, unless blocks/ holds a block of that name, and ``BLOCK_OUT`` moves the output folder. Each block is placed, routed and merged in a scratch folder ``build/blocks/BLOCK.part``, which replaces ``build/blocks/BLOCK`` only once both scripts have succeeded. After a failure the last good block stays, and the failed run's ``pnr.log`` is left in the scratch folder. The two scripts, as ``make block`` runs them for the handshake block::

    BLOCK=blocks/handshake.tcl OUT=build/blocks/handshake openroad -exit -no_init flow/pnr.tcl
    $PYTHON_EXE flow/merge.py --def build/blocks/handshake/handshake.def \
        --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef --lef build/lef/SicleSite.lef \
        --lef build/lef/INVX1.lef --lef build/lef/NAND2X1.lef --lef build/lef/MUTEX2X1.lef \
        --lef build/lef/C2X1.lef --lef build/lef/C2PX1.lef \
        --lef build/lef/TIE.lef --lef build/lef/TAP.lef --lef build/lef/FILL1.lef \
        --gds build/gds/INVX1.gds --gds build/gds/NAND2X1.gds --gds build/gds/MUTEX2X1.gds \
        --gds build/gds/C2X1.gds --gds build/gds/C2PX1.gds \
        --gds build/gds/TIE.gds --gds build/gds/TAP.gds --gds build/gds/FILL1.gds \
        --out build/blocks/handshake/handshake.gds

=================  ==================  ==========================================================
Key                Default             Meaning
=================  ==================  ==========================================================
verilog            (required)          structural Verilog of the block, from the project's root
top                (required)          top module
site               (required)          SicleSite, or CoreSite for a block of kit cells
die, core          (see utilisation)   boxes in um, x1 y1 x2 y2
utilisation        (none)              in place of die and core: the share of the rows that cells and taps take, in (0, 1] and at most density
library            sicle               sicle reads build/lef and build/lib, kit reads the sg13g2_stdcell LEF and Liberty
tap, fill          TAP, FILL1          tap cell (none when empty) and filler cells
tap_distance       20                  largest distance from a row point to a tap, in um, above 0
density            0.7                 placement density, and the most the cells and taps may fill, in (0, 1]
strap_pitch        9.6                 pitch of the Metal4 supply straps, in um
strap_offset       2.4                 offset of the first strap from the core's edge, in um
hor_layers         Metal3              layers of the horizontal I/O pins
ver_layers         Metal2              layers of the vertical I/O pins
signal_layers      Metal2-Metal5       routing layers
=================  ==================  ==========================================================

The flow writes ``BLOCK.odb``, ``BLOCK.def``, the routed Verilog ``BLOCK.v``, ``BLOCK.spef`` and ``BLOCK.sdf`` (see Delay files) into ``OUT``, and ``pnr.log`` holds its report. Placement and routing use no timing, but the flow reads the typical Liberty file (``build/lib/sicle_tt_1p20V_25C.lib``, or the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``) and ends the log with the longest unconstrained path on the extracted parasitics. The block has no clock, so that path is a report, not a check. ``tests/sta.test`` times the routed handshake block again in OpenSTA from the same Liberty, the routed Verilog and the SPEF. ``THREADS`` sets the router's threads (default 1). Every seed and setting is fixed, so two runs from one build write the same DEF (``tests/flow.test``, test flow-repeat).

A block file gives either a die and a core or a utilisation, never both. With ``utilisation``, pnr.tcl sizes the die itself. The core is made of whole sites, 1.92 um (4 sites) in from the die's left and right edges and one row height above the die's origin and below its top, so its corner lies on the pin grid. Each row is at least as wide as the widest cell beside a tap, and as ``strap_offset`` plus ``strap_pitch``. Of the row counts, the flow takes the one with the squarest core, with the shortest rows in which the cells, plus the taps that the flow would place there, take no more than the utilisation. The log line ``pnr: sized for utilisation`` gives the rows and that share, and the final utilisation line counts the taps in the same way. ``tests/cases/block_pipe.tcl``, an eight-stage pipeline at 0.55, comes out at 4 rows of 48 sites with two taps a row, 26.88 um by 30.24 um and 54.2 % (``tests/flow.test``). Nothing checks yet that the I/O pins fit around the sized die's edge.

After ``link_design`` the flow reads OpenROAD's database. Every cell input must be on a net driven by an input or inout port of the block or by a cell's output (TIE's HI and LO among them). A floating gate would pass the merge and LVS, because the CDL is written from the same Verilog, so the flow refuses it and names each instance and pin. An output left open, like those of the handshake block's spare cells, is allowed. Kit cells are checked in the same way, from their LEF pin directions.

The flow stops with a message and a non-zero status when the block file is missing or garbled, when ``tap_distance`` is not above 0 or gives a tap pitch narrower than the tap, when ``density`` or ``utilisation`` lies outside (0, 1], when a LEF, the Liberty file, the Verilog or the OpenRCX rules are missing, when the Verilog names a cell that is not in the library, when a cell input floats, when the cells and taps fill more than ``density`` of the rows, and when the router leaves a violation. ``flow/merge.py`` stops when the DEF is cut off or garbled or has no DIEAREA, when a component is unplaced or reaches outside the die, when a component's cell has no GDS, no LEF macro or no SIZE in its macro, and when an input file is missing. In every refusal it leaves the GDS of an earlier run in place.

Site and rows
-------------

The site is SicleSite, 0.48 um by 5.04 um, class core, symmetry Y, in ``build/lef/SicleSite.lef``. That file must be read after the technology LEF and before the cell LEFs, because the cells name the site. Rows alternate N and FS, so that the VDD and VSS rails of neighbouring rows are shared. OpenROAD moves the core's lower edge up to a multiple of the row height above the die's origin, so ``blocks/handshake.tcl`` starts its core 5.04 um up. SICLE cells do not abut the kit's cells, and a block holds rows of one site only.

Tracks
------

Every signal pin of a SICLE cell is a Metal1 pad that crosses a horizontal track at y = 0.42 k on a site centre line x = 0.24 + 0.48 k, with room for a Via1. The tracks must therefore be made on that grid, on Metal1 to Metal5 only::

    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
    }

The core's corner must lie on a multiple of 0.48 um in x and 0.42 um in y for the pins of the placed cells to fall on these tracks. The tracks of the kit's flow platform miss this grid. Input pins are 0.21 um by 0.44 um, so each has one access point, and the router reached every pin of the handshake block.

Taps
----

Every SICLE cell carries a substrate tie strip under VSS and a well tie strip under VDD along its whole width. TAP cells are placed as well, so that a block meets the kit's latch-up rules (LU.a and LU.b of the SG13G2 layout rules, 20 um from any diffusion to a tie of its well) from taps alone. ``flow/pnr.tcl`` places a TAP at the start of every row and then every 39.84 um (the largest whole number of sites within twice the tap distance), and one more at the row's end when the last stretch is longer than 20 um. OpenROAD's ``tapcell`` command is not used. On the handshake block's floorplan, whose rows are 19.20 um wide, ``tapcell -distance 10`` leaves the second and fourth rows without a tap and ``-distance 20`` places none (``tests/docs.test``, test docs-tapcell).

The taps of a routed block are judged by the routed check of ``signoff run signoff/sicle.toml``, whose kit DRC runs LU.a and LU.b on the merged GDS, and by ``tests/flow.test`` (test flow-taps), which holds every row point within 20 um of a TAP. In a run of ``signoff run signoff/sicle.toml --only routed`` at commit a33c705, neither rule found a violation on the handshake block. signoff's ``--early`` option checks the constraints and taps of a block-kind configuration before routing (``signoff help early``). SICLE's configuration is of the cells kind and has no SDC, so signoff refuses ``--early`` on it by design.

Supply grid
-----------

The rails are Metal1, 0.44 um wide, on the row edges (pdngen ``-followpins``). Metal4 straps 0.84 um wide cross them every ``strap_pitch``, joined to the rails by via stacks, and reach the die's edge, where they are the block's VDD and VSS pins. Metal2 straps are avoided because a strap over a cell's pin column would close that pin's only access point.

Placement, filler and routing
-----------------------------

Global placement runs once without the I/O pins, the pins are placed on Metal2 and Metal3 at least two tracks apart, and global placement runs again before detailed placement and ``optimize_mirroring``. FILL1 fills every empty site before routing. Global routing and TritonRoute use Metal2 to Metal5, and reach the Metal1 pins through Via1.

The database and DEF are written before OpenRCX runs, because its extraction reorders the wires in memory and drops the router's minimum-area patches (rule M2.d, 0.144 um2) from them. A DEF written after extraction leaves Metal2 landings of 0.061 um2 between stacked Via1 and Via2. ``tests/docs.test`` (test docs-late-def) routes the handshake block with a copy of the flow in which ``write_def`` follows ``write_spef``, merges it, and counts eleven such landings among the merged Metal2 shapes, against none in the block as built. The SPEF is then extracted with ``rcx_patterns.rules`` of the kit's OpenROAD platform, and gave the same net capacitances as an extraction of the written database in a fresh session.

Blocks of kit cells
-------------------

The same script places and routes a block of sg13g2_stdcell cells for comparisons, with ``library kit``, ``site CoreSite``, ``tap {}`` (the kit's cells tie their own wells) and the kit's fillers, as ``blocks/ring5_kit.tcl`` does. Such a block is merged from the kit's LEF and ``sg13g2_stdcell.gds``, and its CDL is written from the kit's ``sg13g2_stdcell.cdl`` subcircuits (``tclsh generator/cdl.tcl -block build/cdl blocks/ring5_kit.v -library ...``).

GDS merge
---------

``flow/merge.py`` reads the DEF with KLayout's LEF/DEF reader and the kit's layer map (``libs.tech/klayout/tech/sg13g2.map``) and takes every cell from its GDS, never from its LEF abstract. The die, the placed instances and their cells are taken from that read of the DEF, and each macro's size from KLayout's read of the LEF files. Wires, vias, rails and I/O pins land on the kit's drawing, pin and text layers, and each I/O pin is labelled with its name in the top cell. The GDS is written without timestamps, so a rebuild writes the same bytes.

The handshake block
-------------------

``blocks/handshake.v`` serves two four-phase clients from one pipeline of four C-element stages. A MUTEX2X1 grants one request at a time. Each grant reaches the pipeline through a C2X1 gate whose other input is the inverted output of stage 0, so a grant is passed on only while stage 0 is empty. A NAND2X1 merges the two passed grants, each inverted by an INVX1, into the request of stage 0. Client i is acknowledged by a C2X1 of its passed grant and the output of stage 0, so its acknowledge rises once stage 0 holds its token and falls once that token has moved on and the request has been released. Stage k is a C2X1 whose inputs are the output of stage k - 1 and the inverted output of stage k + 1 (INVX1), so a stage fills when its predecessor is full and its successor empty. A TIE cell holds the inputs of a spare C2X1, a spare C2PX1 and a spare INVX1. Every row cell of the library is in the block, so the routed check covers each one as now drawn, and each later cell joins it.

The gates are needed at a handover. When client 2 requests while client 1 holds its grant, the release of client 1 lowers G1 and raises G2 one latch delay apart. Merged without the gates, the request of stage 0 would stay high across that gap, or fall for too short a time, and stage 0 would not empty, so client 2 would be acknowledged on the token of client 1. With the gates, G2 is passed on only after stage 0 has emptied, and every request puts exactly one token into the pipeline.

=====  =========  =================================================
Port   Direction  Function
=====  =========  =================================================
req1   input      request from client 1
ack1   output     acknowledge to client 1
req2   input      request from client 2
ack2   output     acknowledge to client 2
rreq   output     request to the receiver (output of stage 3)
rack   input      acknowledge from the receiver
VDD    inout      supply, Metal4 straps
VSS    inout      ground, Metal4 straps
=====  =========  =================================================

Timing a self-timed block
-------------------------

A self-timed block has no clock, and each handshake between neighbouring stages is a combinational loop to OpenSTA, as is the path from stage 0 through the gates and the merge back to stage 0. OpenSTA breaks every loop at an arc of its own choice when it levels the timing graph, and it makes that choice without regard to ``set_disable_timing``. In the handshake block it breaks the B to Y arcs of stages 0 to 2 and of gate2 and the A to Y arc of the merge, so a request path to rreq is timed and rack to ack1 gives "No paths found". Each direction is therefore timed with a constraints file of its own beside the block, which disconnects the inputs that close the loops on the other side.

=============================  ====================  =======================================================================================
File                           Timed path            Cut
=============================  ====================  =======================================================================================
blocks/handshake_forward.sdc   req1 or req2 to rreq  B inputs of stages 0 to 2 and of both gates, disconnected
blocks/handshake_backward.sdc  rack to ack1 or ack2  A inputs of stages 0 to 3, disconnected, and A to Y arcs of both acknowledges, disabled
=============================  ====================  =======================================================================================

Disabling the A to Y arcs of the stages would leave OpenSTA's own breaks in place and give "No paths found" again (``tests/sta.test``, test sta-backward-disable-only), so both files disconnect. The nets into the forward cut (free[0] to free[2] and idle) are off the forward path, so no load on that path changes. The backward cut takes the A inputs of stages 1 to 3 off lack, c1 and c2, which are on the backward path, so the backward figures leave out those pin loads. The acknowledges' A inputs close no loop, so their arcs are disabled. The file is read after the parasitics, because a pin disconnected before ``read_spef`` no longer matches the SPEF::

    read_liberty build/lib/sicle_tt_1p20V_25C.lib
    read_verilog build/blocks/handshake/handshake.v
    link_design handshake
    read_spef build/blocks/handshake/handshake.spef
    set_input_transition 0.1 [all_inputs]
    set_load 0.01 [all_outputs]
    read_sdc blocks/handshake_forward.sdc
    report_checks -unconstrained -from [get_ports req1] -to [get_ports rreq] -fields input_pins

The same script with ``blocks/handshake_backward.sdc`` and ``-from [get_ports rack] -to [get_ports ack1]`` times the backward direction. In a pipeline of a user's own, the forward cut is made at the inputs fed by a successor's inverted output, and the backward cut at the inputs fed by a predecessor.

The figures below are at the typical corner, from the block and the typical Liberty file built by ``make all`` on the cells of commit e7c2971. The arrivals are from this script in ``sta -no_init -no_splash -exit``, and the sums from the derivation in ``tests/sta.test``, which reads each arc of the path against its Liberty table at the slew and load that ``report_dcalc`` gives on the same SPEF. Each arrival exceeds its sum by the wire delays.

=========  ==================================================================================================  ========  ==================
Direction  Path                                                                                                Arrival   Sum of cell delays
=========  ==================================================================================================  ========  ==================
forward    req1, R1 to G1, gate1, negate1, A to Y of merge and of stages 0 to 3, rreq                          0.888 ns  0.884 ns
forward    req2, R2 to G2, gate2, negate2, B to Y of merge, A to Y of stages 0 to 3, rreq                      0.874 ns  0.870 ns
handover   req1 falling, R1 to G2, gate2, negate2, B to Y of merge, A to Y of stages 0 to 3, rreq              0.971 ns  0.968 ns
handover   req2 falling, R2 to G1, gate1, negate1, A to Y of merge, A to Y of stages 0 to 3, rreq              0.986 ns  0.983 ns
backward   rack, A to Y of empty4 to empty1 each before B to Y of stages 3 to 0, B to Y of acknowledge1, ack1  0.698 ns  0.695 ns
backward   rack, the same to stage 0, B to Y of acknowledge2, ack2                                             0.698 ns  0.694 ns
=========  ==================================================================================================  ========  ==================

The forward rows are the paths through each client's own grant (``-through`` the grant pin). With the forward constraints alone, each request's longest path to rreq is its fall handing the grant to the other client, because MUTEX2X1 raises the waiting grant only once the released one has fallen. ``tests/sta.test`` times both directions for both clients, checks the pins that each path passes through and holds each arrival within 2 % of its sum of cell delays. A direction that gives "No paths found" fails.

Simulating a block
------------------

A block is simulated at gate level in Icarus Verilog from its routed Verilog and the cells' models in ``build/verilog``. The testbench comes first, because the routed netlist has no timescale of its own::

    iverilog -g2005 -gspecify -o bench.vvp bench.v build/blocks/handshake/handshake.v build/verilog/*.v
    vvp -n bench.vvp

The C-elements have no reset, so every stage stays at x until nets are forced. Each model holds its state in a UDP, apart from its output net, and a force on the output net alone does not set that state, so the x comes back at the release. A block is therefore started in two steps. Every net into a C-element is first forced to the level at which that C-element is to start, so that each one sets or resets. The forced nets are then forced to their own levels in the start state, so that every driver equals its net when the nets are released. The arbiter needs no force, because its grants follow its requests when both are low. For the handshake block with every stage empty and req1, req2 and rack low, with ``dut`` the block's instance in the testbench::

    initial begin
        force dut.pass1 = 1'b0;
        force dut.pass2 = 1'b0;
        force dut.lack = 1'b0;
        force dut.c1 = 1'b0;
        force dut.c2 = 1'b0;
        force dut.idle = 1'b0;
        force dut.merged = 1'b0;
        force dut.free = 4'b0000;
        #5 force dut.idle = 1'b1;
        force dut.free = 4'b1111;
        #5 release dut.pass1;
        release dut.pass2;
        release dut.lack;
        release dut.c1;
        release dut.c2;
        release dut.idle;
        release dut.merged;
        release dut.free;
    end

Each step lasts over eight times the largest delay in the models' specify blocks (0.606 ns, MUTEX2X1's R1 to G2 at ss). ``tests/cases/handshake_start.v`` starts the routed block in this way and runs one four-phase cycle of client 1. ``tests/icarus_start.test`` checks that no net is x from the start on, that the stages stay at x without the start or with only the C-element outputs forced, and that the lines above are the testbench's own. The ring test starts ring5 in the same way from the ``.ic`` state of bench ring (``tests/icarus_ring.tcl``).

Two clients
~~~~~~~~~~~

``tests/icarus_handshake.tcl`` runs the routed handshake block in Icarus Verilog with the cells' models and the block's SDF, as the ring test does, after the start above. Its testbench forces every input of a C-element or of the arbiter, which it finds from the netlist and the cells' descriptions. Each client is a four-phase process that makes 20 requests. A sink at rreq and rack acknowledges each token 0.2 ns after each edge of rreq, except every fifth token, which it takes after 0.3 ns and releases after 3 ns so that the pipeline stalls behind it. The requests come in rounds 10 ns apart: each client alone, both in one time step, 1 ps apart in each order, a handover in each order (one client raising its request while the other holds its grant), three back-to-back requests from each client, both clients at once, both through a stall of the sink, and a last run of five requests from each.

The testbench follows the ports, the grants G1 and G2, the passed grants at the merge inverters' inputs and the output of stage 0. All the events of one time step are applied before the pairs are compared, so a grant that falls in the step in which the other rises is no overlap. The run fails on the first of these:

============  ===================================================================================================================================
Check         Fails when
============  ===================================================================================================================================
levels        a followed net goes to x or z after the release
grants        G1 and G2, the two passed grants, or ack1 and ack2 are high together
acknowledges  an acknowledge rises while its request is low or falls while it is high
tokens        stage 0 rises with other than one passed grant high, or again before its token is acknowledged
order         an acknowledge rises with no unacknowledged rise of stage 0, or on one that carried the other client's grant
deadlock      the clients are not through by 10 ns per request after the last start, or the run reaches 25 events per request
counts        the requests, the acknowledges of either client, the rises of stage 0 or the tokens out at rreq differ from the pattern's 20 and 20
pattern       the run holds no handover in either order, no pair of requests in one step or 1 ps apart, or no back-to-back request
============  ===================================================================================================================================

The test prints its counts and a last line ``icarus_handshake: PASS`` or ``icarus_handshake: FAIL:`` with the problem, and exits with status 1 on a failure. ``tests/icarus_handshake.test`` runs it on the routed block, with and without the SDF, and on copies of the routed netlist with planted faults. With the gates bypassed, each grant straight into its merge inverter and its acknowledge, the test fails on the acknowledge order. With client 1's acknowledge taken from the passed grant of client 2, the block stops. A missing netlist, model or SDF fails the test as well.

On the block of commit 170ba08 built by ``make all``, and again on the block with the 24-site MUTEX2X1 of commit e7c2971, ``tclsh tests/icarus_handshake.tcl`` on the SDF gives 11 handovers from client 1 to client 2 and 9 from client 2 to client 1 among the 40 requests, and 20 back-to-back requests. In the copy with the gates bypassed, on the block of commit fb5a6bf with the MUTEX2X1 model of commit 2c31a2f, the first failure comes in the round in which both clients request in one step. G1 falls 84 ps before G2 rises, and ack2 rises 71 ps after G2, before stage 0 has fallen.

Delay files
-----------

Each routed block has an SDF file, ``build/blocks/BLOCK/BLOCK.sdf``, written by OpenSTA's ``write_sdf`` at the end of ``flow/pnr.tcl`` with ``-include_typ``, ``-digits 4`` and no timestamp. Its delays are calculated from the typical Liberty file and the block's SPEF, which the script reads back after writing it, so the file holds the routed parasitics and not the placement estimate. ``tests/sdf.test`` (test sdf-from-spef) writes ring5's file again in ``sta`` from the Liberty, the routed Verilog and the SPEF and finds the same IOPATH values. No IOPATH of any block may be zero (test sdf-blocks-no-zero).

Loops broken by OpenSTA
~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA breaks every combinational loop when it levels the timing graph, as described under Timing a self-timed block. It calculates no delay for the broken arc and no slew for a transition that only that arc drives, so ``write_sdf`` alone writes 0 for the broken arcs (stage0's B to Y in ring5 among them) and times the arcs after them from a zero input slew. ``flow/sdf.tcl`` therefore times each broken arc through OpenSTA's own delay calculation (the report of ``report_dcalc``) and annotates its delays before ``write_sdf``. First the output pin of every broken arc and that pin's loads are given, by ``set_assigned_transition``, the slew that OpenSTA merges over all arcs into the pin (the slowest for max, the fastest for min). These slews feed the broken arcs again around the loop, so they are calculated again until none moves by more than 1e-6 ns. The script fails if that takes more than 20 passes. Where the delay calculator prints a driver waveform slew, that slew is taken rather than the table slew, because it is the one that OpenSTA propagates.

=========  =============  ====================
Block      Broken edges   Passes until settled
=========  =============  ====================
handshake  5              2
ring5      5              2
ring5_kit  11             3
=========  =============  ====================

The figures are from ``make blocks`` at commit 8f0a867, the handshake block's from the build of commit fb5a6bf (``build/blocks/BLOCK/pnr.log``). Test sdf-loops-elsewhere reverses the order of ring5's instances, which makes OpenSTA break the B arcs of stages 0 to 3 and the A arc of pass instead of pass's A arc, stage0's B arc and the A arcs of stages 2 to 4, and checks that every IOPATH keeps its delay.

A wire whose driver has no unbroken arc for a transition gets no wire delay for it. In ring5 this is the INTERCONNECT from pass/Y to stage0/A, which reads 0 for the fall.

Simulating with the SDF
~~~~~~~~~~~~~~~~~~~~~~~

The ring test annotates ring5 with its SDF (``$sdf_annotate`` at time 0 in the generated testbench) and runs Icarus Verilog 13 on a copy of the file in its run folder. ``tests/icarus_ring.tcl`` takes the SDF beside the routed netlist unless ``-sdf`` names another. ``-sdf none`` runs on the models' specify delays alone, which only the three-stage ring of ``tests/cases/icarus`` needs, because it has no layout. The testbench's settle time (20 ns) and its allowance per transition (50 ns) are bounds set from the specify delays and still hold, because the annotated delays are shorter.

The annotated delays reach the simulation. Test sdf-stage-delay drives stage1 of the routed ring5 from its own inputs (``tests/cases/icarus/ring5_stage1.v``), and its A to Y rise and fall in Icarus equal the SDF's typical values rounded to the testbench's 1 ps. Test sdf-stage-delay-moved changes that IOPATH in a copy of the file and finds the new values in the simulation.

Three things get in the way of OpenSTA's file in Icarus 13:

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Hazard
     - Handling
     - Test
   * - OpenSTA writes 0 for the arcs at which it breaks the loops.
     - The broken arcs are timed apart, as described above.
     - sdf-blocks-no-zero, sdf-loops-elsewhere
   * - Icarus refuses a triple with an empty typical value ("Chosen value not defined"), which the VOLTAGE and TEMPERATURE entries still have.
     - ``-include_typ`` fills the typical value of every delay, and the copy for Icarus leaves out VOLTAGE and TEMPERATURE, which a simulation does not use.
     - sdf-icarus-header
   * - INTERCONNECT entries need ``iverilog -ginterconnect``. With it, vvp refuses the entry to the port y0 ("Could not find intermodpath"), and vvp crashed with signal 11 in an earlier trial at commit ad66431.
     - The copy leaves out the block's own cell, which holds the INTERCONNECT entries alone, and iverilog runs without ``-ginterconnect``. Every wire delay of ring5 is below 0.5 ps, which the testbench's 1 ps precision would round to nothing.
     - sdf-icarus-wires, sdf-wires-below-precision

The handshake test also leaves the spare cells out of its copy. Their outputs are open, and Icarus matches no IOPATH from the second of two inputs on one net, as on a spare's tie.

Icarus reports a fault in an SDF file on a line that begins with ``SDF ERROR``, ``SDF WARNING`` or ``Error:`` and then runs on as if the file were good. The ring test therefore fails on any such line in the vvp output, and no warning is excepted. A missing SDF fails the test, and so does a file with an unknown pin, instance or cell type or a malformed value (``tests/icarus_ring.test``, the icarus_ring-sdf tests).

The rings
---------

``blocks/ring5.v`` is a five-stage Muller ring for the cycle-rate study. Stage k is a C2X1 whose inputs are the output of stage k - 1 and the output of stage k + 1 inverted by an INVX1. The output of stage 4 reaches stage 0 through a C2PX1 whose P input is held high by a TIE, so the C2PX1 passes it on. With P and A exchanged, that cell would latch high at the first rise of y4 and stop the ring. The ring has no reset, and its benches start it from y = 11000 (stage 0 first), with the inverters and the C2PX1 consistent with that state. Only y0 is a port. ``blocks/ring5_kit.v`` is the same ring with every C-element built from sg13g2_stdcell gates as Y = NAND(NAND(A, B), O21AI(A, B, Y)), the C2PX1 as Y = NAND(NAND(A, P), NAND(A, Y)), sg13g2_inv_1 inverters and a sg13g2_tiehi. Its ring nets have the same names as ring5's.

Both rings are signed off as blocks of their own (``[[cell]]`` entries with ``row = false`` in ``signoff/sicle.toml``). Each has its merged GDS as layout, a CDL written by ``generator/cdl.tcl`` from its Verilog as schematic, and the LEF abstract that the flow writes (``write_abstract_lef``). signoff's drc, lvs, pex and lef checks run on them, and bench ring stands in for logic and arcs.

A copy of ``signoff/sicle.toml``, for example to sign off a user's block as the rings are, must change the ``name`` key, or leave it out so that the file's name is taken. Every run writes to ``build/signoff/NAME`` and empties it first, so a copy that keeps ``name = "sicle"`` writes over the library's own results.

Block figures
-------------

The figures below are from ``make blocks`` in the work tree at commit 40a4660, the handshake block's from ``make all`` on the cells of commit e7c2971 (``build/blocks/BLOCK/pnr.log`` and the DEF).

=========  ==============  ===============================================================================  ===========  ========================
Block      Die (um)        Instances                                                                        Utilisation  Wire (um)
=========  ==============  ===============================================================================  ===========  ========================
handshake  23.04 by 40.32  9 C2X1, 1 C2PX1, 8 INVX1, 1 NAND2X1, 1 MUTEX2X1, 1 TIE, 6 TAP, 92 FILL1          61.7 %       Metal2 126.9, Metal3 79.5
ring5      19.20 by 28.56  5 C2X1, 1 C2PX1, 5 INVX1, 1 TIE, 4 TAP, 53 FILL1                                 58.6 %       Metal2 61.1, Metal3 14.3
ring5_kit  26.88 by 22.68  13 sg13g2_nand2_1, 5 sg13g2_o21ai_1, 5 sg13g2_inv_1, 1 sg13g2_tiehi, 52 fillers  50.0 %       Metal2 91.7, Metal3 78.7
=========  ==============  ===============================================================================  ===========  ========================

The handshake block has six rows, ring5 four and ring5_kit four CoreSite rows of 3.78 um, and the router left no violation in any of them. A calculation from the cell areas gives the handshake block's utilisation: 9 × 19.354 + 19.354 + 8 × 7.258 + 9.677 + 58.061 + 9.677 + 6 × 4.838 = 358.05 um2 of cells and taps in six rows of 19.20 um by 5.04 um (580.61 um2) is 61.7 %. The router's wire length is compared with the sum of the DEF's routed segments in ``tests/flow.test`` (test flow-wire-length, which allows 5 %).
