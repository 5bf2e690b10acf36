Column leaves against the kit's DRC deck
========================================

**Seen.** LVS matched the precharge, write driver and output latch at the first run, but the
kit's KLayout deck found these: M1.c1 and M2.d at the precharge's equaliser contacts and PCB
stack; Gat.d in the write driver, where the transmission gate PMOS ended 40 nm from the wider
driver diffusion; NW.c, NW.e and pSD.j in the output latch at the slice edges and its GND tie;
and pSD.b between the write driver's PMOS islands. LVS also refused the first output latch,
whose two GND rails met only through the substrate.

**Cause.** A 0.6 um PMOS sharing a diffusion column with a 1.0 um one leaves the narrower
device's gate end beside the wider diffusion, and the poly must run 0.18 um past the
diffusion. The N-well must enclose P+ by 0.31 um inside the leaf itself, so a PMOS near a side
edge needs a well up to the edge. The substrate tie's implant reaches 0.45 um above its rail
centre, while NMOS gates need 0.3 um from it.

**Fix.** The transmission gate PMOS sit in a row of their own above the driver PMOS, joined by
Metal1 on the DBL and DBLB columns. The write driver and the output latch have an N-well band
across the full slice width, which merges with the mirrored neighbour's. The latch's inverter
NMOS moved 70 nm up from the GND tie, its two GND rails are strapped on Metal2, and the equaliser
contacts have 0.13 um of Metal1 at their ends. All three leaves are clean since.
