# Verify against the data of another row

## Failure

The first sequencer loaded PD only for a program command. A verify compared the row it read with
whatever PD held. After bit 0 of row 2 was programmed and blew only to 3 kOhm, a program command
with DIN 0 to the intact row 3 loaded PD with 0x00. A verify of row 2 then read 0x00 at the verify
tap, equal to PD, so PFb passed a bit that had not blown far enough.

## Fix

A verify of a row that PD does not hold, or with PD not loaded since reset, first reads that row
at the read tap into PD and then verifies it, in one command. It takes seven clocks after the
capturing edge instead of three, and BUSY stays high throughout. A verify of the row that PD holds
is unchanged.

## Check

tests/logic/tb_pd_verify.sv, in the `logic` bench, runs the failing case in Icarus against the read-path model, whose marginal
fuses read 1 at the read tap and 0 at the verify tap, and checks that a verify after reset loads
PD. The `verify` bench verifies row 2 (0xA4 of 9 kOhm fuses) with PD empty and then row 1, whose
verify-tap result equals row 2's data but whose r1c0 is at 3 kOhm, so the verify fails only if PD
was reloaded.

## Limit

A verify that reloads PD compares the row with its own read, so a fuse that blew only to below the
read threshold reads 0 into PD and passes. The datasheet's section Program and verify gives the
order of verifies that avoids it; the logic bench never verifies in the other order.
