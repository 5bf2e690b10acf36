#!/usr/bin/env python3
"""Draws the output latch into build/gds/outlatch.gds; lengths are in nm."""
import sys

import klayout.db as db

from draw import Cell, Mos, gate_contact, tie, vbar

# device widths in nm, as in spice/outlatch.spice
NOR_P, NOR_N = 600, 150
OUT_P, OUT_N = 600, 300

W = 3420
PITCH = 590                     # contact columns, set by the dog-bone of the 0.15 um NMOS
NOR = [460, 460 + PITCH, 460 + 2 * PITCH]          # contact columns of either NOR
INVERTER = [2250, 2250 + PITCH]                   # contact columns of the DOUT inverter

# lower half (y from the bottom edge): GND rail, NMOS, Q join line, gate contacts, PMOS, VDD rail
Y_GND = 450
Y_N = 1280                      # NMOS contacts
Y_OUT_N = 1350                  # the wider inverter NMOS, 0.3 um clear of the tie's implant
Y_WELL = 1810
Y_JOIN = 1800                   # output of the lower NOR on Metal1
Y_GATE = 2235                   # gate contacts
Y_P = 2895                      # PMOS contacts
Y_VDD = 3845
H = 2 * Y_VDD


def mirror(y):
    return H - y


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "outlatch")

    # Transistors are drawn with Mos in a frame with x and y exchanged and placed through the
    # 45 degree mirror, so that their gates run up the slice.
    devices = Cell(layout, "outlatch_devices")
    cell.cell.insert(db.CellInstArray(devices.cell.cell_index(), db.Trans(db.Trans.M45)))

    def mos(kind, y_contact, w, columns, bare=()):
        Mos(devices, kind, y_contact - w // 2, columns[0], w, 130, fingers=len(columns) - 1,
            bare=bare, clearance=230)

    # lower NOR: Q = NOR(RESET, QB); upper NOR: QB = NOR(SET, Q); and the DOUT inverter on QB
    for y_n, y_p in ((Y_N, Y_P), (mirror(Y_N), mirror(Y_P))):
        mos("n", y_n, NOR_N, NOR)
        mos("p", y_p, NOR_P, NOR, bare=(1,))
    mos("n", Y_OUT_N, OUT_N, INVERTER)
    mos("p", Y_P, OUT_P, INVERTER)
    gates_nor = [NOR[0] + PITCH // 2, NOR[1] + PITCH // 2]
    gate_out = INVERTER[0] + PITCH // 2

    # rails with their ties; the N-well band is shared with the neighbouring slices
    for y in (Y_GND, mirror(Y_GND)):
        tie(cell, "p", 300, W - 300, y)
        cell.box("m1", 0, y - 150, W, y + 150)
    tie(cell, "n", 300, W - 300, Y_VDD)
    cell.box("m1", 0, Y_VDD - 150, W, Y_VDD + 150)
    cell.box("nwell", 0, Y_WELL, W, mirror(Y_WELL))

    # gates from the NMOS through to the PMOS
    for x in gates_nor + [gate_out]:
        cell.box("poly", x - 65, Y_OUT_N if x == gate_out else Y_N, x + 65, Y_P)
    for x in gates_nor:
        cell.box("poly", x - 65, mirror(Y_P), x + 65, mirror(Y_N))

    # supplies: NOR sources and the inverter source to their rails
    for y_n, y_p, y_gnd in ((Y_N, Y_P, Y_GND), (mirror(Y_N), mirror(Y_P), mirror(Y_GND))):
        vbar(cell, NOR[1], y_gnd, y_n)
        vbar(cell, NOR[0], y_p, Y_VDD)
    vbar(cell, INVERTER[0], Y_GND, Y_OUT_N)
    vbar(cell, INVERTER[0], Y_P, Y_VDD)

    # NOR outputs: both NMOS drains and the PMOS drain on a join line
    for y_n, y_p, y_join in ((Y_N, Y_P, Y_JOIN), (mirror(Y_N), mirror(Y_P), mirror(Y_JOIN))):
        for x in (NOR[0], NOR[2]):
            vbar(cell, x, y_n, y_join)
        vbar(cell, NOR[2], y_p, y_join)
    cell.box("m1", NOR[0] - 80, Y_JOIN - 100, NOR[2] + 80, Y_JOIN + 100)
    x_qb = 2100
    cell.box("m1", NOR[0] - 80, mirror(Y_JOIN) - 100, x_qb + 145, mirror(Y_JOIN) + 100)

    # DOUT inverter output
    vbar(cell, INVERTER[1], Y_OUT_N, Y_P)

    # RESET on the lower NOR, its contact left of the column so that its track up to the top
    # edge keeps away from Q; QB on the lower NOR and the inverter, joined in poly
    x_reset = 250
    gate_contact(cell, x_reset, Y_GATE, poly_to=(gates_nor[0], Y_GATE))
    cell.box("poly", gates_nor[1] - 65, Y_GATE - 65, gate_out + 65, Y_GATE + 65)
    gate_contact(cell, x_qb, Y_GATE)

    # SET and Q on the upper NOR
    x_set, x_q = gates_nor[0] - 55, 1210
    gate_contact(cell, x_set, mirror(Y_GATE), poly_to=(gates_nor[0], mirror(Y_GATE)))
    gate_contact(cell, x_q, mirror(Y_GATE), poly_to=(gates_nor[1], mirror(Y_GATE)))

    # cross-coupling and inputs on Metal2
    pad = {"m1": (310, 310), "m2": (200, 290)}
    cell.stack(x_q, Y_JOIN, 2, m1=(290, 210), m2=(200, 290))
    cell.stack(x_q, mirror(Y_GATE), 2, **pad)
    cell.box("m2", x_q - 100, Y_JOIN, x_q + 100, mirror(Y_GATE))
    cell.stack(x_qb, Y_GATE, 2, **pad)
    cell.stack(x_qb, mirror(Y_JOIN), 2, m1=(290, 210), m2=(200, 290))
    cell.box("m2", x_qb - 100, Y_GATE, x_qb + 100, mirror(Y_JOIN))
    cell.stack(x_reset, Y_GATE, 2, **pad)
    cell.box("m2", x_reset - 100, Y_GATE, x_reset + 100, H)
    cell.stack(x_set, mirror(Y_GATE), 2, **pad)
    cell.box("m2", x_set - 100, mirror(Y_GATE), x_set + 100, H)

    # DOUT on Metal2 for the pin above
    y_dout = 2090
    cell.stack(INVERTER[1], y_dout, 2, m1=(210, 290), m2=(380, 380))

    # the two GND rails joined on Metal2 at the right
    x_strap = 1650
    cell.box("m2", x_strap - 100, Y_GND, x_strap + 100, mirror(Y_GND))
    for y in (Y_GND, mirror(Y_GND)):
        cell.stack(x_strap, y, 2, m1=(210, 290), m2=(200, 290))

    cell.label("m2", "SET", x_set, H - 300)
    cell.label("m2", "RESET", x_reset, H - 300)
    cell.label("m2", "DOUT", INVERTER[1], y_dout)
    cell.label("m1", "VDD", 300, Y_VDD)
    cell.label("m1", "GND", 300, Y_GND)
    out = cell.write()
    print(f"wrote {out.name}: {W / 1000:.2f} x {H / 1000:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
