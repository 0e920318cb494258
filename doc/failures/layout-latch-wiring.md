# Drawn flip-flop decided late on its latch wiring

## Failure

A mismatch read rebuilt by hand from the local CI run of commit 70b28f9 (tt, -40 C, 2.7 V, seed 23)
showed the drawn column's StrongARM outputs SA0 and SA1 rising about 2 ns later and far more slowly
than those of the seven schematic columns. The drawn flip-flop's latch settled about 4 ns after the
schematic ones. The read was still right, but the slow, soft decision kept the latch near its
balance point for several ns.

## Cause

The extraction gave SA0 and SA1 47 fF of wiring each. The routing channel gave each net one Metal3
track in alphabetical order, so the latch nets sat near the top of about 30 tracks, and each of their
seven stubs climbed past every track below.

## Fix

`layout/squef_core.py` now gives the latch and input-pair nets the lowest tracks, in the order P0,
SA0, VSS, SA1, P1, so that each side has the same neighbours and a VSS track lies between the two
outputs, and it draws both tracks of a pair over the same length. The extraction then gives SA0 and
SA1 30 and 32 fF, P0 and P1 16 and 22 fF. Before the VSS track was put between them, SA0 and SA1 were
24 and 30 fF with 13 fF between them. The equal track length moved the totals by less than 0.5 fF.
The worst access time of the read row fell from 52.64 ns to 50.56 ns (local CI runs of 3cdab2d and
8adf797). The bit-line wiring rose from 60.4 to 67.9 fF, which the seven schematic columns now use
as their estimate. DRC and LVS pass in `signoff/squef_core.toml`.

## State

P0 and P1 still differ by 6 fF, since P1's track lies next to S0B. The column bench needed a node
shunt and a tighter reltol to finish every point with the new routing (see the note on the reads'
solver stops).
