# Drawn level shifter slow on its latch nets

## Failure

The first drawing of the level shifter gave a delay of 6.22 ns at ss, 2.7 V and 125 C in its own
configuration (`ls_own`, IN from a kit buffer on VDDC into the WWL inputs of a row driver), against
5 ns. The schematic gives 2.79 ns there.

## Cause

The latch nets X and XB are pulled up only by the 0.3 um by 1.5 um PMOS of the latch, so their
rising edges set the delay, and every fF on them counts. The devices were placed in the schematic's
order, so X and XB each ran the whole 33 um of the cell, on neighbouring tracks. X and XB, OUT and
XB, and OUTB and X swing in opposite directions, and the extraction gave 3.8, 2.2 and 1.9 fF between
them, which the Miller effect doubles.

## Fix

`layout/squef_ls.py` places every device on X or XB next to the gap between the PMOS and NMOS rows,
gives X and XB the lowest tracks with a VSS track between them, and draws the OK foot as two fingers
so that the channel sits 2 um lower. The delay is then at most 4.34 ns (ss, 2.7 V, 125 C) over the
five corners at 2.7 and 3.6 V, -40 and 125 C, with DRC 0 and an LVS match. The PMOS of the
output inverters are now 0.45 um long instead of 0.4 um, so that the gate and drain wires of each
keep the Metal2 spacing.

## State

Met, in `signoff/squef_ls.toml` (SIGNOFF PASS). The delay at sf, 3.6 V, -40 C and VDDC at 1.08 V is
2.17 ns with the extraction.
