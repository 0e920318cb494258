Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone, by
working concrete cases through it by hand. A second reading of the plan added the power-up case (row
14), the review of the first cut added rows 15 to 24, drawing the column added row 25, the crossings
and the CI run after them added rows 26 and 27, the work on CI's time added rows 28 and 29, the
review of the drawn column added rows 30 to 33, the plan's 16-row section added rows 34 to 40, the
review of the drawn macro added rows 41 to 52, a reading of the datasheet against the drawn
macro added row 53, and a check of the drawn blocks against the kit's wide-line space rules added
row 54. Each finding is listed with its failing case, its severity, the fix that the
design carries, and the test or run that covers it in this repository. A run named as ``bench`` at a
corner is a bench of ``signoff/squef.toml``; ``make test`` runs every one of them. Figures given as
"in the runs made while designing" come from single ``signoff sim`` runs on the schematic; the
README gives the CI run's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PMOS-input StrongARM outputs rest low, and a NAND SR latch with both inputs low forces
       Q and Qb high. Once SAEN falls a 100 Ohm cell reads 1, and every XOR leg of the compare
       conducts, so PFb fails with 9 kOhm cells.
     - blocks read and verify
     - An inverter on each StrongARM output ahead of the NAND latch (``squef_sff``).
     - ``read`` bench at every corner: every bit is read after its opposite, and DOUT is sampled
       just before the next sense operation, long after SAEN has fallen.
   * - 2
     - Program loop over budget: at ss, 3.6 V and 125 C a 127 Ohm fuse and three 17 Ohm switches give
       20.2 mA with no strap and 19.7 mA with 5 Ohm of wiring.
     - blocks program_selected
     - Strip shortened to about 40 Ohm as drawn. Program NMOS, SL PMOS and header sized for a loop
       of at most 164 Ohm.
     - ``program`` bench at ss, 3.6 V, -40 C and 125 C, programming r3c7 (farthest from the SL
       driver and the VSS tap), with the SL strap and the VSS rail as kit ``Rparasitic`` resistors.
   * - 3
     - With 2 kOhm units the verify tap gives 3.57 kOhm at bcs and -40 C (a 3 kOhm cell can pass) or
       8.98 kOhm at wcs and 125 C (a 9 kOhm cell fails). One replica cancels the read path at one
       tap only.
     - risks verify
     - Twelve 1 kOhm rppd units over an eight-unit BL load, with taps at 1.6 and 5.7 kOhm. The read
       path is kept small instead of replicated.
     - ``verify`` bench at every corner, at 2.7, 3.3 and 3.6 V and at -40 and 125 C.
       Block bench ``sff_read`` gives both thresholds at each corner.
   * - 4
     - The level shifter's worst case was placed at ss, but at sf, -40 C, VDD 3.6 V and VDDC 1.08 V
       the PMOS latch is 1.5 times stronger than at ss while the cold NMOS has about 0.2 V of
       overdrive.
     - risks read, verify, access
     - Shifter delay budgeted at sf, -40 C, 3.6 V, 1.08 V, with input NMOS near 2 um against long,
       weak latch PMOS.
     - ``read`` rows at sf with 3.6 V and -40 C. Block bench ``ls`` at the crossings of
       ``make crossings`` (doc/crossings.md): at most 2.16 ns against 5 ns.
   * - 5
     - The whole-sequence bench programmed at the corner's own supply, 2.7 V at sf and 125 C, where
       about 15 mA flows, below any honest blow level, so programmed bits read 0.
     - blocks function
     - The ``macro`` bench programs with VDD at 3.6 V and returns to the corner's supply to verify
       and read. The fuse model blows at 18 mA held for 100 ns.
     - ``macro`` bench at every corner (rows function_tt and function).
   * - 6
     - With VDD at 3.6 V and VDDC at 0 every level shifter settles by mismatch, so some WWL, SL and
       the header can be on together for milliseconds and blow a fuse.
     - product fault outside the rows
     - ``squef_por`` holds PGMOK low until VDDC is up, and PGMOK low forces the WWL, SL and header
       shifters off. RSTn is low while VDDC ramps.
     - ``powerup`` bench, both supply orders, every fuse under 100 uA (the project's row powerup).
   * - 7
     - PD knows only the current session: after a reset, programming bit 5 of a row whose bits 0 and
       1 were blown earlier gives PD of 0x20 while the verify read gives 0x23, so PFb fails a good
       row.
     - wrong verify result
     - The first program command to a row loads PD by a normal read of that row, then each command
       ORs DIN into PD.
     - Icarus test ``tests/logic/tb_pd_reset.sv`` (bench ``logic``) (row 2 with bits 0 and 1 blown, PGM of bit 5 after a
       reset gives PD of 0x23 and a passing verify), run by ``make test``. The ``macro`` and
       ``verify`` benches load PD by a read before each first program command to a row.
   * - 8
     - WWL is high in all eight cells of the selected row. Seven SLs held at the SL drivers' VSS while
       20 mA returns through the array's VSS put 17 mV across unselected fuses, enough for 100 uA.
     - risks program_unselected
     - The seven unselected SL drivers release while WWL is high.
     - ``program`` bench, with the VSS rail modelled as resistors (row program_unselected).
   * - 9
     - Standby left out the level shifters: about 29 shifters with 5 um input NMOS off at full VDD
       leak 1.6 to 3.0 uA at ff, 125 C.
     - risks standby
     - Shifter input NMOS near 2 um and an off-width budget. An operating point of the kit's models at
       ff, 125 C gives about 0.12 nA per um of HV NMOS and 0.25 nA per um of HV PMOS, far below the
       plan's figures, so all 38 shifters are kept.
     - ``standby`` bench at ff, 3.6 V, 125 C (row standby).
   * - 10
     - CI time was about twice the plan's figure.
     - risks the CI time limit
     - Benches build the sequencer with PGM_CYCLES of 10. Each bench is timed once and a
       whole-macro run is kept short.
     - The README's table of bench times and CI's total.
   * - 11
     - A verify at 3.6 V, bcs and -40 C with a 9 kOhm cell puts BL at 2.0 V, above the budgeted
       input common mode of 1.6 V.
     - inconsistency
     - SFF input range of 0.03 V to 2.1 V.
     - Block bench ``sff_read`` in verify at fs (3.6 V, -40 C, bcs) and at the crossings of
       ``make crossings`` (doc/crossings.md), every decision right; ``verify`` bench at every corner.
   * - 12
     - With whole-clock phases SAEN comes 60 ns after an RD that arrives just after an edge, so the
       50 ns access is out of reach.
     - stretch only
     - Stated. The stretch needs half-clock phases.
     - Stretch row access_50ns, printed.
   * - 13
     - The process gives 3.3 V as the VGS maximum of its HV devices, and programming is at 3.6 V.
     - datasheet note
     - Stated with the operating conditions.
     - README, Operating conditions.
   * - 14
     - At sf, -40 C, with VDD at 3.6 V and VDDC at 0, shifter latches can power up on. If
       ``squef_por`` only gated their outputs and released at 0.9 V, below the shifters' own
       working level, a wrong latch could persist and pass program current.
     - product fault outside the rows
     - PGMOK low forces the WWL, SL and header shifter latches themselves off, so they start from a
       known state when PGMOK rises.
     - Row powerup_forced (block bench ``por`` at sf, -40 C, 3.6 V): a WWL shifter started set with
       ``.ic`` is forced off in 0.9 ns and stays off through a 1 V/ms VDDC ramp. ``powerup`` bench at
       sf, 3.6 V and -40 C.
   * - 15
     - Four of six power-up runs stopped with 'timestep too small' as VDD passed 0.3 to 0.7 V, with
       strip current above jmax in the stalled steps.
     - risks the powerup row
     - The jmax currents were only in rejected Newton iterates (jmax is about 2 mV across the strip).
       At low VDD the SLs floated, because the SLREL shifters were free and the pull-down waited on
       SL. Every shifter is now forced by PGMOK, a forced shifter holds its EN node, and the SL
       pull-down no longer waits on SL alone. The bench holds the sequencer's reset levels, places
       step breakpoints at the ramps and runs at reltol 1e-4.
     - Row powerup: all six runs finish with a charge tolerance of 0.1 fC, at most 0.444 uA (ff,
       -40 C, local CI run of 3a8cb39); the attempts are in the power-up failure note.
   * - 16
     - Unselected fuses reached 84 to 90 uA at the WWL and SL edges at every corner.
     - risks program_unselected
     - Slower WWL final stage (2 um over 1 um) and slower SL pull-up gate. With the SL driver drawn,
       its pull-up gate's pull-up is 0.3/0.8 um and the sequencer holds WWL for five clocks after
       SL's enable falls, so SL falls through the loop before WWL lets go (SL-driver VPGM-coupling
       failure note).
     - Rows program_unselected (ss) and program_unselected_fast (ff, fs), ``program`` bench at 3.6 V,
       -40 and 125 C, on every extraction: at most 43.42 uA (ss) and 51.90 uA (ff, -40 C) in the
       local CI run of 3a8cb39.
   * - 17
     - The loads drew about 2.8 mA for about 50 ns a read at tt, 3.3 V, and RWL fell with the loads
       on, so BL swung to VDD (1.83 mA average).
     - read current
     - Half-clock phases: loads and VREF string on 10 ns either side of SAEN, RWL off half a clock
       after them; a verify develops for one more clock.
     - Row read_current (``current`` bench at tt): 0.81 mA in the runs made while designing. Stretch
       row access_50ns.
   * - 18
     - Mismatch covered the read tap only; no sample run of the verify tap or of ``squef_por``'s
       release, and ``sff_offset`` seemed to show twice the spread that ``sff_read`` implies.
     - risks verify and power-up
     - Own sample rows on short block benches. Paired runs on the same draws show that
       ``sff_offset`` and the threshold inside a column agree within 1 mV a sample; the earlier
       figure was taken at ff, where the offset is 1.5 to 2 times that at tt.
     - Rows mismatch_verify (``sffv``, 50 samples at -40 and 125 C) and por_mismatch (``por_mc``,
       50 samples at -40 and 125 C). The compare's mismatch is not run.
   * - 19
     - The whole sign-off took 46 minutes on 8 cores.
     - risks the CI time
     - Two reads with opposite latch starts, shorter preambles, a two-bit ``macro`` sequence, KLU,
       the sequencer's output buffers drawn as their Thevenin equivalent, 92 fewer transistors in
       the shifters and the compare, and a truncation tolerance of 3 in every bench that sets one.
     - The README's bench times and CI's total: 29.4 minutes in the local run of commit 8adf797,
       against 52 minutes in the run of commit 3cdab2d. The margin is thin, since the run of commit
       dc12415, with nearly the same work, took 31.3 minutes. A tolerance of 5 took 27 minutes but
       stopped ten of 140 reads (see the notes on faster solver settings and on the reads' solver
       stops).
   * - 20
     - RSTn low during a program pulse cleared every control at once, and the header turned off
       faster than the SL pull-up, so VPGM collapsed through the selected fuse (286 uA in unselected
       fuses at ss, -40 C).
     - program_unselected in a state users reach
     - The header turns off in about 100 ns, and a NOR of the four WWLs releases every SL driver
       while any WWL is up.
     - Row program_abort (``program`` bench with RSTn low mid-pulse, ss, 3.6 V, -40 and 125 C):
       29.7 and 18.8 uA in the runs made while designing. A PGMOK drop mid-pulse is not run.
   * - 21
     - With VDDC off, the RWLEN, SLREL, BL_PCG, BL_LOADB, SAEN, VSEL, CMPEN and PD shifters were
       free, so a LOADB or RWL latch could settle on and draw current.
     - powerup and standby with the core off
     - All 38 shifters take PGMOK. The BL_LOADB shifter has its inputs swapped and drives LOADB from
       OUTB, so forcing leaves the loads off.
     - Row core_off (``coreoff`` bench, every latch started set, ff, 3.6 V, 125 C): 0.32 uA in the
       runs made while designing. ``powerup`` starts every latch leaning to its unsafe state.
   * - 22
     - The compare's latch started at the verdict that the macro bench's one verify expects, so a
       dead compare scored 0 errors.
     - function rows weaker than they claim
     - Every latch starts opposite to its first expected verdict. The deck states its starts, and
       ``squef_check.py`` fails a run whose start equals the first expected value.
     - ``macro`` bench (compare starts at a pass, the verify must fail), ``verify`` bench, and the
       unit tests of ``squef_check.py``.
   * - 23
     - A verify compared against whatever row PD held: after a DIN 0 command to row 3, a verify of
       row 2 passed an under-blown bit.
     - false pass of a trim bit
     - A verify of a row that PD does not hold first reads that row into PD.
     - Icarus test ``tests/logic/tb_pd_verify.sv`` (bench ``logic``); the ``verify`` bench verifies row 2 with PD empty,
       then row 1 while PD holds row 2.
   * - 24
     - The SL pull-down waited on SL itself, so a fuse that blew open left SL at VPGM.
     - risks program_unselected beyond the 9 kOhm states
     - A weak bleed that waits only on the pull-up gate takes SL down, and the main pull-down turns
       on once SL has stayed low for about 20 ns. The sequencer holds off the next command for eight
       clocks after a pulse, and the loads' gate holds the pull-down on during every read, so the
       sense acts only after a pulse and a read has no second DC state with the pull-down off (see
       the SL driver's second-state failure note).
     - Block bench ``prog_loop``: a 1 MOhm blown state, then a program of another row, 29.6 uA in the
       other row's intact fuse and SL at 0.5 mV after the blow. ``macro`` bench at sf. Block bench
       ``fuse_read`` at the crossings of ``make crossings`` (doc/crossings.md): read path at most
       115 ohm against 150 ohm.
   * - 25
     - In the drawn column the VSS and VSSB substrate ties met in one substrate net, and LVS found
       the two ports shorted.
     - blocks LVS
     - The cells' area is marked as its own substrate, tied to VSSB. In silicon the two grounds
       still meet there, beside the array's ground rail, as the schematic assumes.
     - lvs of ``signoff/squef_core.toml``.
   * - 26
     - At ff with wcs resistors and capacitors, 3.6 V, 125 C, the VREF read tap was 1.25% short of its
       level when SAEN rose, against the 1% budget (crossings run).
     - risks read
     - The decoupling capacitor is 0.30 pF (14 by 14 um) in the schematic and the drawn column,
       once row 27 was traced to a layout coupling that is gone (see the read-tap settling failure
       note).
     - Block bench ``vref_settle`` at the crossings of ``make crossings`` (doc/crossings.md).
   * - 27
     - At ss and fs, -40 C, 3.3 and 3.6 V the sense flip-flop's held difference of 0.34 V collapsed
       to a few mV as its tail fired, and with a 0.30 pF VREF capacitor a 3 kOhm fuse read 0.
     - risks verify (a false pass)
     - The cause was 8.3 fF from FIREB to the bit-line hold node alone in the routing of that time,
       which took about 0.3 V off GBL as the tail fired. The latch routing of row 29 removed it; the
       hold capacitors and input pair are unchanged (see the held-difference failure note).
     - ``sense_margin`` row and the ``verify`` rows at every corner, on the extracted column.
   * - 28
     - With the sequencer's kit buffers drawn as Thevenin sources, the macro's 38 control inputs had
       no capacitance at all, and the schematic had no wire load on the control bus. Reads then
       stopped in ngspice ('timestep too small') while the flip-flops regenerated, one of 140 runs,
       and ten of 140 with a truncation tolerance of 5.
     - CI (a run that stops gives no figure)
     - A 15 fF wire estimate on each control input in ``squef_top``, and a truncation tolerance of 3
       in every bench. The stops are not understood (see the note on the reads' solver stops).
     - Every run of the ``read``, ``verify``, ``macro`` and ``column`` benches in CI.
   * - 29
     - In the drawn column the StrongARM's latch nets SA0 and SA1 carried 47 fF of wiring each,
       because their stubs climbed to tracks near the top of the routing channel. The drawn
       flip-flop decided about 4 ns later than a schematic one (tt, -40 C, 2.7 V).
     - slows the drawn column's decision
     - The latch and input-pair nets take the lowest tracks, mirrored about a VSS track, with both
       tracks of a pair the same length: SA0 and SA1 carry 30 and 32 fF.
     - ``squef_core.toml`` (DRC, LVS, the column row) and the whole-macro rows on the extraction
       (see the latch-wiring failure note).
   * - 30
     - The sense margin was unmeasured and hung on one capacitor: in the verify bench's sequence at
       ss and fs, -40 C, the held 0.34 V fell to a few mV as the tail fired, and a 0.30 pF VREF
       capacitor turned that into a wrong read.
     - risks read and verify at the cold corners
     - The short bench ``sense_margin`` reproduced the collapse on the extraction of the column as
       drawn at that time and found its cause in 8.3 fF from FIREB to the bit-line hold node alone,
       which the routing of row 29 had already removed. The flip-flop keeps its hold capacitors and
       input pair, and the VREF capacitor is now 0.30 pF (see the held-difference failure note).
     - Own row ``sense_margin`` (at least 0.5) at every corner, 2.7 and 3.6 V, -40 and 125 C, on the
       extracted column.
   * - 31
     - The program loop carried no wire resistance, and every ohm of it costs about 0.6% of the
       selected fuse's current.
     - risks program_selected
     - ``scripts/program_loop.py`` computes the drawn loop from the GDS of the column and the SL
       driver with the kit's sheet and cut resistances (2.80 Ohm at typical values, 6.19 Ohm at the
       high values and 125 C), and the array carries it with the undrawn VPGM rail and straps as
       estimates. Resistance was not moved out of the program NMOS.
     - ``program_selected`` at ss, 3.6 V, 125 C on every extraction; ``sldrv`` row of
       ``squef_sldrv.toml``.
   * - 32
     - The power-up stop always landed at the detector's release.
     - risks the powerup row
     - The release was probed: the detector did not chatter, but its sense node crossed the first
       inverter's threshold over about 10 us while the hysteresis leg closed a loop through it. The
       first stage is now a Schmitt trigger with no feedback on the sense node. The runs at -40 C
       still stopped as the trigger threw over, with the steps growing to 320 ns across it; the
       power-up bench now runs with a charge tolerance of 0.1 fC and the plain Newton start, and
       every run finishes (see the power-up failure note).
     - Own row ``powerup``, met at every point in the local CI run of 3a8cb39; ``por_release`` row
       of ``squef_por.toml``.
   * - 33
     - CI time had no headroom: 33.9 minutes on a second machine of the same kind, against 29.4 in
       the project's own run.
     - risks the 30-minute aim
     - The drawn blocks' configurations run beside the whole macro's, so that their single-threaded
       DRC and LVS steps fill idle cores. The whole-macro runs simulate the extractions with their
       parallel fingers written as multi-finger kit devices (1,053 transistors instead of 2,308),
       which took a read from 134 s to 76 s. The operating point now starts with gmin stepping, the
       read, verify and macro benches run at a truncation tolerance of 7 and the column benches
       with a 1 ns step cap, each checked first on every deck of a CI run. No row, corner or sample
       was dropped.
     - CI's total in the README: 31.7 minutes and about 249 CPU-minutes in the local CI run of
       3a8cb39, still over the aim; ``ci_time`` in ``signoff/pending``.
   * - 34
     - The 16-row verify would compare against the copy sensed last only, so PFb judged one copy.
     - blocks the 16-row verify
     - ORKEEP in the flip-flop's latch, forced off by PGMOK (planned for the 16-row macro).
     - None yet: the 16-row macro is not built (``squef16`` in ``signoff/pending``).
   * - 35
     - A second whole-macro configuration would break the CI time.
     - risks the 30-minute aim
     - One-column benches for the 16-row rows (planned).
     - None yet: not built (``squef16`` in ``signoff/pending``); CI time is ``ci_time`` there.
   * - 36
     - The 16-row SL strap would take the program current under 20 mA at the far row.
     - risks program current
     - SL fed and VSS tapped at the middle of the column with a strap twice as wide (planned).
     - None yet: not built (``squef16`` in ``signoff/pending``).
   * - 37
     - A DOUT formed from DQ would bring back the read stops after SAEN.
     - risks the 16-row read and mismatch rows
     - The OR is made in the latch, DOUT stays the flip-flop's output, the read benches keep DQ low.
     - The 4-row read benches keep DQ low (``include/dq_low.inc``); the 16-row part is not built.
   * - 38
     - No drawn 16-cell column, and its BL is about 2.5 times today's, not twice.
     - inconsistency; risks access
     - squef16_core from the column script with 16 cells, its own configuration (planned).
     - None yet: not built (``squef16`` in ``signoff/pending``).
   * - 39
     - Two tap selects cannot choose one of three taps for a margin read.
     - margin-0 read wrong
     - Three one-hot selects, each forced off by PGMOK (planned).
     - None yet: the margin-0 read is not built (``squef16`` in ``signoff/pending``).
   * - 40
     - The plan's leakage figure for 15 off read NMOS was about 300 times too high.
     - inconsistency
     - Figure corrected in the plan.
     - None needed: a plan figure; no bench depends on it.
   * - 41
     - The power-on release had no margin at the slow, hot corner. The drawn detector released
       18.4 mV above the shifters' take-over at ss, 2.7 V and 125 C, and 2 of 40 schematic mismatch
       samples there, with another seed, released 3.0 mV below it, while por_mismatch ran at tt
       only.
     - a shifter released before it can take its input; state undefined in a slow ramp or a
       brown-out
     - Four stacked sense NMOS of the shifters' own 0.45 um length against a load gated by VSS,
       so that the release follows the take-over over corner and temperature, 85.9 to 175.3 mV
       above it (see the power-on release failure note).
     - ``por_release`` of ``squef_por.toml`` at 50 mV at every corner, 2.7 and 3.6 V, -40 and
       125 C; own row ``por_mismatch_low`` (50 samples at fs, 2.7 V, -40 C, where the corner runs
       put the release least above take-over).
   * - 42
     - No bench judged the other fuses' current at the moment a fuse blows. In two programs of row
       3 back to back the other fuses of the selected column carried 52 to 77 uA at the blows,
       against at most 51.9 uA in the program benches, whose fuses never blow.
     - over the 50 uA aim, inside the 100 uA limit
     - The ``blow`` bench programs r3c6 and lets it blow to 3 kOhm, judged over the whole pulse.
       The fuse model's 100 ns timer sits near the strip's thermal time constant, and its current
       falls from 90% to 10% in 2.2 to 2.6 ns after it fires, the fastest that heat crossing the
       strip allows (README, Benches).
     - Own row ``program_blow`` at ss, ff and fs, 3.6 V, -40 and 125 C.
   * - 43
     - CI's CPU time would not fit a two-core host. A clean-clone ``.ci/run`` took 190
       CPU-minutes, and 125.5 minutes on two cores, past the 120-minute cut-off, before the 16-row
       configuration is added. The README's former 249 CPU-minutes added up the wall times of
       parallel runs.
     - risks landing from a two-core host
     - Each bench's CPU seconds per run are measured and listed in the README. The read and verify
       benches simulate a copy of the macro with its shifters in banks and hold the banks that
       those operations never move at their idle rails (31 and 21 of the 38 shifters). One read
       went from 44.7 to 30.6 CPU-s, and the 70 read and verify decks of a sweep from 4,638 to
       3,544 CPU-s, with every verdict the same and access within 0.2 ns. A looser reltol stopped
       4 of 40 reads and was not kept (solver-settings failure note).
     - CI's CPU and wall time in the README: the clean-clone run of 57e7d90 took 232.5 CPU-minutes
       on 8 cores, and 108.9 minutes and 213.4 CPU-minutes on two, so both budgets are missed;
       ``ci_time`` in ``signoff/pending``, with the attempts in the solver-settings failure note.
   * - 44
     - The datasheet told the user to keep the time at 3.6 V to the programming, while reads and
       standby are specified up to 3.6 V, and it gave the 3.3 V gate rating without its source or
       its gate-length condition.
     - inconsistency; the user cannot judge the stress
     - The datasheet states the rating from the kit's process specification (sections HV-NMOS and
       HV-PMOS), lists the device classes that see more than 3.3 V across the gate in standby,
       read and programming at 3.6 V, and says that this is outside the rating.
     - The datasheet's section Gate-oxide rating.
   * - 45
     - The floorplan is 0.247 mm2, more than ten times the reference design's 0.0213 mm2, and is
       mostly empty space.
     - no chip team would place it
     - The plan's compact macro: dense cells and a stacked column, smaller drivers and shifters, a
       sequencer die sized to its cells (later work).
     - None yet: ``squef_area`` in ``signoff/pending``.
   * - 46
     - The stretch access time is missed: 53.51 ns at ss, 2.7 V, 125 C, with whole clocks for
       capture, precharge and develop.
     - stretch row of the specification
     - Half-clock phases in the sequencer, with the 16-row work, for both sizes (later work).
     - ``access_50ns`` (stretch, printed every run); ``access_50ns`` in ``signoff/pending``.
   * - 47
     - The 16-row configuration's CPU budget could not hold its planned run list.
     - risks landing from a two-core host
     - The plan's 16-row run list: the transistor rows at the five corners' own supply and
       temperature, 50 mismatch samples, the whole sequence at each corner, the program row and
       standby, and the rest of the sweep on the 16-row model, within 45 CPU-minutes.
     - None yet: the 16-row macro is not built (``squef16`` in ``signoff/pending``); the README
       states both budgets.
   * - 48
     - One release level could not sit midway at every corner: it spanned 0.627 V to 0.952 V and
       moved 112 mV with VDD, so raising it by 53 mV would have left sf, -40 C, 3.6 V about 75 mV
       under 1.08 V.
     - risks the power-on budget on the high side
     - The release's rise with VDD is 60 to 78 mV, and its distance above take-over varies by
       about 90 mV instead of 180 mV, so it lies 92.4 mV or more below 1.08 V (ss, 3.6 V, -40 C).
       PGMOK falls 13 to 27 mV below the release.
     - ``por_release`` of ``squef_por.toml``; own row ``por_mismatch_high`` (50 samples at ss,
       3.6 V, -40 C, where the corner runs put the release nearest 1.08 V); own rows
       ``program_brownout`` and ``program_brownout_sl`` (VDDC falls to 0.4 V in the middle of a
       pulse at ss, 3.6 V, -40 and 125 C).
   * - 49
     - The program loop's budget row gave 350 um switches and 45 Ohm, sizes that the design does
       not have, so a compaction that followed it would miss program_selected.
     - risks program_selected
     - The plan's row is rewritten from the design, with at most about 12 Ohm that a change may
       add.
     - ``program`` at ss, 3.6 V, 125 C with the drawn loop's resistance (row program_selected).
   * - 50
     - The 50 uA aim at a blow needs a smaller SL jump than the planned driver gives: about
       21.4 mA through 23 Ohm above SL is 0.49 V at ss, 3.6 V, 125 C.
     - the blow aim; the 100 uA limit with 16 cells on an SL
     - The SL pull-up is 1000 um and the header 1360 um, 1.7 times wider, with the pull-up gate
       kept slow (see the blow-jump failure note). program_selected rose from 21.42 to 22.45 mA at
       ss, 3.6 V, 125 C, meeting the 22 mA aim. In the local CI run of e5046fb the jump at the blow
       gives at most 53.5 uA (ss, 125 C), but at -40 C the fall of SL through the blown fuse at the
       end of the pulse gives up to 77.1 uA, so the 50 uA aim is still missed.
     - Own row ``program_blow``; the missed aim is ``program_aims`` in ``signoff/pending``.
   * - 51
     - The plan's VREF capacitance rule (about eight times one bit line) contradicted its own
       settling budget and would have made VREF 17% short at SAEN.
     - inconsistency; would break the read threshold
     - The rule is the 1% settling at ff with wcs passives, which the design's 0.30 pF already
       follows; the 16-row VREF keeps the same load.
     - The crossings record (``vref_settle``) and ``model_read`` at every corner.
   * - 52
     - squef_array holds 63 transistors of its own (the 800 um program header and its gate drive,
       the word-line sense and each column's release NOR), and squef_top 38 kit inverters, none of
       them drawn, extracted or counted in the area.
     - the parents are not plain netlists of their children
     - A header leaf and the release gate inside the SL driver, each drawn with its own
       configuration, and the inverters inside the shifter leaf or the sequencer's flow (later
       work).
     - None yet: ``loose_devices`` in ``signoff/pending``.
   * - 53
     - The datasheet gave the schematic's thresholds as the macro's, and said every verify fails a
       partly blown fuse.
     - documents only
     - Both stated as they hold, with the verify order.
     - None: no bench searches a threshold on an extraction.
   * - 54
     - The program NMOS's and the SL pull-down's finger strips, 0.6 um of Metal2 to Metal4 at the
       0.83 um finger pitch, stood 0.23 um apart where Mn.e asks 0.24 um beside a line wider than
       0.39 um; signoff's deck, the kit's, finds no such space between two wide lines.
     - breaks the kit's layout rules
     - Strips of 0.58 um, 0.25 um apart (see the wide-strip failure note).
     - ``make wide-space`` (``scripts/wide_space.py``) on every drawn block, in ``make test``;
       ``wide_space`` in ``signoff/pending`` for the deck's gap.
