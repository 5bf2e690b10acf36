Function testbench stops at tt on the extracted core
====================================================

**Seen.** In the first sign-off run with the extracted core, the function testbench at tt
stopped with "Timestep too small" at 116.64 ns, the node that ngspice names being
``xflop_cs.clkb``. Run again by hand from the same deck, it stopped at the same instant. That
is 1.64 ns after the clock edge of cycle 12, while WLEN rises (0.49 V of 1.2 V) and the first
stage of the C2 to C3 delay falls. The same run also lost its ff point: that deck needs 19
minutes alone, and with eight testbenches sharing the machine it ran past the 30-minute limit of
the testbench, so its time-out is now 60 minutes.

**Cause.** Not found. The named node is the inverted clock inside the CS flop, which is quiet
at that instant, so it marks only where the Newton iteration gave up. The same node was named
in the stops of the isolation-latch amplifier (see the note on the isolation latch transient).

**Fix.** None aimed at the stop itself. With the C1 to C2 stages of the control 1.2 um long,
which moves WLEN 0.3 ns later for the footer of a row woken by its own read, the function
testbench at tt runs through all 695 ns with no bit error on the extracted core
(``signoff sim signoff/novarail.toml function --corner tt``). The stop may come back under
another timing, and its node is still unknown.
