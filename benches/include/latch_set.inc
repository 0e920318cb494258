* Latch starts chosen by the bench: SFF N holds start_qN and the compare holds PFb = start_pfb
* Only Q is set in each SFF. Both NAND inputs rest high between senses, so Q alone fixes the latch,
* and the node names inside the drawn column change with its extraction.
.ic v(xdut.q0)={vdd*start_q0} v(xdut.q1)={vdd*start_q1} v(xdut.q2)={vdd*start_q2} v(xdut.q3)={vdd*start_q3}
.ic v(xdut.q4)={vdd*start_q4} v(xdut.q5)={vdd*start_q5} v(xdut.q6)={vdd*start_q6} v(xdut.q7)={vdd*start_q7}
.ic v(xdut.xcmp.held)={vdd*(1-start_pfb)} v(xdut.xcmp.heldb)={vdd*start_pfb}
