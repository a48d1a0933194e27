Characterisation
================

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
delay_fall_ps   105.9    inputs at 50 % to Y at 50 %, Y rising
delay_rise_ps   139.4    inputs at 50 % to Y at 50 %, Y falling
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
