* ring3_stuck from y = 100
xring y0 vdd 0 ring3_stuck
vdd vdd 0 {vdd}
.ic v(y0)={vdd} v(xring.y1)=0 v(xring.y2)=0
.end
