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

**Fix.** A ``.nodeset`` on D and DB did not help: the direct Newton attempt does not converge,
and the gmin stepping that ngspice falls back to ends on the metastable point again. Each operating point is now a two-point DC sweep of a bench source. At the first point a
bench switch pulls D of every cell to GND_LO through 1 kOhm, at the second the switches are open
(1e15 Ohm) and the sweep starts from the held solution, so the cells keep their state. The rails
are read at the second point, where they sit within 1 mV of their levels.
