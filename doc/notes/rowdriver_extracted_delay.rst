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

**Fix.** The row driver is stronger where its wiring costs time, at the same row pitch of
1.62 um and now 19.12 um long (17.02 um before). In both NAND3 gates the late input (ACTIVE or
WLEN) now switches the NMOS next to the output, so the predecode part of the stack is already
discharged when it arrives. The sizes that changed are listed below, with the reason for each
beside its device in the schematic.

===============================================  ===========  ========
Device                                           Before (um)  Now (um)
===============================================  ===========  ========
ROWACT NAND3, P0 and P1 NMOS (xan_n0, xan_n1)    0.45         1.35
ROWACT NAND3, ACTIVE NMOS (xan_n2)               0.45         0.6
ROWACT inverter PMOS (xad_p)                     0.6          1.2
Wordline NAND3, P0 and P1 NMOS (xrn_n0, xrn_n1)  0.45         0.6
Wordline NAND3, WLEN PMOS (xrn_p2)               0.3          0.6
===============================================  ===========  ========

In a copy of the wordline testbench with these edges measured by hand, at ss and 0 C on the
extracted leaf, ACTIVE to ROWACT is now 161 ps,
WLEN to the far end of the wordline 337 ps and the wordline's fall 280 ps (schematic of the old
sizes 177, 333 and 361 ps). In the macro at ss and 0 C, ACTIVE to ROWACT15 was 286 ps on the
old schematic and the wordline crossed VDD/2 34 ps after SAE rose. With the new leaf extracted,
it crosses 8 ps before SAE. The access testbench reads as follows, with the drawn column
leaves extracted in both cases.

==============  ==============  ===============  ========  ==========
Point at ss     Row driver      Rail error (mV)  Dip (mV)  Split (mV)
==============  ==============  ===============  ========  ==========
0 C, state 0    old schematic   5.17             30.9      466
0 C, state 0    new, extracted  1.34             6.8       383
0 C, state 9    new, extracted  2.41             4.8       199
70 C, state 15  new, extracted  1.22             3.5       226
==============  ==============  ===============  ========  ==========

States 3, 6, 12 and 15 at 0 C read at most 1.45 mV of rail error and a 6.5 mV dip, with a
split of at least 177 mV. The wake rows read 0.535 ns at 0 C and 0.530 ns at 70 C (limits 0.7 and 0.8 ns). The standby
current of the periphery on VDD at ff, state 0 and data 0 rises from 497.5 nA (old schematic)
to 531.0 nA, mostly through the wider ROWACT PMOS, which is off in every row in standby. The
energy testbench at tt reads 4.135 pJ with the new leaf extracted and 4.131 pJ with its
schematic, over the 4 pJ limit in both cases because of the column leaves (see the note on
energy with the drawn column leaves).

Note that the predecodes do not settle at the clock edge, as the first schematic assumed. At ss
and 0 C, P0_3 and P1_3 cross VDD/2 only 20 to 40 ps before ACTIVE does, so ACTIVE is still the
last input to the ROWACT gate, but only just.
