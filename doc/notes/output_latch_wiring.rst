Output latch slowed by its own wiring
=====================================

**Seen.** The first drawn output latch passed DRC and LVS but took 0.372 ns from RESET rising to
DOUT falling at ss, with DOUT loaded by a kit inverter and 2 fF of port wire, against 0.260 ns
for its schematic in the same testbench. Its share of clock to DOUT at ss and 0 C is 0.37 ns.

**Cause.** The latch is drawn in two bands, each NOR in its own, so Q and QB each cross the
slice on a Metal2 track about 3.7 um long, and extraction put 2.2 fF on Q and 2.4 fF on QB. The
RESET edge is the slow one, because QB then rises through the two series PMOS of its NOR. RESET
also came down from the top edge on a track 0.25 um from Q's track, and 0.78 fF between RESET
and Q slowed the first stage, as Q falls while RESET rises.

**Fix.** RESET now enters on the leftmost track, 0.85 um from Q, with its contact reached by
poly, and SET takes the track next to it in the upper band only. The RESET edge takes 0.351 ns at
ss. Sizes are unchanged. Joining both NORs in one band would shorten Q and QB further if the
latch needs more room later.
