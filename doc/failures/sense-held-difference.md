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

## State

Not mended. The 0.39 pF capacitor is kept, with which the read and verify rows were met in the
earlier CI runs. A mend needs hold capacitors several times the input pair's gate
capacitance, or a smaller input pair, in the schematic and in the drawn column, and a rerun of the
model bench's thresholds, so it is left for the next change of the flip-flop.
