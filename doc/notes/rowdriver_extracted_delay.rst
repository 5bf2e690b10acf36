Drawn row driver too slow for the wake and sense windows of the control
=======================================================================

**Seen.** With the row driver simulated from its extracted layout, the access testbench at ss
and 0 C on the extracted core reads a rail error at WLEN of 36.5 mV in state 9 (schematic row
driver: 6.5 mV, limit 10 mV) and a dip of the high bitline of 118 mV (4.0 mV, limit 50 mV);
state 0 reads 41.3 mV of rail error (5.2 mV) and a 145 mV dip (27.4 mV). The dip swings with a
few picoseconds of wiring, since it counts the amplifier's kick only while the wordline is
still above VDD/2: the leaf before its last change gave 22 mV in state 0. At 70 C in state 15
the rail error is 7.4 mV (5.9 mV) and the dip 25.8 mV (4.6 mV). The runs were ``signoff sim
signoff/novarail.toml access --corner ss --at temp=0 --at tuning=0,9 --samples 0`` and the same
at 70 C in state 15, with and without the row driver's layout key. In the first drawing WL15
fell through VDD/2 54 to 60 ps after SAE rose at 70 C.

**Cause.** At one row pitch the two NAND3 outputs and ROWACT run along a 17 um strip. The
extraction puts 2.6 fF of wiring on ROWACTB, 2.9 fF on WLB and 2.0 fF on ROWACT, against gate
loads of a few femtofarads, and sets ``pre_layout=0`` on every device, so nothing is counted
twice. In the wordline testbench at ss and 0 C, ACTIVE to ROWACT grows from 180 to 255 ps, WLEN
to the far end of the wordline from 332 to 376 ps and the wordline's fall from 359 to 409 ps.
The control waits a fixed time from C1 to C2 for the woken rails and from C3 to SAE for the
wordline to close, and neither window left room for the drawn driver. The first drawing, with
both NAND outputs on Metal3 all the way, was 20 ps slower again.

**Fix.** Open. The layout gives back little more at this pitch, and the schematic is kept as it
is while the leaf can be drawn. Either the ROWACT path and the WLEN pull-up of the row driver are
made stronger, or the control's C1 to C2 and C3 to C4 stages are timed on the extracted row
driver; both need the wake, access and energy rows run again.
