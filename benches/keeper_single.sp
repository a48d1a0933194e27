keeper fight single-device currents at ss
* run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* one keeper nMOS and one pull-up pMOS, each at |vgs| = vdd and |vds| = vdd/2
vkeeper half keeper_drain 0
xkeeper keeper_drain vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u
vstack stack_drain half 0
xstack stack_drain 0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u

.control
set num_threads=1
set rndseed=1
op
let keeper_current = vkeeper#branch
let stack_current = vstack#branch
print keeper_current
print stack_current
.endc
.end
