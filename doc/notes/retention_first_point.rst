Retention sweeps stepping at the slow and cold crossing
=======================================================

**Seen.** At ss, 1.08 V, 0 C the retention testbench printed no retention voltage on either
die. Its sweep deck reported 11 completed gmin steppings, which the testbench refuses.

**Cause.** Split into its three analyses, the deck stepped only in the right-hand sweeps (D
forced, DB read), once for each of the 11 supplies. An operating point sought from 0 V with D
forced above about 10 mV did not converge directly, with as few as six cells in the deck. At 30
to 200 mV of array supply and 0 C every device of the cell is deep in subthreshold, where the
currents of a free node are far below the solver's current tolerance. Running the right-hand
sweeps from the top down on every other supply still left 7 steppings. Neither a higher
iteration limit nor the order of the link sources changed the count.

**Fix.** The sweep deck takes a start for every cell's D and DB, and the retention testbench
starts each cell from a stored zero on the lowest supply (D at 0, DB at 30 mV), the state in
which the right-hand sweeps begin. The left-hand sweeps converge from it as before. Both dies
at ss and 0 C now run with no stepping and give a retention voltage (mean plus 3 sigma 0.1317
to 0.1323 V). The sample and bist testbenches, which use the same deck, are unchanged.
