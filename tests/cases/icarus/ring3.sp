* ring3 from y = 100, with the inverters left to follow
.ic v(y0)={vdd} v(xring.y1)=0 v(xring.y2)=0
.end
