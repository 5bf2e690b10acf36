Read-plus-write energy at tt
============================

The specification allows at most 4 pJ for a write that inverts a word and its read, back to back
after a standby cycle, at tt, 1.2 V and 27 C. Each attempt below was measured with
``signoff sim signoff/novarail.toml energy --corner tt`` on the schematic. The split by block
comes from a copy of the energy deck in which every block type has its own VDD and VDD_HI source.

Start
-----

4.95 pJ (write 3.34, read 1.61). Footers 1.60 pJ, control 0.89, precharge 0.65, flops 0.60, sense
amplifiers 0.42, column slices 0.31, outlatches 0.20, write drivers 0.13, decoder 0.11.

The footers' share is the wake-up from standby. Standby puts every GND rail on GND_HI, so the
first access charges the gates of all 32 GND_LO switches (about 35 fF each) from VDD_HI.

Attempt 1
---------

Minimum-width delay stages in the control, GND_LO switch of the footer from 24 to 20 um (the
GND_HI switch, with 100 mV less gate drive, still sets the slowest state), smaller transmission
gates and clock inverters in the flops, a smaller output driver in the outlatch, and a shorter
read window (C2 to C3 stages from L = 0.45 to 0.38 um).

4.32 pJ (write 3.00, read 1.32). Footers 1.35, control 0.84, precharge 0.65, flops 0.49, sense
amplifiers 0.41.

Attempt 2
---------

No complement output on the flops, minimum ACTIVE inputs on the 64 header and footer gates, and
a read window of L = 0.34 um (bitline split at SAE 303 mV at ss, 0 C, tuning 15).

4.23 pJ (write 2.92, read 1.31). Still 0.23 pJ over the limit.

Sense amplifier resized for offset
----------------------------------

Not an energy attempt, but it moves the row. The gate-input sense amplifier was resized to hold
its 3 sigma offset within 40 mV at ss (input pair 2 x 0.4 um, latch NMOS 3.5 x 0.4 um), which
raised its charge per read about threefold. With the output latches started from a resolved
state, the row read 5.00 pJ (write 2.99, read 2.01).

Attempt 3
---------

A latch-type amplifier whose cross-coupled latch (NMOS 1.5 x 0.3 um, PMOS 0.8 x 0.3 um) sits on
the bitlines through PMOS isolation devices until SAE rises, with its outputs gated by SAE. A
latch threshold step now reaches the input one for one, so far less gate area holds the offset:
3 sigma from -27 to +24 mV over 30 samples at ss, decisions within 0.29 ns.

4.56 pJ (write 3.07, read 1.49). The write went up by 0.08 pJ, since the latch nodes follow the
bitlines while SAE is low.

The function testbench at tt then stopped with "timestep too small" at 196.9 ns, 1.76 ns after
the clock edge of a read, where this latch resolves; the same run went through with the
gate-input amplifier. With no time left to find the singular node, the gate-input amplifier (latch
NMOS 5 x 0.4 um) is back in the macro, and the isolation latch stays a candidate for the next
attempt.

The access testbench at ff then showed that the untuned state, which draws the most cell current,
is the slowest one for the footer: 36 mV of GND rail rise with a 20 um GND_LO switch. A 26 um
GND_LO switch meets the 30 mV rule (28 mV) but leaks 518 nA in standby against the 500 nA limit,
so the switch stays at 20 um and the rise row stays open.

Analysis
--------

The footer wake-up (about 1.35 pJ with 20 um GND_LO switches) is set by the GND rail rise of at
most 30 mV at ff in the slowest state and by the rule that standby parks every GND rail on
GND_HI, so the first access after standby charges all 32 GND_LO switch gates. The rest of the
write and the read take about 2.8 pJ, against a plan of 2.2 pJ. The levers left are a weaker
access device (less read current for the footers to carry, so narrower footers), charge sharing
between the two footer gates at wake-up, and keeping the sense amplifier's latch off the
bitlines during writes. After three recorded attempts the row is still unmet at 5.21 pJ (``signoff run``
on a clean clone, gate-input amplifier with the 5 um latch, 20 um GND_LO switches); the analysis
above is its record.

Attempt 4
---------

Row-selected footers. The decoder gives each row a wake signal, ROWACT[r], the AND of ACTIVE and
the two predecodes of the row, so only the two footers of the addressed row leave GND_HI. Every
other row stays on GND_HI as in standby. The predecodes settle at the clock edge, a whole C1 to
C2 interval ahead of WLEN, so the wake signal needs no timing of its own.

3.82 pJ (write 1.61, read 2.22). The footer wake-up falls from 1.35 pJ to under 0.1 pJ, since two
switch gates are charged instead of 32. The read is unchanged.

Attempt 5
---------

Latch NMOS of the gate-input amplifier from 5 to 3.5 x 0.4 um, measured together with the
footer of the leakage and rise work (GND_LO switch 26 um, select inverter PMOS 0.4 um).

3.63 pJ (write 1.63, read 2.00). The offset testbench at ss gives a 3 sigma offset from -35.2 to
+30.2 mV over 30 samples, and every decision within 0.448 ns. Split by block: sense amplifiers
0.94 pJ, control 0.76, precharge 0.65, flops 0.47, array and its headers and footers (VDD_HI)
0.37, output latches 0.19, write drivers 0.16, decoder 0.11.

The write itself is now mostly bitline charge. The written word swings sixteen bitlines fully,
and the precharge puts that charge back.

Attempt 6
---------

The isolation-latch amplifier of attempt 3 (latch NMOS 1.5 x 0.3 um, PMOS 0.8 x 0.3 um,
isolation PMOS 0.6 um, outputs gated by SAE) on top of attempt 5, in a copy of the tree.

3.20 pJ (write 1.71, read 1.49). The offset testbench at ss gives a 3 sigma offset from -26.8
to +23.8 mV and every decision within 0.286 ns. The access testbench at ss and 0 C reads in
0.574 ns with a bitline split of at least 217.6 mV in states 0 and 15. The function testbench
at tt went through with no bit error, but at ss it stopped with "timestep too small" at 307.8
ns, 2.8 ns after the clock edge of the read of row 12, where the latches resolve. The macro
keeps the gate-input amplifier of attempt 5 until that failure is understood (see the note on
the isolation latch transient).

Where it stands
---------------

The row is met on the schematic at 3.63 pJ, 0.37 pJ inside the limit, which leaves room for the
wiring of the extracted core. The next levers are the sense amplifier (the isolation latch
saves a further 0.43 pJ, attempt 6, but still stops the function testbench at ss) and the
control, the second largest share.

On the extracted core
---------------------

With the core drawn and extracted (wiring 1,964 fF in all) and the periphery on its schematic,
the first sign-off run on a clean clone gave 3.715 pJ at tt, 0.285 pJ inside the limit, against
3.63 pJ on the schematic with estimated wire loads. The latch NMOS at 5 um, tried again for the
sense amplifier offset at the fast and hot crossing, gave 3.929 pJ there and was not taken (see
the record of the crossings).
