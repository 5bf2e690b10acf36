Faster write driver moved the rails at WLEN
===========================================

**Seen.** With the write driver redrawn as two NMOS stacks and simulated extracted in the macro,
the access testbench at ss gave rails_at_wlen of 8.8 to 12.9 mV in tuning states 0 and 15 at 0
and 70 C, three of the four points over the 10 mV limit. With the earlier driver (inverters and
transmission gates, on its schematic) the same point, ss, 0 C, state 15, gave 9.4 mV.

**Cause.** The first access after standby in that testbench is a write. PCB and WREN rise together
at tap C1 and WLEN two inverters later, so the driven bitline falls while WLEN rises. Its full
swing couples into the VDDL rail of its own column in the drawn core: VDDL dips by about 30 mV
at the peak and is back within about 0.3 ns through its header. The error at WLEN is the part of
that dip reached by then. The stacks' WREN line is lighter than the earlier driver's (no WRENB
inverter), so WREN rose sooner and BL15 was at 0.855 V when WLEN crossed VDD/2 instead of 0.924 V.

**What was tried** (each at ss, 0 C, state 15, on a copy of the access deck):

.. list-table::
   :header-rows: 1

   * - Change
     - rails_at_wlen
     - BL below 10 % before WL15 at VDD/2
   * - stacks 1.0 / 1.0 um, WREN driver 2.0 / 1.0 um (first cut)
     - 12.9 mV
     - 144 ps
   * - smaller stacks, 0.6 / 1.0, 0.5 / 0.8 and 0.8 / 1.0 um (schematic)
     - 21.3 to 22.8 mV
     - not measured
   * - WREN devices 0.20, 0.25 and 0.30 um long
     - 12.8, 11.3 and 9.5 mV
     - not measured
   * - WREN driver 1.2 / 0.6 um
     - 4.8 mV (6.0 mV at sf)
     - 63 ps (51 ps at sf)
   * - WREN driver 1.4 / 0.7 um
     - 7.4 mV (7.9 mV at sf)
     - 92 ps (74 ps at sf)
   * - WREN driver 1.6 / 0.8 um
     - 9.7 mV (9.3 mV at sf)
     - 117 ps (86 ps at sf)

Smaller stacks lightened WREN further and made the error worse. The 0.30 um WREN devices met the
row at 9.42 mV over all 32 points, but the kit's lower threshold at that length raised the
standby leakage at ff to 490 to 522 nA against 500 nA, so they were not kept.

**Fix.** The control's WREN driver is 1.4 / 0.7 um instead of 2.0 / 1.0 um, and the stacks keep
0.13 um. The rails and the write share the interval from WLEN to the wordline: a stronger driver
takes the rails over their limit, a weaker one leaves less of the bitline down when the
wordline opens. The earlier driver sat at 9.4 mV and 108 ps at the same point.
