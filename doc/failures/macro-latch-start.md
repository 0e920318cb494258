# Latch starts that hid a dead compare

## Failure

Every whole-macro bench started each sense flip-flop at 0 and the compare's latch at HELD high,
which is PFb low, a fail. The one verify of the `macro` bench must fail, so a compare that never
evaluated would have scored no error. The first read of each bench also found half of its bits
already at the expected value.

## Fix

The `read`, `verify` and `macro` benches set every latch through benches/include/latch_set.inc,
each opposite to the first value it must give: the flip-flops opposite to the first read, the
compare at a pass in `macro` and at a fail in `verify`. The deck states the starts (`expect
dout_start` and `expect pfb_start`), and scripts/squef_check.py fails the run when a start equals
the first expected value in any bit, or when DOUT or PFb do not show the stated start before the
first sense. With every bit read after its opposite from the first read on, the `read` bench needs
two reads instead of three.
