Row driver layout against the kit's DRC deck
============================================

**Seen.** The first cut of ``layout/rowdriver.py`` matched the schematic in LVS at once. The
kit's KLayout deck found six rule groups on the cell alone: pSD.b and pSD.j (the implant of the
substrate ties, drawn on the top cell edge above the single-finger NMOS, came within 0.04 um of
the NAND3 gates), M2.d and M3.d (via landing pads under the minimum area), Gat.b (a 40 nm notch
between the WLB gate pad and the second gate line) and M1.b. Four rows placed mirrored, as they
stack beside the core, then showed M2.b at the row edge, where the Metal2 pad of an N-well tie
met the mirrored pad of the neighbour next to the ROWACTB strip.

**Cause.** The pSD of a tie reaches 0.3 um past its diffusion, and the deck wants pSD 0.3 um from
every NFET gate. A Metal2 strip of 0.2 um between two rows of a device is 0.12 to 0.14 um2, under
the 0.144 um2 of M2.d. The mirrored pads of the cell edge add up to twice their height.

**Fix.** The substrate ties moved to the two ends of the cell. Short Metal2 strips are stretched
to 0.72 um, inside the cell for signals and past the cell edge for supplies, where the mirrored
neighbour's strip is of the same net. The WLB pad is joined to the gate line by a poly patch.
The pair of P0 and P1 PMOS units stands 1.8 um apart, so that the N-well tie between them keeps
0.2 um from the ROWACTB and WLB strips. The cell alone and four mirrored rows are clean since.
