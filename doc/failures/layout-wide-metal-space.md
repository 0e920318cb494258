# Space between wide finger strips

## Failure

The column's program NMOS and the SL driver's pull-down carry their drain and source strips up on
Metal2 to Metal4, 0.6 um wide at the 0.83 um finger pitch of a 0.45 um gate, which left 0.23 um
between strips over the whole 10 um and 6 um fingers. The kit's rule Mn.e asks 0.24 um beside a
line wider than 0.39 um over a parallel run of more than 1.0 um: 64 gaps a metal in each column
(16 a cell) and 8 in each SL driver broke it on Metal2, Metal3 and Metal4. signoff's drc check
passed them. Its deck, the kit's, measures each metal against the wide part of the same metal, and
KLayout's two-layer check finds nothing where both lines are wide; a 0.6 um line beside a 0.3 um
one at the same space is found.

## Fix

Both strips are 0.58 um wide (`STRIP_HALF` in `layout/squef_core.py`, the pull-down's `half` and
its substrate-tie stubs in `layout/squef_sldrv.py`), 0.25 um apart. A program strip stack still
carries 3.7 mA within the technology LEF's DC limits against the 2.5 mA of two fingers. The drawn
loop of row 3 rose by 2 mOhm to 2.865 Ohm at typical values (`scripts/program_loop.py`), and the
column returns in the array schematic and the SL driver's bench went from 0.894 to 0.895 Ohm.

## Check

`scripts/wide_space.py` (`make wide-space`, a step of `make test` before the sign-off) measures
M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5 of every drawn block with the kit's rule values and
fails on any pair; on the former drawing it found the 64, 64 and 8 gaps a metal, and on the drawing
now none. `tests/test_wide_space.py` holds the cases the kit's deck passes and the ones it finds.
The gap in signoff's deck stays open as `wide_space` in `signoff/pending`.
