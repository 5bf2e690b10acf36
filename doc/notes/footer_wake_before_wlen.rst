Footer of a row woken by its own read settles after WLEN
=========================================================

**Seen.** In the first sign-off run on the extracted core, ``rails_at_wlen`` at ss and 0 C read
53 to 59 mV in states 0 to 11 against 10 mV (0.8 to 0.9 mV at 70 C, and 0.02 mV in states 12
to 15). Every wrong rail was GNDL15 or GNDR15 at the first WLEN edge, the read of row 15 right
after standby: the rail had to leave GND_HI in the same cycle. At the second edge, a read of
row 15 after a write of row 14, the same rails were 1.2 to 1.6 mV off.

**Cause.** The wake of a row is a chain: CLK to ACTIVE 0.65 ns, ACTIVE to ROWACT 0.2 ns, then
the footer's select logic, where HISEL falls in 0.8 ns through the 0.45 um NAND stack into the
24 um GND_HI switch and LOSEL rises in about 0.5 ns through the 0.4 um select inverter PMOS
into the 26 um GND_LO switch. At ss and 0 C the rail reached GND_LO about 2.3 ns after the
clock edge, while WLEN rose at 2.16 ns. The schematic with estimated wire loads had settled in
time; the drawn core adds the Metal3 ROWACT link and the switch gate wiring.

**Fix.** Wider footer logic does not fit the drawn footer cell: with the NAND stack at 0.9 um
and the select PMOS at 0.8 um the diffusions reach the SELA and TUNEB gate contacts and LVS
finds VDD_HI shorted to GND_LO. The C1 to C2 stages of the control went from 1.0 to 1.2 um long
instead, which puts WLEN 0.34 ns later at ss and 0 C (2.50 ns after the edge). The rail error
there is now 0.77 mV in state 0. The precharge window still closes (C6 at 4.79 to 4.88 ns)
before CLK falls at 5.17 ns, 0.3 ns ahead instead of 0.6 ns. Read access is timed from the
wordline, so it does not change.
