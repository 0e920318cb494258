# Unselected fuse current at a blow

## Failure

The program benches never blow their fuse. The `blow` bench programs r3c6 with a fuse that blows
during the pulse. With the 600 um SL pull-up and the 800 um header it gave, at 3.6 V:

| case | corner | largest current | where |
|---|---|---|---|
| r3c6 blows to 9 kOhm | ss, 125 C | 75.7 uA | r2c6, at the blow |
| r3c6 blows open (1 MOhm) | ss, 125 C | 71.6 uA | r2c6, at the blow |
| r3c6 blows to 9 kOhm | ff, -40 C | 58.4 uA | r0c6 to r2c6, as SL falls at the end of the pulse |
| r3c6 blows to 3 kOhm | ff, -40 C | 87.0 uA | r0c6 to r2c6, as SL falls at the end of the pulse |
| r3c6 blows to 1 kOhm | ff, -40 C | 90.5 uA | r0c6 to r2c6, as SL falls at the end of the pulse |

Every case is inside the specification's 100 uA, and every one misses the 50 uA aimed.

## Cause

At the blow the selected current falls from about 22 mA to almost nothing in about 2 ns, so SL
rises by the drop that the header, the VPGM rail and the pull-up carried (about 23 Ohm, 0.5 V at
ss and 125 C). Each cell node of the column charges through its fuse at that rate.

At the end of the pulse a blown fuse loads SL lightly. SL stays at VPGM until the pull-up is nearly
off, then falls through the fuse and the selected cell. A fuse of 1 to 3 kOhm takes SL down faster
than a 9 kOhm one, and the cell nodes discharge through their fuses. A 1 kOhm fuse still carries
13% of its program current, so the bench does not count it as a blow.

## Fix

The SL pull-up is 1000 um (100 fingers) and the header 1360 um, 1.7 times their former widths. At
ss, 3.6 V and 125 C the drawn driver's bench gives 5.3 Ohm for the header and 10.7 Ohm for the
pull-up, against 9 and 13 Ohm, and the drawn driver carries 22.99 mA into a 100 Ohm fuse. With the
pull-up gate buffer unchanged, 9 and 3 kOhm blows gave 59.9 and 58.0 uA at ss, 125 C and 44.7 and
59.5 uA at ff, -40 C.

The wider gate, however, slowed the pull-up's turn-off, and the program bench at ss, 3.6 V and
125 C gave 132.7 uA in r2c7: SL had not come down when WWL fell five clocks after SL's enable, so
the loop current stopped with the pull-up still on and SL stepped up to VPGM. The gate's pull-up
XM3 was therefore widened from 0.3 um to 0.5 um with the switch, which restores the former slew of
the gate, and the same run then gave 26.2 uA. SL's fall at the end of a pulse is then as fast as
before, and faster through a partly blown fuse.

The bench blows r3c6 to 3 kOhm, which jumps within 3% of a 9 kOhm blow and is the worse of the two
at the end of the pulse. At 3.6 V:

| corner | -40 C | 125 C |
|---|---|---|
| ss | 74.0 uA (end of pulse) | 57.8 uA (at the blow) |
| ff | 80.1 uA (end of pulse) | 46.2 uA (at the blow) |
| fs | 76.6 uA (end of pulse) | 53.6 uA (at the blow) |

## State

Every point meets the specification's 100 uA. The 50 uA aim is missed by about 8 uA at the blow
(ss, 125 C) and by 30 uA at the end of a pulse through a partly blown fuse (ff, -40 C), and the
fast-corner program row rose from 51.9 to 56.7 uA. Both are listed in `signoff/pending`. The jump
needs about 14 Ohm above SL, and the drawn pull-up gives more than its 8 Ohm estimate. A slower
pull-up gate would lower the end-of-pulse edges, but SL's fall must end within the five release
clocks at ss and 125 C, which leaves no room with this gate buffer.
