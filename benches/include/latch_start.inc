* Defined start of every latch in the macro: each SFF holds 0 and the compare holds a fail (PFb low)
.ic v(xdut.q0)=0 v(xdut.xarray.xcore.xsense.qb)={vdd}
.ic v(xdut.q1)=0 v(xdut.xarray.xcol1.xsense.qb)={vdd}
.ic v(xdut.q2)=0 v(xdut.xarray.xcol2.xsense.qb)={vdd}
.ic v(xdut.q3)=0 v(xdut.xarray.xcol3.xsense.qb)={vdd}
.ic v(xdut.q4)=0 v(xdut.xarray.xcol4.xsense.qb)={vdd}
.ic v(xdut.q5)=0 v(xdut.xarray.xcol5.xsense.qb)={vdd}
.ic v(xdut.q6)=0 v(xdut.xarray.xcol6.xsense.qb)={vdd}
.ic v(xdut.q7)=0 v(xdut.xarray.xcol7.xsense.qb)={vdd}
.ic v(xdut.xcmp.held)={vdd} v(xdut.xcmp.heldb)=0
