GND rise deck stepping through the footer's switch-over
=======================================================

**Seen.** In a repair-yield run of the bist testbench at ss and 0 C, 5 of 20 dies (samples 3, 5,
8, 15 and 17) printed no figure, and at ff, 1.08 V, 70 C die 2 of the sample testbench printed
none. In each case the GND rise deck of the sample testbench's functions converged only by gmin
stepping, which the testbench refuses. On samples 3, 8 and 17 every state's first point also
reported a singular matrix at a pull-up of cell 15.

**Cause.** The deck ramped the wordline and the TUNE bits of the state together from zero while
the cells were held, because the footer logic had converged directly only from TUNE low. On
some dies the first point still needed stepping, since nothing guided the footer's select nodes
and rail. In the states with GNDL tuned the TUNE ramp also had to pass the select gate's
switch-over, and on samples 5 and 15 that point needed stepping at any ramp step down to 0.01.

**Fix.** The deck is now four decks, one for each setting of the two footers (GNDL and GNDR
tuned or not), each running its four states. TUNE sits at its level from the start and only the
wordline ramps, with the cells held until the last step as before. A ``.nodeset`` gives every
footer's TUNEB, HISEL, LOSEL and rail their levels for that setting, beside the stored data of
every cell. All 20 dies at ss and 0 C, at 50 and 100 mV, and two dies at each of tt, ff (1.08
and 1.32 V), ss at 70 C, sf and fs converge with no stepping. On dies that converged before, the
rises agree within 2 uV.

The model's row current deck has the same row of cells on its own footers and the same TUNE
ramp. With the rise decks fixed, the first repair-yield rerun stopped on samples 3, 8 and 10 at
50 mV, where that deck hit the same singular matrix at its first point. It now gives its
footers their untuned levels with ``.nodeset``, which cleared all 20 dies at 50 and 100 mV. It
keeps its TUNE ramp, and on samples 5 and 15 its switch-over still takes a completed gmin
stepping, which the model's timing runs accept for this deck alone after checking that every
cell kept its data.
