* ring5 from y = 11000, where stages 0 and 2 are enabled together
xring y0 vdd 0 ring5
vdd vdd 0 {vdd}
.ic v(y0)={vdd} v(xring.y1)={vdd} v(xring.y2)=0 v(xring.y3)=0 v(xring.y4)=0
+ v(xring.free0)=0 v(xring.free1)={vdd} v(xring.free2)={vdd} v(xring.free3)={vdd} v(xring.free4)=0
+ v(xring.back)=0
.end
