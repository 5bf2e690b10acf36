Energy over its limit with the drawn column leaves
==================================================

**Seen.** The energy testbench at tt reads 4.131 pJ for a write and its read with the
precharge, write driver and output latch simulated from their extracted layouts, against the
4 pJ limit. With the same netlist and those three leaves on their schematics it reads
3.831 pJ. The write rises from 1.821 to 2.048 pJ and the read from 2.010 to 2.084 pJ, almost
all of it on VDD (2.971 to 3.208 pJ). The drawn row driver adds 0.003 pJ on top (4.135 pJ
with all four leaves extracted).

The note on the drawn sense amplifier in the macro records the same 4.124 pJ with the sense
amplifier on its schematic.

**Cause.** Each leaf was put in alone (the other two on their schematics, the row driver on
its schematic): the precharge adds 0.008 pJ, the output latch 0.055 pJ and the write driver
0.232 pJ, all of the write driver's in the write (1.801 to 2.013 pJ). Its extracted wiring is
2.8 fF on WREN, 2.2 fF on WRENB, 2.2 fF on DIN, 1.7 fF on DINB, 2.0 and 1.7 fF on BL and BLB and
1.3 fF on each driver output, about 10 fF a column that switches in every write. Splitting the
supply of the macro by block in a copy of the testbench (all three column leaves drawn) gives
the control 0.98 pJ, the sense amplifiers 1.00 pJ, VDD_HI 0.99 pJ, the flops 0.46 pJ, the write
drivers 0.26 pJ, the output latches 0.24 pJ and the predecoder and row drivers 0.17 pJ. Holding
the precharge off until WREN has fallen, which ends a 60 to 80 ps overlap of the precharge and
the write driver at the end of a write, saved only 0.05 pJ in the same copy.

**First fix.** The macro simulated the drawn precharge, output latch and row driver (3.88 pJ)
and the write driver and the sense amplifier from their schematics, while both passed alone.

**Second fix.** The write driver is now two NMOS stacks, a WREN device on each bitline over a
data device on GND (DINB for BL, DIN for BLB), and the small DIN inverter. The side that is to
hold 0 is pulled low and the other bitline keeps its precharge; there is no WRENB inverter, no
PMOS on the bitlines and no inverter that swings with the data. On its schematic the macro's
energy at tt is 3.711 pJ (write 1.646 pJ), and with the redrawn cell (3.42 x 5.83 um) extracted
3.767 pJ (write 1.694 pJ), with 0.94 fF of wiring on WREN and 1.18 and 0.80 fF on BL and BLB. Its
own row gives 0.132 ns at ss and 0.118 ns at sf against 0.28 ns (0.145 and 0.128 ns before).
The faster bitline fall then took rails_at_wlen over its limit, and the control's WREN driver
went from 2.0 / 1.0 um to 1.4 / 0.7 um (note on the faster write driver and the rails at WLEN);
the energy with both changes is 3.770 pJ (write 1.696 pJ, read 2.074 pJ). The macro now
simulates the drawn write driver. The sense amplifier still needs less gate charge
at the same offset before it can go in; it stands in ``signoff/pending`` as
drawn_leaves_in_macro.
