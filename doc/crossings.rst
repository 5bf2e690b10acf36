Crossings of the ranges
=======================

The macro runs from 1.08 to 1.32 V and from 0 to 70 C. The five corners of the specification
pair the slow process with the low supply and the cold end (ss, 1.08 V, 0 C) and the fast
process with the high supply and the hot end (ff, 1.32 V, 70 C). Two crossings lie outside
those pairs and are run here once, outside CI, with each block's shortest testbench:

* slow and cold: ss, 1.08 V, 0 C. This is the ss corner itself, where CI already runs the
  access, offset, sample, pattern and function testbenches. Only the retention testbench and
  the core's tuning map, which CI runs at tt, are run here at ss.
* fast and hot at the low supply: ff, 1.08 V, 70 C, where the devices leak most against the
  least supply and the sense amplifier fires fastest.

The macro has no passive devices (no resistor, capacitor or varactor of the kit), so there is
no passive corner to set against the MOS corners.

All runs are the commands of ``make crossings`` (``signoff sim`` of each testbench with
``--corner ff --at vdd=1.08 --at temp=70``, or ``--corner ss``). The access testbench
simulates the extracted core with the periphery on its schematic; the offset, sample and
retention testbenches simulate schematic cells; the tuning map runs on the extracted core
alone. The access run was made with the first control, driven by CLK, and was not run again
on the self-timed control. The control testbench (control with its real loads, schematic) and
one clocking point (macro, extracted core, state 15, 5 ns cycle, CLK high 0.5 ns) were run on
the self-timed control with the redrawn footer.

.. list-table::
   :header-rows: 1

   * - Testbench (block)
     - Crossing
     - Figures
     - Against the row
   * - access (macro, extracted core), states 0 and 15, three mismatch samples in state 15
     - ff, 1.08 V, 70 C
     - read access 0.464 to 0.473 ns; GNDL rise 17.0 to 20.3 mV, GNDR rise 17.0 to 20.5 mV;
       rail error at WLEN 0.026 to 0.388 mV; bitline split 345.0 to 556.3 mV; read under
       mismatch 0.441 to 0.534 ns
     - all met (5 ns, 30 mV, 30 mV, 10 mV, 120 mV, 5 ns)
   * - offset (sense amplifier), 30 samples
     - ff, 1.08 V, 70 C
     - 3 sigma offset -44.5 to +38.0 mV; decision 0.210 to 0.237 ns
     - offset **missed** (40 mV), decision met (0.5 ns); listed below
   * - retention (bitcell), two dies of 2,000 cells
     - ff, 1.08 V, 70 C
     - retention voltage, mean plus 3 sigma, 0.1377 to 0.1381 V
     - met (0.7 V), after the change to the measurement below
   * - sample (bitcell and footer), two dies of 2,000 cells
     - ff, 1.08 V, 70 C
     - die 1: read SNM mean minus 3 sigma 129.7 mV, 86.25 % of 80 weak cells lifted, 795
       dropped, GND rise 17.7 mV; die 2: 129.4 mV, 88.61 % of 79 lifted, 783 dropped, GND
       rise 17.4 mV
     - read SNM and lifted met, dropped missed as at ss
   * - tuning map (core, extracted)
     - ff, 1.08 V, 70 C
     - 0 wrong rails of 39 operating points
     - met
   * - retention (bitcell), two dies of 2,000 cells
     - ss, 1.08 V, 0 C
     - retention voltage, mean plus 3 sigma, 0.1317 to 0.1323 V (mean 84.0 to 84.7 mV,
       highest cell 142.2 to 146.5 mV)
     - met (0.7 V)
   * - control (control with its loads), CLK high 0.5 and 4 ns
     - ff, 1.08 V, 70 C
     - 0 second pulses, 0 missed windows
     - met (0, 0)
   * - clocking (macro, extracted core), state 15, 5 ns cycle, CLK high 0.5 ns
     - ff, 1.08 V, 70 C
     - 0 bit errors; clock to DOUT 2.00 ns
     - met (0 bits; 3.0 and 3.5 ns)
   * - control (control with its loads), CLK high 0.5 and 4 ns
     - ss, 1.08 V, 0 C
     - 0 second pulses, 0 missed windows
     - met (0, 0)
   * - clocking (macro, extracted core), state 15, 5 ns cycle, CLK high 0.5 ns
     - ss, 1.08 V, 0 C
     - 0 bit errors; clock to DOUT 2.89 ns
     - met (0 bits; 3.0 ns)
   * - tuning map (core, extracted)
     - ss, 1.08 V, 0 C
     - 0 wrong rails
     - met

What the crossings found
------------------------

**Retention measurement at the lowest supply.** The first retention run at ff, 1.08 V, 70 C
stopped on die 2: at 30 mV of array supply the hold curve of cell 1411 fell only 1.3 mV, and
the testbench took a curve that never flips for a broken sweep. At 30 mV and 70 C a cell's
inverters have no gain, so a flat curve is the right answer there, and its lobes come out
closed. The testbench now accepts a flat hold curve on every supply below its highest (0.2 V),
where every cell must still flip, and keeps every other check of the curves. With that change
both dies give a retention voltage.

**Sense amplifier offset at the fast and hot crossing.** Over 30 samples the 3 sigma offset
reaches -44.5 mV against the 40 mV budget (it is -35.2 to +30.2 mV at ss, where the row is
judged). The budget matters where the bitline split is smallest; at this crossing the split is
at least 345 mV, so a read still has about 300 mV to spare. With one device's threshold moved
by 10 mV at this crossing, the input offset moves 10.2 mV for an input device, 22.3 mV for a
latch NMOS and 9.0 mV for a latch PMOS, so the latch PMOS, sized for its share at ss, weighs
almost as much as the input pair here. Three attempts, each over the same 30 samples:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff, 1.08 V, 70 C
     - ss
     - Cost
   * - input pair 3 x 0.4 um (from 2 x 0.4)
     - -42.9 to +37.6 mV
     - -34.0 to +30.1 mV, decision 0.450 ns
     - more bitline load
   * - latch NMOS 5 x 0.4 um (from 3.5 x 0.4)
     - -40.5 to +34.3 mV
     - -31.7 to +27.0 mV, decision 0.447 ns
     - energy 3.929 pJ on the extracted core, from 3.715 pJ
   * - latch PMOS 1.6 x 0.52 um (from 1.6 x 0.26)
     - -47.8 to +41.3 mV
     - -37.4 to +32.4 mV, decision 0.479 ns
     - worse, and slower at ss

None meets the budget at this crossing, and the one that comes closest spends 0.21 pJ of the
0.29 pJ left under the energy limit. The macro keeps its sense amplifier, and the miss is
listed in ``signoff/pending`` as ``crossing_senseamp_offset``. The next lever is a wider latch
PMOS at its short length, which the sensitivities above point to.

The drawn sense amplifier, extracted with its wiring and with the sizes above, gave -33.1
to +24.2 mV at the same crossing over 30 samples (decision 0.297 to 0.325 ns). Its extracted
netlist splits every device into fingers, so the same seed draws other dies than the schematic
run, and part of the gain was the draw. The rest came from its wiring, about 9 fF on each of the
latch and inner nodes, which the energy row cannot afford. A compact redraw that carries 3.4 to
6.8 fF there gave -46.4 to +49.4 mV (decision 0.233 to 0.262 ns) and was not kept, so the
crossing stays open for the macro (see the note "Drawn sense amplifier in the macro: SAE
load, bitline load and energy").

.. code-block:: text

   signoff sim signoff/senseamp.toml offset --corner ff --at vdd=1.08 --at temp=70 --samples 30 -j 1

**Testbenches that stopped on gmin stepping.** In the first crossing runs two testbenches printed
no figure, because ngspice found an operating point only by gmin stepping, which the sample and
retention testbenches refuse. The retention testbench stepped at ss, 1.08 V, 0 C on both dies, in
the sweeps that force D. The sample testbench stepped at ff, 1.08 V, 70 C on die 2, in the GND
rise deck, whose cells are bistable and held by switches, so a point found by stepping could sit
in the wrong state. Neither was a failure of the circuit. Both decks now start from the levels
that every node must hold (see the notes "Retention sweeps stepping at the slow and cold
crossing" and "GND rise deck stepping through the footer's switch-over"), and both crossings were run again with the same commands, which gave
the figures in the table:

.. code-block:: text

   signoff sim signoff/novarail.toml retention --corner ss -j 2
   signoff sim signoff/novarail.toml sample --corner ff --at vdd=1.08 --at temp=70 -j 2

The retention run took 6.0 minutes of wall time on two cores (348 and 359 s of CPU a die), the
sample run 10.7 minutes (604 and 605 s a die).
