Access testbench measures caught the previous write's wordline
==============================================================

**Seen.** At a 5 ns period the access testbench printed no dip and no read access in one run at
ss: "the measure high_low0 is exactly 0, as ngspice gives for a window outside the run".

**Cause.** Each measure of a read started at the cycle start (td of k periods), which with the
clock edge at mid-cycle lies half a period before the read's own edge. The write of row 15 in
the previous cycle was still closing its wordline then, so the first falling WL15 after td was
the write's, before the read's rising edge, and the minimum's window was empty.

**Fix.** Every measure of a read starts at that read's own clock edge (td of k + 1/2 periods),
as the generator now writes it, with a test for the placement.
