Self-timed delay line overran the cycle
=======================================

**Seen.** In the first cut of the self-timed control, the control testbench at ss, 1.08 V and
0 C (CLK high 4 ns, 5 ns cycle) opened no wordline in the first write and every other access
after that. Saving the control's inner nodes showed C5, the tap that clears the internal clock,
5.8 ns after the rising edge.

**Cause.** The line was sized by the old one, whose stages were inverters. A stage of the new
line is a NAND2 with a long NMOS stack and an inverter with a long PMOS, and at ss three such
stages of 1 um took 1 ns each for the footer wake alone. The line therefore still held the
internal clock when the next edge came. The latch ignores an edge while its clear is asserted,
so that access was lost, and a write that straddled two cycles found ENDB already low.

**Fix.** The wake is two stages of 0.60 um, C1 to C2 is a pair of plain inverters, the read
window stage is 0.25 um and the stages after it 0.40 and 0.80 um. At ss and 0 C the line now
reaches C5 about 3.0 ns after the edge, and its taps are back at rest 0.3 ns after the clear.
