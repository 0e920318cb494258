# Program loop too weak at 125 C

## Failure

With the program header and the SL pull-up at 350 um each, the selected fuse carried 19.7 mA at ss,
3.6 V and 125 C, below the specification's 20 mA. Each 350 um HV PMOS measured 21 to 25 Ohm there, not
the 17 Ohm that the loop budget assumed, so the switches and wiring came to about 66 Ohm against a
budget of 45 Ohm.

## Fix

The header was widened to 800 um and the SL pull-up to 600 um, and the program NMOS stays at 160 um.
The prog_loop bench now gives 22.7 mA at ss, 3.6 V and 125 C, with 43 Ohm of switches and wiring
(header 9 Ohm). The header is shared, and the SL pull-up sits under it in standby, so the extra width
costs little leakage.
