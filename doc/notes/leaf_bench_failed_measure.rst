Output latch testbench printed a figure after a failed measure
==============================================================

**Seen.** With RESET held low, the output latch testbench still printed ``delay_ns`` from the
SET edge alone, after ngspice had logged that the RESET measures failed. ngspice exits 0 in this
case.

**Cause.** The deck took the slower of the two delays in an ``if`` whose vectors did not exist,
and ngspice skips such a line with a warning instead of stopping.

**Fix.** Every measure in the precharge, write driver and output latch testbenches is set to -1
before it runs, and the deck stops with an error unless each one is positive and in its order.
The tests run each deck on stand-in leaves with an input removed and expect no figure.
