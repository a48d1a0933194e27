* ring: cycle rate of the routed five-stage Muller ring ring5
* start y = 11000, so that two transitions travel forward through stages 0 and 2

xring y0 vdd 0 ring5
vdd vdd 0 {vdd}

.ic v(y0)={vdd} v(xring.y1)={vdd} v(xring.y2)=0 v(xring.y3)=0 v(xring.y4)=0
+ v(xring.free0)=0 v(xring.free1)={vdd} v(xring.free2)={vdd} v(xring.free3)={vdd} v(xring.free4)=0
+ v(xring.back)=0

.tran 5p 60n

* 24 cycles of y0; the rate is taken over the last 16
.meas tran ring_start when v(y0)={vdd/2} rise=8
.meas tran ring_end when v(y0)={vdd/2} rise=24
.meas tran rate_mhz param='16/(ring_end-ring_start)/1e6'

.end
