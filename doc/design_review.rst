Design review
=============

The findings R1 to R15 and R18 come from the document Design review of the SICLE plan, and their fixes are part of SICLE architecture, the plan. The table below keeps each finding with the test or run that covers it in this repository. A row whose part is not built yet names the step of the plan's order of work that must cover it, and the part stands in ``signoff/pending``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A command bench that reads only GDS never reads $SIGNOFF_NETLIST, so signoff fails it and the np_gap fault is lost.
     - The template command takes its cells from the ``.subckt`` lines of $SIGNOFF_NETLIST, lists every row cell and gives ``no_corners``.
     - Not built. Step 7, with rules/template.lydrc (``brief:bench:template``).
   * - R2
     - serious
     - ``signoff extract`` deletes its netlist on a mismatch, so a wiring fault stopped in its own build.
     - ``make layout`` and ``make tables`` never call ``signoff extract``.
     - ``make layout`` runs Magic and ext2spice only (Makefile, generator/layout.tcl). ``make tables`` measures the function tables on the ext2spice netlists and writes the UDPs, and only ``make extracted`` calls ``signoff extract``. A Verilog model is rebuilt from its UDP against the cell's arcs already characterised when make is told with ``-o`` that they are current. The c2px1_swap fault's build does exactly this for C2PX1, and in ``signoff run signoff/sicle.toml`` its two entries fail lvs of C2PX1 and the Icarus ring test, neither in its build. The keeper_contact fault's build does the same for C2X1 (R18). The mutex_swap fault's build remakes MUTEX2X1's layout and function table only, because the Verilog writer refuses the swapped cell's table and neither of its checks reads the model. Both of its entries were caught, neither in its build, in ``signoff run signoff/sicle.toml`` at commit 170ba08.
   * - R3
     - serious
     - C2GX1 stores state only as charge on Y, so a model that holds the old level after an off phase fails logic.
     - Hold after float is X in the statetable, the UDP and the intended function.
     - Not built. Step 8, with C2GX1 (``brief:cell:C2GX1``). The topology already builds the gated form, and ``function::intended`` gives Z for it while CLK = 1 and NCK = 0. The function table marks an output that nothing drives as Z, and a move out of a state that held takes precedence over a settled reading, which C2X1 drawn without its keeper needed (doc/characterisation.rst, Function tables). Hold after float is not yet marked X there.
   * - R4
     - serious
     - Without a keeper the core drifts to VDD, so only a held 1 at Y is lost. A fault on the pMOS keeper or on hold_low is never caught.
     - The patch removes the nMOS keeper's drain contact and fails hold_high_C2X1. keeper_off_us is measured on a held 1.
     - Bench hold (``benches/hold.sp`` with ``benches/hold_post.tcl``) in ``signoff run signoff/sicle.toml`` holds C2X1NK beside the keeper cells and times only its held 1. ``keeper_off_us`` read 100.1, 5.688 and 96.51 us at tt, ss and ff, and the held 0 stayed below 6 % of the supply at every corner, which the bench states without timing it (``signoff sim signoff/sicle.toml hold`` at commit 9e529cf). ``tests/hold_calc.test`` checks the time against C dV / I at ss (doc/characterisation.rst, Hold). The patch follows R18 below.
   * - R5
     - serious
     - A tau fit over the whole sweep reads half the true value when one latch node carries 0.1 to 0.2 fF more.
     - Bisect for the balance skew s0 and fit against the log of the skew from s0 on the log-linear part.
     - Bench mutex finds s0 by bisection in every run and fits tau from 1 fs to 10 ps either side of it. In ``signoff run signoff/sicle.toml`` at commit 170ba08 the fit read 40.85 ps at tt against 40.98 ps by node growth, and agreed within 5 % at every corner. With 0.1 fF on Q1 of the schematic, s0 moves from 0 to 352.6 fs and the fit stays within 0.5 % of the balanced one and of node growth (``tests/mutex.test``, test mutex-unit-fit, and doc/arbiter.rst).
   * - R6
     - serious
     - CI planned for 120 minutes where the client allows 60 on two cores.
     - One budget of 60 minutes on two cores, timed with ``taskset -c 0,1``.
     - The CI times under ``taskset -c 0,1`` in doc/characterisation.rst. Later steps add their own times.
   * - R7
     - moderate
     - A single minimum keeper out-fights a three-high stack.
     - Keeper split and gated by the inputs, or series minimum devices at most a quarter of the weakest stack's current at ss.
     - C2X1 uses series minimum devices (three nMOS, two pMOS). ``tclsh benches/keeper_fight.tcl C2X1 ss`` and its hand calculation in doc/characterisation.rst. C3X1 in step 8 (``brief:bench:keeper_fight_C3X1``).
   * - R8
     - moderate
     - Under mutex_swap the delay measures find no crossing and the run is void instead of failing.
     - Grant levels by ``meas ... find ... at=``, delays in ``may_fail``, the fit skips points without a delay.
     - The mutex_swap entry on mutex_grant_errors read 48 sweep points at every corner with no ngspice error in ``signoff run signoff/sicle.toml`` at commit 170ba08. A 1 TOhm shunt on every node keeps the deck solvable when the fault leaves the latch nodes unnamed, and the post script prints the grant figures without tau when the fit has too few points.
   * - R9
     - moderate
     - The generator refuses np_gap below 0.96 um, so a patch through the parameter stops in the build.
     - The patch changes the drawing code past the parameter check.
     - The refusal is in tests/topology.test (0.95 um refused, 0.96 um accepted). The fault itself is step 7 (``brief:fault:np_gap``).
   * - R10
     - moderate
     - The routed check stayed pending for two steps.
     - Step 2 routes the first handshake block from LEF alone.
     - The handshake block (blocks/handshake.v) is placed and routed by flow/pnr.tcl from the cells' LEF alone and merged by flow/merge.py in ``make blocks``, and ``signoff run signoff/sicle.toml`` judges it in its routed check.
   * - R11
     - moderate
     - The held level, the losing grant's peak and the gap had no second method.
     - A DC calculation of keeper against leakage, a second simulation of the filter stage, and C2X1 at np_gap 1.20 um reading 1.20 um.
     - The held level of C2X1 at ss by the DC balance of ``benches/hold_calc.tcl``, within 20 % of the bench's distance from the rail at the end of its window (``tests/hold_calc.test``). That second method found the bench's first deck ringing by up to 127 uV under trapezoidal integration, so the deck now uses Gear. The drawing side of the gap case is in tests/place.test (C2X1 at 1.20 um is drawn with a 1.20 um gap), and that variant passes signoff's drc, lvs, lef and abutment in ``make variants``. The loser's peak of the schematic arbiter with R1 1 fs ahead is simulated again from the filter stage alone, driven by the latch nodes' waveforms, and the two agree within 0.02 % at every corner (``tests/mutex_calc.test`` and doc/arbiter.rst). The template check's reading comes in step 7.
   * - R12
     - moderate
     - A 1 ms hold transient at a 1 ns step takes over two CPU-hours for all patterns.
     - 10 ns of settling, then a maximum step of 1 us.
     - Bench hold reads its levels from 10 ns on, with a maximum step of 1 us. hold-step in tests/hold.test runs the deck over 10 us at ss with both steps and requires every level within 0.01 % of the supply and ``keeper_off_us`` within 5 %. At commit 9e529cf every level printed the same to four places and the keeper-off times read 5.688 and 5.870 us. The whole bench takes about 3 s at each corner.
   * - R13
     - minor
     - The corners promised worst and best wiring, which one extraction cannot give.
     - Typical wiring at every corner.
     - The corners table in doc/characterisation.rst.
   * - R14
     - minor
     - Half-spacing at the edges would leave FILL1 and TAP without NWell or well ties.
     - NWell, tie Activ and their implants run to the edges and merge.
     - signoff's drc and abutment on FILL1 and TAP pass in ``signoff run signoff/sicle.toml``. The template check is step 7.
   * - R15
     - minor
     - The gap margin was argued from gate contacts, and tracks were asked on every layer.
     - The gap minimum is a latchup margin, and tracks are made on Metal1 to Metal5.
     - The gap's reason is stated in doc/template.rst. flow/pnr.tcl makes tracks on Metal1 to Metal5 only, and the routed check runs the kit's DRC on the routed handshake block.
   * - R18
     - serious
     - The drawn C2X1 shares its nMOS keeper's drain diffusion and contact with the pull-down stack, so R4's patch would cut the stack too. A drain contact of its own, drawn only for the fault, would change the design for the test.
     - The patch removes the keeper's feedback contact, through which Y reaches the keeper's gates. The floating gates were expected near 0 V, so that the pMOS keeper pulls the core up and hold_high_C2X1 fails.
     - ``tests/faults/keeper_contact.patch`` with three ``[[fault]]`` entries. ``signoff run signoff/sicle.toml`` in the CI run of commit 8662365 caught lvs of C2X1 and hold_low_C2X1, neither in its build, and not hold_high_C2X1. The floating gates sit at 0.60 to 0.85 V in the extracted netlist, set by the models' gate tunnelling currents, so the nMOS keeper holds the core low and the held 0 is lost instead (doc/characterisation.rst, Hold). The missed entry stands in ``signoff/pending``.

The grant merge of the handshake block
--------------------------------------

The handshake block became the client's case with the arbiter: two four-phase clients whose requests MUTEX2X1 arbitrates onto the C2X1 pipeline. The pipeline's request must be high while either grant is, and no cell of the plan forms an OR, because every C-element sets on an AND of its inputs and MUTEX2X1 exports only its grants. The proposal added NAND2X1 (Y = !(A & B), two series nMOS and two parallel pMOS) to form the request as NAND2X1(!G1, !G2). A reader with no part in the design was given the requirement and the plan, and nothing else, before the block was built. It worked the findings out by reading, with no simulation. They and what was done follow.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - serious
     - When the winner releases while the other client waits, G1 falls and G2 rises one latch delay apart, so an ungated OR returns to zero for a pulse that the pipeline may not see, and the waiting client is acknowledged on the token before.
     - Hold each grant back until the previous token's handshake is complete.
     - Each grant passes to the merge through a C2X1 whose other input is stage0's output inverted, so it reaches the merge only while stage0 is empty and the merged request stays low until stage0 has fallen (blocks/handshake.v). The reader's own fix gated on the other client's acknowledge through a C2PX1. The gate on stage0 was taken because it needs one inverter in place of two.
   * - N2
     - serious
     - A test that only checks that the grants are never together and both clients are served passes the ungated merge.
     - Count tokens, and make each acknowledge follow a stage0 rise after that client's grant passed. Include handovers in both orders.
     - ``tests/icarus_handshake.test`` runs the routed block with the cells' models and its SDF: 20 requests from each client in a fixed pattern, with handovers in both orders, requests in one time step and 1 ps apart, and back-to-back requests. Stage0 rises 40 times and 40 tokens leave at rreq. The ungated merge, planted in a scratch copy, fails the test (ack2 rose on no token in stage0), and so does an acknowledge taken from the wrong grant.
   * - N3
     - moderate
     - The generator's C-element parameters give no parallel pull-up, and the cell needs a combinational function table.
     - A gate form in the generator, with the pMOS width stated and a combinational intended function.
     - The ``nand`` kind in ``generator/gates.tcl`` (two 1.0 um nMOS in series, two 1.2 um pMOS), the unit tests in ``tests/topology.test``, and NAND2X1's table against its intended function in ``tests/function.test``. It passes signoff's drc, lvs, pex, lef, abutment, original, logic, liberty and arcs.
   * - N4
     - moderate
     - A template check that names its cells would leave NAND2X1 out.
     - List NAND2X1 with the row cells.
     - NAND2X1 is in [library], so the routed and abutment checks take it. The template check comes in step 7 (``brief:bench:template``).
   * - N5
     - moderate
     - The cell adds views and a comparison for the datasheet.
     - Views with their rebuilt entries, and sg13g2_nand2_1 beside it.
     - lef/, cdl/, lib/ and verilog/ hold NAND2X1, compared by the ``[[rebuilt]]`` entries. Its area stands beside sg13g2_nand2_1's in doc/characterisation.rst. Its delays go to the datasheet in step 9 (``brief:doc:datasheet``).
   * - N6
     - minor
     - More characterisation and abutment pairs in the CI budget.
     - Measure the added time.
     - The CI times in doc/characterisation.rst.

Changes to the template
-----------------------

Two rules of the template were settled while the first cells were drawn. A reader with no part in the design was given the plan, its review and the first change, and worked the distances out against the kit's rule values. Its findings and what was done follow.

**The pSD band.** The plan lets only the NWell, the tie strips and their implants cross the side edges. A p diffusion that keeps half of Act.b (0.105 um) to the edge already needs pSD 0.075 um past it (pSD.c is 0.18 um), so the plan's row cannot be met as written, and keeping half of pSD.b instead would put p Activ 0.335 um from each edge and cost 0.46 um at every abutment. The pSD over the p row is therefore one band per cell, 0.075 um past both edges, from 0.30 um below the p devices to 0.03 um short of the well tie strip, which the kit's own cells also do. Device cells side by side share one pSD region, a band keeps 0.11 um from a TAP's well ties (pSD.d1 is 0.03 um), and mirrored rows keep 0.36 um across VDD (pSD.b is 0.31 um).

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Finding
     - Severity
     - What was done
   * - Magic cannot paint pSD, so a band cannot be drawn as a shape.
     - serious
     - Magic's cifoutput ORs the cell property MASKHINTS_PSD into the PSD layer, and the generator sets it. The band is in every device cell's GDS (layer 14/0 measured with KLayout) and signoff's drc and abutment pass.
   * - The plan's cell-edge row is broken either way and should record the band.
     - moderate
     - doc/template.rst states the band, its limits and the rejected alternative. The plan's own text is not this repository's to change.
   * - The n-to-p split must not differ between cells, or NW.d and pSD.d fail across an abutment.
     - moderate
     - The gap is centred on y = 2.52 um in every cell, and a wider np_gap narrows the devices that no longer fit. An earlier drawing that moved the gap to another track failed NW.d in signoff's abutment check of the cell variants, which is how the case was found.
   * - Cell size must come from the boundary, not the bounding box.
     - moderate
     - Every cell has its abutment box (FIXED_BBOX), written as prBoundary and as the LEF SIZE, and signoff's lef check passes each cell's size.
   * - The band's vertical limits should be constants.
     - minor
     - The well tie strip's bottom is 4.89 um and the band's top 4.86 um, both from generator/template.tcl.
   * - A FILL1 between two bands leaves 0.33 um against pSD.b's 0.31 um.
     - minor
     - FILL1 carries the band too, so the implants merge across it.

Cases from the second review
----------------------------

A second reading of the plan, with nothing simulated, gave two cases. Each was taken along with the first cells.

**Mutex rows measured around zero skew.** A drawn arbiter has a balance skew s0 of a few picoseconds, so a sweep from 100 ps down to 1 fs around zero never comes near the metastable point, and the binding rows pass a filter that would fail there. Grant levels read at one instant also miss a losing grant that pulses and falls back. The rule for bench mutex is therefore that every run, each mismatch sample included, finds its own s0, counts grant errors over the sweep around s0 as well as around zero, and takes the loser's peak as the highest level of the losing grant over the whole transient. Bench mutex does this for MUTEX2X1. In ``signoff run signoff/sicle.toml`` at commit 170ba08 the ten mismatch samples at tt found s0 from -654 to 3236 fs, and no sample and no corner gave a grant error around zero or around s0, with the loser's peak at most 0.922 % of the supply.

**C2GX1 loses a held level.** With the cell enabled, A = B = 1 drives Y to 0, and after B falls both stacks are off and Y is stored charge alone. ``benches/c2gx1_hold_drift.sp`` simulates the gated topology as a schematic with 2 fF on Y at ss (mos_ss, 1.08 V, 125 C). Y crosses 10% of the supply 1.06 us after B falls, half the supply after 7.3 us, and stands at 1.04 V after 1 ms, so the held 0 becomes a 1 with no input event. The case holds for the plan. The rule for C2GX1 is that bench hold measures its hold time for both levels at every corner, the least goes to the datasheet as a usage limit, and the Verilog model gives X on Y when a hold outlasts it. The cell is not built yet, so the case stays open as ``brief:case:c2gx1_hold`` until step 8.

The rings
---------

Three decisions of step 4 were given to a reader with no part in them, together with the client's issue, the plan, the plan's review and the locked specification. The reader saw no code of the project. It checked some findings with ngspice rings and Icarus models of its own (schematic cells of guessed sizes, hand-written UDPs), and the others by reading.

The decisions were these. The rings start from y = 11000, with two transitions in flight, because the start y = 10100 fires one stage at a time and ran at 456 MHz at ss against the 500 MHz of ring_rate. With two stages able to fire at once, the Icarus test checks that every transition is one the intended functions allow after those before it, and refuses a netlist in which a gate can withdraw another's transition or the ring can stop. The C2PX1 sits in the wire from stage 4 to stage 0 with P held high, not as a stage. ring5_kit is timed in the same deck as ring5, on signoff's extraction of both, and is signed off as a block of its own.

The reader's exploration of every firing order agreed with the test's own, 224 states from y = 11000 and 36 from y = 10100, with no withdrawal and no stop. With P and A exchanged its ring stopped after at most 13 transitions. C2PX1 used as a stage, or a buffer used as a stage, withdrew enabled transitions and could stop the ring. Its findings and what was done follow.

.. list-table::
   :header-rows: 1
   :widths: 9 30 30 31

   * - Severity
     - Failing case
     - Done
     - Covered by
   * - serious
     - ngspice passes over an ``.ic`` on a node it lacks with a warning and exit status 0, so a ring can run from another start. A kit ring started wrong ran at about half its rate in the reader's runs, which would lift kit_ratio past 2.
     - The post script refuses a log that holds the warning, for signoff's run and for its own second run. The logs of the CI run at 6487e01 hold none.
     - ``tests/ring_post.test`` (ring_post-rate-start-lost)
   * - moderate
     - One deck holds both rings, so a kit ring that fails to extract, converge or reach its count voids ring5's figures too.
     - Kept. The failure is loud (the bench and the rows fail), never a wrong pass, and ring5_kit's own drc, lvs and pex judge its netlist first. A run of its own would double the bench's time.
     - signoff's lvs and pex items of ring5_kit
   * - moderate
     - Forcing and releasing nets leaves a UDP's state unset, and a build without ``-gspecify`` runs at zero delay, where a time cap never fires.
     - The testbench forces each C-element's inputs to its start level first, then every net, and releases them together. It always builds with ``-gspecify``, and it ends on a count of transitions as well as on the time cap. A transition to x fails.
     - ``tests/icarus_ring.test`` (icarus_ring-pass) and ``tests/ring_states.test`` (ring_states-follow-unknown)
   * - moderate
     - A SPEF reader that lost the wiring, for example by a unit mistake, could still pass ring_match if the nets carry little wire.
     - A SPEF in pF and ohms must give exactly the netlist of the same SPEF in fF and kOhm. ring5's wiring is 28.3 fF over its nets (signoff's pex figure), and the two runs agree within 1.6 %.
     - ``tests/routed.test`` (routed-spef-units)
   * - moderate
     - The corners of the second run were not stated.
     - The post script runs after the deck at every corner (tt, ss and ff) and prints match_pct at each.
     - ``signoff run signoff/sicle.toml``, ring_match at three corners
   * - minor
     - The figures depend on the start, and the word "equals" of the issue needs a reading once transitions are concurrent.
     - doc/characterisation.rst gives the start and the transitions in flight beside the rates, the estimate takes the largest of the forward loop, the bubble loop and the slowest stage pair, and the test's rule is stated as "allowed after the transitions before it". A netlist with C2PX1 as a stage is refused.
     - ``tests/ring_states.test`` (ring_states-explore-plus-stage)

A later reading of main found that a user who starts the ring with four tokens meets the slower mode, which the bench did not judge. Bench ring now runs the four-token start y = 10100 beside the two-token one at every corner and prints four_rate_mhz and four_kit_ratio. The locked figures stay those of y = 11000. At ss the four-token rate is 456.2 MHz against ring_rate's 500 MHz, set by the backward loop through each stage's INVX1 and C2X1 input B, and that miss and the mode's kit ratio are rows of signoff/pending (doc/characterisation.rst gives the run).

The arbiter's handover
----------------------

.. list-table::
   :header-rows: 1
   :widths: 9 30 24 24

   * - Severity
     - Failing case
     - Done
     - Covered by
   * - moderate
     - Without a third pull-up, a waiting latch node floated as the released grant fell, reaching 1.53 V at tt.
     - Two 0.15 um hold pMOS per NAND3.
     - Ungated: a copy of the handover deck read at most 86 mV above VDD.
