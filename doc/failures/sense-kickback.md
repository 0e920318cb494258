# Sense flip-flop kickback on the shared VREF

The first squef_sff drove its StrongARM input pair straight from BL and VREF. In the block read bench
the input difference that column 0 needed at its threshold depended on the data in the other seven
columns. It was 22 mV at ff with every other column intact and 81 mV with every other column blown,
which moved the read threshold at tt from 1.55 kOhm to 1.72 kOhm.

The cause is the tail node, which rises by about 1 V when SAEN fires and couples through the input
gates into both lines. A bit line recovers through its load within about 0.3 ns, while VREF recovers
through the tap in about 3 ns, so a VREF capacitance of eight bit lines matches the first step but
not the recovery. A column whose BL is far above VREF has only its VREF-side device in inversion, so
blown columns put most of their kick on VREF. More VREF capacitance was no cure, because the verify
tap must still settle to 1% within one clock at ss.

Each input now reaches the StrongARM through a transmission gate onto its own 38 fF capacitor. The
gates open on the SAEN edge and the tail fires two inverters later, so each flip-flop decides on
sampled voltages and its kick stays on its own pair of capacitors. The gates are of minimum size,
because with 1 um devices the channel charge of the eight VREF-side gates still shifted the read
threshold by up to 14 mV at 3.6 V and -40 C. The VREF decoupling capacitor was reduced to 0.39 pF to
make room for the eight hold capacitors. The input difference at threshold now lies within 2 mV at
every corner, with intact and blown columns beside the one under test.
