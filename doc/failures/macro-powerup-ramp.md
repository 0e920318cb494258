# Power-up runs stop during the VDD ramp

## Failure

In the power-up bench VDD ramps from 0 to 3.6 V in 20 us with VDDC at 0. Four of the six runs (ff and
sf at -40 C, sf at 125 C, ss at -40 C) stop with 'timestep too small' between 2.0 and 3.9 us, while
VDD passes 0.4 to 0.7 V. The two runs that finish give at most 14.9 uA in any fuse (ss, 125 C).

## Attempts

The run at ff and -40 C was repeated by hand with itl4=100, with gmin=1e-10, with both, and with a
time step limit of 100 ns instead of 1 us. The first three stopped at exactly the same time, 3.929 us,
and the last at 4.59 us, so the stall is not a matter of Newton iterations or gmin. The cause is not
found yet, and the row stays open in signoff/pending with the figures of the runs that finish.

The stall follows VDD, not time: with a 2 us ramp the same run stops at 0.16 us, and with a 200 us
ramp at 38.9 us, both with VDD between 0.3 and 0.7 V. Trapezoidal integration stops there too. While
it stalls, ngspice reports current densities above the rsil model's jmax in the fuse strips of
several columns. That may be Newton trying wild voltages, or a real program current while the
shifters and POR are below their working supply. Until a run gets through, power-up must be taken as
unproven, not as safe.
