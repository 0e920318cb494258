# Unselected fuse current at the program pulse edges

## Failure

The first whole-macro program bench at ss, 3.6 V measured 410 to 490 uA in unselected fuses, against
the specification's 100 uA. Three causes were found in turn.

- The window of the measurement held the read that loads PD before the pulse, so the read current
  of every fuse in the row (about 0.4 mA at 3.6 V) was counted as program current.
- The SL pull-up wells sat on VPGM. When the header turned on, VPGM rose from its standby level
  of about 2.3 V to 3.6 V and pulled every released SL up through the drain junctions of the 600 um
  pull-ups. Each released SL then discharged through the fuse of its cell in the selected row,
  about 490 uA for a few nanoseconds.
- At the end of the pulse the header turned off at the same edge as SL. VPGM collapsed through
  the selected fuse in about a nanosecond and took SL with it, so the cells of the column in the
  other rows discharged their nodes through their fuses (290 uA at -40 C, 170 uA at 125 C).

## Fix

The unselected current is now taken while the selected word line is up, from 10 % of its swing
rising to 10 ns after it falls. The SL pull-up wells are tied to VDD, which costs about 0.1 uA of
standby at ff and 125 C. The sequencer keeps the header on for the clock after SL, so SL falls
through its own driver, and that driver's pull-up gate device was doubled to 1 um so that SL is
down within that clock. The program bench at ss and 3.6 V now gives 73.7 uA at -40 C and 44.3 uA at
125 C, both at the WWL and SL edges, with the selected fuse at 29.1 and 22.6 mA.
