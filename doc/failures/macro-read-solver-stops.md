# Whole-macro reads stopped while the flip-flops regenerated

## Failure

In the local CI run of commit 70b28f9, the first with KLU and with the sequencer's output buffers
drawn as Thevenin sources, sample 23 of the mismatch row at -40 C and 2.7 V stopped at 117.96 ns
with 'timestep too small' and 'trouble with node rwlen0'. The other 139 read runs read every bit
right. In the run of commit 59fb47f, with a truncation tolerance of 5 in the reads, ten of 140 read
runs and the macro bench at fs stopped the same way, each 3 to 7 ns after SAEN, and every read stop
again named RWLEN0.

## What was found

The sample was rebuilt by hand from its run folder and stopped at the same point. A save of every
node showed column 0's NAND latch flipping about 7 ns after SAEN, with nothing out of range. A limit
of 200 Newton iterations a point (itl4) did not help, so the step failed at any size.

RWLEN0 rests at 0 V through the whole read, so a 1 fF capacitor from it to ground changes no time
point before the stop (the first 397 points agree to 4e-17 s). With it the run went on to the end
with every bit right. A scan of the flattened netlist then showed that all 38 control inputs of
`squef_top` had no capacitance at all. Each one joins only gate terminals, whose charge PSP keeps on
an internal node behind the gate resistance, and the 1.2 kOhm source. With the kit buffers, the
buffer's drain junction had been on each of these nets. The schematic also lacked the wire loads of
the control bus, so `squef_top` now carries a 15 fF estimate on each of its 38 control inputs.

That was not the whole cause. With the 15 fF loads in place, the ten stops of the second run still
named RWLEN0. Four of them (tt at 125 C, 2.7 V sample 16; fs, -40 C, 3.6 V; ss, -40 C, 3.6 V; tt,
-40 C, 2.5 V) were rerun by hand with the node shunt at 1 GOhm instead of 1 TOhm, and all four
finished with every bit right, while the same decks with 1 TOhm stopped again. In the CI run of
commit 4246215, with the 1 GOhm shunt in the read bench and still a tolerance of 5, ten of 140
reads stopped again, among them sf, -40 C, 3.6 V, where the schematic columns' output inverters were
switching 2.4 ns after SAEN. The shunt only moved the stops. The node that ngspice names is not a
reliable pointer, and a step that fails at every size after an accepted point suggests an accepted
state that the next Newton step cannot match, not a node of the circuit.

## Fix

The 15 fF wire loads stay, since the schematic lacked them. The truncation tolerance stays at 3 in
every bench that sets it. The stopped read at sf, -40 C, 3.6 V finished when rerun at 3, and the CI
runs at 3 stopped one read of 140 (commit 70b28f9) or none (commits dc12415 and 8adf797). The read,
verify and macro benches keep the common 1 TOhm shunt. The drawn column's bench takes 1 GOhm and a
reltol of 5e-4, because with the latch nets on the lowest tracks its runs at tt and ff, -40 C,
3.3 V stopped on PCG, and with both every point finished.

## State

Not understood. The CI runs that follow are the record. Earlier stops, with the kit buffers in
place, also named RWLEN0 or DQ0.
