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

## Attempt

The decoupling capacitor had been sized for the verify tap at ss, before the hold capacitors took
the kickback off VREF (see the kickback note). Probe runs of the same bench at ff_wcs gave 0.78%
with a 14 by 14 um capacitor (0.30 pF), 0.61% with 13 um and 0.83% with a read switch of twice the
width and the 16 um capacitor. With 14 um the crossings run of 2026-12-23 22:40 UTC met every row,
and the drawn column passed its own sign-off.

The local `.ci/run` of that commit (9ec99ce) then failed the verify row at ss and fs, -40 C, 3.3 and
3.6 V: in the verify bench the read of row 1 into PD gave 0 for the 3 kOhm fuse of column 0, so the
verify that must fail passed. The same run rebuilt with the 16 um capacitor's extraction read it
right, and without the SL driver's read hold it still failed, so the capacitor decided it. A probe
of the failing read showed the cause in the flip-flop, not in VREF (see the note on the held
difference).

## State

The failure of the verify bench came from a coupling of FIREB into the bit-line hold node of the
drawn flip-flop, since removed by the latch routing (see the note on the held difference). The
decoupling capacitor is now 14 by 14 um (0.30 pF) in the schematic and the drawn column. A
`signoff sim` of `vref_settle` at the ff_wcs crossing gave 0.77% at the read tap and 0.02% at the
verify tap, and the verify bench at ss and fs, -40 C, 3.3 and 3.6 V gave every verdict right.
