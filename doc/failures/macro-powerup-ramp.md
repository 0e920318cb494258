# Power-up runs stop during the VDD ramp

## Failure

In the power-up bench VDD ramps from 0 to 3.6 V in 20 us with VDDC at 0. Four of the six runs (ff and
sf at -40 C, sf at 125 C, ss at -40 C) stopped with 'timestep too small' between 2.0 and 3.9 us, while
VDD passed 0.3 to 0.7 V, and ngspice reported strip currents above the rsil jmax in those steps.

## What the strip currents were

The rsil model carries the r3_cmc default jmax, about 100 uA per um of width, so the warning fires
above about 51 uA in the 0.5 um strip, that is at about 2 mV across it. The same run at ff and -40 C
with steps of at most 20 ns converged through the ramp to 6 us (VDD 1.08 V) with at most 0.74 uA in
any fuse and no jmax warning, so the warnings came from rejected Newton iterates, not from a program
current. The path that does carry current at 0.3 to 0.9 V of VDD is SL: with VDDC off, SLREL's
shifter was not forced and the pull-down gate waited on SL, so SL floated at about 0.37 of VDD and
charged the cell nodes through their fuses (a few nA). Every shifter is now forced by PGMOK and the
pull-down no longer waits on SL (see the note on the SL interlock).

## Attempts

Runs are the bench at 3.6 V, one condition each, on the schematic.

| attempt | change | result |
|---|---|---|
| 1 | circuit: SL pulled down at power-up, every shifter forced by PGMOK | ff and sf at -40 C still stop at 2.3 and 2.1 us |
| 2 | reltol of 1e-4 | ff and sf at -40 C stop at 4.0 and 2.0 us |
| 3 | breakpoints every 100 ns while VDD crosses its lowest 1.5 V, first-order integration | the ramps pass; ff at -40 C stops at 1.52 ms (VDD rising with VDDC up), sf at -40 C at 4.4 us |
| 4 | as 3 without the co-simulated sequencer | sf at -40 C reaches 1.0 ms, then stops at the power-on detector's release |
| 5 | as 4, breakpoints every 1 us through the detector's release and over the whole VDD fall, reltol 1e-4 | sf at -40 C finishes |
| 6 | circuit: EN of each shifter held at VDD while OK is low | ss at -40 C, and sf, ff and ss at 125 C, finish; sf and ff at -40 C stop near 4 us |
| 7 | as 6 with second-order Gear again | sf at -40 C finishes (0.22 uA) |
| 8 | as 7, with the final WWL and SL driver sizes | four runs finish; ff at -40 C stops at 0.935 ms (the detector's release) and ss at -40 C at 1.285 ms (VDD rising with VDDC up, VDD near 0.8 V) |

Pinning each SL with 1 MOhm removed the jmax iterates but moved the stop to a node of the unpowered
core domain (a DOUT buffer output). Without the co-simulation ngspice names its trouble node, always
on the core side of a shifter (a sequencer output buffer or its output), and with the co-simulation
it gives no cause. Neither gmin of 1e-9, rshunt of 1 GOhm, vntol of 0.1 mV nor the Sparse 1.3 solver
in place of KLU moved the stop. The named node was a victim. In every shifter forced by PGMOK the
node EN between the input NMOS and its OK foot floated, and the input gate coupled it to the core
net that ngspice named.

## Fix

EN is now held at VDD by a weak PMOS while OK is low, which keeps the input NMOS off and defines the
node. The bench runs the sequencer's outputs at their reset levels from the kit buffers on VDDC (RSTn
is low and the clock stopped for the whole run, so no logic acts), places the breakpoints of attempt
5, and uses reltol 1e-4. A run takes about 3 minutes (150 to 170 s).

## State

The row stays open. The four runs that finish give at most 0.22 uA in any fuse, against 100 uA:

| corner, 3.6 V | -40 C | 125 C |
|---|---|---|
| ss | stops at 1.285 ms | 0.132 uA |
| ff | stops at 0.935 ms | 0.049 uA |
| sf | 0.221 uA | 0.089 uA |

Each stop is still named on a core-side net of the RWLEN0 shifter with the core domain at or near
its switching level, so a floating or weakly held node remains in that path. The next step is to
look at the shifters' core-side nets and the detector's hysteresis node H at the two stopping
points with every node saved.

In the local `.ci/run` of commit 3cdab2d, after the SL driver gained its read hold (a PMOS on the
pull-down's gate, driven by LOADB, which the forced load shifter holds at VDD during power-up), the
stops moved. Three runs finish, with at most 0.498 uA in any fuse:

| corner, 3.6 V | -40 C | 125 C |
|---|---|---|
| ss | 0.498 uA | 0.294 uA |
| ff | stops at 0.935 ms (rwlen0) | 0.090 uA |
| sf | stops at 1.001 ms (slen5) | stops at 0.850 ms (rwlen0) |

Every stop still falls near the detector's release, on a net the sequencer drives, and the runs
that move between finishing and stopping with small circuit changes suggest that the trouble lies in
the numerics of that release. No run that finishes shows a fuse current above 0.5 uA.

In the local `.ci/run` of commit dc12415, with one PGMOKB from the detector for every shifter and
the control bus's wire loads, the three runs at -40 C stop and the three at 125 C finish, with at
most 0.385 uA in any fuse:

| corner, 3.6 V | -40 C | 125 C |
|---|---|---|
| ss | stops at 1.008 ms (rwlen2) | 0.355 uA |
| ff | stops at 0.935 ms (slen0) | 0.142 uA |
| sf | stops at 1.001 ms (rwlen1) | 0.385 uA |

In the local `.ci/run` of commit 8adf797, with the schematic columns' bit-line estimate at 68 fF,
five runs finish, with at most 0.493 uA in any fuse, and sf at -40 C stops at 1.002 ms on a node
inside the kit buffer that drives RWLEN0:

| corner, 3.6 V | -40 C | 125 C |
|---|---|---|
| ss | 0.493 uA | 0.356 uA |
| ff | 0.287 uA | 0.142 uA |
| sf | stops at 1.002 ms (xbuf_rwlen0.net1) | 0.386 uA |
