# Power-on detector's long sense stack stops the run

## Failure

With twelve 0.6 um by 0.45 um sense NMOS in series, the por_mc run at sf, 3.6 V and 125 C stopped
with 'timestep too small' at 69.0 us, on the node between the two lowest devices, as the Schmitt
trigger threw over. The other 19 corner runs finished.

## Cause

The stop came as the trigger threw over, on an inner node of the stack that sits a few mV above VSS
and carries well under a uA. Every extra inner node is one more such node at the throw, which is
the numerical edge that the whole-macro power-up runs also sit on. The cause was not traced
further, because the twelve-device stack was not kept.

## Fix

The stack has four 0.3 um devices, with three inner nodes, and every corner run finishes.

## Mismatch samples

With the four-device stack, 2 of the 200 samples of por_mc (tt and fs, 2.7 V, -40 C, seeds 10 and
18) stopped with 'timestep too small' on PGMOKB at the trigger's throw, after 100 ns steps up to
it. The same two decks finished with a 9 um by 9 um start-up capacitor, which also raised their
release by about 6 mV on the 100 us ramp, and with a charge tolerance of 1 fC or 0.1 fC. The mismatch
bench now runs with 1 fC, as the power-up bench runs with 0.1 fC, and every one of the 200 samples
finishes. A run takes about 2.6 CPU-seconds against 2.3 before.
