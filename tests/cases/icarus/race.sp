* race from y0, q1 and q2 at 0, with first and second both enabled
xring y0 vdd 0 race
vdd vdd 0 {vdd}
.ic v(y0)=0 v(xring.q1)=0 v(xring.q2)=0
.end
