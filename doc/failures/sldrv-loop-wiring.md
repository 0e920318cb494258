# Program loop wiring missing from the program figures

## Failure

Every whole-macro run simulates the drawn column's extraction, which holds capacitance only, and
the SL driver had no wire estimate. The drawn wiring of the program loop therefore carried no
resistance in any program figure, although the loop budget allows only 6 Ohm of wiring.

## Cause

The strip heads, the N bus, the program NMOS's strips and the VSSB bus and trunk are drawn in the
column, and the VPGM and SL buses and strips in the SL driver, but only the SL strap and the array
ground between columns had estimates in the array schematic.

## Fix

`scripts/program_loop.py` computes the drawn loop from both GDS files with the kit's sheet and cut
resistances. For row 3, the farthest from the column's VSSB tap, it gives 2.73 Ohm at typical values
and 27 C (0.38 Ohm in the SL driver, 1.06 Ohm in the cuts of the two strip heads, 0.52 Ohm of strips
and cuts in the program NMOS, 0.64 Ohm in the VSSB bus and trunk, 0.13 Ohm in the N bus). At the
kit's high-end values it is 4.48 Ohm, and 6.03 Ohm at 125 C. The SL driver's own bench adds the
typical figure in two parts, one on SL and one under the program NMOS. At ss, 3.6 V and 125 C the
SL current into a 100 Ohm fuse fell from 22.68 mA to 22.17 mA (`signoff run
signoff/squef_sldrv.toml`), against 20 mA.

## State

The SL strap along the column and the array ground between columns are not drawn yet and keep
their estimates (3 Ohm each to r3c7). With them the loop's wiring is 8.7 Ohm at 27 C, above the
budget's 6 Ohm. The whole-macro program benches still lack the drawn terms until the array
schematic takes them.
