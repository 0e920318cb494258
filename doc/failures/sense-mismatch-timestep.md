# Mismatch sample stopped in the read bench

## Failure

In the CI run of commit 65e8002, sample 27 of the mismatch row at -40 C and 2.7 V stopped with
'timestep too small' at 113 ns, during the first read, so the row had no value there. The other 99
samples read every bit right.

## Cause

Not found yet. The read bench runs with xtrtol at 3 and a 2 ns step cap to halve its time points,
and xtrtol at 7 had already stopped five of nine reads at -40 C about 3 ns after SAEN, so the
truncation setting is the first suspect.

## Fix

Not mended. The row stands in `signoff/pending` with the 99 samples' result until the sample runs.
