Core layout against the kit's DRC deck
======================================

**Seen.** The first cut of ``layout/core.py`` matched the schematic in LVS at once, but the kit's
KLayout deck found ten rule groups: pSD.c, pSD.i and pSD.j (implant margins), M1.d, M2.d and
M3.d (minimum metal areas), NW.c and NW.e (N-well enclosure at the header ends), Cnt.c (a tie
contact) and M1.b (one contact pad beside the SELB line).

**Cause.** The implant was drawn 0.15 to 0.2 um around the PMOS diffusion, but the deck wants
pSD 0.30 um around every PFET gate and 0.30 um away from every NFET gate, and 0.18 um around P+
diffusion in the N-well. Via landing pads of 0.21 x 0.29 um stay under the minimum areas (0.09
um2 on Metal1, 0.144 um2 on Metal2 and Metal3) even where two mirrored cells share them, since
the shared pads lie exactly on top of each other. The header N-well stopped 0.1 um before the end
of its N-well tie, and the tie row contacts started 0.04 um inside their diffusion.

**Fix.** The PMOS logic top moved 0.1 um down and the footer switch fingers 0.1 um up, so the
implant keeps 0.3 um from the gates of both types, and the bitcell implant starts 0.4 um left of
the PMOS strip. BL moved 0.2 um off its contact onto its own Metal2 track, which leaves room for
0.62 um wide GNDL and WL pads on the cell edge. Isolated pads are now 0.3 x 0.3 um on Metal1,
0.38 x 0.38 um on Metal2 and 0.74 x 0.2 um on Metal3, and the TUNE and ACTIVE gate contacts sit
between the logic islands, where such pads fit. The run is clean since.

**Sizes.** Every device is drawn at its schematic size. PG and PU are 0.15 um wide, the minimum
Activ width (Act.a); a contact needs 0.30 um of diffusion (0.16 um plus 0.07 um on each side),
so their diffusion widens to 0.30 um at the contacts, 0.07 um away from the gate. The footer
switches are drawn as 10 and 12 fingers of 2 um instead of 8 fingers (ng=8), which keeps the
total width and lets them fit the 3.24 um height of a row pair; LVS merges the fingers.
