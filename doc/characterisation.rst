Characterisation
================

SICLE's cells are characterised with ngspice at the three corners below. The function of each cell is measured on the generator's own extraction, and its timing, capacitance, leakage and energy on the netlist that ``signoff extract`` writes, which is the netlist that signoff simulates again. From these the characteriser writes the Liberty files in ``lib/`` and the Verilog models in ``verilog/``.

Corners
-------

The corners are those of the kit's own Liberty files, so SICLE's figures sit beside sg13g2_stdcell's.

======  ======  ======  ===========  ==============
Corner  Models  Supply  Temperature  Parasitics
======  ======  ======  ===========  ==============
tt      mos_tt  1.20 V  25 C         typical wiring
ss      mos_ss  1.08 V  125 C        typical wiring
ff      mos_ff  1.32 V  -40 C        typical wiring
======  ======  ======  ===========  ==============

One extraction serves every corner. The res and cap keys of the ss and ff corners pick only the kit's resistor and MIM models, which no SICLE cell uses.

Area
----

Areas are signoff's lvs figures from ``signoff run signoff/sicle.toml`` on commits 64c6ec8 and 1912205, which agree, for NAND2X1 from ``signoff run signoff/sicle.toml --only drc,lvs,pex,lef,abutment,original`` on commit 12d399f, and for MUTEX2X1 from ``signoff run signoff/sicle.toml --only drc,lvs`` on the cell of commit e7c2971. The kit's areas are those of its typical Liberty file. The kit's counterpart of C2X1 is the C-element of ring5_kit, Y = NAND(NAND(A, B), O21AI(A, B, Y)), built from two sg13g2_nand2_1 and one sg13g2_o21ai_1. The kit's counterpart of MUTEX2X1 is the arbiter a user would build from its gates, two cross-coupled sg13g2_nand2_1 with an sg13g2_inv_1 on each latch node, which has no metastability filter and no handover interlock. Each counterpart's area is the sum of its cell areas (``tests/docs.test``, tests docs-kit-area and docs-kit-arbiter-area).

========  ===========  ==============================================
Cell      Area (um2)   Kit counterpart (um2)
========  ===========  ==============================================
INVX1     7.258        sg13g2_inv_1, 5.443
NAND2X1   9.677        sg13g2_nand2_1, 7.258
TIE       9.677        sg13g2_tiehi and sg13g2_tielo, 14.515
C2X1      19.354       two sg13g2_nand2_1 and sg13g2_o21ai_1, 23.59
C2PX1     19.354       none
MUTEX2X1  58.061       two sg13g2_nand2_1 and two sg13g2_inv_1, 25.40
TAP       4.838        none
FILL1     2.419        sg13g2_fill_1, 1.814
========  ===========  ==============================================


Keeper fight
------------

The keeper of a SICLE C-element is a chain of series minimum devices gated by Y, and the input stacks must overpower it whenever the core node X changes. Its current may be at most a quarter of that of the weakest stack at ss (mos_ss, 1.08 V, 125 C). ``benches/keeper_fight.tcl`` checks this for any cell with a keeper.

For each edge of X the bench writes a DC deck from the topology alone. X is held at VDD/2, Y at its old level and every input at its new level, so the stack that drives X fights the keeper that holds it. Zero-volt sources on the X terminals of the stack and keeper give the two currents. A transient on the Magic-extracted netlist then switches all inputs together with 50 ps ramps and no load on Y. The cell passes only if the ratio stays within the limit on both edges and X and Y flip both ways, with Y crossing 90 % of VDD and then 10 %. Figures take the name of the edge of X, so ``ratio_rise`` is the nMOS keeper against the pull-up stack. Each ngspice run has its own folder under ``build/bench/keeper_fight/CELL/CORNER/``.

The figures for C2X1 below come from ``tclsh benches/keeper_fight.tcl C2X1 ss``.

==============  =======  ===============================================
Figure          Value    Meaning
==============  =======  ===============================================
stack_fall_ua   106.6    pull-down stack, X falling
keeper_fall_ua  10.33    pMOS keeper, X falling
ratio_fall      0.0969   keeper over stack, X falling
stack_rise_ua   74.01    pull-up stack, X rising
keeper_rise_ua  16.07    nMOS keeper, X rising
ratio_rise      0.2172   keeper over stack, X rising
ratio_max       0.2172   larger of the two ratios, limit 0.25
flip_fall       1        Y rises past 90 % of VDD
flip_rise       1        Y then falls past 10 % of VDD
==============  =======  ===============================================

C2PX1 has the same keeper and the same pull-down stack, and its pull-up is the single 1.2 um pMOS of input A. Its figures from ``tclsh benches/keeper_fight.tcl C2PX1 ss`` are below, and its ratio for X rising is well under C2X1's.

==============  =======  ===============================================
Figure          Value    Meaning
==============  =======  ===============================================
stack_fall_ua   106.6    pull-down stack of A and P, X falling
keeper_fall_ua  10.33    pMOS keeper, X falling
ratio_fall      0.0969   keeper over stack, X falling
stack_rise_ua   119.8    pull-up pMOS of A, X rising
keeper_rise_ua  16.07    nMOS keeper, X rising
ratio_rise      0.1342   keeper over stack, X rising
flip_fall       1        Y rises past 90 % of VDD
flip_rise       1        Y then falls past 10 % of VDD
==============  =======  ===============================================

Hand calculation
~~~~~~~~~~~~~~~~

The ratio for X rising can be estimated from single devices. ``benches/keeper_single.sp`` gives the current of one 0.15 um keeper nMOS and one 1.5 um pull-up pMOS at ss, each with \|Vgs\| = VDD and \|Vds\| = VDD/2. It was run with these commands::

    mkdir -p build/bench/keeper_single
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bench/keeper_single/
    cd build/bench/keeper_single && PDK=ihp-sg13g2 ngspice -b ../../../benches/keeper_single.sp

A chain of N devices in series is taken to carry the single-device current divided by N. This ignores the body effect on the upper devices and the way the drain voltage divides along the chain.

==================================  =======================  ========
Quantity                            Hand calculation         Bench
==================================  =======================  ========
one keeper nMOS, 0.15 um            39.09 uA
one pull-up pMOS, 1.5 um            148.6 uA
keeper, three nMOS in series        39.09 / 3 = 13.03 uA     16.07 uA
pull-up stack, two pMOS in series   148.6 / 2 = 74.28 uA     74.01 uA
ratio_rise                          13.03 / 74.28 = 0.175    0.217
==================================  =======================  ========

The bench's ratio is 1.24 times the hand calculation, well within a factor of two. The division is close for the two pMOS, whose stack carries 0.4 % less than the estimate. It is 1.23 times too low for the three keeper nMOS. A chain of three acts roughly as one device three times as long, and a single 0.13 um device at VDD/2 is already limited by velocity saturation, so its current falls by much less than its length grows. The hand calculation therefore errs low for this ratio, and near the limit the bench decides.

Function tables
---------------

``char/function.tcl`` measures what each cell does on ``build/ext/CELL.spice`` at tt and writes ``build/char/CELL.table``. One ngspice process runs one transient for every input vector, every start level of the outputs and every input. The outputs are set by ``.ic`` at the start, the cell settles for 20 ns, the input then moves with a 100 ps ramp and the cell settles for 20 ns more. Each output is read at the end of both stretches, as 0 below 10 % of VDD, 1 above 90 % and Z in between. A 1 MOhm resistor from each output to VDD/2 pulls an output that nothing drives to Z within the 20 ns.

A ``next`` row gives the outputs that follow an input vector and the outputs before. Its value comes from the moves out of states that held, and from the settled reading where no move reaches that row. Setting the outputs alone cannot set a core node that only charge holds, as in C2X1 drawn without its keeper, so a move takes precedence. Readings that disagree give X. The Liberty function or statetable and the Verilog model are written from the ``next`` rows alone.

MUTEX2X1 holds its state on the latch nodes Q1 and Q2, and ``.ic`` on the grants does not reach them. With both requests at 1, a start of G1 = 1 settles to G2 = 1 and the reverse. Where moves show that an input vector keeps two different output states, a settled reading at that vector that left its start is therefore X on every output. For MUTEX2X1 this gives X on both grants in two rows. Both grants at 0 with both requests at 1 is reached only by two requests that rise together, and either grant may then win. Both grants at 1 is reached by no sequence of moves. The table states neither which grant wins a tie nor that only one does, and exactly one grant is a rule of the Verilog model. ``function::intended`` gives the same two X rows, so the unit test holds the measured table to them. The table below is from ``make liberty models`` at commit 3028e22 with MUTEX2X1 added to ``[library] cells``.

==========  ===========  ===========  ===========  ===========
R1 R2       G1 G2 = 00   G1 G2 = 01   G1 G2 = 10   G1 G2 = 11
==========  ===========  ===========  ===========  ===========
00          00           00           00           00
01          01           01           01           01
10          10           10           10           10
11          XX           01           10           XX
==========  ===========  ===========  ===========  ===========

Each entry is the grants that follow the requests of its row from the grants at the head of its column.

The second method for the tables is ``tests/function.test``. It compares every ``next`` row of every library cell with the function that the cell's topology intends, and a copy of a table with one entry changed must fail it.

Timing and power
----------------

``char/arcs.tcl`` writes ``build/char/CORNER/CELL.arcs`` for each cell with an output. It reads the cell's function table and ``build/extracted/CELL.spice`` from ``signoff extract``. Every make target is one cell at one corner with its own run folder under ``build/char/run/``. Each arc is one ngspice process with ``num_threads=1``, which sweeps the whole table in a control loop with ``alterparam`` and ``reset``.

An input that moves an output one way only, as C2PX1's P raises Y but never lowers it, has that edge's tables alone. char/liberty.tcl refuses an edge that no move of the function table gives, and a move of the table that has no arc.

MUTEX2X1 has six arcs. Each grant rises and falls with its own request, and the waiting grant rises when the winner's request falls (R1 to G2 and R2 to G1, negative unate, rise only). The waiting arc's side state has both requests at 1 and the other grant held, which the set-up reaches by raising the waiting request after the winner's. A release falls from two side states, the winner alone or with the other request waiting, and the slower is taken. The other grant carries no load while an arc is timed. The waiting grant rises only once the released grant has fallen, so a load on the released grant makes R1 to G2 and R2 to G1 slower than the tables give (doc/arbiter.rst, Bench handover).

A cell that holds state on two outputs has a statetable with an internal node for each output, named I and the output (IG1 and IG2), and each output's ``state_function`` is its node. An input vector whose outputs do not depend on their levels before has one row with ``-`` for them. Otherwise it has a row for each level before, with N where an output keeps its level and X where the table gives X.

``tclsh char/liberty.tcl CORNER`` writes the Liberty file of the cells that ``signoff/sicle.toml`` lists once under ``[library] cells``, and the Makefile's ``CELLS`` comes from the same list (``tclsh char/liberty.tcl -cells``). Cells named on its command line must be that whole list in its order, or it refuses them. The file is written aside and renamed over the last one only when complete.

The conventions are the kit's. Delays run from 50 % of the input to 50 % of the output, and transitions from 20 % to 80 %. The input is a straight ramp, whose full length is the table's slew divided by 0.6. An arc is an input that moves alone from a state that the table keeps and changes an output. Its side states are all such states, and at each table point the arc takes the delay, transition and energy of the side state with the greatest delay. The cell is brought into a side state by single input moves, 2 ns apart, from an input vector that sets the outputs. The transient runs with ``method=gear``, ``reltol=1e-3``, ``chgtol=1e-16`` and ``trtol=0.15``. Before the last option was set, C2X1's transitions at fast input ramps read up to 6 % longer than signoff's own run at the same point. The output must end within 5 % of VDD from its new rail, and a point that does not is an error that names the arc, the slew and the load.

====================  ====================================================================================================
Figure                Definition
====================  ====================================================================================================
energy (pJ)           charge drawn from VDD from the start of the input ramp to the end of the run, times VDD, less the
                      leakage of the end state over that time, less the load's C times VDD squared when the output rises
pin capacitance (pF)  charge drawn from the input's source over the same time, divided by VDD, at the middle table point,
                      the mean over the arcs of that input edge
leakage (pW)          power of every source, supplies and inputs, in an operating point of each state that the table
                      keeps, with gmin at 1e-15, started from the node voltages of a transient that brought it there
====================  ====================================================================================================

Table index
~~~~~~~~~~~

=====  ======================================================  ====
Index  Values                                                  Unit
=====  ======================================================  ====
slew   0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074    ns
load   0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3          pF
=====  ======================================================  ====

These are the index values of the kit's single-drive sg13g2_stdcell cells (sg13g2_inv_1, for one), so a SICLE table and the kit's can be read point by point. The load range suits SICLE's X1 output inverter, whose 0.8 um and 1.2 um devices are close to sg13g2_inv_1's. Cells with a stronger output will take the kit's tables of the same drive.

C2X1 at the middle table point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The middle table point is a slew of 0.3294 ns and a load of 0.0648 pF. The figures come from ``make arcs`` on commit f958934, as written in ``build/char/CORNER/C2X1.arcs``. Energy is per transition of Y, and Y falls when A falls with B low.

======  ======  ==========  =========  ===========  ==========
Corner  Arc     Delay (ps)  Slew (ps)  Energy (fJ)  Input (fF)
======  ======  ==========  =========  ===========  ==========
tt      A rise  326.9       263.0      10.86        3.257
tt      A fall  337.4       200.8      20.02        3.268
tt      B rise  336.4       263.4      12.05        4.054
tt      B fall  359.1       200.7      20.28        4.051
ss      A rise  479.9       405.1      7.83         3.114
ss      A fall  493.2       327.4      14.55        3.121
ss      B rise  488.2       405.1      8.71         3.891
ss      B fall  510.6       327.4      14.48        3.887
ff      A rise  219.6       170.3      14.76        3.430
ff      A fall  228.0       139.1      26.22        3.440
ff      B rise  231.7       171.1      16.48        4.242
ff      B fall  249.6       139.6      26.92        4.237
======  ======  ==========  =========  ===========  ==========

The input column is the pin's rise capacitance on the rise rows and its fall capacitance on the fall rows. C2X1's leakage, the mean over its six states, is 149.7 pW at tt, 715.7 pW at ss and 357.0 pW at ff.

signoff's arcs check simulates the same netlist again and compares delays, slews, pin capacitance, leakage and energy with the Liberty files. A ``signoff run --only liberty,arcs`` on the tree of commit f784e2b, with hand-written Verilog models in place of the generated ones, passed every item but the stale pending rows. Two examples: C2X1's rise plus fall energy from B at 18.6 ps and 1 fF read 21.84 fJ in Liberty against 21.77 fJ in signoff's run, and the B to Y rise transition at 174 ps and 23.4 fF read 106.9 ps against 106.8 ps.

INVX1 beside sg13g2_inv_1
~~~~~~~~~~~~~~~~~~~~~~~~~

Both libraries share the table index, so the kit's inverter can be read at the same point. The figures below were read from ``lib/sicle_tt_1p20V_25C.lib`` and ``lib/sicle_ss_1p08V_125C.lib`` of commit 6c3cde6 and from the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib`` and ``sg13g2_stdcell_slow_1p08V_125C.lib``, at a slew of 0.3294 ns and a load of 0.0648 pF. Energy is the sum of rise_power and fall_power, which is the figure that signoff compares.

======  ============  ==========  ==========  ==========  ==========  ===========  ===========  ============
Corner  Cell          Area (um2)  Rise (ps)   Fall (ps)   Rise slew   Fall slew    Energy (fJ)  Input (fF)
======  ============  ==========  ==========  ==========  ==========  ===========  ===========  ============
tt      INVX1         7.258       319.9       288.9       264.8 ps    201.7 ps     4.1          3.249
tt      sg13g2_inv_1  5.443       363.3       337.2       310.4 ps    257.6 ps     3.4          2.867
ss      INVX1         7.258       427.5       385.5       390.2 ps    306.2 ps     3.4          3.122
ss      sg13g2_inv_1  5.443       488.5       460.3       435.3 ps    367.8 ps     2.8          2.703
======  ============  ==========  ==========  ==========  ==========  ===========  ===========  ============

INVX1 is 12 % to 16 % faster than sg13g2_inv_1 at this point and takes 13 % more input capacitance, on a cell a third larger because of the taller template. Leakage is alike, 62.5 pW against 63.0 pW at tt.

The kit splits an arc's energy evenly between rise_power and fall_power. SICLE's tables give each edge the energy drawn from VDD during that edge, so a falling output at a fast or moderate input slew reads a little below zero, because the rising input couples charge back into VDD through the pMOS gate. INVX1's fall_power at tt lies between -0.47 fJ and 10.2 fJ over the table. At the fastest slew, C2X1's A to Y fall energy grows with the load from 14.0 fJ at 1 fF to 27.1 fJ at 0.3 pF, because the nMOS keeper conducts against the rising core node until Y has fallen. Over the whole table the A to Y fall energy of C2X1NK, which has no keeper, stays between 11.0 fJ and 12.0 fJ. These figures are read from the typical Liberty file and the keeper-off study's arcs by ``tests/docs.test`` (test docs-energy).

C2X1 beside the kit's C-element
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's C-element is the one that ring5_kit is built from. Y rises through the first NAND2 and the output NAND2, and falls through the O21AI and the output NAND2. Both C-elements are timed at tt with OpenSTA at the middle table point, a slew of 0.3294 ns on A and B and 64.8 fF on Y, from ``build/lib/sicle_tt_1p20V_25C.lib`` and the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``. The kit's delay is the sum along its gates, each gate loaded by the next gate's input pin, and Y also carries the O21AI's B1 pin. For C2X1, OpenSTA's delays equal the table values at that point.

=======  ==========  ===================  ==========
Arc      C2X1 (ps)   Kit C-element (ps)   Kit/C2X1
=======  ==========  ===================  ==========
A rise   326.9       348.1                1.06
A fall   337.4       520.7                1.54
B rise   336.4       355.2                1.06
B fall   359.1       521.0                1.45
=======  ==========  ===================  ==========

The figures are from ``tclsh tests/docs.test`` (tests docs-kit-sta and docs-c2x1-sta). The same test sums the kit's tables along the gates, read from its Liberty file and interpolated in the test, and requires OpenSTA's delays within 1 ps of that sum (test docs-kit-tables). The kit's C-element is 6 % slower when Y rises and 45 to 54 % slower when Y falls, where the O21AI's output rises through its two series pMOS. It also takes 22 % more area.

OpenSTA takes the top of each pin's capacitance range for the longest path, and at each gate output it carries the larger slew of the gate's two inputs, so the test's sum does the same. OpenSTA would break the C-element's own loop at the output NAND2's B input, which is the falling path. The test netlist (``tests/cases/docs/celements.v``) therefore feeds the O21AI's B1 from a port of its own and loads Y with the B1 pin of a spare O21AI.

Verilog models
--------------

``tclsh char/verilog.tcl model CELL`` writes ``build/verilog/CELL.v``. The model holds the UDP written from the function table, or the arbiter's block described below, and, for each output that is not constant, a specify block with one path from each input. Each delay is read from ``build/char/CORNER/CELL.arcs`` by bilinear interpolation at an input slew of 0.04 ns and an output load of 0.007 pF, the minimum from ff, the typical from tt and the maximum from ss. An input that moves the output one way only (C2PX1's P) gives that edge's delay to both edges. A cell with an output needs its arcs file at every corner, and a missing file, a file of another cell or corner, or an input without an arc stops its model.

A table of two outputs that holds state is modelled only as an arbiter, each input the request of the output in its place. Its ``next`` rows must be an arbiter's, both X rows included, or the model is refused with the first row that differs. A UDP has one output, so the arbiter is a behavioural block, and its UDP file holds no primitive. The block reads the requests after ``#0``, so requests that change in one time step are taken together, and R1 wins such a tie. A grant rises only once the other grant's output has fallen behind its specify delay, so the outputs are never both 1, whatever the delays. The waiting grant rises at its own path delay from the winner's request, which is later than the winner's fall at every point of MUTEX2X1's tables. ``tests/verilog.test`` runs the model in Icarus Verilog (``-g2012``): a tie from one process and from two, the waiting grant after a release, and 4000 request moves from ``$random`` with seed 16, many of them faster than the delays, during which the grants are never both 1 and each settles to exactly one for a high request.

The point stands for a cell inside a routed SICLE block. OpenSTA's ``report_dcalc`` was run over every arc of the handshake block's four C2X1 stages and four inverters, with the tt Liberty file, the block's SPEF, 0.1 ns at its input ports and 0.01 pF at its output ports. The spare cells are left out because their outputs are open, and the forward constraints are not read because they disconnect the B inputs of stages 0 to 2. Over the 24 arcs the median input slew was 0.043 ns and the median load 0.0072 pF, and the point is these figures rounded. The run was the arc loop of ``tests/sta.test`` at commit 56a6818 on the block built at commit 14fb3d2. Its test sta-model-point repeats it and fails when either median is more than 20 % from the point.

=========================  =========  =========
C2X1 A to Y at tt          Rise (ps)  Fall (ps)
=========================  =========  =========
model, typical delay       86.8       107.6
stage1 in OpenSTA          98.9       115.5
stage2 in OpenSTA          89.5       108.6
=========================  =========  =========

The stage figures come from the same run. stage2 is the one stage whose input and output nets both lie inside the block, and sta-model-stage requires the model within 10 % of it. The input of stage1 is lack, which also carries the 0.01 pF of the output port, so its slew of 0.072 ns makes stage1 12 % slower than the model on the rise. A cell at the edge of a block or on a long net is therefore slower than its model, and such a path should be timed in OpenSTA. Every specify delay equals OpenSTA's delay from the Liberty file of its corner at the point within 0.1 ps (sta-model-delays).

Keeper-off study
----------------

C2X1NK is C2X1 drawn without its keeper (``cells/study/C2X1NK.tcl``). It is built into ``build/study/``, extracted by ``signoff extract signoff/keeper_off.toml C2X1NK`` and characterised at tt and ss like C2X1. Its core node holds only by charge with A and B apart, so its table reads those states as holding from the moves, while an operating point of them drifts away. Its arcs file lists them without leakage. ``make study`` writes the table below to ``build/study/keeper_off.txt`` with ``char/keeper_off.tcl``. The figures are from that file on commit f958934, at the middle table point (0.3294 ns, 0.0648 pF).

======  ======  ========  =========  ======  ==========  ==========  ======
Corner  Arc     Delay on  Delay off  Cost    Energy on   Energy off  Cost
======  ======  ========  =========  ======  ==========  ==========  ======
tt      A rise  326.9 ps  299.0 ps   9.3 %   10.86 fJ    3.80 fJ     185 %
tt      A fall  337.4 ps  276.4 ps   22.1 %  20.02 fJ    11.44 fJ    75 %
tt      B rise  336.4 ps  309.0 ps   8.9 %   12.05 fJ    5.52 fJ     118 %
tt      B fall  359.1 ps  293.4 ps   22.4 %  20.28 fJ    11.82 fJ    72 %
ss      A rise  479.9 ps  452.7 ps   6.0 %   7.83 fJ     3.33 fJ     135 %
ss      A fall  493.2 ps  430.0 ps   14.7 %  14.55 fJ    9.21 fJ     58 %
ss      B rise  488.2 ps  461.7 ps   5.7 %   8.71 fJ     4.58 fJ     90 %
ss      B fall  510.6 ps  448.2 ps   13.9 %  14.48 fJ    9.46 fJ     53 %
======  ======  ========  =========  ======  ==========  ==========  ======

The keeper costs about 9 % of the delay when Y rises and 22 % when it falls at tt, and 6 % and 14 % at ss. Y falls when the core node rises against the nMOS keeper, whose ratio to the pull-up stack is the larger of the two in the keeper fight above. Energy grows by 7 to 9 fJ for each transition at tt, mostly the current that flows through the keeper while the stack overpowers it.

The second method is ``benches/keeper_cost.sp``, a hand-written deck that drives C2X1 and C2X1NK side by side at tt from one pair of sources, with the middle point's ramp and load and a supply for each cell. ``tests/keeper_off.test`` runs it and requires each A to Y delay within 2 % or 3 ps and each energy within 5 % of the tables. On commit f958934 it read 326.9 and 298.9 ps for the rise with and without the keeper, 337.3 and 273.4 ps for the fall, and 10.86, 3.77, 19.99 and 11.26 fJ for the energies.

Hold
----

A C-element whose inputs disagree drives its core node from nothing but its keeper. Bench hold checks that every library cell with a keeper keeps its output for 1 ms at each corner in that state. ``benches/hold.tcl`` writes the deck ``benches/hold.sp`` from the cell descriptions (``make decks``), and ``tests/hold.test`` requires the committed deck to equal the one it writes now. For each cell it takes every input pattern at which neither stack conducts, and for each level of Y it places one instance. The instance starts with every input at that level, so Y settles there from the operating point, and at 2 ns the inputs that differ from the level move in 50 ps. The levels are read from 10 ns to the end of the run at 1.00001 ms, so the hold window is 1000 us. After the edges the transient runs with a maximum step of 1 us. Only Y, a port in the cell's top level, is probed, so the bench still runs on the netlist of a faulted layout.

=====  ========  ==================================
Cell   Pattern   Inputs, for a held 1 or a held 0
=====  ========  ==================================
C2X1   A=0 B=1   A falls from 1, or B rises from 0
C2X1   A=1 B=0   B falls from 1, or A rises from 0
C2PX1  A=1 P=0   P falls from 1, or A rises from 0
=====  ========  ==================================

C2PX1 has one holding pattern only, because A at 0 drives Y low whatever P is. The deck generator refuses a cell without a keeper, a pattern at which a stack conducts and a window that ends before the settling time.

The deck uses Gear integration. With the trapezoidal rule Y rang about its rail by up to 127 uV, with worst readings both near the start and near the end of the window, some two hundred times the held level's true distance from the rail. The DC calculation below exposed it. Each level is measured as its distance from the rail that it holds, because ngspice prints seven digits and a level near 1 V read directly keeps only microvolts. A behavioural source gives VDD - Y for each held 1.

The post script ``benches/hold_post.tcl`` prints, for each cell, the lowest held 1 (CELL_high_pct) and the highest held 0 (CELL_low_pct) over its patterns, in percent of the supply. Each level is rounded to four places towards its limit's failing side, so that a level just past 90 % or 10 % never prints as the limit. It also prints each pattern's distance from the rail in uV, both the worst over the window and the one at its end. ``window_us`` is measured, not set: a source in the deck ramps at 1 V per ms, and the highest level it reaches gives the time at which the run ended. A run that ends before the window's end is refused. The figures below are from ``signoff sim signoff/sicle.toml hold --corner tt,ss,ff`` at commit 9e529cf, on the netlists that ``signoff extract`` writes.

======  ============  ============  ============  ============  =========================
Corner  C2X1 high     C2X1 low      C2PX1 high    C2PX1 low     Worst distance from rail
======  ============  ============  ============  ============  =========================
tt      99.9999 %     0.0001 %      99.9999 %     0.0001 %      0.102 uV
ss      99.9999 %     0.0001 %      99.9999 %     0.0001 %      0.730 uV
ff      99.9999 %     0.0001 %      99.9999 %     0.0001 %      0.073 uV
======  ============  ============  ============  ============  =========================

Both cells hold both levels within a microvolt of the rail at every corner, against limits of 90 % and 10 % of the supply. At ss the worst reading of each keeper cell's pattern comes within 35 ns of the start, while Y recovers from the input edge that coupled into it. By the end of the window a held 1 stands 0.31 uV below VDD and a held 0 0.64 uV above VSS at ss, the same for both cells and both patterns, because there the offset is set by the output inverter's own leakage.

Held level by DC calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/hold_calc.tcl`` calculates the held level of C2X1 from its schematic devices alone (``tclsh benches/hold_calc.tcl -corner ss``). For each pattern the core node is swept out from its held rail with the inputs at the pattern and the keeper's gates at the held level of Y, and the level where the current into the core changes sign is the balance. The sum counts the keeper that is on, the keeper that is off and both stacks. Y then comes from the output inverter alone with its input at that level. The keeper's capacity is its current with the core at VDD/2. ``tests/hold_calc.test`` requires each calculated distance from the rail within 20 % of the bench's at the end of its window at ss. A held 0 stands twice as far from its rail as a held 1 at ss, so the margin also refuses a swapped level. The figures are from commit 9e529cf.

======  ======  =======  ===============  ============  ============  ===========  ===========
Corner  Held Y  Pattern  Core             Keeper (uA)   Leakage (nA)  Calc (uV)    Bench (uV)
======  ======  =======  ===============  ============  ============  ===========  ===========
ss      1       A=1 B=0  0.0109 mV        16.07         0.788         0.313        0.313
ss      1       A=0 B=1  0.0084 mV        16.07         0.598         0.313        0.313
ss      0       A=1 B=0  VDD - 0.0047 mV  10.33         0.181         0.642        0.643
ss      0       A=0 B=1  VDD - 0.0041 mV  10.33         0.164         0.642        0.643
======  ======  =======  ===============  ============  ============  ===========  ===========

The last two columns give Y's distance from its rail, calculated and read by the bench at the end of its window. The keeper's capacity exceeds the leakage it holds off by four orders of magnitude at ss and by five to six at tt and ff, so the core stays within 11 uV of its rail. At tt the calculation gives 0.044 uV for a held 1 and 0.053 uV for a held 0, against the bench's 0.046 and 0.054 uV, and at ff 0.036 and 0.053 uV against 0.040 and 0.055 uV.

Keeper off
~~~~~~~~~~

The same deck holds C2X1NK, C2X1 drawn without its keeper, in both patterns and at both levels. It reports ``keeper_off_us``, the time from the input edge until a held 1 at Y first falls through 90 % of the supply, as the earlier of the two patterns. Without a keeper the core node leaks towards VDD, so a held 0 does not drift far, and the bench states its highest level and that it does not cross 10 % in the window instead of timing it. The figure is listed, and its stretch row of 1 us gates nothing.

========  ====================  ====================  ===============  =========================
Corner    A=1 B=0 (us)          A=0 B=1 (us)          keeper_off_us    Held 0, highest
========  ====================  ====================  ===============  =========================
tt        104.3                 100.1                 100.1            0.0935 %
ss        5.688                 10.13                 5.688            0.0002 %
ff        146.4                 96.51                 96.51            5.9768 %
========  ====================  ====================  ===============  =========================

The study cell reaches the bench through the deck itself. The deck has the line ``.include $ROOT/build/extracted/C2X1NK.spice``, the netlist that ``signoff extract signoff/keeper_off.toml C2X1NK`` writes in ``make study``, and signoff inlines it in each run's deck and leaves it alone, because C2X1NK is not one of its cells. That netlist is written only when the layout matches the schematic, and it is the one on which C2X1NK's arcs are characterised. signoff's spec check notes its six transistors as kit devices in no layout of the library, which is true of a study cell. A post script with a run of its own would have simulated outside signoff's corner header, and C2X1NK as a ``[[cell]]`` of signoff/sicle.toml would have made the study cell a library cell with Liberty, LEF and abutment duties.

The hand calculation in ``benches/hold_calc.tcl`` takes the time as C dV / I. dV is the core level at which the output inverter gives Y = 0.9 VDD. I is the pull-up stack's leakage less the pull-down stack's, both at the core's mid level dV/2, because the leakage falls as the node rises. C is the core node's capacitance in the extracted C2X1NK netlist with the pattern applied, from an AC run at 1 MHz at the mid level. ``tests/hold_calc.test`` requires both patterns within 30 % of the bench at ss. The figures are from commit 9e529cf.

======  =======  =========  =========  ==========================  ============  ========  ==========
Corner  Pattern  C (fF)     dV (mV)    Pull-up / pull-down (nA)    Calc (us)     Bench     Difference
======  =======  =========  =========  ==========================  ============  ========  ==========
ss      A=1 B=0  6.288      508.3      0.699 / 0.076               5.126         5.688     -9.9 %
ss      A=0 B=1  6.915      508.3      0.469 / 0.075               8.923         10.13     -11.9 %
tt      A=1 B=0  6.287      565.3      0.0439 / 0.0088             101.4         104.3     -2.8 %
tt      A=0 B=1  6.869      565.3      0.0443 / 0.0036             95.45         100.1     -4.6 %
ff      A=1 B=0  6.307      618.1      0.0194 / 0.0019             222.8         146.4     +52 %
ff      A=0 B=1  6.867      618.1      0.0204 / -0.0236            96.41         96.51     -0.1 %
======  =======  =========  =========  ==========================  ============  ========  ==========

At ff the calculation misses pattern A=1 B=0 by half. There the stack leakage is only 17.5 pA, and the output inverter feeds some 23 pA of gate current into the core, which the calculation leaves out, while the leakage changes strongly over the swing. Counting that current would make the other pattern miss instead, so a single mid-level current is too coarse at ff, and only ss is tested. At ff with A=0 B=1 the pull-down current is negative, because gate leakage from B through the conducting MNB feeds the core.

Time step
~~~~~~~~~

A 1 ms transient at a 1 ns step took over two minutes for one pattern, so the window runs at a 1 us step. ``tests/hold.test`` (hold-step) runs the same deck over a 10 us window at ss with a maximum step of 1 us and of 1 ns, and requires every printed level within 0.01 % of the supply and ``keeper_off_us`` within 5 %. At commit 9e529cf the two runs took 0.7 s and 20 s. Every level printed the same to four places, and the distances from the rail at the window's end agreed within 0.1 nV. The worst distances over the window were up to twice as large with the coarse step (0.65 against 0.32 uV for C2X1's held 1 with A=1 B=0), because the coarse step passes the input edge's tail at 10 ns with larger errors. ``keeper_off_us`` read 5.688 against 5.870 us.

The keeper_contact fault
~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/keeper_contact.patch`` leaves out the contact from Metal1 to poly through which Y reaches the gates of C2X1's keeper, and draws nothing else differently. Under the fault signoff's lvs of C2X1 fails, and so does bench hold, but on the held 0 and not on the held 1 that the plan expected. The keeper's gates float, and in the extracted netlist the models' gate tunnelling currents set them at 0.60 V with Y driven to 1 and 0.72 V with Y driven to 0 at ss (0.65 and 0.78 V at tt, 0.70 and 0.85 V at ff). A 10 TOhm resistor from the gates to VSS moves them only to 0.44 V, so the source resistance of that level is some 4 TOhm. At that gate voltage the three series nMOS of the keeper conduct far more than the two pMOS, so the core is held low whatever Y is. A held 1 is kept (99.9999 % of the supply at every corner under the fault) and a held 0 is lost (Y goes to VDD). The entry that expects hold_high_C2X1 to fail is kept and stands in ``signoff/pending`` as not caught, and a third entry expects hold_low_C2X1 to fail, which it does. The keeper was not changed.

Ring rates
----------

Bench ring (``benches/ring.sp``) runs the routed rings ring5 and ring5_kit on the netlists that signoff extracts from their merged GDS, at every corner, in both modes that a start can put them in. A survey of every five-bit start at tt found two, and each start puts both rings in the same one: two transitions in flight, as from y = 11000, or four transitions and one bubble, as from 10100 or 00101. The deck holds each ring twice. ``xring`` and ``xkit`` start from 11000, and a copy of each, in the deck's own subcircuit ``four_token`` (instance ``xfour``), starts from 10100. The copies sit in a subcircuit so that ``xring`` stays the deck's one ring5 at the top, from which the gate-level ring test reads its start.

Each ring is timed by the rises of its y0 at VDD/2, and the transient runs 55 ns with a 5 ps step. In the two-token mode each rate is 16 cycles over the time from the 8th to the 24th rise, so a ring that runs fewer than 24 cycles in 55 ns gives no figure. The four-token mode is slower, and its rates are 8 cycles from the 4th to the 12th rise. At ss, in the run of the table below, ring5_kit's 24th rise comes at 46.7 ns (``kit_end``) and its 12th rise in the four-token mode at 42.9 ns (``four_kit_end``).

The step and the length were checked at tt with ngspice alone, on copies of the deck that signoff wrote for that run (``build/signoff/sicle.sim.ring/spec/ring/tt/run.sp``). A 2 ps step raised ring5's rate by 0.06 %, from 1533.74 to 1534.63 MHz. An 80 ns transient gave every figure of the table to the last printed digit, and in it 16 four-token cycles from the 8th rise read 727.666 MHz against 727.668 MHz for 8 cycles from the 4th.

``rate_mhz``, ``kit_rate_mhz`` and ``kit_ratio`` are the two-token start's, and ring_rate and ring_against_kit judge them. ``four_rate_mhz``, ``four_kit_rate_mhz`` and ``four_kit_ratio`` are printed beside them, and no row judges them. The figures below are from ``signoff sim signoff/sicle.toml ring --corner tt,ss,ff -j 2`` on the tree of commit 14fb3d2, and they equal those of the same run at commit d84d8a2.

======  =============  =================  =========  ===================  =======================  =================
Corner  ring5 (MHz)    ring5_kit (MHz)    Ratio      ring5, four (MHz)    ring5_kit, four (MHz)    Ratio, four
======  =============  =================  =========  ===================  =======================  =================
tt      1533.7         804.5              1.906      727.7                442.3                    1.645
ss      960.6          501.2              1.916      456.2                275.8                    1.654
ff      2373.7         1218.2             1.949      1118.5               672.7                    1.663
======  =============  =================  =========  ===================  =======================  =================

In the two-token mode ring5 meets the 500 MHz of ring_rate at every corner. ring5_kit runs at about half its rate, so the ratio falls just short of the stretch goal of 2 (ring_against_kit). In the four-token mode ring5 runs at 456.2 MHz at ss, 8.8 % short of ring_rate's 500 MHz, so a user who starts the ring with four tokens meets a ring that misses the row at ss. The ratio in that mode is 1.65 to 1.66. Both are listed in ``signoff/pending`` as the project's own unmet figures.

The period can be estimated from the Liberty tables at the ring's actual loads. OpenSTA's ``report_dcalc`` gives each arc's delay at its effective load from the routed SPEF (``build/blocks/ring5/ring5.v`` and ``ring5.spef`` with ``build/lib/sicle_*.lib``), with the slews that it propagates. The ring is a marked graph in which each stage fires once per half period. Stage k waits for stage k - 1 through input A, and its forward delay t_f is the mean of the rise and fall delays of A to Y, plus the C2PX1 for stage 0. Stage k also waits for stage k + 1 through its acknowledge inverter and input B. Its backward delay t_b is the mean of two sums, the inverter's rising output plus B to Y rising, and the inverter's falling output plus B to Y falling. Half a period is at least the largest of three loop bounds:

- the forward loop, the sum of t_f over all stages divided by the number of tokens (two or four)
- the backward loop, the sum of t_b over all stages divided by the number of bubbles (three or one)
- the slowest pair, the largest t_f(k + 1) + t_b(k), whose loop holds one token whatever the start

``tests/docs.test`` computes the two tables below at each corner (tests docs-ring5-stages and docs-ring5-bounds). The bench column is the table above.

======  ==============  =====================  ========================
Corner  t_f (ps)        t_f stage 0 (ps)       t_b (ps)
======  ==============  =====================  ========================
tt      100.2 to 101.0  91.0 + 81.9 = 172.9    129.7 to 131.2
ss      160.3 to 161.6  144.4 + 132.0 = 276.4  209.1 to 211.6
ff      64.3 to 64.8    59.3 + 52.7 = 112.0    84.3 to 85.2
======  ==============  =====================  ========================

======  ========  =========  ============  ==============  ==================  ====================
Mode    Corner    Forward    Backward      Slowest pair    Estimate            Bench
======  ========  =========  ============  ==============  ==================  ====================
two     tt        287.5      217.2         **304.1**       608 ps, 1644 MHz    652 ps, 1533.7 MHz
two     ss        460.0      350.2         **488.0**       976 ps, 1025 MHz    1041 ps, 960.6 MHz
two     ff        185.0      141.2         **197.2**       394 ps, 2535 MHz    421 ps, 2373.7 MHz
four    tt        143.8      **651.5**     304.1           1303 ps, 767 MHz    1374 ps, 727.7 MHz
four    ss        230.0      **1050.5**    488.0           2101 ps, 476 MHz    2192 ps, 456.2 MHz
four    ff        92.5       **423.6**     197.2           847 ps, 1180 MHz    894 ps, 1118.5 MHz
======  ========  =========  ============  ==============  ==================  ====================

The three bounds are in ps of half a period, and the largest is in bold. The slowest pair is stage 0 after stage 4 at every corner, and in the two-token mode it sets the period. Stage 0 fires through its forward path, y4 through C2PX1 A to Y and then C2X1 A to Y, right after stage 4 fires through its backward path, y0 through INVX1 ``empty4`` and then C2X1 B to Y. The estimate lies 7 % above the bench's rate.

In the four-token mode the one bubble travels backward around the ring, and each firing waits for the stage after it through that stage's acknowledge inverter and input B. The backward loop then sets the period: ten backward delays, each stage's once rising and once falling. The C2PX1, which is on the forward path only, plays no part. The estimate lies 5.4 % above the bench's rate at tt, 4.3 % at ss and 5.5 % at ff. Within each backward delay at tt, C2X1's B to Y takes 86.3 to 87.5 ps when Y rises and 105.1 to 106.2 ps when it falls, and INVX1 takes 33.0 to 35.5 ps (test docs-ring5-backward-arcs). Y falling from B is the slowest edge of the loop. The estimate at ss, 476 MHz, misses ring_rate's 500 MHz as well, so the miss does not rest on the transistor-level runs alone.

The same count for ring5_kit uses the kit's Liberty (``sg13g2_stdcell_typ_1p20V_25C``, ``slow_1p08V_125C`` and ``fast_1p32V_m40C``) on its own SPEF. There a C-element rises through its first NAND2 and the output NAND2 and falls through the O21AI and the output NAND2. The pass element falls through whichever of its two input NAND2 gates is later. The estimates are from test docs-kit-ring-bounds. In the four-token mode the backward loop again sets the period, and the estimate reads 433, 276 and 643 MHz against the bench's 442.3, 275.8 and 672.7 MHz. In the two-token mode the pair of stages 0 and 4 again sets it, and the estimate reads 930, 592 and 1376 MHz against the bench's 804.5, 501.2 and 1218.2 MHz. That is 13 to 18 % above the bench, against 7 % for ring5. The kit ring's forward loop over two tokens lies within 4 % of that pair, and the bound takes no account of two loops that nearly tie. The gap was not studied further.

Second run
~~~~~~~~~~

The post script ``benches/ring_post.tcl`` makes the second run after each run of the deck. It rebuilds each ring from its routed Verilog, the cells' netlists from ``signoff extract`` (``build/extracted/``, the kit cells' among them) and the block's SPEF from OpenRCX, with every resistor and capacitor of each net, grounded and coupling. The deck's start, transient and measurements then run in one ngspice process, and the start is put on every piece of each named net.

The second run keeps only the instances whose nodes the rises behind its figures probe, with their starts and the measurements those figures rest on. So it runs ``xring`` and ``xkit`` from 11000, and it leaves out the four-token copies in ``four_token``. The four-token mode gets no second run, for three reasons:

- ring_match judges the stated start's ``match_pct``.
- A second run of the copies would add as much time again as the second run takes now, for figures that no row compares.
- The two extractions of ring5 differ by 1.2 to 1.6 %, while the four-token miss at ss is 8.8 %, so a second run could not change it.

This leaves one gap. The four-token rate rests on the acknowledge inverter and input B of every stage, while the two-token rate that the second run compares rests mainly on stage 4's.

The script prints ``second_rate_mhz``, ``match_pct``, ``kit_second_rate_mhz`` and ``kit_match_pct``. ``match_pct`` is the difference of the two rates of ring5 in percent of the smaller one. Both differences are printed to six digits, as ngspice prints the rates, so that one just past ring_match's 5 % (5.0002 % from rates of 1533.74 and 1610.43 MHz) never reads as 5. ``kit_ratio`` stays the deck's, so both of its rates come from signoff's extraction.

The script takes SIGNOFF_VDD and SIGNOFF_TEMP, which signoff sets for every run. Before anything runs, it refuses either one when it is missing or garbled, or when it falls outside its bounds. A supply must be above 0 V and at most 1.5 V, the largest drain-source voltage that the kit's model files state for its 1.2 V thin-oxide devices. A temperature must be above absolute zero, -273.15 C, and at most 200 C, well past the hottest corner's 125 C. A supply of -1.2 or 12 V or a temperature of -300 C therefore stops the script with the variable's name, where it used to simulate for minutes and then report a ring that never oscillates.

The script also stops with a message in these cases:

- a log is missing or garbled;
- a ring never oscillates or stops short of the 24th rise;
- a SPEF value is negative, or the SPEF names a net that the routed Verilog lacks;
- the Verilog names a cell with no extracted netlist.

``tests/ring_post.test``, ``tests/spef.test`` and ``tests/routed.test`` cover these. The first also compares ring5's second run at tt with the same deck (``tests/cases/ring/ring5_tt.sp``) run on signoff's extraction of ring5, which the test makes with ``signoff extract`` at test time. The second run must read 1 to 2 % above it. It reads 1.53 % above, and 0.63 % above when the second run is made at 65 C.

The figures are from the run of the rate table above.

========  =============  ==================  ===========  =================  ==================  ===============
Corner    ring5 (MHz)    Second run (MHz)    match_pct    ring5_kit (MHz)    Second run (MHz)    kit_match_pct
========  =============  ==================  ===========  =================  ==================  ===============
tt        1533.7         1557.2              1.528        804.5              851.3               5.811
ss        960.6          976.0               1.604        501.2              532.0               6.134
ff        2373.7         2402.2              1.202        1218.2             1284.7              5.456
========  =============  ==================  ===========  =================  ==================  ===============

The two extractions of ring5's wiring agree within 2 % at every corner, so ring_match holds with room. Those of ring5_kit, which has more than twice the wire, differ by about 6 %. No row bounds that difference, and its cause was not looked for. Every figure here agrees, to the digits printed there, with the CI run of commit 6487e01, where the deck held the two-token rings alone.

Gate-level ring test
~~~~~~~~~~~~~~~~~~~~

``tclsh tests/icarus_ring.tcl`` runs the routed ring5 in Icarus Verilog with the cells' models from ``build/verilog/`` and their typical specify delays, from the start that the deck's ``.ic`` states. The testbench first forces each C-element's inputs to its start level, because a UDP keeps its state apart from its output net. It then forces every net to its start for 20 ns and releases them all together. The test follows every C-element output, stages and C2PX1 alike, over 40 transitions.

With two transitions in flight, the order of the stages' transitions depends on the delays, so the test does not compare with one fixed order. It first explores every firing order of the cells' intended functions (from their topologies) from the start. A start from which the intended ring can stop, or in which one gate's firing can withdraw another's enabled transition, is refused. Each transition of the Icarus run must then be one that the intended functions allow after the transitions before it, and the run must make 40 of them before a cap of 50 ns a transition. The command prints ``icarus_ring: PASS`` or ``icarus_ring: FAIL`` with the first transition that differs, and it is the gate-level half of the c2px1_swap fault. With C2PX1's A and P exchanged, its measured UDP latches high, and the ring stops after 13 transitions.

Characterisation time
---------------------

The times below are the user CPU time of single-job ``make`` runs in the work tree at commit 193b09d, after ``build/char``, ``build/extracted`` and ``build/study/char`` were removed. The budget for characterising every cell at three corners is 20 CPU-minutes.

===================  ========  ================================================================================
Step                 CPU time  Work
===================  ========  ================================================================================
``make tables``      10.5 s    function tables and UDPs of six cells at tt
``make extracted``   1.5 s     ``signoff extract`` of INVX1, C2X1, C2PX1 and TIE
``make arcs``        52.2 s    INVX1, C2X1, C2PX1 and TIE at tt, ss and ff, 9 arcs and 1,323 transients
``make study``       13.9 s    C2X1NK's table, extraction and arcs at tt and ss
===================  ========  ================================================================================

In all, characterisation took 78 CPU-seconds, 7 % of the budget.

CI time
-------

The budget for the whole of CI is 60 minutes on two cores. ``make check`` prints the time of each of its steps and runs two make jobs in each. The times below are from one run of ``bash .ci/run`` on a clean clone of commit 1c8acb5 beside a copy of the shared folder, under ``taskset -c 0,1`` with an empty HOME, which took 1843 s in all. The same kind of run of commit 20bd832 took 1462 s, before the arbiter's handover interlock and bench handover were added.

==================  ======  ==========================================================================================================================
Step                Time    Work
==================  ======  ==========================================================================================================================
``make all``        379 s   CDL and Magic layout of eight cells, function tables, extraction, arcs at three corners, Liberty, Verilog, the keeper-off
                            study, the handshake block and both rings routed, merged and given SDF files, the kit cells of ring5_kit extracted
``make test``       280 s   1013 unit tests, one skipped as a known miss, among them the keeper fight bench at ss, the keeper-off second run, bench hold's
                            deck at ss over 1 ms and over 10 us at two steps, the held level and keeper-off calculations, bench mutex's deck at tt on the
                            extracted arbiter and on the schematic with and without 0.1 fF, the arbiter's node growth and filter stage, bench handover's
                            deck at tt on the extracted arbiter with its grants' waveforms read a second time, OpenSTA on the
                            routed block in both directions and on each block's SDF, the OpenROAD flow runs and their refusals, the Icarus ring and
                            handshake tests on their SDF and the start test, the second run of ring5 at tt, the rendering of every document and the
                            characteriser's own ngspice runs
``make variants``   63 s    thirteen cell variants through signoff's drc, lvs, lef and abutment
``make signoff``    1120 s  ``signoff run signoff/sicle.toml``, whole, with bench ring in both modes and its second run at three corners, bench hold at
                            three corners, bench mutex at three corners and in ten mismatch samples, bench handover at three corners and at -40 and
                            125 C, both c2px1_swap faults, the three keeper_contact faults and both mutex_swap faults (237 s for the seven); its logic
                            check took 737 s and its arcs check 780 s
==================  ======  ==========================================================================================================================
