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
ran slower was not found. The load explains little of it: the ngspice deck of the sample run at ss, 0 C,
die 1 (from the CI of 31f8fed), run again alone on an idle machine, took 17.8 minutes (1,064 s of
CPU), against 19.3 minutes beside seven other runs. Its work is in the device models: a 200-cell
cut of the same deck spent 57 of its 62 seconds of analysis loading the matrix, at 5 Newton
iterations a sweep point, and took about a tenth of the time of the whole die, so the die gains nothing
from being split.

**Fix.** The sample bench's time-out in the macro's sign-off configuration is now 30 minutes; the
bench still misses the budget of 12 minutes a run. Retention keeps its 15 minutes and stays open
in the pending list.
