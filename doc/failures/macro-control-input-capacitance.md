# Control inputs without capacitance stopped a mismatch read

## Failure

In the local CI run of commit 70b28f9, the first with KLU and with the sequencer's output buffers
drawn as Thevenin sources, sample 23 of the mismatch row at -40 C and 2.7 V stopped at 117.96 ns
with 'timestep too small' and 'trouble with node rwlen0'. The other 139 read runs read every bit
right.

## Cause

The sample was rebuilt by hand from its run folder and stopped at the same point. A save of every
node showed column 0's NAND latch flipping about 7 ns after SAEN, with nothing out of range. A limit
of 200 Newton iterations a point (itl4) did not help, so the step failed at any size.

RWLEN0 rests at 0 V through the whole read. A 1 fF capacitor from RWLEN0 to ground therefore changes
no time point before the stop (the first 397 points agree to 4e-17 s), and with it the run went on to
the end with every bit right. A scan of the flattened netlist then showed that all 38 control inputs
of `squef_top` had no capacitance at all. Each one joins only gate terminals, whose charge PSP keeps
on an internal node behind the gate resistance, and the 1.2 kOhm source, so the input is a node
defined by resistors alone. With the kit buffers, the buffer's drain junction had been on each of
these nets. The schematic also lacked the wire loads of the control bus.

## Fix

`squef_top` now carries a 15 fF wire estimate on each of its 38 control inputs (about 150 um of
Metal2 from the sequencer to the shifter bank). The sample was rebuilt with the change (the deck of
the tt point at -40 C and 2.7 V, seed 23) and finished with every bit right and an access time of
47.00 ns.

## State

Earlier stops, with the kit buffers in place, also named RWLEN0 or DQ0. Those nets did have junction
capacitance, so they are not explained by this. The CI runs that follow are the record.
