* ring3 from y = 100, with the inverters left to follow
xring y0 vdd 0 ring3
vdd vdd 0 {vdd}
.ic v(y0)={vdd} v(xring.y1)=0 v(xring.y2)=0
.end
