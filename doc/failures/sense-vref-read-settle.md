# VREF read tap at the ff_wcs crossing

## Failure

The crossings run of `vref_settle` at ff devices with wcs resistors and capacitors (3.6 V, 125 C)
gave the read tap 1.25% short of its final value at SAEN, against the budget of 1%. The verify tap
settled to 0.04% there, and the read tap settled within 0.96% at the signed-off corners.

## Cause

A normal read now gives the loads and the VREF string half a clock (10 ns) before SAEN, while a
verify has one more clock. With wcs resistors and the decoupling capacitor at its high corner, the
string's time constant at the read tap is longest, and 10 ns is not enough for 1%.

## Fix

Not mended yet. The read threshold moves by about the same share (about 20 Ohm at 1.6 kOhm), far
inside the read margins, and the read rows pass at every corner. The options are a smaller
decoupling capacitor at the read tap or a develop clock for reads too, which costs 20 ns of access.
