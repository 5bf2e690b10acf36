#!/usr/bin/env python3
"""Draws the write driver into build/gds/writedriver.gds; lengths are in nm."""
import sys

import klayout.db as db

from draw import Cell, Mos, gate_contact, tie, vbar

# device widths in nm, as in spice/writedriver.spice
STACK = 1000                    # each NMOS of the two bitline stacks
SMALL_N, SMALL_P = 150, 300     # DIN inverter

W = 3420
BL, BLB = 620, W - 620
# The two stacks are mirror images about the slice centre, gates horizontal: GND row, data gate,
# inner node (no contacts), WREN gate, bitline row. The 270 nm to each side edge keeps the gate
# end caps 180 nm from a mirrored neighbour's.
STACK_X = (270, W - 270 - STACK)
Y_GND = 450
Y_STACK = 1350                  # GND row of the stacks
X_WREN, X_WREN_VIA = W // 2, 1900
Y_WREN_LINE = 2450              # WREN on Metal3, above the DIN via's pads
X_DIN = 1850                    # DIN gate contact between the stacks, and its Metal4 line
X_DINB, Y_DINB_PAD = 1560, 1060     # DINB gate contact, below the data gates
X_DINB_LINE = 1350              # DINB on Metal2 up to its inverter
Y_VDD = 3220                    # VDD rail, 0.31 um of N-well clear of the stacks
Y_SMALL = Y_VDD + 850           # DINB row of the inverter
SMALL_PITCH = 1190              # room for the gate contact between the inverter's rows
H = Y_SMALL + SMALL_PITCH + 570


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "writedriver")

    # rails: GND at the bottom, VDD between the stacks and the inverter, with its N-well band
    tie(cell, "p", 400, W - 400, Y_GND)
    cell.box("m1", 0, Y_GND - 150, W, Y_GND + 150)
    tie(cell, "n", 400, W - 400, Y_VDD)
    cell.box("m1", 0, Y_VDD - 150, W, Y_VDD + 150)

    # the two stacks; their GND rows drop to the rail, their top rows onto the bitline strips
    stacks = [Mos(cell, "n", x1, Y_STACK, STACK, 130, fingers=2, bare=(1,)) for x1 in STACK_X]
    y_source, _, y_drain = stacks[0].rows
    y_data, y_wren = stacks[0].gates
    cell.box("nwell", 0, stacks[0].top + 310, W, Y_VDD + 390)
    for mos, x_strip in zip(stacks, (BL, BLB)):
        vbar(cell, (mos.x1 + mos.x2) // 2, Y_GND, y_source)
        cell.stack(x_strip, y_drain, 2, m2=(200, 290))
    for x_strip in (BL, BLB):
        cell.box("m2", x_strip - 100, 0, x_strip + 100, H)

    # WREN: one poly line through both stacks, contacted between them, on Metal3 across the slice
    cell.box("poly", STACK_X[0] + STACK, y_wren - 65, STACK_X[1], y_wren + 65)
    gate_contact(cell, X_WREN, y_wren)
    cell.box("m1", X_WREN - 155, y_wren - 100, X_WREN_VIA + 105, y_wren + 100)
    cell.box("m1", X_WREN_VIA - 105, y_wren, X_WREN_VIA + 105, Y_WREN_LINE)
    cell.stack(X_WREN_VIA, Y_WREN_LINE, 3, m2=(380, 380))
    cell.box("m3", 0, Y_WREN_LINE - 100, W, Y_WREN_LINE + 100)

    # DIN gate of the BLB stack, contacted beside it and taken up on Metal4
    cell.box("poly", X_DIN, y_data - 65, STACK_X[1], y_data + 65)
    gate_contact(cell, X_DIN, y_data)
    cell.stack(X_DIN, y_data, 4, m2=(380, 380), m3=(380, 380))

    # DINB gate of the BL stack: a poly bar down beside the stack to a contact under the data
    # gates, then Metal2 to the line that comes down from the inverter
    x_bar = STACK_X[0] + STACK + 140
    cell.box("poly", x_bar - 65, Y_DINB_PAD, x_bar + 65, y_data + 65)
    cell.box("poly", STACK_X[0] + STACK, y_data - 65, x_bar + 65, y_data + 65)
    gate_contact(cell, X_DINB, Y_DINB_PAD, poly_to=(x_bar, Y_DINB_PAD))
    cell.stack(X_DINB, Y_DINB_PAD, 2)
    cell.box("m2", X_DINB_LINE - 100, Y_DINB_PAD - 100, X_DINB + 145, Y_DINB_PAD + 100)

    # DIN inverter, gate horizontal: NMOS left, PMOS right; rows DINB and source
    small_n = Mos(cell, "n", 1000, Y_SMALL, SMALL_N, 130, clearance=(SMALL_PITCH - 130) // 2)
    small_p = Mos(cell, "p", 1950, Y_SMALL, SMALL_P, 130, clearance=(SMALL_PITCH - 130) // 2)
    y_dinb, y_small_source = small_n.rows
    y_din = small_n.gates[0]
    cell.box("nwell", 1640, Y_VDD, W, y_small_source + 460)
    x_pad = 1550
    cell.box("poly", small_n.x2, y_din - 65, small_p.x1, y_din + 65)
    gate_contact(cell, x_pad, y_din)
    cell.box("m1", 1300, y_dinb - 100, 2450, y_dinb + 100)

    # DINB from the inverter down to the BL stack's gate on Metal2
    cell.stack(X_DINB_LINE, y_dinb, 2, m2=(200, 290))
    cell.box("m2", X_DINB_LINE - 100, Y_DINB_PAD - 100, X_DINB_LINE + 100, y_dinb)

    # inverter sources: GND on a Metal4 strap at the left edge (Metal2 there would load BL, and
    # WREN holds Metal3 across the slice), VDD down to its rail
    x_gnd = 210
    cell.box("m1", x_gnd - 105, y_small_source - 100, 1300, y_small_source + 100)
    cell.box("m1", 2200, y_small_source - 100, 3080, y_small_source + 100)
    vbar(cell, 3000, Y_VDD, y_small_source)
    cell.box("m4", x_gnd - 145, Y_GND - 145, x_gnd + 145, y_small_source + 145)
    for y in (Y_GND, y_small_source):
        cell.stack(x_gnd, y, 4, m1=(210, 290), m2=(200, 720), m3=(200, 720))

    # DIN from the inverter's gate to the BLB stack's data gate on Metal4
    cell.stack(x_pad, y_din, 4, m1=(310, 310), m2=(380, 380), m3=(380, 380))
    cell.box("m4", x_pad - 145, y_din - 100, X_DIN + 100, y_din + 100)
    cell.box("m4", X_DIN - 100, y_data, X_DIN + 100, y_din + 100)

    cell.label("m2", "BL", BL, H // 2)
    cell.label("m2", "BLB", BLB, H // 2)
    cell.label("m4", "DIN", X_DIN, (Y_WREN_LINE + Y_VDD) // 2)
    cell.label("m3", "WREN", 400, Y_WREN_LINE)
    cell.label("m1", "VDD", 400, Y_VDD)
    cell.label("m1", "GND", 400, Y_GND)
    out = cell.write()
    print(f"wrote {out.name}: {W / 1000:.2f} x {H / 1000:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
