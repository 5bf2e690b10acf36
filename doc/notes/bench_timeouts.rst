Macro benches at the edge of their time-outs
============================================

**Seen.** In the clean-clone CI of 31f8fed and of 5252423 both retention runs at tt passed their
15-minute time-out, so the stretch row gave no value. In the run of 5252423 the sample run at ss,
0 C, die 1 passed its 20-minute time-out, so ``read_snm``, ``repair_lifted`` and
``repair_dropped`` gave no value and the spec check ended in ERROR. In the run of 31f8fed the four
sample runs took 18.3 to 19.7 minutes (that one 19.4) and finished.

**Cause.** The benches took 1.25 to 1.6 times their run-minutes of the clean-clone CI of 660744f
(614.6 against 415.1 in all), with every ngspice on one thread at full load, while retention
already took 14.1 of its 15 minutes there and the sample bench 13.7 of its 20. Why the machine
ran slower was not found.

**Fix, none yet.** Either the benches' time-outs in the macro's sign-off configuration, or the
length of the sample and retention benches, has to change. Both stand open in the pending list.
