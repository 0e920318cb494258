# Fuse model stalled part-way

## Failure

The first squef_fuse moved its resistance as soon as the blow timer crossed its threshold. The rise
in resistance cut the current below 18 mA, which stopped the timer, so the fuse settled at about
170 Ohm instead of its blown value when driven from a source with 100 Ohm of output resistance.

The second version held its blown state with a self-latching term. Its negative conductance, and a
timer node with no DC path while the flag was set, gave a singular matrix in source stepping, so the
prog_loop operating point failed at ss, 3.6 V and -40 C.

## Fix

The blown state is now a capacitor that the timer charges and that otherwise only leaks through
1 TOhm. The timer stops resetting once the state has passed 0.1 V, and the resistance moves only
above 0.5 V, so a blow that has started always completes. Both nodes have a DC path at every bias.
The fuse_blow bench checks that 25 mA for 150 ns blows the fuse after 100 ns, and that two 60 ns
pulses or 15 mA for 300 ns leave it intact.

## Whole-macro stall at a blow

In the whole-macro sequence the fourth blow stopped ngspice with 'timestep too small' at the instant
the timer crossed 1 V. The clamps built from min and max have corners in their slope, and Newton
could not settle across them while 28 mA was switching in the array. Every switching function is now
a tanh step, the state charges in about 12 ns instead of 1 ns, and the charge is held by the timer
alone, so the model has exactly one DC state without current (intact). The fuse_blow bench still
blows at 105.7 ns with 25 mA and leaves the 60 ns pair and the 15 mA pulse intact at tt, ss and ff.
