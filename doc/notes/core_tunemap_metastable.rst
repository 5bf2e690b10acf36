Metastable cells in the core's tuning map operating points
==========================================================

**Seen.** The first run of the tuning map testbench on the extracted core counted 96 wrong rails
at tt. Every GND rail was on its level, but the VDD rails sat 40 to 55 mV under their targets
(1.145 V for an untuned rail on 1.2 V, 1.067 V for a tuned one on 1.1 V), so the untuned ones
missed the 50 mV margin.

**Cause.** With the wordlines low nothing sets the state of a cell, and the operating point of
two identical cross-coupled inverters is their metastable point. There both inverters conduct,
and 16 such cells on a column draw enough current through a 1 um header switch to pull the rail
down. In operation every cell holds a value, so this current never flows.

**Fix.** The testbench sets D of every cell low with a ``.nodeset``, so each operating point
starts next to a held state and settles there.
