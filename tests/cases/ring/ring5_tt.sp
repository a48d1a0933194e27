* ring5 alone, started as benches/ring.sp starts it, with a run long enough for 24 rises at tt and a sixth more
xring y0 vdd 0 ring5
vdd vdd 0 {vdd}

.ic v(y0)={vdd} v(xring.y1)={vdd} v(xring.y2)=0 v(xring.y3)=0 v(xring.y4)=0
+ v(xring.free0)=0 v(xring.free1)={vdd} v(xring.free2)={vdd} v(xring.free3)={vdd} v(xring.free4)=0
+ v(xring.back)=0

.tran 5p 18n

.meas tran ring_start when v(y0)={vdd/2} rise=8
.meas tran ring_end when v(y0)={vdd/2} rise=24
.meas tran rate_mhz param='16/(ring_end-ring_start)/1e6'

.end
