* ring: cycle rates of the routed rings ring5 and ring5_kit
* both start from y = 11000, so that two transitions travel forward through stages 0 and 2

xring y0 vdd 0 ring5
xkit kit_y0 vdd 0 ring5_kit
vdd vdd 0 {vdd}

.ic v(y0)={vdd} v(xring.y1)={vdd} v(xring.y2)=0 v(xring.y3)=0 v(xring.y4)=0
+ v(xring.free0)=0 v(xring.free1)={vdd} v(xring.free2)={vdd} v(xring.free3)={vdd} v(xring.free4)=0
+ v(xring.back)=0
.ic v(kit_y0)={vdd} v(xkit.y1)={vdd} v(xkit.y2)=0 v(xkit.y3)=0 v(xkit.y4)=0
+ v(xkit.free0)=0 v(xkit.free1)={vdd} v(xkit.free2)={vdd} v(xkit.free3)={vdd} v(xkit.free4)=0
+ v(xkit.back)=0

.tran 5p 80n

* 24 cycles of each ring's y0; the rates are taken over the last 16
.meas tran ring_start when v(y0)={vdd/2} rise=8
.meas tran ring_end when v(y0)={vdd/2} rise=24
.meas tran rate_mhz param='16/(ring_end-ring_start)/1e6'
.meas tran kit_start when v(kit_y0)={vdd/2} rise=8
.meas tran kit_end when v(kit_y0)={vdd/2} rise=24
.meas tran kit_rate_mhz param='16/(kit_end-kit_start)/1e6'
.meas tran kit_ratio param='rate_mhz/kit_rate_mhz'

.end
