# SL driver's gate logic against the row rules

## Failure

The first build of `layout/squef_sldrv.py` placed the gate logic with the shared row helper, and
the kit's DRC deck reported three rules. M2.b (Metal2 space 0.21 um) failed at nine places, every
one beside a 0.4 um PMOS gate. M3.d (Metal3 area 0.144 um2) failed on the LOADB and SLRELB tracks,
and once the series PMOS were merged, M1.d (Metal1 area 0.09 um2) failed on their inner strips. LVS
matched on the first build.

## Cause

The row helper puts a gate's Metal2 stub at the middle of the gate and a strip's stub at the middle
of the strip. At the 0.45 um gates of the drawn column they are 0.415 um apart, which leaves 0.215 um
between two 0.2 um stubs. At the 0.4 um gates of both drivers they are 0.39 um apart, so the space is
0.19 um. A net with one stub gets a track only as long as the stub is wide (0.29 um). The inner
strips of a 0.5 um finger keep only the PCell's 0.16 um of Metal1.

## Fix

Both driver scripts use a local variant of the row helper. Under a 0.4 um gate it moves the gate
contact 0.1 um away from a wired strip, with a 0.3 um poly pad under the contact, and it stops with
an error if both strips beside the gate are wired. XM5, XM6 and XM7 (the series PMOS of the pull-down
gate's NOR) are drawn as one three-finger device whose inner strips NGA and NGB stay unwired, with
0.2 um of Metal1 over each. Every track is drawn at least 1 um long. `signoff run
signoff/squef_sldrv.toml` and `signoff run signoff/squef_rowdrv.toml` then gave DRC 0 and an LVS
match (20 devices and 9 ports for squef_sldrv).

## State

The variant is copied into both driver scripts. It belongs with the other helpers in
`layout/squef_draw.py` once the row helper there can take it.
