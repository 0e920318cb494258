# Verify right after a program pulse at sf

## Failure

The `macro` bench at sf, 2.7 V and 125 C (schematic) passed the verify of row 1, which must fail on
r1c5 (blown only to 3 kOhm). The flip-flop of column 5 read 1 at the verify tap. The same 3 kOhm
state fails correctly in the `verify` bench at that corner, and the `macro` bench passes at tt, ss,
ff and fs.

## Cause

The verify starts 60 ns after the last program pulse ends. SL5 falls from VPGM through the SL
driver's bleed and reaches VSS only about 70 ns after the pulse, and the driver's SL sense holds
its main 48 um pull-down off until SL has stayed low for about 20 ns more. When RWL rises and the
loads turn on, the read current lifts SL5 to about 1.6 V through the bleed alone, which restarts
the SL sense, so the pull-down stays off for the whole verify. The 3 kOhm cell then sees a read
path of several kOhm and passes.

## Fix

Not fixed yet. The SL driver must enable its pull-down for a read however SL moves, for example
by letting the SL sense act only while the column is released or its program enable is set, or
the sequencer must hold off a read or verify until the driver's release has ended. The `macro`
bench keeps the short gap, so the row fails until the driver is mended.
