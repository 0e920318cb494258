# Faster solver settings stop whole-macro reads

## Aim

CI took 51 minutes in the run of commit 65e8002 against an aim of 30, and the read bench alone used
about half of it (140 runs at 85 s). A read at tt, 125 C and 3.3 V was profiled on its own: 105 s of
analysis, of which about 17 s went to the operating point (567 Newton iterations of dynamic gmin
stepping), 68 s to loading the devices (1552 PSP transistors, 13.6 ms an iteration) and 16 s to
factoring and solving the 11,818 equations. It took 1057 accepted and 300 rejected time points.

## Attempts

Each setting was first compared with the present one on that read (errors equal, access time within
1%), then run on every point of the read row and the 2.5 V stretch row (40 runs).

| attempt | setting | one read | sweep of 40 reads |
|---|---|---|---|
| 1 | KLU, no plain Newton start, trapezoidal steps, xtrtol 7, d_cosim delay 1 ns | 636 accepted points, about 45% less time, access within 0.2% | 8 runs stop with 'timestep too small' 1 to 4 ns after SAEN |
| 2 | as 1 with vntol 10 uV and abstol 10 pA, d_cosim delay back at 200 ps | as 1 | 12 runs stop the same way |
| 3 | KLU with trapezoidal steps and xtrtol 3, on the eight points that stopped in attempt 1 | about 25% less time | 2 of the 8 stop |

Single runs of the stopped point at ss, -40 C and 3.6 V passed or stopped with no pattern: KLU with
Gear at xtrtol 3 or 7 passed, Sparse with trapezoidal steps at 7 passed, KLU with trapezoidal steps
at 7 stopped, and the same with vntol 10 uV and abstol 10 pA, or with reltol 3e-4, passed. A larger
itl4 did not help. The stops name no node, or a node resting at 0 V (RWLEN0, DQ0), which suggests a
Newton step that fails once on the fast edges of the flip-flops' regeneration and then cannot
recover as the step shrinks.

## Settings that keep the time points

A second round kept Gear, xtrtol 3 and the time step control, and changed only how each time point
is solved, so that the time points stay as they were. Each was run by hand on the read at tt, 125 C,
3.3 V with the machine otherwise idle (ngspice `rusage`).

| setting | iterations | accepted, rejected | run | DOUT, access |
|---|---|---|---|---|
| Sparse, as before | 4,979 in the transient | 1,056, 298 | 68.8 s | 0xA5 and 0x5A, 48.232 ns |
| KLU | 4,979 | 1,056, 298 | 47.8 s | the same, 48.232 ns |
| KLU, source stepping for the operating point | 4,976 | 1,057, 296 | 44.9 s | the same, 48.232 ns |
| KLU, the sequencer's 39 output buffers as 1.2 kOhm Thevenin sources | 4,677 | 1,013, 265 | 39.1 s | the same, 48.183 ns |
| itl4 20 or 40 (Sparse) | 4,979 | 1,056, 298 | 69 s | the same |
| xtrtol 7 (Sparse) | 4,258 | 836, 208 | 60.0 s | the same, 48.227 ns |
| xtrtol 7 with source stepping (Sparse) | stopped after 658 points | | | |

KLU factors the 11,818 equations in 3.0 s instead of 10.2 s and loads them faster, with the same
iterations to the last one. A larger itl4 changes nothing, so the rejected points are rejected by
the truncation error and not by Newton. Source stepping alone finds the operating point in 118
iterations instead of 557 at tt, but at ss, -40 C and 2.7 V it fails and the run stops, so the plain
Newton start and dynamic gmin stepping stay (about 2.5 s of a run). A gmin step factor of 30 or 100
took more iterations than the default 10. The benches now run KLU, and the sequencer's outputs are
drawn as the Thevenin equivalent of their kit buffers (README, Benches). Against the last CI run,
the read at ss, -40 C, 2.7 V gave 48.887 ns against 49.002 ns, the verify at ss, -40 C, 3.6 V the
same three verdicts, the program at ss, 125 C, 3.6 V 21.92 mA and 28.38 uA against 21.95 mA and
28.39 uA, and the macro at tt 0 errors.

## Fewer transistors and a looser truncation tolerance

The power-on detector now drives one PGMOKB for all 38 shifters, which drops each shifter's own OK
inverter, and the compare takes PD's complement from the PD shifters instead of inverting PD again.
A whole-macro run has 1,460 transistors instead of 1,552.

In the local CI run of commit 59fb47f, with these and a truncation tolerance of 5 in the read,
verify, macro and current benches, `.ci/run` took 27.3 minutes, with a read at 41 s and a verify at
77 s on average (8 runs sharing 8 cores). Ten of 140 reads and the macro bench at fs stopped, each a
few ns after SAEN or, in the macro bench, during a blow. A 1 GOhm node shunt let the four stopped
reads that were rerun finish (see the note on the reads' solver stops). The macro and current
benches went back to 3. A cap of 1 ns or 5 ns on the step changed the read's time points by less
than 4%.

## State

In the run of commit 4246215, with a 1 GOhm node shunt and a tolerance of 5 in the read and verify
benches, ten of 140 reads stopped again (see the note on the reads' solver stops). Every bench that
sets the tolerance now sets 3, the program bench included (at ss, 125 C, 3.6 V it gave 21.92 mA and
28.63 uA against 21.92 mA and 28.38 uA with ngspice's 1, in 58 s instead of 76 s). The benches run
KLU and the Thevenin sources for the sequencer's outputs. The README gives the CI run that is the
record, with its time and bench times.

## Fingers of the drawn blocks

With every block drawn, the local `.ci/run` of fde2c32 took 79.6 minutes, and a read took 134 s
against about 45 s before. Magic writes every finger of a drawn transistor as a device of its own:
a whole-macro run held 2,308 transistors from the extractions instead of some 1,050, of which the
eight SL drivers' 600 um pull-ups were 480 fingers of 10 um and the 32 program NMOS 512. Each is a
PSP evaluation at every Newton iteration, and loading the devices is most of a run's time.

The whole-macro rows now simulate the same extractions with the fingers that share all four nets,
their length and their width written as one device of the kit's multi-finger form (w the sum, ng
the count, areas and perimeters summed on each side), by `scripts/merge_fingers.py` from the
netlist that `signoff extract` writes on each block's own configuration; every capacitor stays. The
blocks' own configurations still simulate Magic's netlist as it is. On the read at ff, -40 C and
2.5 V of that CI run, started together on an idle machine, the merged netlists (1,053 transistors)
took 70.3 s against 108.4 s, with 1,203 time points against 1,181, DOUT 0xA5 and 0x5A in both, and
the same access time, 46.869 ns. The program bench at ff, -40 C, 3.6 V gave 119.97 uA in the
unselected fuses against 119.45 uA in that CI run.

## Operating point without the plain Newton start

A read at tt, 125 C and 3.3 V from the local CI run of 5266801 spent 838 of its 4,939 iterations
on the operating point: the plain Newton start ran up to its limit of 500 and failed, and dynamic
gmin stepping then took the rest. Device loading was 85% of the run, and 55% to 60% of the
samples of a `perf` profile fell in the PSP model and its maths.

Every whole-macro deck of that CI run (192 decks: 140 reads with the mismatch samples, 30
verifies, 5 macro, 8 program, 6 power-up, and the current, standby and core-off benches) was solved
for its operating point alone with `noopiter`, so that dynamic gmin stepping starts at once. All
192 converged, with 485 iterations on average. Thirteen of them were also solved the former way.
The plain Newton start failed in every one of these, either at once on a singular matrix (at an
internal source node of a transistor in the drawn column) or after its 500 iterations. Without it, those
thirteen took up to 500 fewer iterations and never more. The core-off bench's operating point
needs source stepping either way, and took 4,759 iterations against 5,260.

`signoff/squef.toml` now sets `noopiter`. Single runs of `signoff sim` with it gave the same
results as that CI run: 0 errors and 53.49 ns for the read at ss, 2.7 V, 125 C, 0 errors and
46.869 ns at ff, 2.5 V, -40 C, 0 errors for the verify at ss, 3.6 V, -40 C, and 0 errors for the
macro at tt. In the local CI run of 3a8cb39 the program bench at ss, 3.6 V, 125 C gave 21.42 mA and
21.80 uA, as before.

## Fuses that cannot blow

Each of the 32 fuses carries its blow model, eight behavioural sources with seven tanh steps, in
every run, although only the program and macro benches blow a fuse. In a test deck of 1,000 such
fuses, each iteration cost about 25 us per fuse, and writing the model with four sources instead
of eight saved only 11% of that. In a whole-macro read, the 32 fuses are about 0.8 ms of an
iteration of about 9.5 ms. A state resistor alone for a fuse whose blown value equals its intact
value, chosen by `.if (rblow == r)` inside `squef_fuse`, works in ngspice. However, signoff writes a
library cell's dot lines ahead of its devices, so the `.if`, `.else` and `.endif` lines came out
with nothing between them, and both state sources were defined ('device already exists'). The
change was withdrawn, and every fuse keeps its blow model.

## Truncation tolerance of 7

With every drawn block's extraction and the operating point from gmin stepping, every read and
verify deck of the local CI run of 5266801 (140 reads with the mismatch samples and 30 verifies)
was run again with a truncation tolerance of 7 in place of 3. All 170 finished, none gave a wrong
bit or verdict, and the 30 access times of the read row were within 0.17% of that CI run's. The
five macro decks finished with 0 errors. The read at tt, 125 C and 3.3 V took 867 time points and
3,524 iterations, against 1,165 and 4,939 at 3 with the plain Newton start. The read, verify and
macro benches now set 7. The program bench, whose peak fuse currents are judged, and the current
bench keep 3.

The column benches of `squef_core.toml` and `squef_col.toml` capped the step at 0.2 ns, because an
earlier drawn column stopped with 'timestep too small' at 1 ns and 0.5 ns (ff and fs, -40 C,
3.6 V). All 60 decks of those configurations in the local CI run of 5266801 were run again with a
1 ns cap. Every one finished with 0 errors, and the 60 took about 2.5 minutes on 8 cores, against
a mean of 41 s a run in that CI run. The cap is now 1 ns.

## Present state

The local `.ci/run` of 3a8cb39, with gmin stepping first, a truncation tolerance of 7 in the read,
verify and macro benches and a 1 ns step cap in the column benches, took 31.7 minutes against 48.5
for 5266801, and about 249 CPU-minutes of simulation against about 382. Every row kept its verdict.
The worst access time moved from 53.49 ns to 53.51 ns. A read took 44.1 s and a verify 92.3 s on
average, against 73.2 s and 151.4 s. The 30-minute aim (25 on this machine) and the 200
CPU-minutes are still missed by a little, and the miss is listed in `signoff/pending`.

## CPU budget

The sign-off is now budgeted in CPU time, user plus system as `time bash .ci/run` prints it: at
most 110 CPU-minutes for the 4-row configurations on 8 cores, and at most 100 minutes of wall time
on two cores (`taskset -c 0,1`). A clean-clone run of a47ddf8 took 190 CPU-minutes, and 125.5
minutes on two cores. The README's former 249 CPU-minutes added up the wall times of parallel runs.

One read at tt, 2.7 V, -40 C of a47ddf8, run by hand with `rusage all` on a lightly loaded machine,
took 44.7 s: 3,699 iterations (324 in the operating point), 916 time points (164 rejected), and
35.7 s of its 42.5 s of analysis in loading the devices. The run held 1,352 OSDI devices (1,116
thick-oxide MOS, the rest the kit cells' core MOS and the rppd units), 6,565 capacitors and 327
behavioural sources, and 10,368 equations. About 4 s went to reading and expanding the netlist and
about 6 s to the 72 ns before the first command. By block, the transistors were the eight columns
(490), the 38 shifters (418), the SL drivers (152), the compare (67), the kit cells on VDDC (112),
the row drivers (32), the detector (18) and the array's own (63).

| attempt | change | result |
|---|---|---|
| 1 | the read and verify benches hold the shifters that those operations never move (31 and 21 of 38) at their idle rails through the output devices' on-resistance | the read above took 30.6 s (3,873 iterations, 501 in the operating point); the 70 read and verify decks of one sweep took 3,544 CPU-s against 4,638 for the same decks without it, both run two at a time beside other work; every verdict of the 70 decks and of the 100 mismatch samples was the same, and access moved by at most 0.200 ns (fs, 2.7 V, 125 C; 0.103 ns or less at the other 59 points); kept |
| 2 | as 1 with reltol 2e-3 in the read and verify decks | the read above took 27.4 s (3,293 iterations) with access 0.035 ns later, and the 70 decks 2,670 CPU-s, but 4 of the 40 reads stopped with 'timestep too small' (ff, -40 C, 3.3 V; fs, 125 C, 3.6 V; sf, -40 C, 3.3 V; tt, -40 C, 3.6 V); not kept |
| 3 | the columns' own configurations simulate the merged netlist, as the whole-macro rows do | `signoff extract` of a configuration that names the merged netlist as its extraction fails, because that netlist is made from the same extraction; not possible in this form |

Starting the first read 28 ns earlier (the clock's first edge at 2 ns and RSTn released before it)
saved 45 of 3,699 iterations, because the idle clocks cost few time points; it was not kept. A
larger Newton limit per time point (itl4 20) changed nothing, and a gmin factor of 100 took the
operating point from 501 to 485 iterations. Holding the compare as well would be wrong, because
its Q inverters and leg gates switch with every read.

The remaining cost is devices times iterations in the reads and verifies (140 and 30 runs). A
budget of 110 CPU-minutes needs fewer transistors in every whole-macro run, such as the decoding on
VDD behind fewer shifters and the other changes of the plan's section Compact macro.
