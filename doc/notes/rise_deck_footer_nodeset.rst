Sample rise deck singular under KLU
===================================

**Seen.** With the redrawn footer, the sample command on twenty cells (ss, 0 C, seed 1) stopped
because the GND rise deck fell back to gmin stepping: KLU reported a singular matrix at the first
point of every state. Over five seeds at each of ss, tt, ff, sf and fs, the rise deck needed gmin
stepping on 9 of 25 dies with the redrawn footer and on 8 of 25 with the first one.

**Cause.** The deck gave initial values only to the cells, so KLU started the four footers from
zero, with their select logic far from where TUNE low and ACTIVE high leave it. Which dies fail
depends on the pivots, so the new footer only moved the failures to other dies. The same deck
converged without KLU on the die that failed.

**Fix.** The rise deck sets a ``.nodeset`` for each footer: TUNEB, LOSEL and the middle node of
the select PMOS pair at VDD_HI, HISEL and the NAND's middle node at 0, and the rail at 0. All 25
dies then converge without gmin stepping, and the rises of the dies that converged before are
unchanged to the last printed digit.
