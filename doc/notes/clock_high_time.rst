Access windows cut short by an early falling CLK
=================================================

**Seen.** The clocking testbench (reads after writes of another row, ss, 1.08 V, 0 C, extracted
core) read 32 of 64 bits wrong with CLK high for 1.0 ns (tuning 0) and 1.5 ns (tuning 15) at a
10 ns period, and read every bit right at 2.0 ns (tuning 15) and 2.5 ns (tuning 0). At the
specification's 5 ns read a user would have had to keep CLK high for 2 ns of every access.

**Cause.** The delay line of the control ran from CLK itself. Every window is the AND of an
early tap and an inverted late tap, so when CLK fell before the late tap had risen, the early
tap fell first and ended the window: the write driver let go early and the precharge came back
before the sense amplifier had resolved.

**Fix.** The access is now self-timed from the rising edge. The line runs from
LAUNCH = CLK | (C1 & !C6): LAUNCH rises with CLK, holds itself high through C1 once the first
tap has risen, and lets go at C6, the end of the internal cycle. With CLK held high past C6 (as
in every CI testbench) nothing changes but one gate delay on every tap. The same testbench now
reads every bit right with CLK high for 0.8 ns (tuning 15), and fails at 0.5 ns, where CLK
falls before C1 has risen. The loop has one stable state with CLK low (LAUNCH low), so the
control still needs no reset at power-up.

The shortest cycle is set by the delay line's return: after C6 the falling edge of LAUNCH has
to run the whole line back before the next rising edge. At ss and 0 C with CLK high for 1 ns,
cycles of 5 to 7 ns read 32 bits wrong and 8 ns 16, while 9 ns reads every bit right with a
clock-to-DOUT time of 3.77 ns. The results
are in ``doc/results/clocking.csv`` (``make clocking``).
