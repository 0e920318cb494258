# Program pulse cut short by reset

## Failure

An asynchronous reset (RSTn low, or PGMOK falling with VDDC) in the middle of a program pulse clears
SLEN, PGMEN, WWLEN and SLREL together. The header turned off in a few nanoseconds while the SL
pull-up took about 10 ns, so VPGM collapsed through the selected fuse and pulled the cells of the
column down through their fuses. With that mended, the program bench with RSTn falling mid-pulse at
ss, 3.6 V and -40 C still gave 334 uA, now in the fuses of the selected row. The released columns
were clamped to the SL drivers' ground while 29 mA still returned through the array ground, so the
drop along that rail drove current through each released cell (334 uA next to the selected column,
falling to 86 uA at column 1).

## Fix

The header gate is now pulled up by a 0.3 um by 1 um PMOS, so the header turns off in about 100 ns,
several times slower than any SL pull-up. A NOR of the four WWLs (WLANY) releases every SL driver
while any WWL is above an NMOS threshold, whatever SLREL says, so no column is clamped while program
current flows. With abort=1 the program bench at ss and 3.6 V now gives 29.7 uA at -40 C and 18.8 uA
at 125 C, and at -40 C the largest current after the reset is 20.4 uA. The -40 C figure is the edge
current of the WWL rise before the reset.

A PGMOK drop in the middle of a pulse forces the same controls off at the shifters, a little
earlier than a reset does through the sequencer. No bench runs that case yet.

The sequencer could also clear SLEN first on reset, one clock ahead of the rest, but the macro no
longer depends on it.
