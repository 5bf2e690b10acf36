#!/usr/bin/env python3
"""Draws the bitline precharge and equaliser into build/gds/precharge.gds; lengths are in nm."""
import sys

import klayout.db as db

from draw import Cell, Mos, gate_contact, tie

# device widths in nm, as in spice/precharge.spice
PRECHARGE, EQUALISER = 600, 300

W = 3420                    # bitcell pitch
BL, BLB = 620, W - 620
Y_TIE = 700                 # VDD_HI rail and N-well tie
Y_SOURCE = 1610             # VDD_HI contacts of the two precharge devices
Y_EQ = 2640                 # equaliser diffusion, gate across it
H = 3410


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "precharge")

    # VDD_HI rail with the N-well tie under it
    cell.box("nwell", 310, 310, W - 310, H - 310)
    tie(cell, "n", 700, W - 700, Y_TIE)
    cell.box("m1", 0, Y_TIE - 150, W, Y_TIE + 150)

    # precharge devices mirrored about the cell centre: VDD_HI below the gate, the bitline above
    x_left = 720
    devices = [Mos(cell, "p", x1, Y_SOURCE, PRECHARGE, 130) for x1 in (x_left, W - x_left - PRECHARGE)]
    y_gate, y_drain = devices[0].gates[0], devices[0].rows[1]
    for mos in devices:
        xc = (mos.x1 + mos.x2) // 2
        cell.box("m1", xc - 80, Y_TIE, xc + 80, Y_SOURCE)
    cell.box("poly", devices[0].x2, y_gate - 65, devices[1].x1, y_gate + 65)
    for x, mos in ((BL, devices[0]), (BLB, devices[1])):
        cell.box("m1", min(x, mos.x1), y_drain - 100, max(x, mos.x2), y_drain + 100)
        cell.stack(x, y_drain, 2, m2=(200, 290))

    # equaliser across the centre with its gate vertical, so BL and BLB see the same device
    xc = W // 2
    contacts = (xc - 255, xc + 255)
    cell.box("activ", contacts[0] - 150, Y_EQ - EQUALISER // 2, contacts[1] + 150, Y_EQ + EQUALISER // 2)
    cell.box("poly", xc - 65, y_gate, xc + 65, Y_EQ + EQUALISER // 2 + 180)
    for x, strip in zip(contacts, (BL, BLB)):
        cell.cont(x, Y_EQ)
        cell.box("m1", min(x, strip) - 130, Y_EQ - 100, max(x, strip) + 130, Y_EQ + 100)
        cell.stack(strip, Y_EQ, 2, m2=(200, 290))
    cell.box("psd", 420, Y_SOURCE - 450, W - 420, Y_EQ + EQUALISER // 2 + 300)

    # PCB on Metal3 across the slice, from the gate contact between the precharge devices
    gate_contact(cell, xc, y_gate)
    cell.stack(xc, y_gate, 3, m1=(310, 310), m2=(380, 380))
    cell.box("m3", 0, y_gate - 100, W, y_gate + 100)

    # bitlines through the whole height
    for x in (BL, BLB):
        cell.box("m2", x - 100, 0, x + 100, H)

    cell.label("m2", "BL", BL, H // 2)
    cell.label("m2", "BLB", BLB, H // 2)
    cell.label("m3", "PCB", 300, y_gate)
    cell.label("m1", "VDD_HI", 300, Y_TIE)
    out = cell.write()
    print(f"wrote {out.name}: {W / 1000:.2f} x {H / 1000:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
