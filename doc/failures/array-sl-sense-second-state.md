# Second DC state of the SL driver during a read

## Failure

The crossings run of the `fuse_read` block bench (an operating point of one cell with its SL driver
in read) gave a read path of 31.8 to 55.5 kOhm at all four crossings, against the budget of
150 Ohm. The whole-macro `macro` bench at sf, 2.7 V, 125 C had shown the same state in a transient:
a verify 60 ns after a program pulse passed a 3 kOhm fuse.

## Cause

The SL driver's pull-down waits on its SL sense (SLH), which holds the 48 um pull-down off while SL
is above about 0.7 V. During a read the column's current returns through SL. If SL is above the
sense level when the read current starts, only the weak bleed carries that current, SL stays high,
and the pull-down never turns on. The loop has two DC states, and the operating point of
`fuse_read` finds the high one. In the transient benches SL starts at VSS with the pull-down on, the
read current lifts SL by tens of mV only, and the low state holds.

## Fix

First, the sequencer was made to hold BUSY for eight clocks (160 ns) after every program pulse, so
no read or verify starts before the bleed has taken SL down and the pull-down is back. With it the
`macro` bench at sf read and verified correctly, but the DC state itself remained.

Then the SL sense was confined to programming. A PMOS on the pull-down's gate node (XM21 in
`squef_sldrv`), driven by the bit-line loads' gate LOADB, holds the pull-down on whenever the loads
are on, whatever the sense says. It is three times as strong as the sense's NMOS that holds the gate
low. No read overlaps a pulse, its release or its settle clocks, and LOADB is high (loads off) in
reset and with PGMOK low, so the sense still acts after a pulse and the device is off there. The
`fuse_read` bench now drives LOADB low as a read does, and its operating point at the four crossings
gives a read path of 70.6 to 115.2 ohm against the budget of 150 ohm (the crossings record). The
`read` bench at tt, 2.7 V, -40 C gave the same figures before and after the change (0 errors,
47.05 ns access), since the gate node is already high in a read in the low state.
