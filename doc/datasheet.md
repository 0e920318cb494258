# SQUEF datasheet

SQUEF is a 32-bit eFuse one-time-programmable memory for IHP SG13G2. It holds 4 words of 8 bits, the
trim bits of a radio's bias and reference circuits. Each bit is an rsil fuse strip that reads about
100 Ohm intact and is blown to several kOhm by a program current of about 25 mA from a 3.6 V supply.
A read compares every bit line of the selected row with one shared reference, and a program-verify
read compares it with a stricter reference, so a fuse that is blown only part of the way fails a
verify made while the program-data register PD still holds the programmed row, before it can read
wrong later. A sequencer in the 1.2 V core domain times every operation from the core clock, so you
drive the macro with single-clock commands.

## Block diagram

```
 VDDC domain                    |  VDD domain
 CLK RSTn RD PGM TM_EN A DIN    |
        |                       |               RWL[3:0] WWL[3:0]
  +-----------+  RWLEN WWLEN   LS  +----------+---------------+
  | sequencer |---------------|-->| row drv  |               v
  | PD latch  |  SLEN SLREL   LS  +----------+  SL[7:0]  +------------------+
  |           |---------------|-->| SL drv   |---------->| 4 x 8 fuse cells |
  |           |  BL_PCG BL_LOADB SAEN VSEL   +-----------+                  |
  |           |---------------|-->-------------------+   +--------+---------+
  |           |  PD CMPEN     LS  +---------+        |            | BL[7:0]
  +-----------+---------------|-->| compare |        v            v
        ^  DOUT[7:0] PFb        | |         |<-Q--+-------------------+   +------+
        +-----------------------|-|         |     | 8 sense flip-flops |<--| VREF |
                                | +---------+     +-------------------+   +------+
```

LS marks the level shifters from the core domain to VDD. The power-on detector holds every shifter
in its safe state until VDDC is up.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | | fuse and analog supply, 2.7 V to 3.6 V, 3.6 V while programming |
| VDDC | supply | | core supply, 1.08 V to 1.32 V |
| VSS | supply | | ground |
| CLK | in | VDDC | core clock, 50 MHz |
| RSTn | in | VDDC | reset, active low, released synchronously |
| RD | in | VDDC | read command, taken on the first rising CLK edge that sees it high |
| PGM | in | VDDC | program command, as RD |
| TM_EN | in | VDDC | with RD, a program-verify read |
| A[4:0] | in | VDDC | A[4:3] selects the row, A[2:0] the bit to program |
| DIN | in | VDDC | with PGM, 1 programs the addressed bit |
| DOUT[7:0] | out | VDDC | the word read |
| PFb | out | VDDC | verify result, 1 passes |
| BUSY | out | VDDC | high while an operation runs; commands are ignored |

## Operating conditions

| quantity | min | max |
|---|---|---|
| VDD, read and verify | 2.7 V | 3.6 V |
| VDD, programming | 3.6 V | 3.6 V |
| VDDC | 1.08 V | 1.32 V |
| temperature | -40 C | 125 C |
| CLK | | 50 MHz |

Hold RSTn low while VDDC ramps.

### Gate-oxide rating

The kit's process specification (SG13G2 Process Specification, Rev. 1.2, sections 2.4 HV-NMOS and
2.5 HV-PMOS) rates the thick-oxide devices at a VGS of at most 3.3 V at 27 C, for gate lengths of at
least 0.6 um (HV-NMOS) and 0.5 um (HV-PMOS). Every analog device of the macro is thick-oxide, and
most are 0.45 um (NMOS) and 0.4 um (PMOS) long, shorter than the lengths that the rating covers.
The table lists, from the schematics, the device classes that hold more than 3.3 V across the gate
when VDD is at 3.6 V, the top of both the read range and the program supply.

| operation at VDD = 3.6 V | devices with the full VDD across the gate |
|---|---|
| standby | in every CMOS gate on VDD, the conducting device of each stage (shifter latches and outputs, row-driver and SL-driver logic, the flip-flops' enable chain, output inverters and NAND latches, the compare's latch, the detector's output stages); the StrongARM reset devices; the SL pull-down (48 um NMOS, gate at VDD) |
| read and verify | as in standby, and in turn the selected row's read NMOS and RWL driver, the bit-line precharge, load and VREF string switches, the StrongARM tail and input isolation gates, and the tap-select gates |
| programming | as in standby, and the selected row's program NMOS (160 um, WWL at VDD), the selected SL driver's pull-up (gate at VSS, source on VPGM), the program header and the WWL driver |

These stresses lie outside the kit's rating. At VDD of 3.3 V or less every gate stays within the
stated VGS, although the short gate lengths are still not covered. The datasheet gives no lifetime
figure at 3.6 V, because the kit gives no rating from which to derive one.

## Operation

Commands are sampled on the rising edge of CLK, and each must be high for one clock and low again
before the next. A command that arrives while BUSY is high is lost.

### Read

A read takes four clocks. The sequencer precharges the bit lines and VREF for one clock, turns the
bit-line loads and the VREF string on for the second half of that clock, and raises SAEN at the start
of the next. The loads turn off half a clock after SAEN, the word line half a clock after them. DOUT
holds the previous word until SAEN, changes within a few ns after it, and is valid from the access
time below until the next read. BUSY falls one clock after SAEN falls, when DOUT is long valid.

### Program and verify

PGM with DIN = 1 programs one bit. The sequencer first loads its program-data register PD by a read
of the addressed row, unless PD already holds that row. It then raises the row's program word line,
the column's SL driver and the program header for the pulse (1000 clocks, 20 us), releases the SL
driver first and the word line and header five clocks later, once SL has come down through the
driver's slow pull-up gate, and holds BUSY for eight more clocks while SL discharges.

RD with TM_EN = 1 verifies the row at the stricter tap and compares the eight bits with PD. A
verify develops one clock longer than a read. PFb is driven during the clock after SAEN and is valid
when BUSY falls. Sample it there: at the start of a failing verify PFb can read as a pass for about
a nanosecond. A verify of a row that PD does not hold first reads that row into PD, so the compare
never judges one row against another row's data. Such a verify compares the row with its own read,
so it fails a fuse between the two thresholds but passes one that still reads 0. Verify a programmed
row before programming another row, resetting the macro or removing power.

## Electrical characteristics

The figures below are the sign-off run's own. Each table names the run that made it, and its
"simulated" column says what the row's bench simulates, taken from the bench's deck and the drawn
blocks' layout keys in the configuration. "Every drawn block extracted" means that every drawn block
is its extraction (capacitance only, parallel fingers written as multi-finger devices), while the
fuses, the sequencer's output buffers and the wiring between blocks are schematic or estimates. The
read and verify benches hold the shifters that those operations never move at their idle rails,
which the column names as held idle.

### Access time

<!-- begin generated: access -->
<!-- Generated by scripts/datasheet.py from the values of the local CI run of e5046fb. -->
| corner | 2.7 V, -40 C | 2.7 V, 125 C | 3.3 V, -40 C | 3.3 V, 125 C | 3.6 V, -40 C | 3.6 V, 125 C |
|---|---|---|---|---|---|---|
| tt | 47.53 | 51.05 | 45.87 | 48.84 | 45.39 | 48.1 |
| ss | 49.81 | 53.51 | 48.1 | 51.13 | 47.61 | 50.45 |
| ff | 46.09 | 49.36 | 44.63 | 47.39 | 44.19 | 46.73 |
| sf | 47.65 | 51.19 | 46.16 | 49.13 | 45.72 | 48.49 |
| fs | 47.69 | 51.26 | 45.94 | 48.84 | 45.43 | 48.13 |

RD to valid DOUT in ns, bench `read` (every drawn block extracted, squef_lscmp and squef_lsprog held idle).
<!-- end generated -->

### Supply current

`read_current` is the average VDD current while one row is read every 100 ns, `standby` the VDD
current idle with the clock running, and `core_off` the VDD current with VDDC at 0 V.

<!-- begin generated: supply -->
<!-- Generated by scripts/datasheet.py from the values of the local CI run of e5046fb. -->
| row | corner | conditions | value | simulated |
|---|---|---|---|---|
| read_current | tt | temp 27, vdd 3.3 | 0.9442 mA | every drawn block extracted |
| standby | ff | temp 125, vdd 3.6 | 0.9337 uA | every drawn block extracted |
| core_off | ff | temp 125, vdd 3.6 | 0.3397 uA | every drawn block extracted |
<!-- end generated -->

### Programming

`program_selected` is the current in the programmed fuse, the other rows the largest current in any
other fuse during the pulse: with RSTn falling in the middle of it for `program_abort`, with the
programmed fuse blowing to 3 kOhm for `program_blow`, and with VDDC falling to 0.4 V in the middle
of it for `program_brownout`.

<!-- begin generated: program -->
<!-- Generated by scripts/datasheet.py from the values of the local CI run of e5046fb. -->
| row | corner | conditions | value | simulated |
|---|---|---|---|---|
| program_selected | ss | temp -40, vdd 3.6 | 29.77 mA | every drawn block extracted |
| program_selected | ss | temp 125, vdd 3.6 | 22.45 mA | every drawn block extracted |
| program_unselected | ss | temp -40, vdd 3.6 | 43.83 uA | every drawn block extracted |
| program_unselected | ss | temp 125, vdd 3.6 | 25.07 uA | every drawn block extracted |
| program_unselected_fast | ff | temp -40, vdd 3.6 | 54.24 uA | every drawn block extracted |
| program_unselected_fast | ff | temp 125, vdd 3.6 | 29.63 uA | every drawn block extracted |
| program_unselected_fast | fs | temp -40, vdd 3.6 | 49.85 uA | every drawn block extracted |
| program_unselected_fast | fs | temp 125, vdd 3.6 | 26.55 uA | every drawn block extracted |
| program_abort | ss | abort 1, temp -40, vdd 3.6 | 43.83 uA | every drawn block extracted |
| program_abort | ss | abort 1, temp 125, vdd 3.6 | 17.38 uA | every drawn block extracted |
| program_blow | ss | temp -40, vdd 3.6 | 71.22 uA | every drawn block extracted |
| program_blow | ss | temp 125, vdd 3.6 | 53.51 uA | every drawn block extracted |
| program_blow | ff | temp -40, vdd 3.6 | 77.08 uA | every drawn block extracted |
| program_blow | ff | temp 125, vdd 3.6 | 44.01 uA | every drawn block extracted |
| program_blow | fs | temp -40, vdd 3.6 | 73.73 uA | every drawn block extracted |
| program_blow | fs | temp 125, vdd 3.6 | 48.48 uA | every drawn block extracted |
| program_brownout | ss | temp -40, vdd 3.6 | 43.83 uA | every drawn block extracted |
| program_brownout | ss | temp 125, vdd 3.6 | 17.8 uA | every drawn block extracted |
<!-- end generated -->

### Mismatch

Fixed-seed samples at typical process and 2.7 V, at -40 C and 125 C: `mismatch` counts wrong reads
of 5 kOhm and 100 Ohm, `mismatch_verify` wrong verify decisions of one flip-flop on 9 kOhm and 3 kOhm,
and `por_mismatch` is the power-on detector's margin above the level shifters' working level and
below 1.08 V. `por_mismatch_low` and `por_mismatch_high` judge each side of that window at 50 mV,
at fs, 2.7 V, -40 C and at ss, 3.6 V, -40 C, where the corner runs put each side nearest its bound.

<!-- begin generated: mismatch -->
<!-- Generated by scripts/datasheet.py from the values of the local CI run of e5046fb. -->
| row | samples | without a value | least | greatest | simulated |
|---|---|---|---|---|---|
| mismatch | 100 | 0 | 0 | 0 bits | every drawn block extracted, squef_lscmp and squef_lsprog held idle |
| mismatch_verify | 100 | 0 | 0 | 0 bits | extracted squef_sldrv |
| por_mismatch | 100 | 0 | 0.06565 | 0.1174 V | extracted squef_ls, squef_por |
| por_mismatch_low | 50 | 0 | 0.0615 | 0.09976 V | extracted squef_ls, squef_por |
| por_mismatch_high | 50 | 0 | 0.07031 | 0.1055 V | extracted squef_ls, squef_por |
<!-- end generated -->

### Thresholds

The read and verify threshold resistances are where the decision flips. The figures below and the
real-number model are the schematic column's: the model's threshold is compared with the schematic
transistors' at each corner. The drawn column, extracted, flips at a higher resistance at both taps,
which the model does not follow within its 15%.

<!-- begin generated: model -->
<!-- Generated by scripts/datasheet.py from the values of the local CI run of e5046fb. -->
| row | corner | conditions | value | simulated |
|---|---|---|---|---|
| model | tt |  | 0.6232 % | schematic |
| model | ss |  | 0.9634 % | schematic |
| model | ff |  | 0.5338 % | schematic |
| model | sf |  | 0.3428 % | schematic |
| model | fs |  | 0.9876 % | schematic |
| model_read | tt |  | 1.522 kOhm | schematic |
| model_read | ss |  | 1.67 kOhm | schematic |
| model_read | ff |  | 1.367 kOhm | schematic |
| model_read | sf |  | 1.336 kOhm | schematic |
| model_read | fs |  | 1.682 kOhm | schematic |
| model_verify | tt |  | 5.575 kOhm | schematic |
| model_verify | ss |  | 6.06 kOhm | schematic |
| model_verify | ff |  | 5.089 kOhm | schematic |
| model_verify | sf |  | 5.005 kOhm | schematic |
| model_verify | fs |  | 6.111 kOhm | schematic |
<!-- end generated -->

## Plots

The plots are drawn by scripts/datasheet.py from the same run: the read plot from the column bench at
tt, 3.3 V and 125 C on the extracted column, the program plot from the program bench at ss, 3.6 V and
125 C, and the thresholds from the model bench.

![bit line and VREF](datasheet_read.png)

![program pulse](datasheet_program.png)

![thresholds](datasheet_thresholds.png)

![drawn column](squef_core_layout.png)
