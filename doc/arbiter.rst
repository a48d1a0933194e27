Arbiter
=======

MUTEX2X1 grants one of two requests that may arrive at any skew. Two cross-coupled NAND3 gates form the latch, and a metastability filter on each grant keeps both grants low while the latch nodes are near each other. The third input of each NAND3 is the complement of the other grant, taken from that grant's pin by a small inverter, so a waiting request takes the grant only once the grant it waits on has fallen. The cell is 24 sites wide (58.06 um2).

========  =========  ====================================================================
Pin       Direction  Function
========  =========  ====================================================================
R1, R2    input      requests, four-phase
G1, G2    output     grants, never both above half the supply at the cell's pins; a grant
                     stays until its own request falls
VDD, VSS  supply
========  =========  ====================================================================

When the winner's request falls while the other request is high, the winner's grant falls and the waiting grant rises once it has fallen below the sense inverter's switching level, for any load up to the Liberty's max_capacitance (0.3 pF) on either grant. The interlock senses each grant where it leaves the cell, so a grant wire whose far end lags its near end by more than the handover takes must be buffered. The Liberty statetable, the arcs and the Verilog model are described in doc/characterisation.rst.

Circuit
-------

The latch nodes are Q1 = !(R1 & Q2 & GB2) and Q2 = !(R2 & Q1 & GB1), with GB1 = !G1 and GB2 = !G2. While neither grant is high, GB1 and GB2 are high and the latch is a pair of cross-coupled NAND2 gates. Both latch nodes are high while neither request is. The first request to rise pulls its own node low, which holds the other NAND3 high whatever its request does. Each grant is an inverter of its own latch node whose pull-up source is the other latch node (G1 from Q1, with its pMOS source on Q2). G1 can rise only once Q2 stands a pMOS threshold above Q1. While the latch is balanced, with both nodes near the same level, both grant pMOS have no gate drive and both grant nMOS are on, so both grants stay low until the latch has resolved.

Once G1 is high, GB1 is low. It cuts Q2's pull-down stack at its middle and turns on two small pMOS that hold Q2 high. When R1 falls with R2 waiting, Q1 rises and G1 falls through its filter nMOS at a rate that its load sets. Q2 stays high until G1 has crossed the switching level of its sense inverter, which lies below half the supply, and only then falls and lets G2 rise. A request that returns soon after its grant has fallen can still take the grant before the waiting one, because the two meet in the latch as any two requests do.

======  ====  ======  ====  ============
Device  Type  W (um)  Gate  Between
======  ====  ======  ====  ============
MN1A    n     1.15    R1    VSS and SH1
MN1H    n     1.15    GB2   SH1 and SN1
MN1B    n     1.0     Q2    SN1 and Q1
MP1A    p     0.6     R1    VDD and Q1
MP1HA   p     0.15    GB2   VDD and Q1
MP1HB   p     0.15    GB2   VDD and Q1
MP1B    p     1.0     Q2    VDD and Q1
MNG1    n     0.3     Q1    VSS and G1
MPG1    p     0.6     Q1    Q2 and G1
MNI1    n     0.6     G1    VSS and GB1
MPI1    p     0.3     G1    VDD and GB1
======  ====  ======  ====  ============

The second half (MN2A to MPI2) is the mirror image, with R2, Q2, G2 and GB2. Every device is sg13_lv_nmos or sg13_lv_pmos at L = 0.13 um.

Sizing
------

The resolution time constant tau is the latch nodes' capacitance over the transconductance of the cross-coupled pair at the balance point, so the sizing keeps the latch nodes light. The cross-coupled nMOS are 1.0 um, next to the latch node, and the request and hold nMOS below them are as wide as the poly line under the n row allows (1.15 um), because while the latch resolves they are only a resistance under the pair's source. The pMOS gated by the other latch node is 1.0 um, because it adds to the pair's transconductance. The pMOS gated by the request is off while the latch resolves. It is 0.6 um, enough to restore the node when the request falls, and tall enough for the VDD contact beside it. The two hold pMOS are the least width, since they only keep the node high while the other grant falls. The filter's gates load the latch nodes, so the filter is 0.3 um nMOS and 0.6 um pMOS. The sense inverter's nMOS is twice its pMOS, so that its output rises only once the grant is well below half the supply. Each grant is pulled up through the 0.6 um filter pMOS from the other latch node. That drives a few C-element inputs, and G1 rises 180 ps after R1 at tt into 7 fF (the Verilog model's specify delay). A block that loads a grant heavily should buffer it.

The cell is drawn as two diffusion runs, one for each latch half with its filter, with a break between them in which two poly bars carry Q1 and Q2 under each other's straps, and each sense inverter as an island of its own at the cell edge. The inverter's output crosses under its grant's strap on a poly line below the n row, so the latch nodes keep to the two Metal1 tracks of the gap (doc/template.rst, Device rows and Poly lines).

Bench mutex
-----------

``benches/mutex.sp`` is written by ``benches/mutex.tcl`` (``make decks``), and ``benches/mutex_post.tcl`` turns each run's log into the figures. R2 rises later than R1 by the skew s, with 50 ps ramps, and each grant carries 5 fF, about a C2X1 input and 10 um of wire. The requests are behavioural ramps, because PWL corners less than a femtosecond apart stop ngspice on a time step that is too small. Each run does the following:

1. A sweep around zero, in both orders, from 100 ps down to 1 fs at two points a decade.
2. A bisection for the balance skew s0 to 0.01 fs. A mismatch sample finds its own s0.
3. A sweep of s - s0 from 10 ps down to 1 fs at three points a decade, on both sides of s0.

At every point each grant's level is read at the stop time (2 ns) with ``meas ... find ... at=``, and its maximum over the whole transient with ``meas ... max``, so a run in which no grant crosses still prints its figures. A point is a grant error unless exactly one grant ends above 90 % of the supply and the other's maximum stays below 10 %. Grant errors and the loser's peak are counted over both sweeps. least_skew_fs is the smallest skew of the sweep around zero with every larger skew giving exactly one grant. tau is fitted to the winner's delay, from the later request to the winning grant at half the supply, against ln|s - s0|. The fit starts from the smallest skews and stops at the first point more than tau/10 off the line, because the delay flattens at large skews. It needs at least four points. tau_growth_ps is the second method. At the points nearest s0 the latch nodes' difference is timed from 20 mV to 200 mV past its level at 350 ps, after the requests have settled, and tau is that time over ln 10.

The figures below are from ``signoff sim signoff/sicle.toml mutex --corner tt,ss,ff`` on signoff's extraction of the cell of commit e7c2971.

======  ============  =====  =======  ============  ============  ========  ============
Corner  grant errors  least  s0 (fs)  tau fit (ps)  fit residual  tau node  loser's peak
                      skew                          (ps)          growth    (% of VDD)
                      (fs)                                        (ps)
======  ============  =====  =======  ============  ============  ========  ============
tt      0             1      376.96   46.61         0.29          46.57     0.848
ss      0             1      384.31   85.41         0.55          85.23     0.866
ff      0             1      328.14   26.89         0.41          26.54     0.866
======  ============  =====  =======  ============  ============  ========  ============

Every fit takes all 26 points from 1 fs to 10 ps from s0, and no point was won by the side that the sign of s - s0 does not give. The ten mismatch samples at tt gave no grant error, s0 from -2179 to 2584 fs, tau from 45.2 to 48.2 ps by the fit and 45.3 to 48.2 ps by node growth, and a loser's peak of at most 0.868 %. In the same run the winner's delay 1 fs from s0 is 642 ps at tt, 1174 ps at ss and 376 ps at ff, against 213, 387 and 127 ps at 10 ps from s0. The difference at tt, 429 ps over ln(10 ps / 1 fs), is 46.6 ps, the fitted tau.

For a designer these figures give the arbiter's decision time. Requests that arrive within d of the balance skew (d at most 10 ps) raise the winning grant about t10 + tau ln(10 ps / d) after the later request, with t10 the delay at 10 ps from s0 (213 ps at tt, 387 ps at ss and 127 ps at ff). A grant that must be decided within a time t is therefore late only for skews within 10 ps exp(-(t - t10) / tau) of s0. At ss, where tau is 85.4 ps, a 2 ns budget leaves a window of about 10 ps x exp(-18.9), or 6e-20 s.

The stretch row mutex_tau (20 ps) is missed at every corner, and it stands in ``signoff/pending`` with the process limit below.

Bench handover
--------------

``benches/handover.sp`` is written by ``benches/handover.tcl`` (``make decks``), and ``benches/handover_post.tcl`` turns each run's log into the figures. Each request is the output of INVX1 driven by a 40 ps ramp, and each grant drives one input of C2X1 with the other input high, and a capacitor. The first request rises at 1 ns and is granted, the second rises at 2 ns and waits, and the first falls at 12 ns. The released grant carries 1, 15, 23.4 or 300 fF against 1 or 7 fF on the waiting grant, and a last run puts 300 fF on both. Every pair runs with R1 released and with R2 released, 18 transients to 30 ns.

lower_peak_pct is the highest level, from the release on, of the lower of the two grants. A sample of that maximum can step over the point where the grants meet, so the level at their first meeting after the release is read too, and the higher counts. A run is a handover error unless the first grant stands above 90 % of the supply at the release, the waiting grant has stayed below 10 % until then, and by the stop the released grant is below 10 % and the waiting one above 90 %. handover_ps is the longest time from the released request crossing half the supply to the waiting grant crossing it. The rows mutex_handover (lower_peak_pct at most 50) and mutex_handover_errors (none) are the project's, in ``signoff/sicle.toml``, at every corner and again at -40 and 125 C.

The figures below are from ``signoff sim signoff/sicle.toml handover --corner tt,ss,ff`` on the cell of commit e7c2971. The lower grant peaks highest with 300 fF on the released grant and 1 fF on the waiting one, where the waiting grant follows the sense inverter's output while the released grant falls slowly. No run has both grants above half the supply at once, and no run is a handover error.

=======  ==========  ===========  ===========  =============  =============
Corner   lower       lower grant  lower grant  waiting grant  waiting grant
         grant       at 23.4 fF   at 15 fF     after release  after release
         peak        and 7 fF     and 7 fF     at 15 fF and   at 300 fF
         (% of VDD)  (% of VDD)   (% of VDD)   7 fF (ps)      on both (ps)
=======  ==========  ===========  ===========  =============  =============
tt       33.46       5.0          2.5          573            4642
ss       32.69       4.5          2.2          947            7524
ff       34.74       6.9          3.7          370            2959
=======  ==========  ===========  ===========  =============  =============

At -40 and 125 C the highest lower grant is 32.73 and 34.47 % at tt, 26.82 and 32.69 % at ss and 34.74 and 35.02 % at ff. ``tclsh benches/handover_calc.tcl`` runs the pair of 300 fF and 1 fF again in both orders with the grants' waveforms written out, and reads the lower grant from the samples and from the meeting found between them. At tt it agrees with the bench's own measurements to the last printed digit, and ``tests/handover.test`` holds it within 1 % of the supply of those and of the case log.

Comparisons
-----------

``make mutex_compare`` writes ``build/mutex/comparison.txt`` with tau by node growth at each corner for three circuits: MUTEX2X1 as extracted by signoff, the arbiter a user would build from the kit (two cross-coupled sg13g2_nand2_1 from ``signoff extract``, each latch node loading an sg13g2_inv_1, with no filter), and the limit of the process (an unloaded cross-coupled pair of sg13_lv inverters). The pair is searched over nMOS widths from 0.15 to 9.6 um and p/n ratios from 0.5 to 3, and the fastest is the least width, 0.15 um for both devices, at every corner. The figures are from ``make mutex_compare`` on the cell of commit e7c2971.

==============  ========  ========  ========
Circuit         tt (ps)   ss (ps)   ff (ps)
==============  ========  ========  ========
MUTEX2X1        46.5      85.2      26.8
Kit arbiter     60.6      107.3     35.5
Process limit   15.2      37.8      7.9
==============  ========  ========  ========

MUTEX2X1 resolves 1.26 to 1.32 times faster than the kit's arbiter, in 2.29 times the kit arbiter's area, with a filter and a handover interlock that the kit arbiter lacks. The process limit at ss, 37.8 ps, already lies above the 20 ps of mutex_tau.

Second methods
--------------

``tclsh benches/mutex_calc.tcl -corner CORNER`` runs the following checks, and ``tests/mutex_calc.test`` and ``tests/mutex.test`` hold them.

The unit case of the design review (R5) puts 0.1 fF on Q1 of the schematic arbiter. By node growth, tau moves from 42.18 to 42.40 ps at tt. The bench's own deck on the same two schematics (``tests/mutex.test``, test mutex-unit-fit) moves s0 from 0 to 462.3 fs and fits 42.43 ps balanced and 42.61 ps loaded, against 42.48 ps by node growth on the loaded schematic. The fit from s0 therefore follows the offset that a fit around zero would misread.

The loser's peak is simulated again from the filter stage alone. A transient of the schematic arbiter with R1 1 fs ahead gives the latch nodes' waveforms, which then drive the four filter devices and the two sense inverters with the grant loads. The losing grant peaks at 11.55 mV in the whole arbiter and 11.11 mV in the filter stage at tt (10.61 and 10.14 mV at ss, 12.78 and 12.42 mV at ff). The test allows 20 % or 1 mV, whichever is larger, and the filter driven with the two waveforms exchanged gives the grant to the other side and fails it. The filter devices are found by their nets, one nMOS and one pMOS with a drain or source on each grant, and the sense inverters by their gates on the grants, so the same check runs on signoff's extraction, with the wiring capacitors among those nets. There it checks the bench's own figure. At 1 ps past s0 in bench mutex's tt case log (``tests/cases/mutex/tt.log.txt``, R1 1376.96 fs ahead), the bench read the losing G2's peak as 6.623 mV, the extracted arbiter run again with the same skew gives 6.634 mV and its filter stage alone 5.647 mV (``tests/mutex_calc.test``, test mutex_calc-bench-peak).

The figures of this section are from ``tclsh benches/mutex_calc.tcl`` and from ``tests/mutex.test`` on the cell of commit e7c2971.

The mutex_swap fault
--------------------

``tests/faults/mutex_swap.patch`` exchanges the R1 and G2 pin labels of MUTEX2X1 in the generator. Its build remakes the layout and the function table only, because the swapped cell's table holds floating levels that the Verilog writer refuses. In ``signoff run signoff/sicle.toml`` at commit 5042e31, lvs of MUTEX2X1 fails, with R1 holding the source and drain of one nMOS and one pMOS that G2 lacks, and mutex_grant_errors reads 48 sweep points at tt, ss and ff. ngspice ran every point, and its only error lines are measures that found no crossing (out of interval). Both entries are caught.
