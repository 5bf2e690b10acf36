A wide subcircuit port named like a parameter
=============================================

**Seen.** The first macro deck stopped with "timestep too small" at the first clock edge. The
expanded netlist showed the flops inside the top-level subcircuit on a supply net of their own,
floating at 1.09 V instead of VDD.

**Cause.** ngspice 45 replaced the port ``VDD`` by the expression ``{vdd}`` when it expanded the
kit's MOS devices below it, so the flops sat on a new net literally named ``{vdd}``. It happens only
when the port stands at position 100 or later and its name equals a ``.param`` of the deck (every
signoff deck defines ``vdd``). The first cut read this as a limit of 99 ports and split the core
into column slices. That reading was wrong: wide subcircuits connect every other port.

We reproduced it with a wrapper around one ``flop`` in plain ngspice 45, with ``.param vdd=1.2``
and the wrapper's ports padded to N, by reading ``i(vvdd)`` and the expanded line of ``xc1_p``:

.. list-table::
   :header-rows: 1

   * - Ports
     - Position of ``VDD``
     - Flop supply
   * - 50, 99, 100, 101, 108
     - 4
     - ``vdd``, 64 pA drawn
   * - 50, 99, 100
     - last (up to 100)
     - ``vdd``, 64 pA drawn
   * - 101, 108
     - last (101, 108)
     - ``{vdd}``, nothing drawn

The whole top level wrapped as a 108-port subcircuit, with ``VDD`` at position 104, gave the same
``{vdd}`` net in every flop and in the control block. A 108-port subcircuit of resistors with a port
``VDD`` at the end connected correctly, so the kit's MOS subcircuits take part in the fault.

**Fix.** No port at position 100 or later may be named like a parameter of any deck (``vdd``,
``vtune``, ``tuning``, ``data``). The core is one subcircuit of 133 ports whose last ports are
``VDD_HI``, ``VDD_LO``, ``GND_LO`` and ``GND_HI``, and the top level stays at deck level, so the
macro ports keep the names of the plan.
