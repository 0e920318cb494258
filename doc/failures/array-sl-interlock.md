# SL pull-down waiting on SL

## Failure

The SL pull-down was enabled through a PMOS gated by SL itself, so it turned on only once the
pull-up had let SL fall. When a fuse blows open during a pulse, SL has no load left and stays at
VPGM after the pull-up turns off, so the pull-down never turned on. The next program of another row
then discharged SL through the intact fuse of that row's cell in the same column, near 1 mA for a
few nanoseconds.

Two fixes were tried first. Sensing the pull-up gate instead of SL let the pull-down turn on with SL
still at VPGM, and the 48 um device dropped SL in 4 ns with about 100 uA in each other fuse of the
column. A capacitor from SL to the pull-down gate slowed that fall, but the release of a column
coupled through it into the floating SL and doubled the edge current at the WWL rise (60 uA in the
prog_loop bench at ss, 3.6 V and -40 C).

## Fix

A weak bleed (two 0.5 um by 1 um NMOS in series) pulls SL down once the pull-up gate is high and
the column is not released, and it waits on nothing else. The main pull-down waits until SL has
stayed below about 0.7 V for some 20 ns (a low-threshold inverter on SL and a slow second stage),
so it turns on with SL already near VSS. In the prog_loop bench at ss, 3.6 V and -40 C, a cell
blowing to 1 MOhm leaves SL A at 0.5 mV before the next program, the other fuses of its column carry
at most 18.2 uA while the bleed lets SL down, and the intact fuse of row 1 in that column peaks at
29.6 uA during the program of row 1 in column B (prog_blown_next_ua). That peak is the edge current
of its own WWL, as large as in a column that blew nothing. At ff and -40 C the same figure is
32.0 uA. The bench was not run on the old driver, so the 1 mA of the failing case is the estimate
of the design review, not a measured figure.
