# Whole-macro operating point at ss and -40 C

## Failure

After the input isolation was added to the sense flip-flop, the whole-macro program bench at ss,
3.6 V and -40 C stopped in its operating point. Dynamic gmin stepping, true gmin stepping and source
stepping all failed, and so did the transient fallback. Extra gmin and source steps did not help,
and taking out the latch initial conditions did not either.

## Fix

The configuration gives ngspice rshunt=1e12, a 1 TOhm resistor from every node to ground. The
operating point then converges at once. At 3.6 V the shunts carry a few nA in all, which is far
below the standby figure of about 0.5 uA and every other current that is judged.

## A related trap

Setting the control variable xtrtol to 7, to undo the trtol of 1 that ngspice imposes once XSPICE
devices are present, cut the time points of a read by 40 %. It also stopped about a quarter of the
read runs with 'timestep too small' a few ns after BL_PCG rose, so the benches keep ngspice's own
choice.
