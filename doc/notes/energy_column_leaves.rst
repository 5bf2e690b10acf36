Energy over its limit with the drawn column leaves
==================================================

**Seen.** The energy testbench at tt reads 4.131 pJ for a write and its read with the
precharge, write driver and output latch simulated from their extracted layouts, against the
4 pJ limit. With the same netlist and those three leaves on their schematics it reads
3.831 pJ. The write rises from 1.821 to 2.048 pJ and the read from 2.010 to 2.084 pJ, almost
all of it on VDD (2.971 to 3.208 pJ). The drawn row driver adds 0.003 pJ on top (4.135 pJ
with all four leaves extracted).

The note on the drawn sense amplifier in the macro records the same 4.124 pJ with the sense
amplifier on its schematic.

**Cause.** Not yet traced. Every column leaf switches in every access and is repeated 16 times,
so their extracted wiring adds to the energy in full, and the write driver and the precharge
swing the bitlines, where most of the increase lies.

**Fix.** Open. The row driver is not the cause, and the column leaves' wiring has to be
looked at (the write driver's drive of BL and BLB first).
