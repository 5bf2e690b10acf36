#!/usr/bin/env python3
"""Draws the sense amplifier of one column into build/gds/senseamp.gds; lengths are in nm."""
import sys

import klayout.db as db

from draw import Cell, Mos, contacts_across, gate_contact

W = 3420
MID = W // 2

# device widths and lengths, as in spice/senseamp.spice
TAIL = (1500, 130)
INPUT = (2000, 400)
LATCH_N = (3500, 400)
LATCH_P = (1600, 260)
RESET_OUT, RESET_INNER = (400, 130), (300, 130)
BUFFER_P, BUFFER_N = (600, 130), (300, 130)

# Each half of the amplifier is drawn in a column of its own, the left one (BL, XL, OUTN)
# the mirror image of the right one (BLB, XR, OUTP).
COLUMN = 760
BL_PIN, BLB_PIN = 620, W - 620
BL = 290              # Metal3 down the outer edge of the left column
XL, OUTN = 700, 1110  # Metal2 tracks
BLB, XR, OUTP = W - BL, W - XL, W - OUTN
GND_STRAP = 3215


def mirror(x):
    return W - x


def via1(cell, x, y):
    cell.stack(x, y, 2, m1=(210, 290), m2=(200, 290))


def m2_line(cell, x, y1, y2):
    cell.box("m2", x - 100, min(y1, y2) - 145, x + 100, max(y1, y2) + 145)


def m1_row(cell, x1, x2, y, half=100):
    cell.box("m1", min(x1, x2), y - half, max(x1, x2), y + half)


def contact_row(cell, xs, y, reach=()):
    """Contacts at xs on one diffusion row, with Metal1 over them stretched to the x in reach."""
    for x in xs:
        cell.cont(x, y)
    m1_row(cell, min([xs[0] - 130, *reach]), max([xs[-1] + 130, *reach]), y, half=105)


def tie_row(cell, kind, x1, x2, y):
    cell.box("activ", x1, y - 150, x2, y + 150)
    for x in contacts_across(x1, x2):
        cell.cont(x, y)
    if kind == "p":
        cell.box("psd", x1 - 300, max(0, y - 450), x2 + 300, y + 450)


def small_pmos(cell, x1, y_source, w, l, x_contact, clearance=440):
    """A single-finger PMOS with its source row at y_source and drain row above; one contact a
    row at x_contact, under Metal1 no wider than the contact needs."""
    pitch = l + 2 * clearance
    y_gate, y_drain = y_source + pitch // 2, y_source + pitch
    cell.box("activ", x1, y_source - 150, x1 + w, y_drain + 150)
    cell.box("psd", x1 - 300, y_source - 450, x1 + w + 300, y_drain + 450)
    for y in (y_source, y_drain):
        cell.cont(x_contact, y)
        cell.box("m1", x_contact - 130, y - 180, x_contact + 130, y + 180)
    return y_gate, y_drain


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "senseamp")

    # The output buffers sit at the bottom beside the output latch, the PMOS latch and the resets
    # above them in one N-well, and the NMOS stack with the input pair at the top, where the
    # bitlines arrive from the write driver.

    # bottom GND rail with its substrate tie between the buffer NMOS
    y_gnd = 450
    tie_row(cell, "p", 1500, mirror(1500), y_gnd)
    cell.box("m1", 0, y_gnd - 150, W, y_gnd + 150)

    # output buffers: OUTN to OUT on the left, OUTP to OUTB on the right
    y_vdd = 2390
    y_well = 1420
    y_gate_contact = 1420
    buffers = []
    for x_centre, x_contact, track in ((620, OUTN, OUTN), (mirror(620), OUTP, OUTP)):
        n = Mos(cell, "n", x_centre - BUFFER_N[0] // 2, y_gnd, *BUFFER_N)
        p = Mos(cell, "p", x_centre - BUFFER_P[0] // 2, 1880, *BUFFER_P)
        for device in (n, p):
            g = device.gates[0]
            cell.box("poly", min(device.x1 - 180, x_contact - 65), g - 65, max(device.x2 + 180, x_contact + 65), g + 65)
        cell.box("poly", x_contact - 65, n.gates[0], x_contact + 65, p.gates[0])
        gate_contact(cell, x_contact, y_gate_contact)
        cell.stack(x_contact, y_gate_contact, 2, m1=(210, 290), m2=(200, 290))
        cell.box("m1", x_centre - 80, n.rows[1], x_centre + 80, p.rows[0])
        buffers.append((n, p))
    assert buffers[0][1].rows[1] == y_vdd

    # OUT down to the output latch's SET pin at 0.70 um, OUTB across on Metal3 to its RESET pin at 0.25 um
    y_out = buffers[0][0].rows[1]
    via1(cell, 700, y_out)
    m1_row(cell, 620, 700, y_out)
    cell.box("m2", 600, 0, 800, y_out + 145)
    x_outb = mirror(620)
    cell.stack(x_outb, y_out, 3, m2=(480, 300), m3=(290, 200))
    cell.box("m3", 250 - 145, y_out - 100, x_outb + 145, y_out + 100)
    cell.stack(250, y_out, 3, bottom=2, m2=(200, 290), m3=(290, 200))
    cell.box("m2", 150, 0, 350, y_out + 145)

    # VDD rail with its N-well tie between the buffer PMOS
    tie_row(cell, "n", 1450, mirror(1450), y_vdd)
    cell.box("m1", 0, y_vdd - 150, W, y_vdd + 150)
    via1(cell, MID, y_vdd)
    # one implant over both PMOS rows, clear of the N-well tie
    cell.box("psd", 0, y_vdd + 150 + 180, W, y_vdd + 150 + 180 + 380)

    # cross-coupled PMOS: OUTN, VDD, OUTN rows in the left column and OUTP, VDD, OUTP in the
    # right. Each pair of gates joins on a poly bar on the inner side, and its wire crosses to
    # the other column at one gate's height, the left one at the lower gate and the right one
    # at the upper. Floating poly lines at both ends give the gates even neighbours.
    w, l = LATCH_P
    finger = w // 2
    y0 = y_vdd + 780
    latch_p = [Mos(cell, "p", x - finger // 2, y0, finger, l, fingers=2, clearance=310)
               for x in (COLUMN, mirror(COLUMN))]
    rows, gates = latch_p[0].rows, latch_p[0].gates
    for device, track in zip(latch_p, (OUTN, OUTP)):
        for y in (rows[0], rows[2]):
            m1_row(cell, COLUMN if track == OUTN else mirror(COLUMN), track, y)
            cell.stack(track, y, 2, m1=(290, 210), m2=(200, 290))
    m1_row(cell, COLUMN, mirror(COLUMN), rows[1])
    cell.stack(MID, rows[1], 2, m1=(290, 210), m2=(200, 290))
    m2_line(cell, MID, y_vdd, rows[1])
    for side, g, other in ((1, gates[0], OUTP), (-1, gates[1], OUTN)):
        def x(value):
            return value if side == 1 else mirror(value)
        edge = latch_p[0].x2
        cell.box("poly", x(edge + 70), gates[0] - l // 2, x(edge + 200), gates[1] + l - l // 2)
        cell.box("poly", x(edge + 70), g - 150, x(edge + 370), g + 150)
        gate_contact(cell, x(edge + 220), g)
        m1_row(cell, x(edge + 220), other, g)
        cell.stack(other, g, 2, m1=(290, 210), m2=(200, 290))
    for y in (latch_p[0].bottom - 70 - l, latch_p[0].top + 70):
        for device in latch_p:
            cell.box("poly", device.x1 - 180, y, device.x2 + 180, y + l)

    # resets on SAE: XL, OUTN, OUTP, XR side by side under one gate, VDD below, drains above.
    # The OUTN and OUTP vias sit 20 nm off their tracks, away from XL and XR, because Magic
    # merges Via1 cuts 0.22 um apart into one contact and would short XL to OUTN.
    y_reset = latch_p[0].top + 70 + l + 70 + 150
    islands = [(520, RESET_INNER[0], 670, XL, XL - 20), (1040, RESET_OUT[0], 1190, OUTN, OUTN + 20)]
    islands += [(mirror(x1 + w), w, mirror(xc), mirror(track), mirror(x_via)) for x1, w, xc, track, x_via in islands]
    for x1, w, x_contact, track, x_via in islands:
        y_reset_gate, y_reset_drain = small_pmos(cell, x1, y_reset, w, 130, x_contact)
        m1_row(cell, x_contact, x_via, y_reset_drain)
        via1(cell, x_via, y_reset_drain)
        cell.box("m2", min(x_via, track) - 100, y_reset_drain - 145, max(x_via, track) + 100, y_reset_drain + 145)
    cell.box("poly", 520 - 180, y_reset_gate - 65, mirror(520) + 180, y_reset_gate + 65)
    cell.box("m1", 670 - 130, y_reset - 150, mirror(670) + 130, y_reset + 150)
    via1(cell, MID, y_reset)
    m2_line(cell, MID, rows[1], y_reset)
    gate_contact(cell, MID, y_reset_gate)
    cell.stack(MID, y_reset_gate, 3, m2=(200, 290), m3=(290, 200))
    cell.box("m3", 0, y_reset_gate - 100, W, y_reset_gate + 100)
    y_well_top = y_reset_drain + 150 + 310
    cell.box("nwell", 0, y_well, W, y_well_top)

    # tail: two halves with the SAE contact between them, GND below and TAIL above
    y_tail = y_well_top + 310 + 150
    w, l = TAIL
    half = w // 2
    tail = [Mos(cell, "n", x1, y_tail, half, l, clearance=440) for x1 in (MID - 220 - half, MID + 220)]
    y_tail_gate, y_tail_drain = tail[0].gates[0], tail[0].rows[1]
    cell.box("poly", tail[0].x2, y_tail_gate - 65, tail[1].x1, y_tail_gate + 65)
    gate_contact(cell, MID, y_tail_gate)
    via1(cell, MID, y_tail_gate)
    m2_line(cell, MID, y_reset_gate, y_tail_gate)
    cell.box("m1", 0, y_tail - 150, W, y_tail + 150)
    m1_row(cell, tail[0].x1, tail[1].x2, y_tail_drain)
    via1(cell, MID, y_tail_drain)

    # GND rails joined on Metal4 at both sides, stepping out to clear XL, XR and SAE at the tail
    for x_low, x_high in ((mirror(2050), mirror(GND_STRAP)), (2050, GND_STRAP)):
        cell.stack(x_low, y_gnd, 4, m2=(380, 380), m3=(380, 380), m4=(200, 290))
        cell.stack(x_high, y_tail, 4, m2=(200, 720), m3=(200, 720), m4=(200, 290))
        cell.box("m4", x_low - 100, y_gnd, x_low + 100, y_tail + 100)
        cell.box("m4", x_low - 100, y_tail - 100, x_high + 100, y_tail + 100)

    # NMOS: in each column one diffusion under eight gates, input, latch, latch, input twice
    # over, on rows TAIL, X, OUT, X, TAIL, X, OUT, X, TAIL. Each input finger meets its latch
    # finger on an X row with no wire between them. The wider latch diffusion stops 120 nm into
    # the X row, so that the input gate's end stays 70 nm clear of it.
    w_in, w_latch = INPUT[0] // 4, LATCH_N[0] // 4
    l = LATCH_N[1]
    assert INPUT[1] == l
    # 210 nm from contact to gate, so that vias on a row and on the next gate's wire keep 0.22 um
    clearance = 210
    pitch = l + 2 * clearance
    kinds = ["in", "latch", "latch", "in", "in", "latch", "latch", "in"]
    widths = [w_latch if k == "latch" else w_in for k in kinds]
    y_dummy = tail[0].top + 210
    y0 = y_dummy + l + 70 + 150
    rows = [y0 + k * pitch for k in range(len(kinds) + 1)]
    gates = [y + pitch // 2 for y in rows[:-1]]
    x_in_pad = BL
    for side in (1, -1):
        def x(value):
            return value if side == 1 else mirror(value)

        def box(layer, x1, y1, x2, y2):
            cell.box(layer, x(x1), y1, x(x2), y2)

        xl_track, out_track, other_track = (XL, OUTN, OUTP) if side == 1 else (XR, OUTP, OUTN)
        for k, w in enumerate(widths):
            below = widths[k - 1] if k > 0 else w
            above = widths[k + 1] if k + 1 < len(widths) else w
            x1 = COLUMN - w // 10 * 5
            jog = clearance - 70
            box("activ", x1, rows[k] - (jog if below < w else 150), x1 + w, rows[k + 1] + (jog if above < w else 150))
            outer = x_in_pad - 150 if kinds[k] == "in" else x1 - 180
            inner = x1 + w + 180 if kinds[k] == "in" else x1 + w + 70 + 130
            box("poly", outer, gates[k] - l // 2, inner, gates[k] + l - l // 2)
        x_narrow, x_wide = COLUMN - w_in // 10 * 5, COLUMN - w_latch // 10 * 5

        # input gates: contacts on the outer side, the middle two on one poly bar
        box("poly", x_in_pad - 150, gates[3], x_narrow - 70, gates[4])
        for y in (gates[0], rows[4], gates[7]):
            gate_contact(cell, x(x_in_pad), y)
            cell.stack(x(x_in_pad), y, 3, m1=(290, 210), m2=(200, 720), m3=(200, 290))

        # latch gates: a poly bar on the inner side of each pair, and a wire across to the
        # other column's output at the lower gate on the left and the upper gate on the right
        x_bar = x_wide + w_latch + 70
        x_pad = x_wide + w_latch + 330
        for first, contact_gate in ((1, 1 if side == 1 else 2), (5, 6 if side == 1 else 5)):
            box("poly", x_bar, gates[first] - l // 2, x_bar + 130, gates[first + 1] + l - l // 2)
            g = gates[contact_gate]
            box("poly", x_bar, g - 150, x_pad + 150, g + 150)
            gate_contact(cell, x(x_pad), g)
            m1_row(cell, x(x_pad), other_track, g)
            cell.stack(other_track, g, 2, m1=(290, 210), m2=(200, 290))

        # rows
        for y, net in zip(rows, ["T", "X", "O", "X", "T", "X", "O", "X", "T"]):
            if net == "T":
                cell.cont(x(COLUMN), y)
                continue
            w = w_in if net == "X" else w_latch
            count = len(contacts_across(COLUMN - w // 10 * 5, COLUMN - w // 10 * 5 + w))
            xs = [x(COLUMN + (2 * k - count + 1) * 170) for k in range(count)]
            track = xl_track if net == "X" else out_track
            reach = (x(XL - 145), x(COLUMN + 250)) if net == "X" else (x(OUTN + 145),)
            contact_row(cell, sorted(xs), y, reach=reach)
            cell.stack(track, y, 2, m1=(290, 210), m2=(200, 290))
        for y in (y_dummy, rows[-1] + 150 + 70):
            box("poly", x_narrow - 180, y, x_narrow + w_in + 180, y + l)
    for y in rows[::4]:
        m1_row(cell, COLUMN - 130, mirror(COLUMN) + 130, y)
        via1(cell, MID, y)
    y_top = rows[-1] + 150 + 70 + l

    # vertical wiring
    cell.box("m2", OUTN - 100, y_gate_contact - 145, OUTN + 100, gates[6] + 145)
    cell.box("m2", OUTP - 100, y_gate_contact - 145, OUTP + 100, gates[6] + 145)
    m2_line(cell, XL, y_reset_drain, rows[7])
    m2_line(cell, XR, y_reset_drain, rows[7])
    m2_line(cell, MID, y_tail_drain, rows[8])

    # bitlines: Metal2 pins over the write driver's strips, then Metal3 down the outer edges
    height = y_top + 870
    y_step = y_top + 150
    for x_pin, x_line in ((BL_PIN, BL), (BLB_PIN, BLB)):
        cell.box("m3", x_line - 100, gates[0] - 145, x_line + 100, y_step + 100)
        cell.box("m3", min(x_pin, x_line) - 100, y_step - 100, max(x_pin, x_line) + 100, y_step + 100)
        cell.stack(x_pin, y_step, 3, bottom=2, m2=(200, 290), m3=(290, 200))
        cell.box("m2", x_pin - 100, y_step - 100, x_pin + 100, height)

    # ports
    cell.label("m2", "BL", BL_PIN, height - 200)
    cell.label("m2", "BLB", BLB_PIN, height - 200)
    cell.label("m3", "SAE", MID, y_reset_gate)
    cell.label("m2", "OUT", 700, 200)
    cell.label("m2", "OUTB", 250, 200)
    cell.label("m1", "VDD", MID, y_vdd)
    cell.label("m1", "GND", MID, y_gnd)

    # implants end at the cell sides, where they merge with the mirrored neighbour's
    psd = cell.index["psd"]
    clipped = db.Region(cell.cell.shapes(psd)) & db.Region(db.Box(0, 0, W, height))
    cell.cell.shapes(psd).clear()
    cell.cell.shapes(psd).insert(clipped.merged())

    out = cell.write()
    box = cell.cell.bbox()
    print(f"wrote {out.name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


# gate contacts of the latch NMOS, 220 nm clear of the widest diffusion
OUTN_PAD = MID - LATCH_N[0] // 4 - 220
OUTP_PAD = mirror(OUTN_PAD)

if __name__ == "__main__":
    sys.exit(main())
