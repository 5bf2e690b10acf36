Bitline split at the edge of its budget at ss
=============================================

**Seen.** After the C1 to C2 stages of the control were lengthened for the footer wake, the
sign-off run gave a bitline split of 120.99 mV at ss and 0 C in state 9, against the 120 mV
budget (157 mV before). The model testbench's own read of row 15 then gave 119.1 mV in state 15
once the control was self-timed from the rising edge.

**Cause.** The read window is the time from C2 (WLEN) to C3 (SAE, and the end of the read
wordline), two delay stages 0.34 um long. The far cell of row 15 only starts to pull its bitline
once the wordline has crossed its threshold at the end of the row, so at ss and 0 C in the
slowest states the far cell had barely 0.2 ns of wordline before SAE. We take the slower
C2 edge of the longer C1 to C2 stages to have eaten into that window, but that was not
checked on its own.

**Fix.** The C2 to C3 stages are 0.40 um long. At ss and 0 C on the extracted core the split
is now 214 mV in state 15 and 222 mV in state 9, and read access 0.686 and 0.688 ns (it was
0.58 to 0.64 ns), far inside the 5 ns limit. The access testbench run was
``signoff sim signoff/novarail.toml access --corner ss --at temp=0 --at tuning=9,15``.
