# SQUEF

SQUEF is a 32-bit eFuse one-time-programmable macro for IHP SG13G2. It holds the trim bits of a radio
transceiver's bias and reference circuits. The array has 4 rows by 8 columns of dual-port cells, each
a drawn rsil fuse strip with a wide program NMOS and a narrow read NMOS. Every bit line is sensed
against one shared reference by a StrongARM sense flip-flop, with no reference of its own. The
reference generator is a tapped rppd string that switches between a read tap (1.6 kOhm in the
schematic) and a stricter program-verify tap (5.7 kOhm in the schematic), and a dynamic compare
turns the eight results and the program data into the pass/fail flag PFb. A SystemVerilog sequencer
in the 1.2 V core domain times every operation from a 50 MHz clock. The fuse supply VDD is 2.7 V to
3.6 V, programming is done at 3.6 V, and the temperature range is -40 C to 125 C.

```
 VDDC domain                    |  VDD domain (sg13_hv)
 CLK RSTn RD PGM TM_EN A DIN    |
        |                       |               RWL[3:0] WWL[3:0]
  +-----------+  RWLEN WWLEN   LS  +----------+---------------+
  | squef_seq |---------------|-->| row drv  |               v
  | PD latch  |  SLEN SLREL   LS  +----------+  SL[7:0]  +------------------+
  |           |---------------|-->| SL drv   |---------->| 4 x 8 cells      |
  |           |  BL_PCG BL_LOADB SAEN VSEL   +-----------+ (rsil fuse,      |
  |           |---------------|-->-------------------+   |  program + read) |
  |           |  PD CMPEN     LS  +---------+        |   +--------+---------+
  +-----------+---------------|-->| compare |        v            | BL[7:0]
        ^  DOUT[7:0] PFb        | | pseudo- |<-Q--+--------------v---+   +------+
        +-----------------------|-| NMOS    |     | 8 x StrongARM SFF |<--| VREF |
                                | +---------+     | + NAND SR latch   |   | gen  |
                                |                 +-------------------+   +------+
```

## Results

Every figure below comes from the local `.ci/run` of commit e5046fb on a clean clone (2026-12-26,
empty HOME, 8 cores), which took 38.4 minutes and exited 0. Every drawn block's configuration and
`squef.toml` ended SIGNOFF PASS, with all 31 rows of `squef.toml` met (the stretch row access_50ns
is missed and gates nothing) and its three planted faults caught.
The whole-macro benches simulate every analog block as transistors, with every drawn block's
extraction (capacitance only), the wiring between blocks as estimates and the sequencer
co-simulated in Icarus. The datasheet is `doc/datasheet.md`, and the design review's findings with
the run that covers each are in `doc/design_review.rst`.

| row | figure | limit | worst | where | status |
|---|---|---|---|---|---|
| function_tt, function | `macro.errors`, program 0x21, verify, read | 0 bits | 0 | every corner | met, extractions |
| read | `read.errors`, 5 kOhm reads 1, 100 Ohm reads 0 | 0 bits | 0 | 5 corners x 2.7, 3.3, 3.6 V x -40, 125 C | met, extractions, idle shifters held |
| verify | `verify.errors`, 9 kOhm passes, 3 kOhm fails | 0 verdicts | 0 | 5 corners x 2.7, 3.3, 3.6 V x -40, 125 C | met, extractions, program shifters held |
| access | `read.access_ns`, RD to DOUT0 | at most 100 ns | 53.51 ns (least 44.19) | ss, 2.7 V, 125 C | met, extractions, idle shifters held |
| column (`squef_core.toml`, `squef_col.toml`) | `column.errors`, a drawn column alone | 0 bits | 0 and 0 | 5 corners x 2.7, 3.3, 3.6 V x -40, 125 C | met, extracted column |
| program_selected | `program.isel_ma`, r3c7 | at least 20 mA | 22.45 mA (29.77 cold) | ss, 3.6 V, 125 C | met, extractions and the drawn loop's resistance |
| program_unselected | `program.iunsel_ua`, 31 other fuses | at most 100 uA | 43.83 uA | ss, 3.6 V, -40 C | met, extractions |
| program_unselected_fast (own row) | `program.iunsel_ua` | at most 100 uA, 50 uA aimed | 54.24 uA | ff, 3.6 V, -40 C | met, extractions (50 uA aim missed by 4.2 uA) |
| program_abort (own row) | `program.iunsel_ua`, RSTn low mid-pulse | at most 100 uA | 43.83 uA | ss, 3.6 V, -40 C | met, extractions |
| program_blow (own row) | `blow.iunsel_ua`, r3c6 blowing to 3 kOhm | at most 100 uA, 50 uA aimed | 77.08 uA (53.51 at the blow itself, ss, 125 C) | ff, 3.6 V, -40 C, as SL falls at the end of the pulse | met, extractions (50 uA aim missed by 27.1 uA) |
| program_brownout (own row) | `brownout.iunsel_ua`, VDDC to 0.4 V mid-pulse | at most 100 uA | 43.83 uA (17.80 at 125 C) | ss, 3.6 V, -40 C | met, extractions |
| program_brownout_sl (own row) | `brownout.sl_down`, SL down through its own driver | 1 | 1 | ss, 3.6 V, -40 and 125 C | met, extractions |
| mismatch | `read.errors`, 50 fixed-seed samples | 0 bits | 0 in 100 samples | tt, 2.7 V, -40 and 125 C | met, extractions, idle shifters held |
| mismatch_verify (own row) | `sffv.errors`, 50 samples | 0 bits | 0 in 100 samples | tt, 2.7 V, -40 and 125 C | met, schematic flip-flops with the extracted SL driver |
| sense_margin (own row) | `sense_margin.share` | at least 0.5 | 0.815 (up to 0.842) | ff, 2.7 V, -40 C | met, extracted column |
| por_mismatch (own row) | `por_mc.por_margin_v`, 50 samples | at least 0 V | 65.7 mV | tt, 2.7 V, -40 C | met, extracted detector and shifters |
| por_mismatch_low (own row) | `por_mc.por_above_v`, 50 samples | at least 50 mV | 61.5 mV | fs, 2.7 V, -40 C | met, extracted detector and shifters |
| por_mismatch_high (own row) | `por_mc.por_below_v`, 50 samples | at least 50 mV | 70.3 mV | ss, 3.6 V, -40 C | met, extracted detector and shifters |
| read_current | `current.iavg_ma` | at most 2.5 mA | 0.944 mA | tt, 3.3 V, 27 C | met, extractions |
| standby | `standby.istby_ua` | at most 2 uA | 0.934 uA | ff, 3.6 V, 125 C | met, extractions |
| core_off (own row) | `coreoff.ivdd_ua`, VDDC at 0 | at most 2 uA | 0.340 uA | ff, 3.6 V, 125 C | met, extractions |
| powerup (own row) | `powerup.ifuse_max_ua` | at most 100 uA | 0.608 uA; all six runs finish | ff, 3.6 V, -40 C | met, extractions |
| powerup_forced (own row) | `por.ls_forced_ok` | 1 | 1 | sf, 3.6 V, -40 C | met, extracted detector, shifters and row driver |
| read_2v5 (stretch) | `read.errors` at 2.5 V | 0 bits | 0 | every corner, -40 and 125 C | met, extractions |
| access_50ns (stretch) | `read.access_ns` | at most 50 ns | 53.51 ns; 6 of 30 points above 50 ns | ss, 2.7 V, 125 C | missed |
| model | `model.rth_err_pct`, the model's read threshold against the transistors' | at most 15% | 0.988% | fs | met, model against the schematic's transistors |
| model_read, model_verify (own rows) | `model.rth_read_kohm`, `model.rth_verify_kohm` | 1.3 to 2.0 and 4.8 to 6.7 kOhm | 1.336 and 5.005 kOhm | sf | met, schematic |
| logic_bench, logic_reset | `logic.failures`, `logic.reset_unknown` | 0 | 0 | Icarus | met |
| flow_routed, flow_setup, flow_hold | `flow.route_violations`, `flow.setup_slack_ns`, `flow.hold_slack_ns` | 0, at least 0 ns | 0, 3.757 ns, 0.124 ns | slow and fast Liberty, 5% derate | met |

The drawn blocks' own rows, each on its extraction at the five corners:

| configuration | row | limit | worst | where |
|---|---|---|---|---|
| `squef_sldrv.toml` | `read_path` | at most 150 Ohm | 134.5 Ohm | ss, 2.7 V, 125 C |
| `squef_sldrv.toml` | `program_current` | at least 20 mA | 22.99 mA | ss, 3.6 V, 125 C |
| `squef_rowdrv.toml` | `rwl_up`, `rwl_down` | at most 10 ns | 2.56 and 1.73 ns | ss, 2.7 V, 125 C |
| `squef_rowdrv.toml` | `wwl_rise`, `wwl_fall` | at least 10 ns | 15.3 and 13.2 ns | ff, 3.6 V, -40 C |
| `squef_ls.toml` | `ls_delay`, `ls_forced` | at most 5 ns, 1 | 4.34 ns, 1 | ss, 2.7 V, 125 C |
| `squef_cmp.toml` | `cmp_own` | 0 verdicts | 0 | every corner |
| `squef_por.toml` | `por_release` | at least 50 mV | 88.0 mV | fs, 2.7 V, -40 C |

signoff's table calls the whole-macro rows "met on the schematic", because its kind models does not
tell extractions apart. In those runs every drawn block is its extraction, with the cells,
flip-flops and VREF inside the drawn columns; only the fuse states and the kit's core cells stay
netlists. The open items, with each unmet figure, are listed in `signoff/pending`, which `make test`
prints.

### Block figures

These come from single `signoff sim` runs of the block benches on the schematic, made while
designing, and from the crossings record.

| figure | value | run |
|---|---|---|
| read threshold, `sff_read` | 1.35 to 1.67 kOhm | tt, ss and the four crossings |
| verify threshold, `sff_read` | 4.98 to 6.20 kOhm | tt, ss and the four crossings |
| SFF offset sigma, `sff_offset` | 3.5 mV at tt (six seeds), 1.5 to 2 times that at ff | tt, ff |
| shifter delay, `ls` | 1.45 ns at sf, -40 C, VDDC 1.08 V, VDD 3.6 V; at most 2.20 ns at the crossings | sf, crossings |
| selected fuse in one column, `prog_loop` | 20.2 to 30.3 mA at 3.6 V, 110 to 160 ns into the pulse | crossings |
| other fuses of a column with a fuse blown open, `prog_loop` | 29.3 to 52.1 uA (`prog_blown_next_ua`, at the next program 300 ns after SL's enable fell; 52.1 uA at fast and hot) | crossings |
| power-on release, `por_mc` | 0.655 V to 0.988 V, 85.9 to 175.3 mV above every shifter's take-over level and at least 92.4 mV below 1.08 V, on the drawn detector at e315d57 | 5 corners x 2.7, 3.6 V x -40, 125 C |

The crossings (slow and cold, fast and hot at 2.7 V, ss devices with bcs passives, ff devices with
wcs passives) are run by `make crossings`, outside CI, and recorded with their misses in
`doc/crossings.md` (its run of 2026-12-25 15:14 UTC, on the schematic with the redrawn detector and
the 1000 um SL pull-up, which met every row). The least margin is the SL current of `prog_loop` at ff
with wcs passives, 20.17 mA against 20 (22.64 mA before the pull-up was widened). That bench takes
the current 110 to 160 ns into its pulse, and the wider pull-up's gate, pulled down by the same weak
NMOS, has not fully turned the switch on there at 125 C (62 Ohm against 43 Ohm before). The
whole-macro program row takes the middle of a 400 ns pulse (22.45 mA at ss, 3.6 V, 125 C). The
crossing bench's window was not moved. With the 0.30 pF VREF capacitor the read tap is 0.77% short of its final value
at SAEN at ff with wcs passives, against 1%. The `prog_loop` bench now holds SL for 240 ns, WWL
for 100 ns after SL's enable falls and the next program 300 ns after it, as the sequencer does,
because SL takes up to 54 ns to rise through the slower pull-up gate and falls over up to 30 ns.
Its four runs in that record took 52 to 61 s each, four at a time on 8 cores.

## Layout

![drawn column](doc/squef_core_layout.png)

Every leaf block of the macro is drawn, each by its own short script under `layout/` that places
the kit's PCells in KLayout one device at a time and draws every wire. The scripts share the
helpers of `layout/squef_draw.py`, and `make layout` writes every GDS under `build/gds/`. Each drawn
block has its layout key in `signoff/squef.toml`, so every whole-macro run simulates its
extraction (capacitance only), and its own configuration of kind analog with DRC, LVS and one row on
the block alone. The whole-macro runs take Magic's netlist from `signoff extract` on the block's own
configuration with its parallel fingers (the same four nets, length and finger width) written as
one kit device of `ng` fingers by `scripts/merge_fingers.py` (`make merged`), which leaves 1,053 of
the 2,308 extracted transistors and every capacitor; signoff matches that netlist with the schematic
and with Magic's capacitance before it simulates it. The blocks' own configurations simulate Magic's
netlist as it is. The column picture is generated by `layout/plot_core.py` (`make layout-picture`).

| block | script | count | width by height | area, `BLOCK.area_um2` | own row (configuration) |
|---|---|---|---|---|---|
| `squef_core`, column 0 with VREF | `squef_core.py` | 1 | 169.0 by 107.5 um | 18174 um2 | `column` (`squef_core.toml`) |
| `squef_col`, columns 1 to 7 | `squef_col.py` | 7 | 152.5 by 107.5 um | 16402 um2 | `column` (`squef_col.toml`) |
| `squef_sldrv` | `squef_sldrv.py` | 8 | 138.9 by 37.0 um | 5140 um2 | `read_path`, `program_current` |
| `squef_rowdrv` | `squef_rowdrv.py` | 4 | 23.8 by 12.8 um | 306 um2 | `rwl_up`, `rwl_down`, `wwl_rise`, `wwl_fall` |
| `squef_ls` | `squef_ls.py` | 38 | 33.7 by 11.6 um | 393 um2 | `ls_delay`, `ls_forced` |
| `squef_cmp` | `squef_cmp.py` | 1 | 204.0 by 16.9 um | 3457 um2 | `cmp_own` |
| `squef_por` | `squef_por.py` | 1 | 91.3 by 24.2 um | 2210 um2 | `por_release` |

The blocks take 223,916 um2 in all (0.224 mm2) with the sequencer's 167.3 um square die from the
flow (28,000 um2), as `layout/floorplan.py` prints them from the blocks and flow of the local CI run
of 57e7d90.

![floorplan](doc/squef_floorplan.png)

`layout/floorplan.py` places the drawn blocks as the macro would be assembled, without routing
between them. The eight columns sit side by side over their SL drivers, and each column's SLEN and
SLREL shifters sit beside its driver. The row drivers, the detector (stood upright) and the
sequencer's die from the flow are placed to the left of the array. The compare and the other 22
shifters sit in a strip over the array, under the sequencer's top. With the blocks and flow of the
local CI run of 57e7d90 it gives 1471.9 by 173.8 um, 0.256 mm2, for the whole macro (0.247 mm2
before the SL driver was widened), against 0.0213 mm2 for the 32 bits of the reference design
(Design of Small-Area Dual-Port eFuse OTP Memory IP for Power ICs, section 2 and abstract) and the
plan's aim of 0.06 mm2 (0.08 mm2 at most). The former placement, with the compare and detector in a
row below the SL drivers and every shifter in a bank beside the row drivers, gave 0.311 mm2. The aim
can't be met by placement alone. The eight SL drivers (0.041 mm2, each with a 1000 um pull-up) and
the sequencer's die (0.028 mm2) together exceed it, and the columns (0.133 mm2) place their
flip-flop and resistor row beside their cells rather than below them. The miss is listed in
`signoff/pending`.

In the column, the four cells sit on the left on the bit-line trunk beside the VSSB trunk. The
flip-flop and VREF transistors form one row below a Metal3 routing channel, the resistor row lies
above the channel and the MIM capacitors over it. The eight BL-load units and the twelve
VREF-string units are one row of identical rppd units in one orientation, interleaved, with a dummy
at each end (columns 1 to 7 keep the eight load units between two dummies). The BL-load switch and
the VREF-string switch are drawn alike side by side. The StrongARM input pair is four halves in A B
B A order, and the two hold capacitors are four halves placed diagonally in a square. The StrongARM's
latch and input-pair nets take the lowest tracks of the channel, mirrored about a VSS track, and no
net that swings as the tail fires runs beside one held input alone (see the held-difference failure
note). The cells' area is marked as its own substrate tied to VSSB, so that LVS keeps VSS and VSSB
apart.

The program loop is drawn in Metal1 to Metal4 for 22 mA within the DC current densities of the kit's
technology LEF, which states no temperature, so the 125 C rating is not confirmed. In the SL driver
the pull-up's VPGM strips are Metal2 and its SL strips Metal4, leaving to buses on opposite sides,
with a VDD strip over the gates, so that SL and VPGM couple by 34 fF instead of 343 fF (see the
VPGM-coupling failure note). `scripts/program_loop.py` computes the loop's drawn resistance from the
GDS with the kit's sheet and cut resistances, here with the 1000 um pull-up:

| part of the loop, row 3 | typical | high values | high values, 125 C |
|---|---|---|---|
| drawn, SL driver to the column's VSS tap | 2.865 Ohm | 4.625 Ohm | 6.225 Ohm |
| SL strap along the column (array estimate) | 3.0 Ohm | | |
| array ground to the VSS tap past column 7 (array estimate) | 3.0 Ohm | | |
| VPGM rail from the header to column 7 (array estimate) | 1.1 Ohm | | |

signoff's drc check runs the kit's KLayout deck, which does not find a space too small between two
wide lines of one metal (rules M1.e, M1.f, Mn.e and Mn.f; `wide_space` in `signoff/pending`).
`scripts/wide_space.py` (`make wide-space`, run by `make test` before the sign-off) measures those
four rules on Metal1 to Metal5 of every drawn block with the kit's values and stops on any pair. The
finger strips of the program NMOS and of the SL driver's pull-down are 0.58 um stacks of Metal2 to
Metal4, 0.25 um apart, against the 0.24 um that Mn.e asks beside a line wider than 0.39 um.

The array schematic carries the drawn part at typical values as resistors beside the
capacitance-only extractions (2.72 Ohm on each SL and 0.89 Ohm in each column's return) with the
estimates of the wiring between blocks.

## Use

You need the IHP SG13G2 PDK in `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the d_cosim
Icarus shim (`ivlng`), Icarus Verilog 13 built with libvvp, Yosys, KLayout, Magic and Netgen, Python
3.11 with pytest, and the sign-off command `signoff`. The project's checks are judged by `signoff`:
its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the co-simulated sequencer, runs the typical program, verify and read sequence (bench `macro` at tt, about 2 minutes) and prints what it did: the row and word programmed, each programmed fuse's current, PFb's verdict, the word read back, the corner and where the waveforms lie |
| `make test` | what CI runs: the layout, the check of the space beside wide metal lines, the unit tests, the sequencer's synthesis check, and `signoff run` on every configuration in `signoff/` (`squef.toml` over every corner, and each drawn block's own configuration beside it), then `signoff/pending` |
| `make layout` | draws every block into `build/gds/` |
| `make wide-space` | measures the space beside wide metal lines in every drawn block (`scripts/wide_space.py`) |
| `make layout-picture` | writes `doc/squef_core_layout.png` from the drawn column |
| `make crossings` | runs the block benches at the crossings, outside CI, and writes `doc/crossings.md` |

`.ci/run` installs the packages and calls `make test`.

## Operating conditions

| quantity | range |
|---|---|
| VDD, fuse supply | 2.7 V to 3.6 V for read and verify, 3.6 V for programming |
| VDDC, core supply | 1.08 V to 1.32 V |
| temperature | -40 C to 125 C |
| clock | 50 MHz |

The kit's process specification (SG13G2 Process Specification, sections HV-NMOS and HV-PMOS) rates
the thick-oxide devices at a VGS of at most 3.3 V at 27 C, for gate lengths of at least 0.6 um
(NMOS) and 0.5 um (PMOS). At VDD above 3.3 V many of the macro's devices hold the full VDD across
their gates in standby, read and programming alike, which lies outside that rating; the
datasheet's section Gate-oxide rating lists them. RSTn must be low while VDDC ramps. Until VDDC reaches the detector's release, between 0.66 V and 0.99 V over the corners and at
least 85 mV above the level at which every shifter can take its input, `squef_por` holds PGMOK low,
which forces every level shifter into its safe state (word lines, SL drivers, header, loads,
precharge, SAEN and compare off). PGMOK falls again 13 to 27 mV below the release.

A normal read takes a capture clock and three more, with the loads on for 10 ns either side of SAEN,
and a verify takes one more develop clock. A verify of a row that PD does not hold first reads that
row into PD. After every program pulse BUSY stays high for eight clocks (160 ns) while the SL driver
lets SL down, and commands in that time are ignored.

## Bench times

The sign-off is budgeted in CPU time, user plus system, because a host may have only two cores and
CI is cut off at 120 minutes. The budget is 110 CPU-minutes for the 4-row configurations and 45 more
for the 16-row macro's, and `taskset -c 0,1 bash .ci/run` must finish within 100 minutes.

The local `.ci/run` of 57e7d90 on a clean clone (2026-12-25, empty HOME), restricted to two cores
with `taskset -c 0,1`, took 108.9 minutes of wall time and 213.4 CPU-minutes (`time` printed real
108m57s, user 211m48s and sys 1m38s) and exited 0. The same commit on all 8 cores (`time bash
.ci/run`, also on a clean clone with an empty HOME) took 32.2 minutes and 232.5 CPU-minutes (real
32m14s, user 230m47s, sys 1m44s) and exited 0. The clean-clone run of 5fa03ac on 8 cores
(2026-12-26, empty HOME), whose circuits, benches and configurations are those of 57e7d90, took 30.6
minutes and 222.9 CPU-minutes (real 30m38s, user 221m10s, sys 1m42s) and exited 0. The clean-clone
run of e5046fb on 8 cores (2026-12-26, empty HOME), with the program NMOS's and SL pull-down's
strips drawn 0.02 um narrower, took 38.4 minutes and 274.3 CPU-minutes (real 38m22s, user 272m16s,
sys 2m03s) and exited 0. On that host one read at tt, 2.7 V, -40 C, run again from the run folder,
took 28.7 and 31.1 CPU-seconds with the drawing before and 29.2 to 33.1 with this one, against the
22.9 s of the table below, so most of the rise is the host's. The 8-core run of
57e7d90 used more CPU than the two-core run because eight busy threads share the machine's cores and
caches. The clean-clone run of a47ddf8 made for the design review took 190 CPU-minutes on 8 cores
and 125.5 minutes on two. The former README's 249 CPU-minutes added up the wall times of runs made
in parallel. Both budgets are missed, and the miss is `ci_time` in `signoff/pending`. The attempts
to cut the reads and verifies are in the solver-settings failure note.

Each figure below is the CPU time, user plus system, of ngspice alone on one run of the bench at the
stated point, copied from a `signoff sim` run folder of 57e7d90 and run again under `/usr/bin/time`.
The command benches give the whole command's CPU. They were measured three at a time on six cores
beside the two-core CI run. CPU time depends on what runs beside a bench: the same read took 22.9 s
here and 30.6 s in an earlier measurement with every core busy. `signoff` adds its own work to each
configuration: matching each drawn block's extraction with its schematic, DRC and LVS, and the
planted faults' reruns.

| bench | runs in CI | point measured | CPU seconds a run | CPU-minutes in CI |
|---|---|---|---|---|
| `read` (read row, 2.5 V stretch, 100 mismatch samples) | 140 | tt, 2.7 V, -40 C | 22.9 | 53.5 |
| `verify` | 30 | tt, 2.7 V, -40 C | 49.8 | 24.9 |
| `macro` (five corners and the tap-select fault) | 6 | tt, 3.3 V, 27 C | 118.4 | 11.8 |
| `program` (with the fast-corner and abort rows) | 8 | ss, 3.6 V, 125 C | 85.0 | 11.3 |
| `blow` | 6 | ss, 3.6 V, 125 C | 75.2 | 7.5 |
| `brownout` | 2 | ss, 3.6 V, 125 C | 116.5 | 3.9 |
| `current` | 1 | tt, 3.3 V, 27 C | 55.0 | 0.9 |
| `standby` | 1 | ff, 3.6 V, 125 C | 38.7 | 0.6 |
| `coreoff` | 1 | ff, 3.6 V, 125 C | 32.6 | 0.5 |
| `powerup` | 6 | ff, 3.6 V, -40 C | 207.4 | 20.7 |
| `por` | 1 | sf, 3.6 V, -40 C | 1.6 | 0.0 |
| `sffv` | 100 | tt, 2.7 V, -40 C | 10.4 | 17.4 |
| `por_mc` (three rows) | 200 | tt, 2.7 V, 125 C | 2.8 | 9.3 |
| `sense_margin` | 20 | tt, 2.7 V, -40 C | 10.8 | 3.6 |
| `model`, command (five corners and the verify-tap fault) | 10 | tt | 78.5 | 13.1 |
| `logic`, command (with the logic fault) | 2 | no corners | 1.6 | 0.1 |
| `flow`, command | 1 | no corners | 148.3 | 2.5 |
| `column` (`squef_core.toml`) | 30 | tt, 2.7 V, -40 C | 18.0 | 9.0 |
| `column` (`squef_col.toml`) | 30 | tt, 2.7 V, -40 C | 21.9 | 10.9 |
| `sldrv` (`squef_sldrv.toml`) | 20 | tt, 2.7 V, -40 C | 5.0 | 1.7 |
| `rowdrv` (`squef_rowdrv.toml`) | 20 | tt, 2.7 V, -40 C | 0.8 | 0.3 |
| `ls_own` (`squef_ls.toml`) | 20 | tt, 2.7 V, -40 C | 1.8 | 0.6 |
| `cmp_own` (`squef_cmp.toml`) | 5 | tt, 2.7 V, -40 C | 5.7 | 0.5 |
| `por_own` (`squef_por.toml`) | 20 | tt, 2.7 V, -40 C | 1.4 | 0.5 |
| sum of the benches | | | | 205 |

`make wide-space` took 0.5 CPU-seconds for the seven drawn blocks as drawn now (user 0.44 s and sys
0.09 s under `/usr/bin/time`, one run on 2026-12-26).

## Repository

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit a file: the leaf blocks and the parents `squef_col`, `squef_core`, `squef_array`, `squef_top` |
| `rtl/` | the sequencer `squef_seq` and its co-simulation wrapper |
| `model/` | `squef_read`, the real-number model of the read path in SystemVerilog |
| `flow/` | the sequencer through the kit's stock OpenROAD flow: `run.sh`, its configuration and SDC |
| `benches/` | whole-macro decks, their shared rig in `benches/include/`, the drawn column's deck `column.sp`, and block benches in `benches/blocks/` |
| `layout/` | one script for each drawn block, their shared helpers `squef_draw.py`, the column picture's script and the floorplan |
| `scripts/squef_check.py` | reads a whole-macro run's waveforms and prints its errors, access time and fuse currents |
| `scripts/crossings.py` | runs the crossings and writes their record |
| `scripts/model_bench.py`, `logic_bench.py`, `flow_bench.py` | the command benches `model`, `logic` and `flow` |
| `scripts/squef_report.py` | the main job's summary |
| `scripts/datasheet.py` | fills the datasheet's tables from a sign-off run's values and draws its plots |
| `scripts/program_loop.py` | the program loop's drawn resistance from the GDS |
| `scripts/wide_space.py` | the space beside wide metal lines of the drawn blocks, which signoff's deck does not measure between two wide lines |
| `scripts/merge_fingers.py` | writes a block's extraction with its parallel fingers as multi-finger kit devices, for the whole-macro runs |
| `scripts/plot_powerup.py` | the power-up figure of the power-up failure note |
| `signoff/` | `squef.toml`, one configuration for each drawn block, the locked `squef.limits.toml` and `squef_core.limits.toml`, the drawn blocks' shared corners in `include/`, and `pending` |
| `crossings/` | the crossings' configuration, kept outside `signoff/` so that CI does not run it |
| `tests/` | unit tests of the scripts, the sequencer's testbenches around the model (`tests/logic`), the model's threshold harness (`tests/model`), the synthesis check (`tests/rtl`), and planted faults (`tests/faults`) |
| `doc/` | the design review table, the crossings record, the layout picture, and one note for each design failure met |

## Benches

Each whole-macro bench states the state of every fuse it uses. A fuse state is the `squef_fuse`
resistor in series with the drawn strip, set so that the pair totals the stated value at 27 C. A
fuse that blows does so after carrying 18 mA for 100 ns, near the strip's thermal time constant, and
its current then falls from 90% to 10% in 2.2 to 2.6 ns. Heat takes about 2.7 ns to cross the strip's
0.16 um of poly, and the link cannot open faster than its melt spreads, so the `blow` bench covers
the fastest blow that the strip allows. The
benches build the sequencer with a program pulse of 20 clocks (400 ns) instead of the product's 1000,
to keep the runs short while SL's rise of up to 60 ns stays out of the middle of the pulse, where the
selected current is judged. The `macro` bench programs with VDD stepped to 3.6 V whatever the corner's
supply, then verifies and reads at the corner's supply. Commands are set 2 ns after a clock edge, and
every command and clock input comes through 100 Ohm with 0.5 ns edges. The sequencer's outputs reach
the macro as the Thevenin equivalent of the kit's `sg13g2_buf_2` on VDDC (a 100 ps edge scaled by
VDDC through 1.2 kOhm); the power-up bench keeps the kit cells, because there VDDC ramps. Each DOUT
and PFb drives one `sg13g2_buf_1`, whose output is the sequencer's DQ input. In the `read` bench, which never loads
PD, the sequencer's DQ inputs are held low instead, because DOUT edges crossing the co-simulation's
input bridge while the flip-flops regenerate stopped some mismatch samples (see the mismatch
failure note).

The `read` and `verify` benches simulate the macro as `benches/include/top_banked.inc` draws it: the
circuit of `ip/squef_top.sp` with the 38 shifters and their core-side inverters grouped into three
banks by the operations that move them, `squef_lsread` (RWLEN, BL_PCG, BL_LOADB, SAEN),
`squef_lsprog` (WWLEN, SLEN, SLREL, PGMEN) and `squef_lscmp` (VSEL, CMPEN, PD). A normal read never
moves the program and compare banks, and a verify never moves the program bank, so the `read` bench
takes `held_lsprog.inc` and `held_lscmp.inc`, and the `verify` bench the first of them, in place of
those banks. Each holds the bank's outputs at their idle rails through the on-resistance of the
shifter's output device (1.5 kOhm to VSS, 2.5 kOhm to VDD). Every block that moves in a read stays
as its extraction, and `tests/test_banked_top.py` checks that the banked macro flattens to exactly
the product's instances. Every other whole-macro bench (macro, program, blow, brown-out, current,
standby, core-off, power-up) simulates `ip/squef_top.sp` itself, because the banked netlist's other
order of the same devices moved the power-up runs' solver stops (see the power-up failure note).

| bench | what it checks | figures |
|---|---|---|
| `macro` | programs bits 0 and 5 of row 1 (0x21; r1c0 blows to 9 kOhm, r1c5 only to 3 kOhm), the first command loading PD by a read of the intact row, then verifies it (PFb must fail on r1c5, the compare starting at a pass) and reads it back | `errors` |
| `read` | reads rows 1 and 2 (0xA5 and 0x5A of 5 kOhm and 100 Ohm) back to back, every SFF starting opposite to the first read, DOUT sampled just before the next sense | `errors`, `access_ns` (column 0) |
| `verify` | verifies row 2 (0xA4 of 9 kOhm) with PD empty, which must pass, then row 1 (r1c0 at 3 kOhm) while PD holds row 2, which must fail; each verify first reads its row into PD | `errors` (wrong verdicts) |
| `program` | programs r3c7, farthest from its SL driver and the VSS tap, with every fuse intact and none blowing; with `abort = 1` RSTn falls in the middle of the pulse | `isel_ma`, `iunsel_ua` |
| `blow` | programs r3c6, whose fuse blows to 3 kOhm 100 ns into the pulse, with every other fuse intact; the other fuses are judged from the word line's rise to 50 ns after it falls, and the run fails if the selected current does not fall below a tenth while SL rises | `iunsel_ua`, `iblow_ma`, `blow_fall_ns` |
| `brownout` | programs r3c7 with every fuse intact; ten clocks into the pulse VDDC falls to 0.4 V in 100 ns with RSTn high, so PGMOK alone ends the pulse; the other fuses are judged from the word line's rise to the end of the run | `iunsel_ua`, `sl_down` (SL came down through its driver while the header held VPGM, and ends low with the pull-up and header off and the pull-down on), `isel_ma` |
| `current` | reads the intact row every 100 ns and averages VDD current over reads 2 and 3 | `iavg_ma` |
| `standby` | idles after reset with the clock running | `istby_ua` |
| `coreoff` | VDD at the corner with VDDC at 0, every shifter latch started set | `ivdd_ua` |
| `powerup` | VDD then VDDC at 1 V/ms, then VDDC then VDD, with RSTn low and every shifter latch leaning to its unsafe state | `ifuse_max_ua` |
| `sffv` | one flip-flop with its cell and read path at the verify tap, VREF loaded by seven more; 9 kOhm must read 1 and 3 kOhm 0 | `errors` |
| `por_mc` | the power-on detector with the shifters it forces, VDDC ramped | `por_above_v`, `por_below_v`, `por_margin_v` |
| `model` (command) | block runs at the corner give the model's load and path resistances, tap ratios, offset and SAEN-to-DOUT delay; eight columns on one VREF, three rounds of eight fuse values, give the transistors' read and verify thresholds; the model in Icarus gives its own | `rth_err_pct`, `rth_read_kohm`, `rth_verify_kohm` |
| `logic` (command, no corners) | the sequencer around the model in Icarus: read, verify, program with PD loaded after reset, RD and PGM together, commands during BUSY, reset in every state, and the reset test | `failures`, `reset_unknown` |
| `flow` (command, no corners) | `flow/run.sh` takes the sequencer through the stock ORFS flow at 50 MHz; OpenSTA times the routed block at the kit's slow and fast Liberty with a 5% derate | `route_violations`, `setup_slack_ns`, `hold_slack_ns` |
| `column` (`squef_core.toml`) | the drawn column alone, its ports driven through copies of the shifters' and RWL driver's output stages, SL through a 48 um NMOS, VREF loaded by seven more flip-flops: 5 kOhm and 100 Ohm at the read tap, 9 kOhm and 3 kOhm at the verify tap | `errors` |
| `column` (`squef_col.toml`) | the same for a drawn column 1 to 7, with the VREF generator as schematic | `errors` |
| `sense_margin` | the drawn column verifies an intact cell at the verify tap and then reads a 3 kOhm cell at the read tap, with seven more flip-flops on VREF; the flip-flop's held input difference is taken as SAEN isolates it and where the latch outputs are VDD/4 apart | `share` (the smaller of the two senses) |
| `sldrv` (`squef_sldrv.toml`) | the drawn SL driver: the read path through a read NMOS and the pull-down at 2.7 V, and the program current into a 100 Ohm fuse through a program NMOS at 3.6 V, with the header's on-resistance | `rread_ohm`, `isl_ma` |
| `rowdrv` (`squef_rowdrv.toml`) | the drawn row driver into eight read and eight program gates and the word-line wire | RWL rise and fall, WWL rise and fall times |
| `ls_own` (`squef_ls.toml`) | the drawn shifter from a kit buffer and inverter into a row driver, and its forcing by PGMOK | `tpd_ns`, `forced` |
| `cmp_own` (`squef_cmp.toml`) | the drawn compare, leg 7 through its four PD and Q pairs while the other legs match | `errors` |
| `por_own` (`squef_por.toml`) | the drawn detector with VDDC ramped, its release against the shifters' take-over level and 1.08 V | `margin_v` |

The planted faults are patches under `tests/faults/`, each applied by signoff to a copy:

| patch | slip | must fail |
|---|---|---|
| `vref_select_swapped.patch` | the two tap-select lines crossed at the array | function_tt |
| `read_tap_on_s3.patch` | the drawn read-tap wire one string node too high | LVS of the drawn column |
| `verify_tap_on_s4.patch` | the verify-tap gates on S4 instead of S5 in `squef_vref` | model_verify |
| `pd_load_skips_row_0.patch` | PD's load decided by the row address alone, so row 0 is never read into PD after reset | logic_bench |
