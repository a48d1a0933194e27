Arbiter
=======

MUTEX2X1 grants one of two requests that may arrive at any skew. Two cross-coupled NAND2 gates form the latch, and a metastability filter on each grant keeps both grants low while the latch nodes are near each other. The cell is 13 sites wide (31.45 um2).

========  =========  ==================================================================
Pin       Direction  Function
========  =========  ==================================================================
R1, R2    input      requests, four-phase
G1, G2    output     grants, never both 1; a grant stays until its own request falls
VDD, VSS  supply
========  =========  ==================================================================

When the winner's request falls while the other request is high, the waiting grant rises. The Liberty statetable, the arcs and the Verilog model are described in doc/characterisation.rst.

Circuit
-------

The latch nodes are Q1 = !(R1 & Q2) and Q2 = !(R2 & Q1). Both are high while neither request is. The first request to rise pulls its own node low, which holds the other NAND2 high whatever its request does. Each grant is an inverter of its own latch node whose pull-up source is the other latch node (G1 from Q1, with its pMOS source on Q2). G1 can rise only once Q2 stands a pMOS threshold above Q1. While the latch is balanced, with both nodes near the same level, both grant pMOS have no gate drive and both grant nMOS are on, so both grants stay low until the latch has resolved.

======  ====  ======  ====  ============
Device  Type  W (um)  Gate  Between
======  ====  ======  ====  ============
MN1A    n     1.0     R1    VSS and SN1
MN1B    n     1.0     Q2    SN1 and Q1
MP1A    p     0.5     R1    VDD and Q1
MP1B    p     1.0     Q2    VDD and Q1
MNG1    n     0.3     Q1    VSS and G1
MPG1    p     0.6     Q1    Q2 and G1
======  ====  ======  ====  ============

The second half (MN2A to MPG2) is the mirror image, with R2, Q2 and G2. Every device is sg13_lv_nmos or sg13_lv_pmos at L = 0.13 um.

Sizing
------

The resolution time constant tau is the latch nodes' capacitance over the transconductance of the cross-coupled pair at the balance point, so the sizing keeps the latch nodes light. The latch nMOS are 1.0 um, the width of C2X1's two-high stack. The pMOS gated by the other latch node is 1.0 um, because it adds to the pair's transconductance. The pMOS gated by the request is off while the latch resolves and adds only drain capacitance to its node, so it is 0.5 um, enough to restore the node when the request falls. The filter's gates load the latch nodes, so the filter is 0.3 um nMOS and 0.6 um pMOS. Each grant is pulled up through the 0.6 um filter pMOS from the other latch node, which the other half's two pMOS hold high. That drives a few C-element inputs, and G1 rises 140 ps after R1 at tt into 7 fF (the Verilog model's specify delay). A block that loads a grant heavily should buffer it.

The cell is drawn as two diffusion runs, one for each latch half with its filter, and a break between them in which two poly bars carry Q1 and Q2 under each other's straps (doc/template.rst, Device rows).

Bench mutex
-----------

``benches/mutex.sp`` is written by ``benches/mutex.tcl`` (``make decks``), and ``benches/mutex_post.tcl`` turns each run's log into the figures. R2 rises later than R1 by the skew s, with 50 ps ramps, and each grant carries 5 fF, about a C2X1 input and 10 um of wire. The requests are behavioural ramps, because PWL corners less than a femtosecond apart stop ngspice on a time step that is too small. Each run does the following:

1. A sweep around zero, in both orders, from 100 ps down to 1 fs at two points a decade.
2. A bisection for the balance skew s0 to 0.01 fs. A mismatch sample finds its own s0.
3. A sweep of s - s0 from 10 ps down to 1 fs at three points a decade, on both sides of s0.

At every point each grant's level is read at the stop time (2 ns) with ``meas ... find ... at=``, and its maximum over the whole transient with ``meas ... max``, so a run in which no grant crosses still prints its figures. A point is a grant error unless exactly one grant ends above 90 % of the supply and the other's maximum stays below 10 %. Grant errors and the loser's peak are counted over both sweeps. least_skew_fs is the smallest skew of the sweep around zero with every larger skew giving exactly one grant. tau is fitted to the winner's delay, from the later request to the winning grant at half the supply, against ln|s - s0|. The fit starts from the smallest skews and stops at the first point more than tau/10 off the line, because the delay flattens at large skews. It needs at least four points. tau_growth_ps is the second method. At the points nearest s0 the latch nodes' difference is timed from 20 mV to 200 mV past its level at 350 ps, after the requests have settled, and tau is that time over ln 10.

The figures below are from ``signoff run signoff/sicle.toml`` at commit 170ba08, on signoff's extraction of the cell (``build/signoff/sicle/spec/mutex``).

======  ============  =====  =======  ============  ============  ========  ============
Corner  grant errors  least  s0 (fs)  tau fit (ps)  fit residual  tau node  loser's peak
                      skew                          (ps)          growth    (% of VDD)
                      (fs)                                        (ps)
======  ============  =====  =======  ============  ============  ========  ============
tt      0             1      1104.6   40.85         0.74          40.98     0.860
ss      0             1      1555.8   75.16         1.57          75.60     0.874
ff      0             1      863.1    23.28         0.43          22.34     0.892
======  ============  =====  =======  ============  ============  ========  ============

Every fit takes all 26 points from 1 fs to 10 ps from s0, and no point was won by the side that the sign of s - s0 does not give. The ten mismatch samples at tt gave no grant error, s0 from -654 to 3236 fs, tau from 39.7 to 42.1 ps by the fit and 39.6 to 42.3 ps by node growth, and a loser's peak of at most 0.922 %. In the same run the winner's delay 1 fs from s0 is 530 ps at tt, 965 ps at ss and 309 ps at ff, against 154, 275 and 94 ps at 10 ps from s0. The difference at tt, 375 ps over ln(10 ps / 1 fs), is 40.8 ps, the fitted tau.

For a designer these figures give the arbiter's decision time. Requests that arrive within d of the balance skew (d at most 10 ps) raise the winning grant about t10 + tau ln(10 ps / d) after the later request, with t10 the delay at 10 ps from s0 (154 ps at tt, 275 ps at ss and 94 ps at ff). A grant that must be decided within a time t is therefore late only for skews within 10 ps exp(-(t - t10) / tau) of s0. At ss, where tau is 75.2 ps, a 2 ns budget leaves a window of about 10 ps x exp(-23.0), or 1e-21 s.

The stretch row mutex_tau (20 ps) is missed at every corner, and it stands in ``signoff/pending`` with the process limit below.

Comparisons
-----------

``make mutex_compare`` writes ``build/mutex/comparison.txt`` with tau by node growth at each corner for three circuits: MUTEX2X1 as extracted by signoff, the arbiter a user would build from the kit (two cross-coupled sg13g2_nand2_1 from ``signoff extract``, each latch node loading an sg13g2_inv_1, with no filter), and the limit of the process (an unloaded cross-coupled pair of sg13_lv inverters). The pair is searched over nMOS widths from 0.15 to 9.6 um and p/n ratios from 0.5 to 3, and the fastest is the least width, 0.15 um for both devices, at every corner. The figures are from ``make mutex_compare`` at commit 170ba08.

==============  ========  ========  ========
Circuit         tt (ps)   ss (ps)   ff (ps)
==============  ========  ========  ========
MUTEX2X1        41.1      75.6      23.3
Kit arbiter     60.6      107.3     35.5
Process limit   15.2      37.8      7.9
==============  ========  ========  ========

MUTEX2X1 resolves 1.4 to 1.5 times faster than the kit's arbiter, in 1.24 times the kit arbiter's area and with a filter that the kit arbiter lacks. The process limit at ss, 37.8 ps, already lies above the 20 ps of mutex_tau.

Second methods
--------------

``tclsh benches/mutex_calc.tcl -corner CORNER`` runs the following checks, and ``tests/mutex_calc.test`` and ``tests/mutex.test`` hold them.

The unit case of the design review (R5) puts 0.1 fF on Q1 of the schematic arbiter. By node growth, tau moves from 38.32 to 38.52 ps at tt. The bench's own deck on the same two schematics (``tests/mutex.test``, test mutex-unit-fit) moves s0 from 0 to 352.6 fs and fits 38.28 ps balanced and 38.46 ps loaded, against 38.58 ps by node growth on the loaded schematic. The fit from s0 therefore follows the offset that a fit around zero would misread.

The loser's peak is simulated again from the filter stage alone. A transient of the schematic arbiter with R1 1 fs ahead gives the latch nodes' waveforms, which then drive the four filter devices with the grant loads. The losing grant peaks at 12.6147 mV in the whole arbiter and 12.6134 mV in the filter stage at tt (11.53 and 14.17 mV at ss and ff, with the same agreement). The test allows 20 % or 1 mV, whichever is larger, and the filter driven with the two waveforms exchanged gives the grant to the other side and fails it. The filter devices are found by their nets, one nMOS and one pMOS on each grant, so the same check runs on signoff's extraction, with the wiring capacitors among the filter's nets. There it checks the bench's own figure. At 1 ps past s0 in bench mutex's tt case log (``tests/cases/mutex/tt.log.txt``, R1 2104.55 fs ahead), the bench read the losing G2's peak as 5.880 mV, the extracted arbiter run again with the same skew gives 5.884 mV and its filter stage alone 5.885 mV (``tests/mutex_calc.test``, test mutex_calc-bench-peak).

The figures of this section are from ``tclsh benches/mutex_calc.tcl`` at commit 170ba08 and from ``tests/mutex.test`` at the commit that added this file.

The mutex_swap fault
--------------------

``tests/faults/mutex_swap.patch`` exchanges the R1 and G2 pin labels of MUTEX2X1 in the generator. Its build remakes the layout and the function table only, because the swapped cell's table holds floating levels that the Verilog writer refuses. In ``signoff run signoff/sicle.toml`` at commit 170ba08, lvs of MUTEX2X1 fails (port R1 has drains where the schematic has gates) and mutex_grant_errors reads 48 sweep points at every corner, with no ngspice error, so both entries are caught and neither in its build.
