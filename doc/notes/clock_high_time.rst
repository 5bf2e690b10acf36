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

**First fix, and why it went.** The line first ran from LAUNCH = CLK | (C1 & !C6), which holds
itself high through C1. That read every bit right with CLK high for 0.8 ns, but a reading of the
control block alone showed that the line then returns only when CLK falls: with CLK high for
8 ns of a 10 ns cycle the next read fires its wordline with the precharge still on.

**Fix.** LAUNCH comes from a set-reset latch. A pulse on the rising CLK edge (CLK and CLK
delayed and inverted by three long stages) sets it, and C6, the end of the internal cycle,
resets it, so every window runs to its end and the line returns at C6 whatever CLK does. The
loop has one stable state with CLK low (LAUNCH low), so the control still needs no reset at
power-up. With the final control (``make clocking``, ``doc/results/clocking.csv``, tuning 15)
every bit reads right at a 10 ns period with CLK high for 0.3, 0.5 and 8 ns, and the clock to
DOUT time is 3.86 to 3.91 ns.

The shortest cycle is set by the return of the delay line, which has to run back through all
its stages after C6 before the next rising edge. At ss and 0 C with CLK high for 1 ns, cycles of
9 and 9.5 ns read 32 and 16 bits wrong, so the shortest cycle is 10 ns, the period that every
testbench uses. A line whose stages return faster than they rise would shorten it, but it moves
every window of the control, so it was not tried here.
