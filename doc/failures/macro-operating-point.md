# Whole-macro operating point at ss and -40 C

## Failure

After the input isolation was added to the sense flip-flop, the whole-macro program bench at ss,
3.6 V and -40 C stopped in its operating point. Dynamic gmin stepping, true gmin stepping and source
stepping all failed, and so did the transient fallback. Extra gmin and source steps did not help,
and taking out the latch initial conditions did not either.

## Fix

The configuration gives ngspice rshunt=1e12, a 1 TOhm resistor from every node to ground. The
operating point then converges at once. At 3.6 V the shunts carry a few nA in all, which is far
below the standby figure of about 0.5 uA and every other current that is judged.

## A related trap

ngspice lowers the truncation tolerance trtol from 7 to 1 once XSPICE devices are present, which
roughly doubles the time points of a whole-macro run. Setting the control variable xtrtol back to 7
cut the time points of a read by half, but stopped 5 of 9 reads at -40 C with 'timestep too
small' about 3 ns after SAEN rose, in the StrongARM's regeneration. The `read`, `verify`, `macro`
and `current` benches set xtrtol to 3. That cut the time points of a read at tt from 1539 to 1008
and moved its access time by 0.01 %. With it, 41 whole-macro runs finished without a stop: 30
reads (every process corner at -40 C and 2.7 V, all but tt at -40 C and 3.6 V, three corners at
125 C, tt at 27 C, and 16 mismatch samples at 2.7 V), 6 verifies, 3 macro runs and 2 current
runs. Do not raise it further without a sweep of
every corner at -40 C.

## Operating point with every block extracted

Once the shifter, detector, SL driver and row driver extractions all entered the whole-macro runs,
the macro and read benches at fs, 3.6 V and -40 C lost their operating point: the plain Newton start
stopped at ngspice's limit of 100 iterations, and dynamic gmin, true gmin and source stepping all
failed after it. Leaving out either the shifter and detector extractions or the two drivers'
extractions let it converge, so no one block was at fault. The limit is now 500 (`itl1=500` in
`signoff/squef.toml`), and an operating-point-only copy of the read bench then converged at all 20
points of the five corners, 2.7 and 3.6 V, -40 and 125 C. The macro bench then passed at every
corner. The limit changes how long the start may search, not where it lands.
