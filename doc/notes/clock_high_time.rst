Access windows cut short by an early falling CLK
=================================================

**Seen.** The clocking testbench (reads after writes of another row, ss, 1.08 V, 0 C, extracted
core) read 32 of 64 bits wrong with CLK high for 1.0 ns (tuning 0) and 1.5 ns (tuning 15) at a
10 ns period, and read every bit right at 2.0 ns (tuning 15) and 2.5 ns (tuning 0), with the
read-window stages then 0.34 um long.

**Cause.** The delay line of the control runs from CLK itself. Every window is the AND of an
early tap and an inverted late tap, so when CLK falls before the late tap has risen, the early
tap falls first and ends the window: the write driver lets go early and the precharge comes back
before the sense amplifier has resolved.

**Self-timed start, tried and taken out.** Two self-timed starts were built and measured. The
first ran the line from LAUNCH = CLK | (C1 & !C6), and read every bit right with CLK high for
0.8 ns, but a reading of the control block alone showed that its line returns only when CLK
falls, so a CLK held high for 8 ns of a 10 ns cycle fires the next wordline with the precharge
still on. The second drove the line from a set-reset latch, set by a pulse on the rising CLK
edge and reset by C6, and read every bit right at 10 ns with CLK high for 0.3, 0.5 and 8 ns at
ss and 0 C. In the sign-off run it lost every other access at ss and 70 C: there C6 rises 5.8 ns
after the edge and the line takes as long again to return, so the next edge at 10 ns found the
latch still held in reset. With CLK on the line, the return starts when CLK falls, which is
what lets the 10 ns cycle work at ss and 70 C. The control therefore stays driven by CLK.

**What stays.** With the read-window stages at 0.40 um an access needs CLK high for 2.5 ns at ss,
at 0 and at 70 C (2 ns reads 16 and 32 bits wrong, ``make clocking``,
``doc/results/clocking.csv``). With CLK high for 2.5 ns the shortest cycle is 5 ns at 0 C and 5.5
ns at 70 C (4.5 and 5 ns read bits wrong). Every sign-off testbench clocks at 10 ns with a 50 %
duty cycle. A self-timed start needs a delay line that returns much faster than it rises, so that
the whole internal cycle fits 10 ns at ss and 70 C. That moves every window of the control and was
not tried here. The item is listed as open.
