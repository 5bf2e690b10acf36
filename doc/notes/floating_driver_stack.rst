Floating node in the write driver stopped the transient
=======================================================

**Seen.** The function testbench stopped with "timestep too small" at ss (261.6 ns) and at sf
(551.3 ns), in quiet stretches of the read phases, with the time step growing just before.

**Cause.** The first write driver was a pair of tristate inverters. With WREN low and DIN at the
level that turns the inner device off too, the node between the two stacked devices floated. The
bitline swing of every read coupled it through the off device to 0.2 V below ground (and the
PMOS side to 0.18 V above VDD), where its junctions started to conduct, and the Newton iteration
failed once the step control took a long step.

**Fix.** The driver is now an inverter on each bitline, joined to it by a transmission gate while
WREN is high, as the plan describes it. Every node of the driver is driven at all times.

**Still seen, and the second fix.** With the driver mended the function testbench still stopped at
ss (301.3 ns) and sf (231.4 ns), each time about 1.3 ns after a falling CLK edge of a read, where
the C2 tap of the control delay line falls, after the step control had grown the time step to
0.27 ns in a quiet stretch. Neither ``rshunt`` nor looser tolerances moved the failure. With the
largest step held to 0.2 ns the runs went through, but sf read one word wrong; with 0.1 ns both
ss and sf read every bit right. Every macro testbench now runs with a largest step of 0.1 ns.

**Since.** The write driver is again a pair of stacks, now NMOS only (a WREN device on each
bitline over a data device on GND), because the inverters and transmission gates cost the energy
row its margin once drawn (note on the energy of the column leaves). With both devices of a stack
off, its inner node floats again. Run by hand at ff and 70 C with DIN toggling and the bitlines
swinging as in reads and writes, the inner nodes stayed between -0.18 and +0.18 V, where the
junctions barely conduct; the 0.1 ns largest step of every macro testbench stays. The write
driver's own testbench sets the inner nodes to 0 V as a .nodeset, since at ss its operating point
needed gmin stepping without it.
