# Read current of the bit-line loads

## Failure

In the first sequencer the loads and the VREF string were switched on for the develop clock and
the SAEN clock and held half a clock past SAEN, about 50 ns of each read. With the all-intact row
they draw about 2.8 mA from VDD while on, so the `current` bench gave 1.83 mA at tt, 3.3 V and 27 C,
against a design target of 1.0 mA. RWL fell in the same half clock while the loads were still on,
so every bit line swung up towards VDD before the next precharge discharged it.

## Cause

The StrongARM decides about 2 ns after SAEN rises, and its inputs are held on their own capacitors
from the SAEN edge on, so the loads served no purpose after the first few nanoseconds of the SAEN
clock.

## Fix

The sequencer now works in half clocks. A read takes the capturing edge and three clocks:

| half clock after capture | PCG | loads and string | SAEN | RWL | CMPEN (verify) |
|---|---|---|---|---|---|
| 0 | on | off | off | on | off |
| 1 | off | on | off | on | off |
| 2 | off | on | on | on | off |
| 3 | off | off | on | on | off |
| 4 and 5 | off | off | off | off | on |

The loads are on for 20 ns, 10 ns to develop and 10 ns past SAEN, and RWL falls half a clock after
them, so the bit line ends at VSS through its cell. A verify inserts one more clock of develop
after half clock 1, because with 10 ns the verify tap was still 6.1 % below its final level at
SAEN at ss, 2.7 V and -40 C (`vref_settle`), which lowered the verify threshold from about 5.7 to
5.1 kOhm. The read tap reaches 0.96 % there.

The `current` bench now gives 0.81 mA at tt, 3.3 V and 27 C, and RD to DOUT0 in the `read` bench
dropped from 61.3 ns to 41.5 ns at the same corner, which also meets the 50 ns stretch row there.
