# Co-simulation hangs on a wide output port

## Symptom

The first co-simulated read hung in the initial transient step and never returned. The sequencer ran
normally in Icarus on its own, and a small test module with four outputs worked in d_cosim.

## Cause

The Icarus shim of d_cosim (ngspice 45) keeps the value of each Verilog port in one 32-bit word. The
sequencer wrapper first had a single 39-bit output vector. For such a port the shim builds its bit
mask with a shift by 38, which wraps on a 32-bit integer, so the loop that hands changed bits to
SPICE never clears a change above the wrapped mask and runs forever. An output change that the
loop did reach landed on the wrong pin.

## Fix

The wrapper (rtl/squef_seq_cosim.sv) now drives two output ports, bits 38 to 32 and bits 31 to 0, with
the upper port declared first. The shim places ports one after the other and each port from its
highest bit down, so the SPICE pin list keeps the order of a single vector, from BUSY (bit 38) to
RWLEN0 (bit 0). The 19-bit input vector is below the limit. If you add ports, keep every port at
32 bits or fewer.

## Check

A probe module that sets one output bit at a time (bits 0, 20, 31, 32 and 38) showed each bit on its
expected pin, and the input probe showed the first input pin on bit 18. benches/blocks/cosim_smoke.sp
runs a read through the wrapper at every corner.
