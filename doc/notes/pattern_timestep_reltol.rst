Address pattern testbench stopped at a looser tolerance
=======================================================

**Seen.** With the macro decks at ngspice's default tolerance (reltol 1e-3, against the
project's 5e-4), the address pattern testbench at ss stopped with "Timestep too small" at
135.38 ns, naming ``xflop_cs.clkb``, so it printed no bit count. The same deck ran to the end
with 0 bit errors at 7e-4 (421 s) and at 5e-4 (463 s). At 1e-3 the function testbench had run
at all five corners with no error, and a read of the access testbench took 69 s instead of 83 s.

**Cause.** Not found. The stop lies 0.38 ns after a cycle start, where CLK falls and the
inputs change together, as they must with the rising edge half a period after the inputs and a
50 % duty cycle. The node that ngspice names is the inverted clock inside the CS flop, the same
node as in the earlier stop of the function testbench at tt.

**Fix.** The macro decks keep the project's tolerance of 5e-4 from the sign-off configuration.
The looser tolerance would have saved about a sixth of each macro run.
