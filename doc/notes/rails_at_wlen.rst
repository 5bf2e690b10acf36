GND rails still moving when WLEN rose after standby
===================================================

**Seen.** In the full sign-off the rail error at the first WLEN after standby reached 60 mV at ss
and 0 C in the untuned state, against 10 mV: GNDL0 was still at 60 mV on its way from GND_HI to
GND_LO.

**Cause.** The footer gate drivers had been cut to near minimum width for the standby leakage, so
HISEL fell slowly through the stacked NAND pull-down and LOSEL rose only after it.

**Fix.** The NAND pull-down is 0.45 um (its stack leaks little in standby), and the two stages
from C1 to C2 in the control delay line are 1.0 um long instead of 0.8 um, which moves WLEN about
0.3 ns later at ss. The rail error is now at most 0.37 mV over all 32 points of the access
testbench at ss, and read access is still at most 0.75 ns.

**Row-selected footers.** Since only the addressed row wakes, the access testbench checks the
rails at two WLEN edges: the first access after standby, and a read of row 15 right after a write
of row 14, in which row 15 wakes in its own cycle. The GND rails of row 0, never accessed, must
then sit on GND_HI. The wake signal comes from the predecodes of the registered address, which
settle well before the C1 to C2 interval ends, so both edges see the same settling time.
