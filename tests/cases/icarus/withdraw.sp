* withdraw from y0 = 0 and q = 0, with stage0 and the spare both enabled
xring y0 vdd 0 withdraw
vdd vdd 0 {vdd}
.ic v(y0)=0 v(xring.q)=0
.end
