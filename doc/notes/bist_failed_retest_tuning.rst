BIST kept a tuning that fails more cells than none
==================================================

**Seen.** On the two dies of the bist testbench at ss, March C- found 12 failing cells untuned
and 113 and 144 in the retest, and the BIST left that tuning on its TUNE outputs for mission use.

**Cause.** A tuned row moves the other data value of every cell in it by 35 to 69 mV, so under
the model's rule (a cell fails below its die's 2nd percentile) most neighbours of a repaired
weak cell fail. The BIST applied the table and never looked at the retest again.

**Fix.** After the retest the BIST clears the row half of every row and the column half of every
column that failed it, so only confirmed repairs stay on TUNE. With the product table a kept row
was confirmed and a cleared row is back to its untuned behaviour.
