# Power-on detector's feedback through its sense node

## Failure

The whole-macro power-up bench stopped with 'timestep too small' at sf, 3.6 V and -40 C at 1.001 ms,
with VDDC at 0.951 V, just as the detector began to release. The same stop came with the time step
held at 1 us breakpoints and with a 1 ns cap placed over the release. ngspice named a core-side
net (RWLEN0 or the kit buffer that drives it), but every saved node of the core side and of the
shifters was still at rest, and PGMOK had not moved.

## Cause

The detector's sense node S is held by devices of 10 um length that carry a fraction of a uA, and
carries a 50 fF start-up capacitor. While VDDC ramps at 1 V/ms, S falls from VDD over about 400 us and
crosses the first inverter's threshold over about 10 us. Hysteresis came from a second sense NMOS
switched in by the first inverter's output A, so the loop that throws the detector over ran through
S itself. Every run that stopped did so with A between 0.3 and 0.4 V, where that loop began to take
over. A first Schmitt trigger in place of the inverter did not move the stop while the second sense
NMOS stayed. The same deck with the second sense NMOS switched off finished at sf and -40 C (0.243 uA
in any fuse).

## Fix

The first stage is now a Schmitt trigger on VDD, which gives the detector its hysteresis, and the
second sense NMOS is gone, so no feedback reaches S. The Schmitt trigger's own loop throws A over
in a few ns. The release levels moved by less than 2 mV at every corner (por_edge runs at 2.7 and
3.6 V, -40 and 125 C), for example 0.952 V at sf, 3.6 V and -40 C, and the assert level now lies 10
to 20 mV below the release (por bench at ff, ss and sf).

The mismatch bench then stopped in one of its 100 runs (tt, 2.7 V, -40 C, seed 41) with 'timestep
too small' on S, as the Schmitt trigger threw over. The same run finished with steps of at most 100
ns, 50 ns or 20 ns, and without KLU, so the mismatch bench and the detector's own bench now take
steps of at most 100 ns, which costs no run time there. Every one of the 100 samples then finishes,
with at least 33.5 mV of margin (tt, 2.7 V, 125 C).

## State

The stop in the detector's own loop is gone. The whole-macro power-up runs at -40 C still stop, as
often as with the former detector (see the note on the power-up runs).
