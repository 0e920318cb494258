* Defined start of every latch in the macro: each SFF holds 0 and the compare holds a fail (PFb low)
* Only Q is set in each SFF. Both NAND inputs rest high between senses, so Q alone fixes the latch,
* and the node names inside the drawn column change with its extraction.
.ic v(xdut.q0)=0 v(xdut.q1)=0 v(xdut.q2)=0 v(xdut.q3)=0 v(xdut.q4)=0 v(xdut.q5)=0 v(xdut.q6)=0 v(xdut.q7)=0
.ic v(xdut.xcmp.held)={vdd} v(xdut.xcmp.heldb)=0
