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
