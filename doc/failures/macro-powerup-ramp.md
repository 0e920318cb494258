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

## Release with the Schmitt-trigger detector

The run at sf, 3.6 V and -40 C was repeated with every node of the release saved (the detector's S,
A and PGMOK, PGMOKB, EN, X and XB of five shifters, VDDC and RWLEN0 at its buffer). The detector did
not chatter, but S crossed the first inverter's threshold over about 10 us, and the run stopped
with A between 0.3 and 0.4 V, where the hysteresis leg began to pull S down. PGMOK had not moved,
and no shifter or core net had moved either (see the note on the detector's feedback through its
sense node, and the figure below). The detector's first stage is now a Schmitt trigger, and the
hysteresis leg on S is gone.

![Release at sf, 3.6 V and -40 C](../powerup_release.png)

The figure is drawn by `scripts/plot_powerup.py` from two runs of the power-up deck with those nodes
saved, at sf, 3.6 V and -40 C: one with the former detector, which stops at 1.001 ms, and one with
the Schmitt trigger and the hysteresis leg switched off, which finishes. With the Schmitt trigger,
PGMOK rises within one time step and EN of every shifter falls with it, and RWLEN0 moves by less
than 0.3 mV.

| attempt | change | result |
|---|---|---|
| 9 | steps of at most 1 ns from 0.97 to 1.03 ms | sf at -40 C stops at 4.4 us instead, with VDDC at 0 (xbuf_rwlen0.net1) |
| 10 | circuit: Schmitt trigger as the detector's first stage, hysteresis leg kept | sf at -40 C stops at 1.002 ms (saen), ff at -40 C at 0.935 ms (rwlen0) |
| 11 | as 10 with the hysteresis leg switched off | sf at -40 C finishes, 0.243 uA |
| 12 | circuit: as 11 with the leg removed, the final detector | three runs at 125 C finish; ff at -40 C stops at 0.935 ms (rwlen0), sf at -40 C at 1.002 ms (rwlen1), ss at -40 C at 5.2 us (xbuf_rwlen0.net1) |
| 13 | as 12 with the shifters' OK foot above the input NMOS and EN held at VSS | sf at -40 C stops at 5.3 us, ss at -40 C at 1.009 ms; not kept |
| 14 | the former detector and shifter in the same tree, for comparison | three runs at 125 C finish; ff at -40 C stops at 3.5 us, ss at -40 C at 1.008 ms, sf at -40 C at 1.001 ms |
| 15 | as 12 with the extracted shifter and detector layouts | four runs finish (ss at -40 C, 0.296 uA); ff at -40 C stops at 0.937 ms (rwlen0), sf at -40 C at 5.1 us (xbuf_rwlen0.net1) |
| 16 | circuit: as 12 with PGMOK's pull-up made weak, so that PGMOK rises over 200 ns | ff at -40 C stops at 0.935 ms, the same time point, before PGMOK moves; not kept |
| 17 | as 12 with breakpoints every 100 ns instead of 1 us through the release | ff and sf at -40 C still running after 15 minutes each, five times the usual run, and ended there |
| 18 | as 12 with every drawn block's extraction, parallel fingers merged (local CI run of b340f92) | four runs finish: ff at -40 C 0.436 uA and the three at 125 C; ss at -40 C stops at 1.0096 ms (rwlen0), sf at -40 C at 1.2894 ms (rwlen1) |

Runs 12 and 14 are `signoff sim signoff/squef.toml powerup --corner ff,ss,sf --at vdd=3.6 --at
temp=-40,125`, on the schematic, and run 15 is the same with the layout keys of both blocks. The
stop at ff and -40 C in run 12's deck with every node saved came at 3.9 us, with VDD at 0.71 V, at a moment where no saved node was moving: PGMOK was held low,
each EN sat at VDD, and the unpowered core nets had drifted by less than 50 mV.

## Present state

The row stays open. On the schematic every run at 125 C finishes, with at most 0.383 uA in any
fuse (run 12), and every run at -40 C stops, either during the VDD ramp with VDDC at 0 or as the
Schmitt trigger throws over (at ff, before PGMOK moves). Run 14 gives the same count with the former
circuits, and with the extracted layouts (run 15) the run at ss and -40 C finishes, so the stops
follow no one circuit change, and the runs that stop during the ramp do so with the whole circuit
at rest. The next step is in the solver rather than the circuit: the unpowered core domain at
-40 C, whose nodes are held by nothing but the 1 TOhm shunt while the shifters couple VDD into
them, and the detector's throw, which also stopped one block mismatch run taken with 200 ns steps.

| corner, 3.6 V | -40 C | 125 C |
|---|---|---|
| ss | stops at 5.2 us (xbuf_rwlen0.net1) | 0.383 uA |
| ff | stops at 0.935 ms (rwlen0) | 0.149 uA |
| sf | stops at 1.002 ms (rwlen1) | 0.361 uA |

In the local CI run of b340f92 (every drawn block's extraction with its parallel fingers merged,
run 18) four of the six runs finish: ff at -40 C with 0.436 uA, and ff, ss and sf at 125 C with at
most 0.281 uA. ss and sf at -40 C still stop at the detector's throw, on the row-enable nets.

## Charge tolerance

The decks of the two stopped runs of the local CI run of 5266801 (ss and sf, 3.6 V, -40 C) were
rerun by hand, with every drawn block's extraction as in that run.

| attempt | change | result |
|---|---|---|
| 19 | Newton limit per time point (itl4) of 100, with and without a gmin of 1e-10 | both stop at the same time points as before (1.00956 ms on rwlen0, 1.28939 ms on rwlen1), with the step cut to 1.25e-18 s |
| 20 | charge tolerance (chgtol) of 1e-16 C instead of ngspice's 1e-14 C | all six runs finish, with at most 0.444 uA in any fuse |
| 21 | as 20, with 1e-17 C | ss at -40 C finishes; sf at -40 C stops at 5.1 us, during the VDD ramp |
| 22 | as 20, with the operating point found by gmin stepping (the configuration's `noopiter`) in place of the plain Newton start | sf at -40 C finishes; ss at -40 C stops at 1.00945 ms and ff at -40 C at 1.53071 ms, both on rwlen0 |

With every node saved, the run at ss and -40 C showed what came before the stop. The last accepted
steps grew from 40 ns to 320 ns while the detector's S fell from 2.15 V to 1.31 V and A rose from
0 V to 0.22 V, that is, while the Schmitt trigger began to throw. PGMOK had not moved, and neither
had any shifter's EN, X or XB, nor RWLEN0. The trigger's minimum devices hold well under ngspice's
default charge tolerance of 10 fC, which sets a floor under the truncation-error tolerance. That
floor is the likely reason why their fast charges did not hold the steps short. With 0.1 fC, all
six runs finished.

The bench now sets a chgtol of 1e-16 and starts the operating point with the plain Newton start,
which finds it at once with every supply at 0 V. A run takes 173 to 206 s against 150 to 170 s.
On the decks of the local CI run of 5266801, run by hand:

| corner, 3.6 V | -40 C | 125 C |
|---|---|---|
| ss | 0.318 uA | 0.283 uA |
| ff | 0.444 uA | 0.130 uA |
| sf | 0.229 uA | 0.245 uA |

The same figures came from `signoff sim` of the present tree at ss and ff, -40 C (0.3176 and
0.4439 uA). Attempt 22 shows that the runs still depend on where the transient starts. A change to
the circuit or to the solver settings can stop one of them again.

In the local `.ci/run` of 3a8cb39 all six runs finished with these settings and the row is met, with
at most 0.444 uA in any fuse (ff, -40 C). The other five gave 0.318 uA (ss, -40 C), 0.229 uA (sf,
-40 C), 0.283 uA (ss, 125 C), 0.130 uA (ff, 125 C) and 0.245 uA (sf, 125 C).

With the detector of e315d57 (four stacked 0.45 um sense NMOS against a load gated by VSS, its
extraction in every run) all six runs of `signoff sim signoff/squef.toml powerup --corner ff,ss,sf
--at vdd=3.6 --at temp=-40,125` finish, with at most 0.419 uA in any fuse:

| corner, 3.6 V | -40 C | 125 C |
|---|---|---|
| ss | 0.316 uA | 0.278 uA |
| ff | 0.419 uA | 0.130 uA |
| sf | 0.230 uA | 0.241 uA |

## Netlist order

The shifters were then grouped into three banks inside `squef_top` (read, program and compare), the
same devices and nets in another order, and the SL pull-up and header were widened. With both, the
run at ss, 3.6 V, -40 C stopped again as the detector's Schmitt trigger threw (1.028 ms, on
rwlen0). The same circuits in the former flat order finished there, and in all six runs.

| attempt | change | result |
|---|---|---|
| 23 | the banked `squef_top`, the new detector, the wider SL pull-up and header | ss at -40 C stops at 1.028 ms (rwlen0); standby and core-off repeat the flat netlist's figures to the last digit |
| 24 | as 23 with a chgtol of 5e-17 | ss at -40 C finishes; sf at -40 C stops at 0.9987 ms (rwlen0) |
| 25 | as 23 with a chgtol of 2e-16 | ss at -40 C finishes; sf at -40 C stops at 0.9984 ms (slen1) |
| 26 | as 23 with a reltol of 5e-5 | ss at -40 C finishes; ff at -40 C stops at 0.876 ms (rwlen3) |
| 27 | the flat `squef_top` of before with the same new circuits | all six finish, at most 0.613 uA (ff, -40 C) |

Each stop lies at the release of that corner, so the throw stays the stiff event, and the order of
the equations alone decides where the solver gives up. `ip/squef_top.sp` keeps its flat order, and
the banks live on the bench side (`benches/include/top_banked.inc`), for the read and verify
benches only. Runs 23 to 26 are `signoff sim signoff/squef.toml powerup --corner ff,ss,sf --at
vdd=3.6 --at temp=-40,125` in clones of the tree with the listed change, and run 27 the same in a
tree with the detector and the wider pull-up and header merged onto the flat top.
