Drawn sense amplifier in the macro: SAE load, bitline load and energy
=====================================================================

**Seen.** With the drawn sense amplifier's layout key added to the macro's configuration, the
energy of a write and a read at tt rose from 3.826 pJ to 4.735 pJ against the 4 pJ limit. At
ss, 70 C, tuning state 15 the read access went from 0.882 to 1.336 ns and the bitline split at
SAE from 334 to 223 mV. The dip of the high bitline fell from 4.6 to 0.8 mV.

**Cause.** Almost all of the rise is wiring. Run again with the amplifier's wiring capacitance
taken out of its extracted netlist (junctions kept), the same testbench gives 3.915 pJ, so the
wiring costs 0.82 pJ, about 51 fJ a column. The largest single item was SAE, with 10.4 fF a
column, of which 7.8 fF came from the two GND straps on Metal4 running 0.21 um either side of
the SAE line for the height of the cell. Sixteen columns put 125 fF more on the control's SAE
driver, which slowed the read. The rest is the latch nodes (9.6 fF each), XL and XR (9.1 fF
each) and the bitline strips (8.1 fF each), all of them lines some 20 um long at the column
pitch. The bitline strips also take the smaller split, as they add about half again to the
bitline capacitance of the schematic column.

**Fix.** The GND straps now leave their vias on Metal4 lines 0.61 um clear of SAE, which brings
SAE to 4.7 fF a column. The energy is then 4.597 pJ and the read access 1.148 ns. That is still
above the energy limit, so the macro keeps simulating the schematic sense amplifier for now.
The levers left are shorter latch wiring (the cell is 31 um tall at 3.42 um), a smaller latch
gate charge, and savings elsewhere in the read.

Compact redraw: wiring cut, offset lost
---------------------------------------

**Seen.** Before the amplifier was redrawn, the macro with the precharge, write driver and
output latch extracted and the amplifier on its schematic already gave 4.124 pJ at tt, above
the 4 pJ limit. The redrawn amplifier (3.42 x 17.60 um, each half in a column of its own) cut
the extracted wiring to 6.75 fF on OUTN and OUTP, 3.39 fF on XL and XR, 3.04 fF on TAIL, 1.58
fF on SAE and 1.85 fF on each bitline, and the macro with all four column leaves extracted gave
4.253 pJ. The amplifier's own offset row then failed at every corner: -46.9 to +49.3 mV at tt,
-44.1 to +44.9 mV at ss and -54.2 to +58.6 mV at ff, against 40 mV, with the mean within 2.2 mV
of zero.

**Cause.** The offset of this amplifier falls as its inner nodes carry more capacitance. The
first drawn cell met 40 mV only because of about 9 fF of wiring on each of XL, XR, OUTN and
OUTP and the dummy gates on XL and XR, which also cost 0.8 pJ a read. The compact cell has less
capacitance on those nodes than the schematic, whose devices keep the kit's pre-layout overlap
estimate, and its offset is somewhat worse than the schematic's (at ff a sigma of 18.8 mV
against 17 mV). The energy is a separate matter: with the amplifier's wiring taken to zero the
macro would still be near the 4.124 pJ of the schematic amplifier, so the layout alone cannot
bring the macro under 4 pJ.

**What was tried.** Each offset run is 30 samples at ff. The variants of the compact cell were
run before its second GND strap was drawn, which draws other dies than the final cell, so the
table gives that cell's own figure too. No size change held both rows, so the sizes of the
schematic were kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Offset at ff, 3 sigma
     - Energy at tt
   * - none (compact cell)
     - -54.2 to +58.6 mV
     - 4.253 pJ
   * - none (compact cell with one GND strap)
     - -61.2 to +51.8 mV
     - 4.250 pJ
   * - tail 1.0 um
     - -50.4 to +42.7 mV
     - not run
   * - tail 0.75 um
     - -47.4 to +38.9 mV
     - 4.181 pJ
   * - tail 0.5 um
     - -51.5 to +42.7 mV
     - not run
   * - input pair 3 x 0.4 um, tail 1.0 um
     - -50.2 to +41.4 mV
     - not run
   * - latch NMOS 3 x 0.4 um (schematic amplifier)
     - not run
     - 4.051 pJ
   * - latch NMOS and input pair 2.5 x 0.4 um (schematic amplifier)
     - not run
     - 4.031 pJ
   * - latch NMOS 2.5 x 0.56 um (schematic amplifier)
     - -69.1 to +59.3 mV
     - not run

The compact cell was therefore not kept. The drawn amplifier is the first cell (3.42 x 31.13
um), which meets its own offset row at tt, ss and ff, and the macro keeps simulating the
schematic amplifier, since the drawn one costs the energy row. Meeting both rows needs savings
outside the amplifier (the other three column leaves added 0.30 pJ) or an amplifier with less
gate charge for the same offset.
