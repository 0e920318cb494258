# Failures met while building the command benches

## Logic bench counted a failed check as a crash

The sequencer's testbenches stopped on a failed check with `$fatal`. signoff reads the FATAL line as
a crashed run, which gives no value, so a planted logic fault did not count as caught. The
testbenches now count failures and end with their totals line, which the bench reads.

## Icarus reports a concatenation of known nets as unknown

`$isunknown` of a concatenation of nets returned 1 in Icarus 13 with every bit known. The reset test
gathers the outputs into one vector first and tests that.

## Flow's clock root over its fanout limit

With CTS_BUF_DISTANCE at 100 the clock root drove 16 leaf buffers, which the flow's final report
flagged against the Liberty fanout of 8. At 50 the tree meets it.

## Model bench stopped at fs with loose tolerances

With the column bench's tenfold looser abstol and vntol, the threshold search at fs stopped with
'timestep too small' on PCG in its third round. The model's decks run at reltol 1e-4, under which
all 15 threshold decks finished with the same decisions as under the default tolerances.
