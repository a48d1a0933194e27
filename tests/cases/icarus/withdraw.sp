* withdraw from y0 = 0 and q = 0, with stage0 and the spare both enabled
.ic v(y0)=0 v(xring.q)=0
.end
