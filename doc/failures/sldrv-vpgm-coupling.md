# SL driver's strips coupling SL to VPGM

## Failure

Once the whole-macro runs simulated the drawn SL driver, the program bench at ss, 3.6 V and -40 C
gave `program.iunsel_ua` = 387 uA against 100 uA. Every unselected fuse of row 3 (r3c0 to r3c6)
carried it for under a nanosecond when the selected column's pull-up turned on, at about 239 ns.
With the driver's schematic the same run gives 56 uA.

## Cause

Each of the 61 source and drain strips of the 600 um pull-up was a 0.5 um stack of Metal2 to Metal4,
and SL and VPGM strips alternate 0.28 um apart. The extraction put 343 fF between SL and VPGM in
every driver, out of 428 fF on SL. The SL of a released driver floats, so when VPGM dips under the
22 mA of the selected pull-up, every released SL follows it down and the charge runs through the
fuses of the selected row.

## Fix

`layout/squef_sldrv.py` now draws the pull-up's strips on one metal each beyond Metal1. A VPGM strip
is 0.5 um of Metal2 on 20 Via1 cuts, running down to the VPGM bus below the device. An SL strip is
0.5 um of Metal4, reached from the Metal1 through four stacks of two cuts a level with small Metal2
and Metal3 pads, running up to the SL bus above the gate bar. Every strip still carries its 0.73 mA
within the kit's DC limits (1 mA in 0.5 um of Metal2 or Metal4, 3.2 mA in the cuts of each level).
That alone left 70 fF, about half of it between the PCell's Metal1 strips across each gate, so a
0.16 um VDD Metal1 strip from the well tie now runs over every gate. The extraction gives 33.6 fF
between SL and VPGM, with 109 fF from SL and 127 fF from VPGM to VDD. `signoff run
signoff/squef_sldrv.toml` ends SIGNOFF PASS with DRC 0 and an LVS match.

The via stacks raise the SL driver's part of the program loop from 0.38 Ohm to 0.45 Ohm at typical
values, and the SL wiring in the driver's own bench is 1.90 Ohm instead of 1.83 Ohm.

## State

The fix removes the failure it was made for. In the program bench with the new extraction
(`signoff sim signoff/squef.toml program`, ss, ff and fs at 3.6 V) no unselected fuse of row 3
carries more than 48 uA. The bench still misses 100 uA at -40 C, now in the other three fuses of
the selected column (r0c7 to r2c7), when the selected pull-up turns on.

| corner | temp | `program.isel_ma` | `program.iunsel_ua` |
|---|---|---|---|
| ss | -40 C | 28.27 | 138.8 |
| ss | 125 C | 21.45 | 51.1 |
| ff | -40 C | 31.48 | 131.1 |
| ff | 125 C | 24.05 | 75.2 |
| fs | -40 C | 29.13 | 166.0 |
| fs | 125 C | 22.13 | 57.6 |

The abort runs give the same figures at -40 C, and at 125 C 48.8 uA (ss), 61.2 uA (ff) and 57.6 uA
(fs). The three fuses charge the cell nodes of their column as SL rises. The extracted devices carry
pre_layout=0, which drops the kit's estimate of the gate fringe (CFRW) and shortens the gate overlap
by 10 nm, because the extraction is meant to supply them. Magic finds only 17 fF between PG and
VPGM. A 4 ns VPGM ramp to 3.6 V lifts a gate held at 2.5 V through 100 kOhm by 0.70 V on the 60
extracted fingers with pre_layout=1, as on the schematic's device, but only by 0.39 V with
pre_layout=0 (ss, -40 C). In the macro the rising VPGM holds the selected pull-up's gate near 2.84 V
on the schematic but only near 2.1 V on the extraction, so SL rises by 0.5 V within 1 ns at 239 ns,
a step that takes the schematic's SL about 4 ns. With the VDD shield's 127 fF taken off VPGM, the
worst current at ss and -40 C is still 110 uA, and the slower VPGM is only a small part of it. The
pull-up's turn-on therefore hangs on a parasitic kick from VPGM. The selected pull-up must not turn
on before VPGM has settled, for example with the sequencer raising SLEN one clock after PGMEN.

## Slower pull-up gate

The pull-up's gate pull-down (XM4) is now 3 um long instead of 1 um, in the schematic and the
drawing, so SL rises at a rate set by that device and no longer by the kick from VPGM. The rise
then takes up to about 60 ns at ss and 125 C, so the benches build the sequencer with a program
pulse of 20 clocks instead of 10, to keep the middle of the pulse, where the selected current is
judged, past the rise. The product's pulse is 1000 clocks. With both, the program bench gave
21.34 mA at ss, 125 C (limit 20) and at most 88.8 uA in an unselected fuse, at fs and -40 C (limit
100, 50 aimed), with 47.4 uA in the abort run there (`signoff sim signoff/squef.toml program --corner
fs,ss --at vdd=3.6 --at temp=-40,125`, on every extraction). The 50 uA aim is still missed at -40 C.


## Weaker pull-up gate pull-up (attempt on program_unselected_fast)

The own row program_unselected_fast (ff and fs) stood at 119.45 uA at ff, -40 C in the local CI run
of fde2c32, in r0c7 to r2c7 as the selected SL falls at the end of the pulse. A run with the SL and
the pull-up gate saved (ff, -40 C, 3.6 V, merged extractions) shows PG rising at about 0.17 V/ns
through XM3 (0.4/0.4 um), SL falling from 3.1 V to 0 V in about 7 ns once PG passes 1.6 V, at up
to 0.55 V/ns, and WWL falling 1 ns after SL reaches 0 V; 120 uA is about 0.22 pF on each cell node
at that slope.

XM3 at 0.3/0.6 um (half the drive) was tried in the extraction of the same runs:

| corner | temp | XM3 0.4/0.4 um | XM3 0.3/0.6 um |
|---|---|---|---|
| ff | -40 C | 120.0 uA, SL down 1 ns before WWL falls | 67.6 uA, SL reaches 10% 1 ns after WWL's half swing |
| ss | 125 C | 51.4 uA | 25.9 uA; WWL falls first, SL rises to VPGM and falls some 60 ns later |
| ss | -40 C | 77.27 uA (CI run of fde2c32) | 103.4 uA, at 666.7 ns, after WWL has fallen |
| fs | -40 C | 88.8 uA (CI run of fde2c32) | 92.9 uA, after WWL has fallen |

Where WWL falls while the pull-up is still partly on, the selected cell stops sinking the loop
current and SL steps up towards VPGM within a few ns, which drives the same edge current through the
column's other cells; at ss, -40 C this broke the locked program_unselected row. A slower SL fall
therefore needs more time between SL and WWL falling than the plan's one clock.

## Five release clocks and a slower pull-up gate pull-up (fix)

The sequencer now holds WWL and the header for RELEASE_CYCLES (5) clocks after SL's enable falls,
instead of one, and XM3 is 0.3/0.8 um (about 2.7 times weaker than 0.4/0.4 um), in the schematic
and the drawing (`signoff run signoff/squef_sldrv.toml` SIGNOFF PASS, DRC 0, LVS match). SL then
falls through the program loop while the selected cell still sinks it, over 13 to 30 ns, and is
down at least 35 ns before WWL falls at every corner run. Program bench, merged extractions, 3.6 V,
with the new sequencer image:

| corner | temp | SL 90% to 10% | WWL half swing | `program.isel_ma` | `program.iunsel_ua` |
|---|---|---|---|---|---|
| ff | -40 C | 655.1 to 668.6 ns | 738.5 ns | 31.45 | 51.9 (r0c7, as SL falls) |
| ss | 125 C | 674.6 to 704.6 ns | 743.6 ns | 21.41 | 21.8 (r0c7, as SL falls) |
| ss | -40 C | 657.1 to 673.6 ns | 741.1 ns | 28.23 | 43.5 (row 3, as SL rises) |
| fs | -40 C | 656.1 to 671.6 ns | 739.0 ns | 29.10 | 48.4 (row 3, as SL rises) |

A program command takes four clocks more (80 ns against a 20 us pulse); the logic bench counts the
release clocks, and the program and macro benches end four and eight clocks later.

The slower pull-up gate also rises more slowly once SL is down. In the crossings' `prog_loop`
bench, whose next program turned the header back on 100 ns after SL's enable fell, the intact fuse
of the next row in that column carried up to 1.5 mA at the two fast crossings (`prog_blown_next_ua`,
a `make crossings` run of b340f92's circuits at 23:45 UTC, not kept), as the rising VPGM met a pull-up whose gate was not yet at VDD. The sequencer
cannot start a pulse sooner than 300 ns after SL's enable falls (five release, eight settle, one
capture and one word-line clock), and the bench now keeps that spacing and the five release clocks:
29.4 to 65.0 uA (`signoff sim crossings/squef_crossings.toml prog_loop`, every crossing). A
sequencer with a shorter settle would bring this back.
