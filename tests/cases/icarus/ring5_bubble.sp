* ring5 from y = 10100, four tokens and one bubble, so that one stage at a time is enabled
xring y0 vdd 0 ring5
vdd vdd 0 {vdd}
.ic v(y0)={vdd} v(xring.y1)=0 v(xring.y2)={vdd} v(xring.y3)=0 v(xring.y4)=0
+ v(xring.free0)={vdd} v(xring.free1)=0 v(xring.free2)={vdd} v(xring.free3)={vdd} v(xring.free4)=0
+ v(xring.back)=0
.end
