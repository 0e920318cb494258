# Sense flip-flop kickback on the shared VREF

## Symptom

The first squef_sff fed its StrongARM inputs straight from BL and VREF. In the block read bench the
effective input offset of column 0 at its threshold depended on what the other seven columns held.
With every other column intact, BL had to sit 22 mV above VREF at ff for Q to read 1. With every other
column blown (9 kOhm), it had to sit 81 mV above VREF at ff and 63 mV above it at tt. That moved the
read threshold at tt from 1.55 kOhm to 1.72 kOhm, far outside the 20 mV that the plan allows for
kickback.

## Cause

When the tail turns on, the tail node rises by about 1 V and couples through the gate-source
capacitance of both input devices into BL and VREF. A bit line relaxes within about 0.3 ns through its
load, while the shared VREF relaxes through the tap resistance in about 3 ns. Scaling the VREF
capacitance to eight bit lines equalises the first step but not the recovery, so the difference is
still there while the StrongARM integrates. In a column whose BL is far above VREF only the VREF-side
device is in inversion, so seven such columns put several times more charge on VREF than on any bit
line. A larger VREF capacitor could not fix this because the verify tap must settle to 1% within one
clock at ss.

## Fix

Each input now passes through a transmission gate onto its own 38 fF capacitor. The gates open on the
SAEN edge, and the tail and the resets follow two inverters later, so the StrongARM fires on sampled
voltages and its kick lands only on its own pair of capacitors, alike on both sides. The effective
input offset at tt is now -2.2 mV (read) and 3.6 mV (verify), the same with the other columns intact
or blown. The VREF decoupling capacitor was cut to 0.39 pF to make room for the eight hold capacitors,
so VREF totals about 0.8 pF and the verify tap still settles to 0.4% at ss.

The weak tail (1 um by 1.5 um) is deliberate. A 8 um tail put the input pair at about 2 V of overdrive,
where the latch devices dominate and the offset sigma was 15 to 20 mV. The weak tail brings it to about
5 mV.
