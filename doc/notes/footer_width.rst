Footer width between the rail rise and the standby leakage
==========================================================

**Seen.** With 20 um GND_LO switches the access testbench at ff let the GND rail of row 15 rise
36 mV in the untuned state, against the 30 mV rule. Widened to 26 um, the rise met the rule (28
mV), but the full sign-off then found 497 to 524 nA of standby leakage at ff, 70 C and 1.32 V
against 500 nA.

**Cause.** The untuned state draws the most cell current (PD and PG see the full VDD_HI and
GND_LO), so the GND_LO switch, not the GND_HI one, sets the slowest state. In standby that switch
is off with 100 mV across it and leaks 0.32 nA per um of width at ff and 70 C.

The leakage testbench counts what each supply delivers, and a supply that sinks counts as zero.
GND_HI takes the cell leakage that reaches the GND rails and gives the current that the off
GND_LO switches draw from the rails. With 20 um switches the two nearly cancel and GND_HI sinks
a little, so the switch width hardly showed. Past that point GND_HI becomes a net source and
every extra um of switch adds its full off-current to the total.

A breakdown at ff, 70 C, tuning 15 (20 um switches) by supply: footer select logic 241 nA, of
which about 150 nA is gate current of the 24 um GND_HI switches (their gate sits at VDD_HI in
standby) and 55 nA the 0.6 um PMOS of the select inverters, header logic 66 nA, precharge 52 nA,
header VDD_HI switches 28 nA, cells on VDD_LO 77 nA, GND_HI sinking 51 nA. The gate current of
the GND_HI switch flows on into GND_HI, so narrowing that switch would save nothing.

**Fix.** The GND_LO switch is 26 um, and the PMOS of the footer's select inverter is 0.4 um
instead of 0.6 um, which takes back 15 nA. Row-selected footers make the wider switch
cheap in energy, since only the two footers of the accessed row wake.

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 um, 0.6 um
     - 26 um, 0.4 um
   * - GND rise at ff, 70 C, untuned (GNDL, GNDR)
     - 35.4, 35.5 mV
     - 27.2, 27.4 mV
   * - GND rise at ff, 70 C, fully tuned (GNDL, GNDR)
     - 24.9, 24.9 mV
     - 24.9, 25.0 mV
   * - Standby leakage at ff, 70 C, 1.32 V, worst of 16 states and both data values
     - 464.6 nA
     - 481.4 nA
   * - Rail error at WLEN at ss, 0 C, states 0 and 15
     - 0.37 mV
     - 1.38 mV
