# Mismatch sample stopped in the read bench

## Failure

In the CI run of commit 65e8002, sample 27 of the mismatch row at -40 C and 2.7 V stopped with
'timestep too small' at 113 ns, during the first read, so the row had no value there. The other 99
samples read every bit right.

## What was tried

The sample was rebuilt by hand (the deck of the tt point at -40 C and 2.7 V, with the kit's mismatch
sections and seed 27) and rerun. It stops at 113.2 ns, about 2 ns after SAEN, under every solver
setting tried: Gear or trapezoidal steps, xtrtol 3 or 7, Sparse or KLU, and gmin of 1e-10. The last
accepted points show the flip-flops regenerating normally, and ngspice names no node.

It also stops with the sequencer's DQ inputs seen through a band (30% to 70% of VDDC), through a 1 ns
bridge delay, through a 1 ns digital buffer, or through a 2 kOhm, 50 fF filter. It finishes with every
bit right when the co-simulation's DQ inputs are tied low (a read does not use them), when d_cosim's
output delay is 1 ns instead of 200 ps, or with breakpoints every 10 ps from 111 to 116 ns, which
triples the run time. None was adopted. With DQ tied low, two of four other points that had stopped
under faster settings finished and two still stopped. The 1 ns delay was part of the first attempt in
the note on faster solver settings, whose sweep stopped at 8 of 30 points. The breakpoints were tried
on this sample alone.

## State

Not mended. The row stands in `signoff/pending` with the 99 samples' result. The run is deterministic,
so the CI run repeats the stop in the same place.
