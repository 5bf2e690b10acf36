BIST read compare out of time at a 5 ns cycle
=============================================

**Seen.** The flow run of the BIST at the 10 ns bench clock, with DOUT arriving 5 ns after the
edge, had its worst setup path from ``mem_dout`` to the first records, with 3.1 ns in hand at the
slow corner. That is about 1.9 ns of logic after ``mem_dout``. At a 5 ns cycle with clock to DOUT
at its 3.5 ns budget, the same path would miss setup by about 0.4 ns. That figure is worked out
from the 10 ns run, and the old logic was not run through the flow at 5 ns. The Icarus benches
passed all the same, because they have no setup check.

**Cause.** The BIST compared ``mem_dout`` with the expected data, gated it with the read flag and
merged it into the row and column records in the cycle in which DOUT arrived. In silicon a
capture that misses setup takes the previous read's data, so a failing bit of word k is recorded
against the word read after it, and the repair tunes the wrong row.

**Fix.** ``mem_dout`` goes straight into 16 flip-flops, and the compare runs one cycle later on
the registered word, with the expected data, the read flag and the row carried in a second
register stage. Each drain after a pass is three standby cycles instead of two, so that the last
read reaches the records before the repair or the end. The flow is constrained at 5 ns with
3.5 ns on ``mem_dout``, and the capture flip-flops have 1.69 ns of setup slack at the slow
corner. A directed test at 5 ns reads one bit wrong in one word and expects that word in the
records, and a synthesis test checks that every ``mem_dout`` bit drives one flip-flop and
nothing else.
