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

**What it led to.** With the read-window stages at 0.40 um the first control needed CLK high
for 2.5 ns at ss, at 0 and at 70 C, and a 5.5 ns cycle at 70 C, so every sign-off testbench
clocked at 10 ns. The control is now self-timed: the rising edge sets an internal clock, the
last tap of a line whose stages reset through a NAND leg clears it, and every window is gated by
that clock (see the notes on the line overrun and the read wordline pulse). At ss, 0 and 70 C,
state 15, a 5 ns cycle reads every bit right with CLK high 0.5 ns and with CLK low 0.5 ns, and
the testbenches clock at 5 ns.
