Singular matrix in the core's AC run under mismatch
===================================================

**Seen.** In a repair-yield run of the bist testbench at ss and 0 C, sample 18 printed no figure.
The model's AC run of the extracted core (the bitline and wordline capacitance) hit a singular
matrix at the noise node of a PMOS while it searched for its operating point. On every other die
that run had reached its operating point only by gmin stepping, which the model's timing runs let
through for this deck alone.

**Cause.** The deck held one node of every cell through a bench switch but gave no start to the
other 800 or so nodes of the core. From the default start of 0 V the Newton iteration did not
converge on the 64 header and footer select stages and their rails, and on sample 18 the
stepping that followed met a singular matrix.

**Fix.** The deck now gives every node of the core its level in the access through ``.nodeset``:
the stored data of every cell (row 15 holding the value read, every other row 0) on its row's
GND rail, the select nodes of every header (ACTIVE high, TUNE low) and of every footer (ROWACT
high on row 15 only), and every VDD and GND rail. The node names are taken from the netlist,
which fails the run if one is missing. Both runs now converge directly on all 20 dies at ss and
0 C and at tt, ff, sf, fs and ss at 70 C, and the log check no longer lets stepping through. The
capacitances agree with the earlier runs within 1 ppm.
