# VREF read tap short of its level at SAEN

## Failure

The crossings run of the `vref_settle` block bench at ff devices with wcs resistors and
capacitors, 3.6 V, 125 C gave VREF 1.25% short of its final level at the read tap when SAEN rises,
against the 1% budget. Every other crossing and every signed-off corner was within 1%.

## Cause

The read tap charges VREF from VSS in the half clock between the loads turning on and SAEN, through
the string's Thevenin resistance at S2 (about 1.7 kOhm) and the read switch. VREF carries the
decoupling capacitor, the eight hold capacitors while they track and the switches' junctions. A
probe of the same run showed a plain exponential with a time constant of 2.2 ns, where 1% in the
9 ns from the end of the LOADB edge needs about 2.0 ns. The wcs resistors and capacitors raise both
terms together.

## Fix

The decoupling capacitor had been sized for the verify tap at ss, before the hold capacitors took
the kickback off VREF (see the kickback note). It is now 14 by 14 um (0.30 pF) instead of 16 by
16 um, in the schematic and the layout script. Probe runs of the same bench at ff_wcs gave 0.78%
with 14 um, 0.61% with 13 um and 0.83% with a read switch of twice the width and the 16 um
capacitor; the kick after SAEN at the verify tap rose from 2.26 to 2.4 mV with 14 um. The crossings
record holds the run with the new capacitor.
