Planted short read window gives the model bench no figure
=========================================================

**Seen.** With the planted fault ``read_window_short`` (the control's read-window stages at
minimum length) the model bench's read at ss, state 15, fails its access measure in ngspice
("measure access0 trig(TARG): out of interval"). The bench exits 1 and prints no
``model_read_split``, and signoff, which counts a fault as caught only when a row goes from pass to
fail, judges the fault not caught (clean-clone CI of 31f8fed and of 5252423). A run of the fault
on a patched copy of 5bc50c3 left a bitline split of 1.6 mV there, with the sense output never
rising.

**Cause.** Under the fault the access measure ``access0`` fails, the line that uses it
(``access0*1e9``) errors in turn, and the bench, which prints no figure from a failed measure,
exits 1. A window too short to read therefore gives no value rather than a failing one.

**Fix, none yet.** The bench needs to print a figure that fails for such a window, such as the
split at a time that does not depend on the failed measure. The fault stays in the pending list
until then.
