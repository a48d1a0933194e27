* ring: cycle rates of the routed rings ring5 and ring5_kit in both of their modes
* xring and xkit start from y = 11000, so that two transitions travel forward through stages 0 and 2;
* rate_mhz and kit_ratio are theirs
xring y0 vdd 0 ring5
xkit kit_y0 vdd 0 ring5_kit
vdd vdd 0 {vdd}

.ic v(y0)={vdd} v(xring.y1)={vdd} v(xring.y2)=0 v(xring.y3)=0 v(xring.y4)=0
+ v(xring.free0)=0 v(xring.free1)={vdd} v(xring.free2)={vdd} v(xring.free3)={vdd} v(xring.free4)=0
+ v(xring.back)=0
.ic v(kit_y0)={vdd} v(xkit.y1)={vdd} v(xkit.y2)=0 v(xkit.y3)=0 v(xkit.y4)=0
+ v(xkit.free0)=0 v(xkit.free1)={vdd} v(xkit.free2)={vdd} v(xkit.free3)={vdd} v(xkit.free4)=0
+ v(xkit.back)=0

* a second copy of each ring starts from y = 10100: four transitions and one bubble, the other mode;
* the copies sit in a subcircuit of their own so that xring stays the deck's one ring5 at the top
.subckt four_token y0 kit_y0 vdd
xring y0 vdd 0 ring5
xkit kit_y0 vdd 0 ring5_kit
.ends four_token
xfour four_y0 four_kit_y0 vdd four_token

.ic v(four_y0)={vdd} v(xfour.xring.y1)=0 v(xfour.xring.y2)={vdd} v(xfour.xring.y3)=0 v(xfour.xring.y4)=0
+ v(xfour.xring.free0)={vdd} v(xfour.xring.free1)=0 v(xfour.xring.free2)={vdd} v(xfour.xring.free3)={vdd} v(xfour.xring.free4)=0
+ v(xfour.xring.back)=0
.ic v(four_kit_y0)={vdd} v(xfour.xkit.y1)=0 v(xfour.xkit.y2)={vdd} v(xfour.xkit.y3)=0 v(xfour.xkit.y4)=0
+ v(xfour.xkit.free0)={vdd} v(xfour.xkit.free1)=0 v(xfour.xkit.free2)={vdd} v(xfour.xkit.free3)={vdd} v(xfour.xkit.free4)=0
+ v(xfour.xkit.back)=0

* 55 ns holds ring5_kit's 24th rise at ss (46.7 ns) with a sixth to spare, and the four rings
* together run no longer than that
.tran 5p 55n

* 24 cycles of each ring's y0; the rates are taken over the last 16
.meas tran ring_start when v(y0)={vdd/2} rise=8
.meas tran ring_end when v(y0)={vdd/2} rise=24
.meas tran rate_mhz param='16/(ring_end-ring_start)/1e6'
.meas tran kit_start when v(kit_y0)={vdd/2} rise=8
.meas tran kit_end when v(kit_y0)={vdd/2} rise=24
.meas tran kit_rate_mhz param='16/(kit_end-kit_start)/1e6'
.meas tran kit_ratio param='rate_mhz/kit_rate_mhz'

* the four-token mode settles within two cycles and is slower, so its rates are 8 cycles
* from the 4th rise; ring5_kit's 12th rise at ss is at 42.9 ns
.meas tran four_start when v(four_y0)={vdd/2} rise=4
.meas tran four_end when v(four_y0)={vdd/2} rise=12
.meas tran four_rate_mhz param='8/(four_end-four_start)/1e6'
.meas tran four_kit_start when v(four_kit_y0)={vdd/2} rise=4
.meas tran four_kit_end when v(four_kit_y0)={vdd/2} rise=12
.meas tran four_kit_rate_mhz param='8/(four_kit_end-four_kit_start)/1e6'
.meas tran four_kit_ratio param='four_rate_mhz/four_kit_rate_mhz'

.end
