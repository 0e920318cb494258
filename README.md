# SQUEF

SQUEF is a 32-bit eFuse one-time-programmable macro for IHP SG13G2. It holds the trim bits of a radio
transceiver's bias and reference circuits. The array has 4 rows by 8 columns of dual-port cells, each
a drawn rsil fuse strip with a wide program NMOS and a narrow read NMOS. Every bit line is sensed
against one shared reference by a StrongARM sense flip-flop, with no reference of its own. The
reference generator is a tapped rppd string that switches between a read tap (1.6 kOhm) and a
stricter program-verify tap (5.7 kOhm), and a dynamic compare turns the eight results and the
program data into the pass/fail flag PFb. A SystemVerilog sequencer in the 1.2 V core domain times
every operation from a 50 MHz clock. The fuse supply VDD is 2.7 V to 3.6 V, programming is done at
3.6 V, and the temperature range is -40 C to 125 C.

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

Every figure below comes from a whole-macro transient of the schematic (every analog block as
transistors, with estimated wire loads and the sequencer co-simulated in Icarus). No layout is drawn
yet, so no figure comes from an extracted netlist, and the real-number model is not built.
All figures are from the CI run of commit 9942b31 (`bash .ci/run` on a clean clone, 2026-12-23), on the schematic.

| row | figure | limit | worst | where | status |
|---|---|---|---|---|---|
| function_tt, function | `macro.errors`, program 0xA5, verify, read | 0 bits | 0 | every corner | met |
| read | `read.errors`, 5 kOhm reads 1, 100 Ohm reads 0 | 0 bits | 0 | 5 corners x 2.7, 3.3, 3.6 V x -40, 125 C | met |
| verify | `verify.errors`, 9 kOhm passes, 3 kOhm fails | 0 verdicts | 0 | 5 corners x 2.7, 3.3, 3.6 V x -40, 125 C | met |
| access | `read.access_ns`, RD to DOUT0 | at most 100 ns | 63.6 ns (least 60.4) | ss, 2.7 V, 125 C | met |
| program_selected | `program.isel_ma`, r3c7 | at least 20 mA | 22.57 mA (29.05 cold) | ss, 3.6 V, 125 C | met |
| program_unselected | `program.iunsel_ua`, 31 other fuses while WWL is up | at most 100 uA | 83.9 uA (49.1 hot), at the WWL and SL edges | ss, 3.6 V, -40 C | met |
| mismatch | `read.errors`, 50 fixed-seed samples | 0 bits | 0 | tt, 2.7 V, -40 and 125 C | met |
| read_current | `current.iavg_ma` | at most 2.5 mA | 1.83 mA | tt, 3.3 V, 27 C | met |
| standby | `standby.istby_ua` | at most 2 uA | 0.536 uA | ff, 3.6 V, 125 C | met |
| powerup (own row) | `powerup.ifuse_max_ua` | at most 100 uA | 14.9 uA in the 2 of 6 runs that finish | ff, ss, sf at 3.6 V, -40 and 125 C | open: 4 runs stop in ngspice |
| powerup_forced (own row) | `por.ls_forced_ok` | 1 | 1 (forced off in 0.88 ns) | sf, 3.6 V, -40 C | met |
| read_2v5 (stretch) | `read.errors` at 2.5 V | 0 bits | 0 | every corner, -40 and 125 C | met |
| access_50ns (stretch) | `read.access_ns` | at most 50 ns | 63.6 ns | ss, 2.7 V, 125 C | missed, needs half-clock phases |
| model, logic_bench, logic_reset, flow_* | | | | | not built |

Block benches run by hand with `signoff sim` (schematic, one run each) gave these design figures:
read threshold 1.35 to 1.70 kOhm and verify threshold 4.99 to 6.10 kOhm over the five corners
(`sff_read`), SFF offset sigma at most 7.3 mV (`sff_offset`, 20 samples at ff), shifter delay 1.48 ns
at sf, -40 C, VDDC 1.08 V and VDD 3.6 V (`ls`), and a read path of 70.6 Ohm at ss, 2.7 V, -40 C and
131 Ohm at 125 C (`fuse_read`).

The open items, with each unmet figure, are listed in `signoff/pending`, which `make test` prints.

## Use

You need the IHP SG13G2 PDK in `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the d_cosim
Icarus shim (`ivlng`), Icarus Verilog 13 built with libvvp, Yosys, Python 3.11 with pytest, and the
sign-off command `signoff`. The project's checks are judged by `signoff`: its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the co-simulated sequencer and runs the typical program, verify and read sequence (bench `macro` at tt), printing its error count |
| `make test` | what CI runs: the unit tests, the sequencer's Icarus tests, and `signoff run signoff/squef.toml` over every corner, then `signoff/pending` |

`.ci/run` installs the packages and calls `make test`.

## Operating conditions

| quantity | range |
|---|---|
| VDD, fuse supply | 2.7 V to 3.6 V for read and verify, 3.6 V for programming |
| VDDC, core supply | 1.08 V to 1.32 V |
| temperature | -40 C to 125 C |
| clock | 50 MHz |

Note that 3.6 V is above the 3.3 V gate-source rating of the kit's HV devices, and every HV device
in the macro can see the full VDD across its gate while programming. RSTn must be low while VDDC
ramps. Until VDDC is above about 0.9 V, `squef_por` holds PGMOK low, which forces the WWL, SL and
header shifters off.

## Bench times

Each figure is the mean wall time of one run in the CI run of commit 9942b31 (`bash .ci/run` on a clean clone, 2026-12-23), with eight runs sharing eight cores.
The whole `signoff run` took 46 minutes there and `.ci/run` 50 minutes, against an aim of 30.
The `macro`, `verify`, `read` and `current` runs are above the plan's 60 s for a whole-macro run.

| bench | runs | seconds a run |
|---|---|---|
| `read` (with the 100 mismatch samples and the 2.5 V stretch) | 140 | 104 |
| `verify` | 30 | 178 |
| `macro` | 5 | 332 |
| `program` | 2 | 98 |
| `current` | 1 | 120 |
| `standby` | 1 | 35 |
| `powerup` | 6 | 23 (stopped runs included) |
| `por` | 1 | 1 |
| fault `vref_select_swapped` (reruns `macro` at tt) | 1 | 199 |

## Repository

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit a file: the leaf blocks and the parents `squef_col`, `squef_core`, `squef_array`, `squef_top` |
| `rtl/` | the sequencer `squef_seq` and its co-simulation wrapper |
| `benches/` | whole-macro decks (`macro`, `read`, `verify`, `program`, `current`, `standby`, `powerup`), their shared rig in `benches/include/`, and block benches in `benches/blocks/` |
| `scripts/squef_check.py` | reads a whole-macro run's waveforms and prints its errors, access time and fuse currents |
| `signoff/` | `squef.toml`, the locked `squef.limits.toml`, and `pending` |
| `tests/` | unit tests of the checks, the sequencer's Icarus tests (`tests/rtl`), and planted faults (`tests/faults`) |
| `doc/` | the design review table and one note for each design failure met |

## Benches

Each whole-macro bench states the state of every fuse it uses. A fuse state is the `squef_fuse`
resistor in series with the drawn strip, set so that the pair totals the stated value at 27 C. The
benches build the sequencer with a program pulse of 10 clocks (200 ns) instead of the product's 1000,
to keep the runs short. The `macro` bench programs with VDD stepped to 3.6 V whatever the corner's
supply, then verifies and reads at the corner's supply. Commands are set 2 ns after a clock edge, and
every command and clock input comes through 100 Ohm with 0.5 ns edges. The sequencer's outputs reach
the macro through the kit's `sg13g2_buf_2` cells on VDDC, and each DOUT and PFb drives one
`sg13g2_buf_1`.

| bench | what it checks | figures |
|---|---|---|
| `macro` | programs 0xA5 into row 1 (blown fuses go to 9 kOhm, r1c5 only to 3 kOhm), verifies it (PFb must fail on r1c5) and reads it back (0xA5) | `errors` |
| `read` | reads rows 1, 2 and 1 (0xA5 and 0x5A of 5 kOhm and 100 Ohm) back to back, each bit after its opposite, DOUT sampled just before the next sense | `errors`, `access_ns` (column 0) |
| `verify` | loads PD by a read of each row (a program command with DIN 0), then verifies a row of 9 kOhm fuses (must pass) and a row with one 3 kOhm fuse (must fail) | `errors` (wrong verdicts) |
| `program` | programs r3c7, farthest from its SL driver and the VSS tap, with every fuse intact and none blowing | `isel_ma`, `iunsel_ua` |
| `current` | reads the intact row every 100 ns and averages VDD current over reads 2 to 4 | `iavg_ma` |
| `standby` | idles after reset with the clock running | `istby_ua` |
| `powerup` | VDD then VDDC at 1 V/ms, then VDDC then VDD, with RSTn low | `ifuse_max_ua` |
