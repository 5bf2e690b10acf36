Model error at ff near its limit
================================

**Seen.** The model testbench gave 14.3 % at ff in state 0 and 13.9 % in state 15, against the
15 % limit of model_access.

**Cause.** The model takes the split at SAE from the DC cell current, which at ff reaches about
0.85 V, while the sense amplifier run that fits the decision time against the split covered
only 60 to 480 mV, so the fitted law was used well outside its range.

**Fix.** The sense run now places its static splits from 60 mV to 0.9 V. The error at ff fell to
11.3 % (state 0, run alone) and to 11.0 and 9.0 % in the clean-clone CI run of b4372db (10.9 and
9.1 % in that of 7c85289).
