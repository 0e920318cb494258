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

## Fix

After the SL driver's read hold and the smaller VREF decoupling capacitor, a sweep of the `read`
bench's mismatch samples (`signoff sim` of 2026-12-23 23:15 UTC) finished sample 27 with every bit
right, but samples 10 and 30 at -40 C stopped the same way at 118 ns. Rebuilt by hand with the
sequencer's DQ inputs held low, both finished with every bit right (access 47.05 and 47.08 ns).

A read never loads PD, so the `read` bench now holds the sequencer's DQ inputs low, while each DOUT
still drives its gate load. The other whole-macro benches keep DQ seen by the sequencer. A sweep of
every point of the `read` bench with the change (`signoff sim` of 2026-12-24 00:10 UTC: 30 points of
the read row, 10 at 2.5 V and 100 mismatch samples) finished all 140 runs with every bit right, and
the worst access time was 52.67 ns against 52.67 ns in the sweep before the change.
Both sweeps had the 0.30 pF VREF capacitor, which was then put back to 0.39 pF (see the read-tap
settling note). The CI run of the final design is the record for the mismatch row.

## State

The mismatch row is met on that sweep and leaves `signoff/pending`. The stop itself, a step that
fails on a DOUT edge through the input bridge, is not understood, and the other benches, which keep
DQ connected, still go through it.
