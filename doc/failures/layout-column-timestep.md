# Column bench stopping on the extracted netlist

The column bench first ran with a 1 ns step limit and ngspice's default tolerances. On the extracted
column the run at ff, -40 C and 3.6 V stopped with 'timestep too small' on PCG a few ns after SAEN
rose. With a 0.5 ns limit the run at fs, -40 C and 3.6 V stopped the same way, and with 0.2 ns the
one at fs, -40 C and 2.7 V. The other runs read every bit correctly.

Setting reltol=1e-4 let the two stopped runs that it was tried on finish (ff at 3.6 V and fs at
2.7 V, both at -40 C) with every bit right, at about 33 s a run. With the 0.2 ns limit and a tenfold
looser abstol and vntol (1e-11 A and 1e-5 V) all 30 runs finish with every bit right, at about 20 s
a run, so the bench keeps those. Its figure is a count of latched decisions, which sit at the rails,
so the looser absolute tolerances do not bear on it.
