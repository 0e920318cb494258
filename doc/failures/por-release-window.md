# Power-on release too close to the shifters' take-over

## Failure

The drawn detector released PGMOK only 18.4 mV above the highest VDDC at which a level shifter's
input pair takes its latch over (row por_release at ss, 2.7 V and 125 C). A 50-sample mismatch run
of the schematic there, with another seed than CI's, put 2 of 40 samples 3.0 mV below their
shifters' take-over. The release spanned 0.63 V (ff, 125 C, 2.7 V) to 0.95 V (sf, -40 C, 3.6 V),
and VDD alone moved it by 112 mV, so it could not be raised by 50 mV without coming within 75 mV
of 1.08 V at the other end.

## Cause

The shifters' take-over hardly moves with VDD (10 to 14 mV from 2.7 to 3.6 V) and follows the short
input NMOS over corner and temperature (0.55 V at ff, 125 C to 0.84 V at ss, -40 C). The detector
compared a 10 um long sense NMOS against a PMOS load whose gates sat on VDDC. The load's gate
drive was VDD less VDDC, so its current, and the release with it, rose steeply with VDD, and the
long sense NMOS moved over the corners by about half as much as the shifters' 0.45 um NMOS.

## Fix

The sense device is now four NMOS of the shifters' own length (0.3 um by 0.45 um) in series, and
every load gate sits on VSS, as a shifter's latch PMOS gate does. The release then follows the
take-over over corner and temperature and lies 88 to 182 mV above it on the drawn detector
(por_own at the five corners, 2.7 and 3.6 V, -40 and 125 C), at most 0.987 V (ss, 3.6 V, -40 C).
VDD moves the release by 60 to 78 mV, against up to 112 mV before. The load now carries about
0.6 uA once VDDC is up at ff, 3.6 V and 125 C, against 0.2 uA before, and the macro's standby
current is 0.848 uA there.

| attempt | change | result |
|---|---|---|
| 1 | load gates on VSS, one sense NMOS of 0.45 to 16 um length (DC sweep of S) | with 2 um, the release moved 83 mV from ff to ss at -40 C and 2.7 V where the take-over moved 146 mV; only 0.45 um devices tracked |
| 2 | four stacked 0.3/0.45 um sense NMOS, the former Schmitt trigger | kept: 85 to 181 mV above take-over and 95 mV below 1.08 V at worst on the schematic |
| 3 | six stacked, with a Schmitt trigger that trips 0.6 to 1.0 V under VDD | VDD moved the release by only 27 to 53 mV, but PGMOK rose during the VDD ramp (see the note on the skewed trigger); not kept |
| 4 | twelve stacked 0.6/0.45 um NMOS, for less mismatch | one corner run stopped (see the note on the sense stack's stop), and the wider devices tracked temperature worse; not kept |

A width of 0.6 um moved the release above take-over from 85 to 124 mV between -40 and 125 C at tt,
where 0.3 um moved it from 101 to 107 mV, so the sense devices stay at the least width.
