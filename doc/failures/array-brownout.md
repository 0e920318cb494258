# Brown-out in the middle of a pulse

## Failure

The first `brownout` bench dropped VDDC from 1.08 V to 0.6 V in 100 ns, ten clocks into a program
pulse of r3c7 at ss and 3.6 V, with RSTn high. At 125 C PGMOK stayed high for the 300 ns that the
run lasted after the fall, and at -40 C it fell only at the end of the run. SL7 stayed at VPGM past
the end that the sequencer gave the pulse, so the word line did not fall within either run and the
check refused both.

## Cause

With VDDC at 0.6 V the core-side complements of the shifter inputs sit at 0.6 V, below what an
input pair needs to take a latch over, so every shifter holds its last state whatever the sequencer
does. Only PGMOK can then end the pulse. The detector's sense node moves on currents well under
1 uA, and at 0.6 V its sense NMOS still conducts at 125 C, so 0.6 V may lie above its fall level
there.

## Fix

The bench now drops VDDC to 0.4 V, below the detector's lowest release (0.63 V) and so below the
shifters' take-over level at every corner, and runs for 50 clocks after the fall starts. PGMOK then
falls 242 ns (-40 C) and 463 ns (125 C) after VDDC reaches 0.4 V, and the pulse runs on until then.
Once PGMOK falls, WWL is forced down within 20 to 26 ns, while the pull-up gate takes 55 to 90 ns to
rise. The loop current therefore stops with the pull-up still on, and SL steps up to VPGM and then
falls through the bleed while the header still holds VPGM. The header's gate reaches 90% of VDD
220 ns (-40 C) and 377 ns (125 C) after PGMOK falls. Every unselected fuse stays below 44 uA, and
below 20 uA after the brown-out itself, and SL ends low with the pull-up and header off and the
pull-down on (rows program_brownout and program_brownout_sl).

## State

A brown-out lengthens the pulse by the detector's response time, several hundred ns with the
present detector. The fuse is programmed for that much longer, which is harmless to the fuse but
means that the detector's speed, not the sequencer, ends a pulse once VDDC has fallen.
