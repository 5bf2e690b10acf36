Model path deck at sf: singular matrix with the drawn row drivers
=================================================================

**Seen.** In the clean-clone CI run of 742488f the model testbench gave no figure at sf (states
0 and 15): the operating point of its path deck (control, predecoder and row drivers on one clock
edge) began with "Warning: singular matrix: check node xcontrol.acc" before dynamic gmin
stepping completed, and the testbench refuses a log with a singular matrix. The other four
corners, and sf before the row drivers were drawn, gave no such warning.

**Cause.** The deck set only the internal clock latch (LQ, LQB) and the output latches, and
ngspice's first Newton step from all nodes at zero met a singular matrix on the access qualifier
ACC at sf. The resized and extracted row drivers on ACTIVE and WLEN changed that first step
enough to show it.

**Fix.** The deck now also sets .nodeset values for the internal clock's buffers (ICLK, ICLKB)
and the qualifier (ACC, ACCN) at their rest levels. Rerun by hand on a copy of the failing sf
deck, the operating point needs no singular step and the run completes.

**Seen again, at ss.** With those .nodeset values the path deck at ss (states 0 and 15) met
"Warning: singular matrix: check node n.xrowdriver0.x12.nsg13_lv_pmos#NOI" during its gmin
stepping, so the model testbench gave no figure there. Without the control's .nodeset values ss
stepped through and sf failed; with or without them, the row drivers' own gate nodes were left to
the solver.

**Second fix.** The deck also sets every row driver's WLB to VDD (every wordline low at the
start) and its ROWACTB to VDD, except in the addressed row, where it is 0. The path deck was run
by hand with the corner lines of each of the five corners (tt, ss, ff, sf and fs): each operating
point completed its gmin stepping with no singular matrix.
