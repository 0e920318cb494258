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
