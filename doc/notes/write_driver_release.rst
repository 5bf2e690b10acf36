Write driver released before the wordline fell
===============================================

**Seen.** The function testbench read one word wrong at sf with a largest step of 0.2 ns and
passed at 0.1 ns. After the core became one subcircuit, the same deck at 0.2 ns stopped with
"timestep too small" at 386.7 ns instead, as WLEN rose in the write of row 3. A result that moves
with the step size pointed at a race rather than at accuracy.

**Cause.** In a write, WLEN falls at tap C4 and the write driver lets go at C5, two stages of
L = 0.4 um later. The wordline itself follows WLEN through the row NAND3 and its driver, and at sf
(slow NMOS pull-down) it fell 0.26 ns after WLEN. The 0.4 um stages gave only 0.2 to 0.25 ns, so
WREN fell 20 to 40 ps before the wordline in every write of the run, and the precharge came back
70 ps after it. For those tens of picoseconds the accessed cells sat on a half-open wordline with
floating bitlines that the precharge then pulled high, and whether a weakly written cell kept its
new value depended on how the integrator placed its steps there.

**Fix.** The C4 to C5 stages of the control delay line are 1 um long. At sf and 0.2 ns the
wordline now falls 0.26 ns after WLEN and WREN 0.62 ns after the wordline, PCB follows WREN by
50 ps and ends 1 ns before CLK falls, and every one of the 512 bits reads back right. The
internal cycle grew by about 0.4 ns, so the precharge still ends inside the 5 ns high phase of
CLK.
