#!/usr/bin/env python3
"""Draws the write driver into build/gds/writedriver.gds; lengths are in nm."""
import sys

import klayout.db as db

from draw import Cell, Mos, gate_contact, tie, vbar

# device widths in nm, as in spice/writedriver.spice
DRIVER, GATE_N, GATE_P = 1000, 1000, 600        # bitline inverters and transmission gates
SMALL_N, SMALL_P = 150, 300                      # WREN and DIN inverters

W = 3420
BL, BLB = 620, W - 620
# Contact columns of the bitline stack, which has its gates vertical: BL, DBL, source, DBLB, BLB.
# The gates between them are WREN (WRENB on the PMOS), DINB, DIN and WREN again.
COLUMNS = [690, 1200, 1710, 2220, 2730]
GATES = [945, 1455, 1965, 2475]

Y_GND = 450
Y_WREN = 965                    # WREN contacts under the NMOS stack
Y_N = 1700                      # NMOS stack centre
Y_DIN, Y_DINB = 2435, 3035      # DIN and DINB contacts between the stacks
Y_P = 3270                      # bottom of the driver PMOS
Y_GATE_P = Y_P + DRIVER + 260   # bottom of the transmission gate PMOS, a row of their own
Y_WRENB = Y_GATE_P + GATE_P + 265   # WRENB contacts over the transmission gates
Y_VDD = Y_WRENB + 485
Y_SMALL = Y_VDD + 850           # first contact row of the two small inverters
SMALL_PITCH = 1190              # room for a gate contact between two crossing rows
H = Y_SMALL + 2 * SMALL_PITCH + 570


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "writedriver")

    # The bitline stack is drawn with Mos in a frame with x and y exchanged and placed through
    # the 45 degree mirror, so that its gates run up the slice.
    stack = Cell(layout, "writedriver_stack")
    cell.cell.insert(db.CellInstArray(stack.cell.cell_index(), db.Trans(db.Trans.M45)))
    Mos(stack, "n", Y_N - DRIVER // 2, COLUMNS[0], DRIVER, 130, fingers=4)
    Mos(stack, "p", Y_P, COLUMNS[1], DRIVER, 130, fingers=2)
    # Transmission gate PMOS in a row of their own above the drivers: beside the wider driver
    # diffusion their gate end would come within 70 nm of it.
    Mos(stack, "p", Y_GATE_P, COLUMNS[0], GATE_P, 130)
    Mos(stack, "p", Y_GATE_P, COLUMNS[3], GATE_P, 130)
    cell.box("psd", COLUMNS[0] - 450, Y_P - 300, COLUMNS[4] + 450, Y_GATE_P + GATE_P + 300)

    # rails: GND at the bottom, VDD over the PMOS stack, the N-well band shared with the neighbours
    tie(cell, "p", 400, W - 400, Y_GND)
    cell.box("m1", 0, Y_GND - 150, W, Y_GND + 150)
    tie(cell, "n", 400, W - 400, Y_VDD)
    cell.box("m1", 0, Y_VDD - 150, W, Y_VDD + 150)
    cell.box("nwell", 0, Y_N + DRIVER // 2 + 310, W, Y_VDD + 390)

    # sources to the rails
    vbar(cell, COLUMNS[2], Y_GND, Y_N)
    vbar(cell, COLUMNS[2], Y_P + DRIVER // 2, Y_VDD)

    # bitlines: both stacks' outer columns drop onto the Metal2 strips
    y_gate_contact = Y_GATE_P + GATE_P // 2
    for x_column, x_strip in ((COLUMNS[0], BL), (COLUMNS[4], BLB)):
        for y in (Y_N, y_gate_contact):
            cell.box("m1", min(x_column, x_strip) - 105, y - 145, max(x_column, x_strip) + 105, y + 145)
            cell.stack(x_strip, y, 2, m2=(200, 290))
        cell.box("m2", x_strip - 100, 0, x_strip + 100, H)

    # DBL and DBLB from the NMOS to the PMOS on Metal2, and on to the transmission gates
    for x in (COLUMNS[1], COLUMNS[3]):
        vbar(cell, x, Y_P + DRIVER // 2, y_gate_contact)
        cell.stack(x, Y_N, 2, m1=(210, 290), m2=(200, 290))
        cell.stack(x, Y_P + DRIVER // 2, 2, m1=(210, 290), m2=(200, 290))
        cell.box("m2", x - 100, Y_N, x + 100, Y_P + DRIVER // 2)

    # DINB and DIN gates run through from the NMOS to the PMOS, with their contacts between
    for x in (GATES[1], GATES[2]):
        cell.box("poly", x - 65, Y_N, x + 65, Y_P + DRIVER // 2)
    x_mid = COLUMNS[2]
    gate_contact(cell, GATES[2], Y_DIN)
    cell.box("m1", x_mid - 105, Y_DIN - 100, GATES[2], Y_DIN + 100)
    cell.stack(x_mid, Y_DIN, 4, m1=(210, 290), m2=(380, 380), m3=(380, 380))
    gate_contact(cell, GATES[1], Y_DINB)
    cell.box("m1", GATES[1], Y_DINB - 100, x_mid + 105, Y_DINB + 100)
    cell.stack(x_mid, Y_DINB, 2, m1=(210, 290), m2=(380, 380))

    # WREN under the NMOS and WRENB over the PMOS, each pair joined on Metal3
    x_links = (1075, 2345)
    for y, gate_end in ((Y_WREN, Y_N - DRIVER // 2), (Y_WRENB, Y_GATE_P + GATE_P)):
        for x_gate, x_link in zip((GATES[0], GATES[3]), x_links):
            gate_contact(cell, x_gate, y, poly_to=(x_gate, gate_end))
            cell.box("m1", min(x_gate, x_link) - 105, y - 100, max(x_gate, x_link) + 105, y + 100)
            cell.stack(x_link, y, 3, m1=(210, 290), m2=(200, 720))
        cell.box("m3", x_links[0] - 145, y - 100, x_links[1] + 145, y + 100)

    # WREN and DIN inverters, gates horizontal: NMOS left, PMOS right, rows DINB, source, WRENB
    small_n = Mos(cell, "n", 1000, Y_SMALL, SMALL_N, 130, fingers=2, clearance=(SMALL_PITCH - 130) // 2)
    small_p = Mos(cell, "p", 1950, Y_SMALL, SMALL_P, 130, fingers=2, clearance=(SMALL_PITCH - 130) // 2)
    y_dinb, y_source, y_wrenb = small_n.rows
    y_din, y_wren = small_n.gates
    cell.box("nwell", 1640, Y_VDD, W, y_wrenb + 460)
    x_pad = 1550
    for y in (y_din, y_wren):
        cell.box("poly", small_n.x2, y - 65, small_p.x1, y + 65)
        gate_contact(cell, x_pad, y)
    for y in (y_dinb, y_wrenb):
        cell.box("m1", 1300, y - 100, 2450, y + 100)

    # Small inverter sources: GND on a Metal3 strap at the left edge, VDD down to its rail. A Metal2
    # strap there put 1.6 fF on BL and none on BLB.
    x_gnd = 210
    cell.box("m1", x_gnd - 105, y_source - 100, 1300, y_source + 100)
    cell.box("m1", 2200, y_source - 100, 3080, y_source + 100)
    vbar(cell, 3000, Y_VDD, y_source)
    cell.box("m3", x_gnd - 100, Y_GND - 145, x_gnd + 100, y_source + 145)
    for y in (Y_GND, y_source):
        cell.stack(x_gnd, y, 3, m1=(210, 290), m2=(200, 720), m3=(200, 290))

    # DINB down to its gate contact on Metal2
    cell.stack(x_mid, y_dinb, 2, m1=(210, 290), m2=(380, 380))
    cell.box("m2", x_mid - 100, Y_DINB, x_mid + 100, y_dinb)

    # DIN from the small inverter's gate down to the bitline stack on Metal4
    cell.stack(x_pad, y_din, 4, m1=(310, 310), m2=(380, 380), m3=(380, 380))
    cell.box("m4", x_pad - 145, y_din - 100, x_mid + 100, y_din + 100)
    cell.box("m4", x_mid - 100, Y_DIN, x_mid + 100, y_din + 100)

    # WREN across the slice on Metal3, down to the transmission gates on Metal4
    cell.stack(x_pad, y_wren, 3, m1=(310, 310), m2=(380, 380))
    cell.box("m3", 0, y_wren - 100, W, y_wren + 100)
    for y in (y_wren, Y_WREN):
        cell.stack(x_links[0], y, 4, bottom=3)
    cell.box("m4", x_links[0] - 100, Y_WREN, x_links[0] + 100, y_wren)

    # WRENB from the small inverter up on Metal4 to the transmission gates
    cell.stack(x_links[1], y_wrenb, 4, m1=(210, 290), m2=(200, 720), m3=(380, 380))
    cell.stack(x_links[1], Y_WRENB, 4, bottom=3)
    cell.box("m4", x_links[1] - 100, Y_WRENB, x_links[1] + 100, y_wrenb)

    cell.label("m2", "BL", BL, H // 2)
    cell.label("m2", "BLB", BLB, H // 2)
    cell.label("m4", "DIN", x_mid, (Y_VDD + y_dinb) // 2)
    cell.label("m3", "WREN", 400, y_wren)
    cell.label("m1", "VDD", 400, Y_VDD)
    cell.label("m1", "GND", 400, Y_GND)
    out = cell.write()
    print(f"wrote {out.name}: {W / 1000:.2f} x {H / 1000:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
