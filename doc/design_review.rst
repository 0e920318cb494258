Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone,
by working concrete cases through it by hand. A second reading of the plan added the power-up case
at the end of the table. Each finding is listed with its failing case, its severity, the fix that the
design carries, and the test or run that covers it in this repository. A run named as ``bench`` at a
corner is a bench of ``signoff/squef.toml``; ``make test`` runs every one of them.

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
     - ``read`` rows at sf with 3.6 V and -40 C. Block bench ``ls`` at that crossing.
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
     - Icarus test ``tests/rtl/tb_pd_reset.sv`` (row 2 with bits 0 and 1 blown, PGM of bit 5 after a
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
     - Block bench ``sff_read`` in verify at fs (3.6 V, -40 C, bcs); ``verify`` bench at every corner.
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
