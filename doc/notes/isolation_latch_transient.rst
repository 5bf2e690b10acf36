Isolation latch sense amplifier stops the transient
===================================================

**Seen.** With the isolation-latch amplifier in the macro, the function testbench stopped with
"timestep too small" twice, each time in a read about where the sixteen latches resolve:

.. list-table::
   :header-rows: 1

   * - Tree
     - Corner
     - Stop
     - Node that ngspice names
   * - first cut, every footer woken by ACTIVE
     - tt
     - 196.9 ns, 1.76 ns after the clock edge
     - not kept
   * - row-selected footers, GND_LO switch 26 um
     - ss
     - 307.8 ns, 2.8 ns after the clock edge (read of row 12)
     - ``xflop_cs.clkb``

The same amplifier went through the function testbench at tt on both trees with the current
control timing, with no bit error. The gate-input amplifier also met it once under mismatch: the
access testbench at ff, 0 C, state 15, mismatch sample 1, stopped at 36.08 ns, 1.08 ns after the
clock edge of a write, on the same node. That point belongs to no row (the mismatch read runs at
ss), and the other two samples went through.

**Cause.** Not found yet. The node that ngspice names is the inverted clock inside the CS flop,
which is quiet at that time, so it only marks where the Newton iteration gave up. Two nodes of
the isolation latch are held by nothing but leakage for part of each cycle, and they are the
first suspects. The series node between the two PMOS of each gated NOR output floats while SAE
is low and the latch node is high. During a write the isolation PMOS pass a low bitline only
down to about its threshold, so the low latch node and the foot node sit on subthreshold
current.

**Fix.** None yet. The macro keeps the gate-input amplifier (latch NMOS 3.5 x 0.4 um), which has
passed the function testbench at tt with row-selected footers. The next step is to
give both floating nodes a driven path (a reset of the NOR series node and a foot that holds
while SAE is low) and to rerun the function testbench at ss, where the failure shows.
