# Sense flip-flop loses its held difference when it fires

## Failure

In the local `.ci/run` of commit 9ec99ce (VREF decoupling at 0.30 pF), the verify bench at ss and
fs, -40 C, 3.3 and 3.6 V read a 3 kOhm fuse of column 0 as 0 at the read tap, although BL stood
0.34 V above VREF (0.917 V against 0.574 V at ss, 3.6 V). With the 0.39 pF capacitor the same run
read it as 1, but only about 8 ns after SAEN.

## Cause

A probe of that read (every node saved, extracted column) shows both hold capacitors sampled right
as SAEN rises, 0.917 V on GBL and 0.579 V on GREF. Within the next nanosecond, as the tail fires,
GBL falls to 0.58 V and GREF to 0.54 V, and by 2.5 ns after SAEN the two are within 10 mV and then
cross. The StrongARM's input PMOS (3 by 1 um, twice on each side) hold about as much gate
capacitance as each 38 fF hold capacitor, and when the tail rises to VDD the channel charge each
device draws depends on its own gate voltage, so the divider between gate and hold capacitor
eats the difference that was sampled. It is worst where the PMOS are slow and cold and VDD is high,
which gives the largest inversion charge for the slowest regeneration. The decision is then left to
the few mV that remain, and a change as small as the VREF decoupling capacitor tipped it.

## Cause found

The short bench `sense_margin` repeats the sequence on the drawn column alone: a verify of an intact
cell at the verify tap, then a read of a 3 kOhm cell at the read tap, with seven more flip-flops on
VREF. Run with the extraction of the column as it was drawn at commit 9ec99ce (14 um decoupling
capacitor), it reproduces the failure at ss and fs, -40 C, 3.6 V: 0.33 V held at SAEN, -33 mV left
when the latch regenerates (a share of -0.10), and Q reads 0. With a verify of 9 kOhm before the read
it fails alike (-33 mV left), so the earlier operation leaves nothing behind that matters.

The extraction of that layout gives the cause. The FIREB track ran beside the GBL stub, with 8.3 fF
from FIREB to GBL and none to GREF. FIREB falls by the full VDD as the tail fires, and 8.3 fF into the
75 fF of GBL (hold capacitor, wiring and the input PMOS gate) takes about 0.3 V off the bit-line side
alone, which is what the probe of the verify bench showed. The divider between hold capacitor and
gate that the first reading blamed takes only about 20% of the held difference (the share is about
0.8 without the coupling).

## Fix

The routing of the latch nets on the lowest tracks (see the latch-wiring note, commit 4246215) moved
FIREB away from the held inputs. In the present extraction GBL and GREF see no FIREB coupling, and
the remaining couplings that swing at the firing are alike on both sides (SAEN and SAENB, about 4 fF
each, opposite in sign). The own row `sense_margin` now holds the share at 0.5 or more at every
corner, 2.7 and 3.6 V, -40 and 125 C, on the extracted column. With the 0.30 pF decoupling
capacitor, the local runs gave 0.815 to 0.842 over those 20 points, and the verify bench at ss and
fs, -40 C, 3.3 and 3.6 V gave every verdict right.
