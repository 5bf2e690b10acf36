Sense amplifier fired while the wordline was open
=================================================

**Seen.** In the first access testbench run of the self-timed control (ss, 0 C, state 15,
extracted core) SAE crossed VDD/2 at 15.31 ns while WL15 fell through VDD/2 only at 15.46 ns.
The first control had the same overlap (review case H9): there the bitline that should stay
high dropped from 1.12 to 0.79 V within 0.3 ns of SAE.

**Cause.** SAE was taken from C4, one minimum stage after the read-end tap C3, while the
wordline falls through the AOI, the WLEN gate and the row gate, about 0.75 ns after C3. The
gate-input pair of the sense amplifier draws its channel charge from both bitlines when the
tail switches on, and with the wordline open that charge also pulls on the accessed cell.

**Fix.** The C3 to C4 stage is 0.40 um long, so SAE comes about 0.25 ns after the wordline has
fallen below VDD/2 at ss. The access testbench prints the dip of the high bitline while the
wordline is above VDD/2: 6 to 14 mV at ss, 0 and 70 C, states 0 and 15, against 50 mV.
