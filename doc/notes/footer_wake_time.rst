Footer wake time of a row after standby
=======================================

The wake bench (``wake``) raises ACTIVE once after standby with address 15, so the decoder's
ROWACT15 inverter (0.60/0.30 um) wakes the two footers of row 15 through its real load. The
bitlines sit at the VDD_HI level, the wordlines stay low and the TUNE buses hold the uniform
state of the point. The figure is the time from ROWACT15 crossing VDD/2 to the last moment that
GNDL15 or GNDR15 is more than 10 mV from its level at the end of the 3.5 ns run. A rail whose
end level is not the one its TUNE bit selects, or that is still moving 0.2 ns before the end,
prints no figure.

**Seen.** The sweep of all 16 states at ss, 1.08 V and 0 C on the extracted core, with the
footer as first drawn:

======================  ===========
States                  wake (ns)
======================  ===========
9, 10                   1.235
1, 2                    1.234
8, 11                   1.230
0, 3                    1.229
5, 6                    1.225
4, 7                    1.220
12 to 15                0 (no rail moves)
======================  ===========

States 9 and 10 were the two slowest, and they were the points of ``wake_cold`` and ``wake_hot``.
At 70 C the same two states wake in 1.204 ns, slightly faster than at 0 C, as the select logic
is near its temperature-neutral point at 1.08 V. Both rows missed their budgets of 0.7 and 0.8 ns
by a wide margin. A tuning of 16 prints no figure.

**Cause.** In a footer simulated alone (ROWACT from a 0.60/0.30 um inverter loading both
footers of the row, 60 fF on each rail), HISEL crosses VDD/2 0.49 ns after ROWACT, but LOSEL
only 1.05 ns after it, and the rail settles at 1.16 ns. The select inverter waits for HISEL
to fall well below VDD/2 before its 0.4 um PMOS turns on, and then charges the 26 um switch
gate slowly. The two transitions are in series, so both must be about twice as fast.

**Sizing study.** Footer alone in a scratch deck that is not kept (the kit's models in plain
ngspice, ROWACT from a kit buffer and the decoder's inverter, both footers of the row, 60 fF on
each rail), ss and 1.08 V; the standby current of one footer from VDD_HI
at ff, 1.32 V and 70 C in an untuned and a tuned state (6.82 and 7.07 nA in the first drawing):

=======================================================  ==============  ==============  ===============
Select logic (NAND pull-down, select inverter)           wake 0 C (ns)   wake 70 C (ns)  standby (nA)
=======================================================  ==============  ==============  ===============
first drawing: 0.45/0.45, PMOS 0.4, NMOS 0.3             1.16            1.14            6.82 / 7.07
stack 1.0/1.0, PMOS stack 2 x 1.6                        0.68            0.67            7.38 / 6.93
stack 1.0/1.0, PMOS stack 2 x 2.4                        0.63            0.62            7.78 / 7.33
stack 1.0/1.0, single PMOS 0.8                           0.62            0.61            8.53 / 8.08
stack 1.0/1.5, PMOS stack 2 x 2.4, NMOS 0.15             0.58            0.57            7.91 / 7.37
stack 1.4/2.8, PMOS stack 2 x 2.4                        0.50            0.49            8.92 / 7.70
ROWACT doubled (3-stack 2.0/2.0/2.0), PMOS stack 2 x 3   0.63            0.62            7.83 / 7.68
=======================================================  ==============  ==============  ===============

Three things follow. The NAND device on ROWACT is off alone in the untuned states (the TUNEB
device is on), so its width costs off-current there, about 1 nA per um. The TUNEB device is on
in standby and costs gate current, about 0.4 nA per um, so it cannot be made wide for nothing
either. A stack of two PMOS at 1.6 um each leaks less than the first drawing's single 0.4 um PMOS. Doubling
the ROWACT device in series loads the decoder's weak ROWACT driver and gains nothing.

The leakage row stood at 437 nA in state 3 and 445 nA in state 15, so 32 footers may add about
1.3 nA each in the untuned states and 1.1 nA in the tuned ones within 480 nA. The stack of
1.0/1.5 um with a PMOS stack of 2 x 2.4 um (NMOS 0.15 um) adds 1.1 and 0.3 nA and wakes in
0.58 ns alone, about 0.61 ns in the core if the extracted wiring costs what it cost in the first drawing
(1.23 against 1.16 ns).

**Fix.** The footer is redrawn with the fifth line of the table: a NAND pull-down of 1.0 um on
ROWACT over 1.5 um on TUNEB, the select PMOS as two 2.4 um devices in series, and a 0.15 um
select NMOS. That logic did not fit the first cell, where the pull-down sat under the PMOS row
with the TUNEB contact and the HISEL line between them. The pull-down now has a strip of its own
with no PMOS above it and the TUNEB contact on top, HISEL runs at mid height across the other
islands, the PMOS pair lies across the cell with its gates along x, and each island with PMOS
has its own N-well (the core layout document describes the drawing). The footer grows from
20.3 to 25.3 um and the core from 139.4 x 47.6 to 159.2 x 47.6 um. The core is DRC clean and
matches its netlist in LVS, and both of its planted faults are caught.
The first DRC run of the new cell found one rule, M1.c1: the Metal1 over the VDD_HI contact
row of the PMOS pair ended flush with its first contact. It now reaches 0.05 um past the row at
both ends.

The sweep of all 16 states at ss, 1.08 V and 0 C on the extracted core, redrawn footer:

======================  ===========
States                  wake (ns)
======================  ===========
0, 3                    0.565
9, 10                   0.561
1, 2                    0.560
4, 7, 8, 11             0.556
5, 6                    0.551
12 to 15                0 (no rail moves)
======================  ===========

States 0 and 3 are now the slowest, 4 ps ahead of 9 and 10, so they are the points of
``wake_cold`` and ``wake_hot``. At 70 C they wake in 0.553 ns. The core wakes a little faster
than the footer alone in the scratch deck (0.58 ns).

Figures on the extracted core before and after the redraw:

==============================================  ===================  ==================
Figure                                          First drawing        Redrawn
==============================================  ===================  ==================
Wake, slowest state, ss, 0 C                    1.235 ns             0.565 ns
Wake, slowest state, ss, 70 C                   1.204 ns             0.553 ns
Standby leakage, ff, 70 C, worst of 32 points   445 nA (state 15)    471.4 nA (state 3)
GNDL rise, ff, states 0 and 15                  26.5 / 24.5 mV       26.5 / 24.5 mV
GNDR rise, ff, states 0 and 15                  26.7 / 24.5 mV       26.5 / 24.6 mV
Energy, tt, write plus read                     3.734 pJ             3.758 pJ
==============================================  ===================  ==================

The leakage is what the sizing study predicted (about 472 nA in state 3 and 455 nA in state
15), within the 480 nA budget and the 500 nA limit. State 3 is now the worst, because the
ROWACT pull-down, off alone in the untuned footers, grew the most.

The switches are unchanged, so the GND rise stays where it was. The energy grows by 0.024 pJ,
almost all of it in the write cycle (1.706 to 1.730 pJ), and stays under the 4 pJ limit.

The redrawn figures come from single-bench runs with ``signoff sim`` on the extracted core:
wake at ss (the rows' points, and all 16 states at 0 C), leakage at ff over its 32 points,
access at ff in states 0 and 15, and energy at tt. The full sign-off of the macro was not run.
