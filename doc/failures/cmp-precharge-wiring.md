# Drawn compare precharged its dynamic node too slowly

## Failure

The first drawn `squef_cmp` passed its own bench at every corner, but a copy of the bench that also
timed the precharge (`signoff sim` on the extracted compare at ss, 2.7 V, -40 C) showed DYN taking
1.76 ns from CMPEND falling to 90% of VDD after a failed verdict. The precharge PMOS is sized to
restore the node within 1 ns at ss, and the schematic did it in 0.72 ns in the same bench.

## Cause

The extraction gave DYN 55.7 fF and FOOT 61.2 fF of wiring, since both run as Metal3 buses along
all eight legs and the control devices, about 200 um. After a failed verdict the failing leg stays
on while the foot turns off, so the precharge charges FOOT through that leg as well as DYN. FOOT's
track lay next to DYN's and coupled 17.8 fF between them.

Moving FOOT seven tracks away from DYN cut that coupling to 2.4 fF and DYN to 46.6 fF, but the
precharge still took 1.82 ns at ss, because FOOT's own wiring still has to be charged.

## Fix

The precharge PMOS is now 4 um, two fingers of 2 um on one DYN drain, in `ip/squef_cmp.sp` and
`layout/squef_cmp.py`, and the FOOT track stays seven tracks from DYN. The bench now prints the
precharge time (`cmp_own.precharge_ns`), which `signoff run signoff/squef_cmp.toml` gives as 0.93 ns
at ss and 0.97 ns at sf, at most 1 ns at all five corners, with `cmp_own.errors` 0 everywhere. The
block bench `cmp` on the schematic still gives 0 errors at tt, ss and sf.

## State

The sf corner keeps only 34 ps of the 1 ns budget. CMPEN stays low for at least one clock (20 ns)
between evaluations, so the compare itself has ample time.
