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

The sequencer now holds BUSY for eight clocks (160 ns) after every program pulse, so no read or
verify starts before the bleed has taken SL down and the pull-down is back. With it the `macro`
bench at sf reads and verifies correctly. The DC state itself is not removed: the SL sense should act
only while the column is being programmed or released, so that a read always has its pull-down. Until
that change, the crossings record keeps the `fuse_read` miss.
