c2gx1 held output drift at ss, schematic of the gated topology
* run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
vdd vdd 0 {vdd}

* stacks of C2GX1 as generator/topology.tcl builds them; Y is the core node
xna sn1 a 0 0 sg13_lv_nmos w=1u l=0.13u
xnb sn2 b sn1 0 sg13_lv_nmos w=1u l=0.13u
xnn y nck sn2 0 sg13_lv_nmos w=1u l=0.13u
xpa sp1 a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpb sp2 b sp1 vdd sg13_lv_pmos w=1.5u l=0.13u
xpc y clk sp2 vdd sg13_lv_pmos w=1.5u l=0.13u
cload y 0 2f

* enabled, A = B = 1 drives Y to 0, then B falls and both stacks are off
vclk clk 0 0
vnck nck 0 {vdd}
va a 0 {vdd}
vb b 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)

.control
set num_threads=1
tran 10n 1m 0 1u
meas tran y_end find v(y) at=1m
meas tran t10 when v(y)=0.108 rise=1
meas tran t50 when v(y)=0.54 rise=1
.endc
.end
