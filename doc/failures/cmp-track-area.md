# Drawn compare's one-pin tracks below the Metal3 minimum area

## Failure

The first DRC of `squef_cmp` in `signoff/squef_cmp.toml` found 16 violations of M3.d (Metal3 area
at least 0.144 um2), one on each PD and PDB track.

## Cause

The shared routing helper draws a net's track from its first to its last stub. PD and PDB each
drive a single gate in their leg, so the track was one stub wide, 0.29 um by 0.2 um.

## Fix

`layout/squef_cmp.py` lengthens any track shorter than 1 um to 1 um about its stub. DRC then finds
no violation, and LVS still matches.
