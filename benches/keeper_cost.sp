keeper cost of C2X1 against C2X1NK at tt, middle table point
* run from build/bench/keeper_cost holding the kit's .spiceinit, with PDK=ihp-sg13g2
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 ramp={0.3294n/0.6}
.include ../../extracted/C2X1.spice
.include ../../extracted/C2X1NK.spice

* each cell has its own supply so that its energy can be read apart
vkept kept_vdd 0 {vdd}
vbare bare_vdd 0 {vdd}
vvss vss 0 0
xkept a b y_kept kept_vdd vss C2X1
xbare a b y_bare bare_vdd vss C2X1NK
ckept y_kept 0 64.8f
cbare y_bare 0 64.8f

* B rises, A rises (Y rises), B falls, A falls (Y falls)
vb b 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
va a 0 pwl(0 0 3n 0 {3n+ramp} {vdd} 8n {vdd} {8n+ramp} 0)

* the control section reads vdd only as a vector, which .csparam makes of the parameter
.csparam vdd={vdd}
.option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.control
set num_threads=1
tran 10p 11n 0 100p
let half = vdd / 2
meas tran kept_rise trig v(a) val=$&half rise=1 targ v(y_kept) val=$&half rise=1
meas tran bare_rise trig v(a) val=$&half rise=1 targ v(y_bare) val=$&half rise=1
meas tran kept_fall trig v(a) val=$&half fall=1 targ v(y_kept) val=$&half fall=1
meas tran bare_fall trig v(a) val=$&half fall=1 targ v(y_bare) val=$&half fall=1
meas tran kept_rise_charge integ i(vkept) from=3n to=6n
meas tran bare_rise_charge integ i(vbare) from=3n to=6n
meas tran kept_fall_charge integ i(vkept) from=8n to=11n
meas tran bare_fall_charge integ i(vbare) from=8n to=11n
* energy from the supply less the load's C*V^2 when Y rises, in fJ
let kept_rise_fj = (-vdd * kept_rise_charge - 64.8e-15 * vdd * vdd) * 1e15
let bare_rise_fj = (-vdd * bare_rise_charge - 64.8e-15 * vdd * vdd) * 1e15
let kept_fall_fj = -vdd * kept_fall_charge * 1e15
let bare_fall_fj = -vdd * bare_fall_charge * 1e15
print kept_rise bare_rise kept_fall bare_fall
print kept_rise_fj bare_rise_fj kept_fall_fj bare_fall_fj
quit
.endc
.end
