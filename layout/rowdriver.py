#!/usr/bin/env python3
"""Draws one row driver into build/gds/rowdriver.gds, top cell rowdriver; lengths are in nm."""
import sys

import klayout.db as db

from draw import Cell, Mos, gate_contact, tie

# Odd rows are placed mirrored in y as in the core, so that neighbours share the rails, the
# wells and the ties on the cell edges.
H = 1620
L = 130
R0, R1, R2 = 300, 810, 1320     # contact rows of a device
G0, G1 = 555, 1065              # its gates
Y_WLB, Y_ROWACTB = 410, 1210    # Metal3 tracks; the supply rails are Metal3 on the two edges
WELL = 310
NP_GAP, GATE_GAP = 830, 540     # room for a gate pad between N and P; two gate ends


def device(cell, kind, x1, width, fingers=1, bare=()):
    """One finger between R0 and R1, or two fingers from R0 to R2."""
    return Mos(cell, kind, x1, R0, width, L, fingers, bare)


def centre(device):
    return (device.x1 + device.x2) // 2


def via1(cell, x, y):
    cell.box("m1", x - 105, y - 145, x + 105, y + 145)
    cell.square("v1", x, y, 190)


def tap(cell, x, y_row, y_track):
    """A device row up to its Metal3 track through a Metal2 strip, long enough for the area
    rule and clear of the mirrored neighbour's strip."""
    via1(cell, x, y_row)
    low, high = min(y_row, y_track) - 145, max(y_row, y_track) + 145
    short = max(0, 720 - (high - low))
    low = max(105, low - short // 2)
    high = max(high, low + 720)
    cell.box("m2", x - 100, low, x + 100, high)
    cell.square("v2", x, y_track, 190)


def strap(cell, x, rows, edge, through=False):
    """Source rows down or up to the rail on their cell edge (GND at 0, VDD at H); `through`
    carries the supply across the whole row pitch."""
    ys = rows + [edge] + ([0, H] if through else [])
    low, high = min(ys) - 145, max(ys) + 145
    # a short strap runs on past its edge into the neighbour's identical one, for the area rule
    if high - low < 720:
        low, high = (high - 720, high) if edge == 0 else (low, low + 720)
    cell.box("m2", x - 100, low, x + 100, high)
    for y in rows:
        via1(cell, x, y)
    cell.square("v2", x, edge, 190)


def edge_tie(cell, kind, x, y):
    """A tie on the cell edge, shared with the mirrored neighbour."""
    tie(cell, kind, x - 220, x + 220, y)
    via1(cell, x, y)


def line(cell, x1, x2, y):
    cell.box("poly", x1, y - L // 2, x2, y + L - L // 2)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "rowdriver")

    # ROWACT driver; its gate is strapped up to a pad at R2 between the two devices
    n_ad = device(cell, "n", 1400, 300)
    x_rowactb = n_ad.x2 + NP_GAP // 2
    p_ad = device(cell, "p", n_ad.x2 + NP_GAP, 1200)

    # ACTIVE pull-up and pull-down
    p_a2 = device(cell, "p", p_ad.x2 + GATE_GAP, 300)
    x_active = p_a2.x2 + NP_GAP // 2
    n_a2 = device(cell, "n", p_a2.x2 + NP_GAP, 600)

    # P0 and P1 gate lines run through the two-finger units of both NAND3s; their pads and an
    # N-well tie sit between the two PMOS units, so each NAND output joins its NMOS on Metal1
    n_a = device(cell, "n", n_a2.x2 + GATE_GAP, 1350, 2, bare=(1,))
    p_a = device(cell, "p", n_a.x2 + 2 * WELL, 300, 2)
    x_p0 = p_a.x2 + 415
    p_w = device(cell, "p", p_a.x2 + 1800, 300, 2)
    x_p1 = p_w.x1 - 415
    n_w = device(cell, "n", p_w.x2 + 2 * WELL, 600, 2, bare=(1,))

    # WLEN pull-down and pull-up
    n_w2 = device(cell, "n", n_w.x2 + GATE_GAP, 450)
    x_wlen = n_w2.x2 + NP_GAP // 2
    p_w2 = device(cell, "p", n_w2.x2 + NP_GAP, 600)

    # wordline driver, 2.0 / 1.0 um as two fingers each
    p_d = device(cell, "p", p_w2.x2 + GATE_GAP, 1000, 2)
    x_wlb = p_d.x2 + NP_GAP // 2
    n_d = device(cell, "n", p_d.x2 + NP_GAP, 500, 2)
    x_wl = n_d.x2 + 400
    x_tie = x_wl + 700
    x_end = x_tie + 600

    # substrate ties at both ends, far enough from the NMOS gates for the pSD rule
    for x in (300, x_tie):
        tie(cell, "p", x - 220, x + 220, R1)
        strap(cell, x, [R1], 0)

    # N-wells, reaching past the edge ties
    for first, last in ((p_ad, p_a2), (p_a, p_w), (p_w2, p_d)):
        cell.box("nwell", first.x1 - WELL, -160, last.x2 + WELL, H + 390)

    # gate lines across the gaps and their pads
    line(cell, n_ad.x1, p_ad.x2, G0)
    line(cell, p_a2.x1, n_a2.x2, G0)
    line(cell, n_a.x1, n_w.x2, G0)
    line(cell, n_a.x1, n_w.x2, G1)
    line(cell, n_w2.x1, p_w2.x2, G0)
    line(cell, p_d.x1, n_d.x2, G0)
    line(cell, p_d.x1, n_d.x2, G1)
    for x, y in ((x_active, G0), (x_p0, G0), (x_p1, G1), (x_wlen, G0)):
        gate_contact(cell, x, y)
    gate_contact(cell, x_rowactb, R2, poly_to=(x_rowactb, G0))
    gate_contact(cell, x_wlb, R2, poly_to=(x_wlb, G0))
    cell.box("poly", x_wlb - 150, G1, x_wlb + 150, R2)

    # driver outputs across their gaps
    cell.box("m1", n_ad.x1, R1 - 100, p_ad.x2, R1 + 100)
    cell.box("m1", p_d.x1, R1 - 100, x_wl + 105, R1 + 100)

    # series nodes of the NAND3 stacks and the shared VDD rows
    for left, right in ((n_a2, n_a), (n_w, n_w2)):
        x = left.x2 + 110 if left is n_a2 else right.x1 - 110
        cell.box("m1", x - 100, R1 - 100, x + 100, R2 + 100)
    cell.box("m1", n_a2.x2 - 100, R1 - 100, n_a2.x2 + 210, R1 + 100)
    cell.box("m1", n_a2.x2 + 10, R2 - 100, centre(n_a), R2 + 100)
    cell.box("m1", n_w.x2 - 100, R2 - 100, n_w2.x1 - 10, R2 + 100)
    cell.box("m1", n_w2.x1 - 210, R1 - 100, n_w2.x1 + 100, R1 + 100)
    cell.box("m1", p_ad.x1, R0 - 100, p_a2.x2, R0 + 100)
    cell.box("m1", p_w2.x1, R0 - 100, p_d.x2, R0 + 100)

    # ROWACTB and WLB: the output of each two-finger PMOS unit, the top NMOS of its stack
    # (ACTIVE or WLEN, beside the unit) and the third pull-up on Metal3 to the driver gate pad
    x_join_a, x_join_w = n_a.x2 + 260, n_w.x1 - 260
    for x, pmos in ((x_join_a, p_a), (x_join_w, p_w)):
        cell.box("m1", min(x, centre(pmos)), R1 - 100, max(x, centre(pmos)), R1 + 100)
    for x, y in ((x_rowactb, R2), (centre(p_a2), R1), (centre(n_a2), R0), (x_join_a, R1)):
        tap(cell, x, y, Y_ROWACTB)
    for x, y in ((x_join_w, R1), (centre(n_w2), R0), (centre(p_w2), R1), (x_wlb, R2)):
        tap(cell, x, y, Y_WLB)
    cell.box("m3", x_rowactb - 145, Y_ROWACTB - 100, x_join_a + 145, Y_ROWACTB + 100)
    cell.box("m3", x_join_w - 145, Y_WLB - 100, x_wlb + 145, Y_WLB + 100)

    # supplies: straps to the edge rails, VDD and GND straps through the whole pitch at the driver
    strap(cell, centre(n_ad), [R0], 0)
    strap(cell, centre(n_a), [R0], 0)
    strap(cell, centre(n_w), [R0], 0)
    strap(cell, centre(n_d), [R0, R2], 0, through=True)
    strap(cell, centre(p_ad), [R0], H)
    strap(cell, centre(p_a), [R0, R2], H)
    strap(cell, centre(p_w), [R0, R2], H)
    strap(cell, centre(p_d) - 170, [R0, R2], H, through=True)
    cell.box("m3", 0, -100, x_end, 100)
    cell.box("m3", 0, H - 100, x_end, H + 100)

    # N-well ties on the top edge
    edge_tie(cell, "n", centre(p_ad), H)
    edge_tie(cell, "n", p_a.x2 + 800, H)
    edge_tie(cell, "n", centre(p_w2), H)
    for x in (p_a.x2 + 800, centre(p_w2)):
        cell.box("m2", x - 145, H - 100, x + 145, H + 400)
        cell.square("v2", x, H, 190)

    # inputs: WLEN and ACTIVE through the whole pitch, P0 and P1 as pins of this row only
    for x in (x_active, x_wlen):
        cell.box("m2", x - 100, -100, x + 100, H + 100)
        cell.square("v1", x, G0, 190)
    for x, y in ((x_p0, G0), (x_p1, G1)):
        cell.box("m2", x - 100, y - 400, x + 100, y + 400)
        cell.square("v1", x, y, 190)

    # outputs on the right edge: WL on Metal3 at the core's wordline, ROWACT on Metal4
    cell.stack(x_wl, R1, 3, m1=(210, 290), m2=(500, 290), m3=(290, 200))
    cell.box("m3", x_wl, R1 - 100, x_end, R1 + 100)
    x_ra = centre(n_ad)
    cell.stack(x_ra, R1, 4, m1=(210, 290), m2=(500, 290), m3=(290, 200), m4=(290, 200))
    cell.box("m3", x_ra - 575, R1 - 100, x_ra + 145, R1 + 100)
    # ROWACT runs at the height of the row's GNDL rail, so that it never lies over the wordline
    # and leaves Metal4 at the wordline's height free for its hop over the core's supply spines
    cell.box("m4", x_ra - 100, R0 - 100, x_ra + 100, R1 + 145)
    cell.box("m4", x_ra - 100, R0 - 100, x_end, R0 + 100)

    # ports
    cell.label("m2", "P0", x_p0, G0)
    cell.label("m2", "P1", x_p1, G1)
    cell.label("m2", "WLEN", x_wlen, R1)
    cell.label("m2", "ACTIVE", x_active, R1)
    cell.label("m3", "WL", x_end - 100, R1)
    cell.label("m4", "ROWACT", x_end - 100, R0)
    cell.label("m3", "VDD", x_end // 2, H)
    cell.label("m3", "GND", x_end // 2, 0)

    out = cell.write()
    print(f"wrote build/gds/{out.name}: {x_end / 1000:.2f} x {H / 1000:.2f} um pitch")


if __name__ == "__main__":
    sys.exit(main())
