* two inverters driven at 1 GHz, so that the measured rate is known
xpair in out vdd 0 pair
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 20p 20p 0.48n 1n)

.ic v(in)=0 v(xpair.mid)={vdd} v(out)=0

.tran 2p 12n

.meas tran pair_start when v(out)={vdd/2} rise=2
.meas tran pair_end when v(out)={vdd/2} rise=10
.meas tran rate_mhz param='8/(pair_end-pair_start)/1e6'

.end
