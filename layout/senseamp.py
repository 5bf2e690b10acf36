#!/usr/bin/env python3
"""Draws the sense amplifier of one column into build/gds/senseamp.gds; lengths are in nm."""
import sys

import klayout.db as db

from draw import Cell, Mos, gate_contact, contacts_across

W = 3420
MID = W // 2
BL, BLB = 620, W - 620
# Metal2 tracks between the bitlines, mirrored about the middle
OUTER_L, INNER_L = 1075, 1505
OUTER_R, INNER_R = W - OUTER_L, W - INNER_L
GND_STRAPS = (1300, W - 1300)
GND_M4 = 900          # Metal4 of the GND straps, 0.61 um clear of SAE
P_BAR = 1000          # gate bars of the PMOS latch, 180 nm clear of the other side's gates

# device widths and lengths, as in spice/senseamp.spice
TAIL = (1500, 130)
INPUT = (2000, 400)
LATCH_N = (3500, 400)
LATCH_P = (1600, 260)
RESET_OUT, RESET_INNER = (400, 130), (300, 130)
BUFFER_P, BUFFER_N = (600, 130), (300, 130)


def mirror(x):
    return W - x


def via1(cell, x, y):
    """Metal1 to a vertical Metal2 line."""
    cell.stack(x, y, 2, m1=(290, 210), m2=(200, 290))


def m2_line(cell, x, y1, y2):
    cell.box("m2", x - 100, min(y1, y2) - 145, x + 100, max(y1, y2) + 145)


def row_m1(cell, x1, x2, y):
    cell.box("m1", x1, y - 105, x2, y + 105)


def tie_row(cell, kind, x1, x2, y):
    """A tie along x with contacts and Metal1; its select and well are drawn by the caller."""
    cell.box("activ", x1, y - 150, x2, y + 150)
    for x in contacts_across(x1, x2):
        cell.cont(x, y)
    if kind == "p":
        cell.box("psd", max(0, x1 - 300), y - 450, min(W, x2 + 300), y + 450)


def split_pair(cell, kind, y0, w, l, gap, clearance=None):
    """One device split into two islands of w/2 either side of the middle, gap apart."""
    half = w // 2
    left = Mos(cell, kind, MID - gap // 2 - half, y0, half, l, clearance=clearance)
    right = Mos(cell, kind, MID + gap // 2, y0, half, l, clearance=clearance)
    return left, right


def dummy_row(cell, x1, y, w, l, outer):
    """An end row of the latch NMOS as two dummies, XR on the left and XL on the right. Each has
    its gate and both rows on its own net, joined at the cell side, and one via to its inner
    track. The vias sit 20 nm off the tracks, towards the cell sides, so that the two cuts are
    0.26 um apart and Magic keeps them apart."""
    half = (w - 540) // 20 * 10
    for x_start, x_contact, x_line in ((x1, 350, INNER_L), (x1 + w - half, mirror(350), INNER_R)):
        device = Mos(cell, "n", x_start, y, half, l)
        g, y_inner = device.gates[0], device.rows[1 - outer]
        x_via = x_line - 20 if x_line < MID else x_line + 20
        gate_contact(cell, x_contact, g)
        end = device.x1 if x_contact < MID else device.x2
        cell.box("poly", min(x_contact, end), g - l // 2, max(x_contact, end), g + l - l // 2)
        cell.box("m1", x_contact - 155, device.rows[0] - 100, x_contact + 155, device.rows[1] + 100)
        for row in device.rows:
            row_m1(cell, min(x_contact - 155, device.x1), max(x_contact + 155, device.x2), row)
        row_m1(cell, min(x_via, device.x1), max(x_via, device.x2), y_inner)
        cell.stack(x_via, y_inner, 2, m1=(210, 290), m2=(200, 290))
    return device


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "senseamp")

    # The cell is drawn with the tail at the bottom and flipped at the end, so that the input
    # pair faces the bitlines coming from the array and the outputs face the output latch.

    # bottom GND rail: substrate tie, then the tail sources on the same Metal1
    y_tie = 450
    tie_row(cell, "p", 110, W - 110, y_tie)
    y_tail = 1230
    cell.box("m1", 0, y_tie - 200, W, y_tail + 100)

    # tail: two halves with the SAE contact between them
    tail = split_pair(cell, "n", y_tail, TAIL[0], TAIL[1], gap=440, clearance=400)
    y_tail_gate, y_tail_drain = tail[0].gates[0], tail[0].rows[1]
    cell.box("poly", tail[0].x2, y_tail_gate - 65, tail[1].x1, y_tail_gate + 65)
    gate_contact(cell, MID, y_tail_gate)
    cell.stack(MID, y_tail_gate, 4, m2=(480, 300), m3=(480, 300), m4=(200, 290))
    row_m1(cell, tail[0].x1 + 145, tail[1].x2 - 145, y_tail_drain)
    y_strap = (y_tie + y_tail) // 2
    for x in GND_STRAPS:
        cell.stack(x, y_strap, 4, m2=(380, 380), m3=(380, 380), m4=(200, 290))

    # input pair: AABBBBAA between two dummies, all on TAIL at both ends. The BL fingers drain
    # to the right-hand inner track, so the whole latch above is wired with XL, OUTN on the
    # right and XR, OUTP on the left. The latch node beside each bitline is then the one that
    # stays high when that bitline is the high one, and its fall kicks only the low bitline.
    w, l = INPUT
    finger = w // 4
    gates = ["T", "A", "A", "B", "B", "B", "B", "A", "A", "T"]
    rows = ["T", "T", "XL", "T", "XR", "T", "XR", "T", "XL", "T", "T"]
    y0 = y_tail_drain + 150 + 210 + 150
    stack = Mos(cell, "n", MID - finger // 2, y0, finger, l, fingers=len(gates))
    for y, net in zip(stack.rows, rows):
        if net == "T":
            row_m1(cell, OUTER_L - 145, OUTER_R + 145, y)
        else:
            via1(cell, INNER_R if net == "XL" else INNER_L, y)
    # Each bitline reaches its gates through two poly contacts and two vias, drawn as mirror
    # images, so BL and BLB see the same wire and the same gate.
    for first, x_line in ((1, BL), (3, BLB), (5, BLB), (7, BL)):
        g1, g2 = stack.gates[first], stack.gates[first + 1]
        end = stack.x1 - 180 if x_line == BL else stack.x2 + 180
        for g in (g1, g2):
            cell.box("poly", min(x_line, end), g - 65, max(x_line, end), g + 65)
        cell.box("poly", x_line - 150, g1 - 65, x_line + 150, g2 + 65)
        y_contact = stack.rows[first + 1]
        gate_contact(cell, x_line, y_contact)
        via1(cell, x_line, y_contact)
    # dummies: gate to the TAIL row outside them, on both sides
    for k, outer in ((0, 0), (len(gates) - 1, len(rows) - 1)):
        g, y_row = stack.gates[k], stack.rows[outer]
        for x in (BL, BLB):
            end = stack.x1 - 180 if x == BL else stack.x2 + 180
            cell.box("poly", min(x, end), g - 65, max(x, end), g + 65)
            gate_contact(cell, x, g)
            cell.box("m1", x - 155, min(g, y_row) - 100, x + 155, max(g, y_row) + 100)
            row_m1(cell, min(x - 155, OUTER_L), max(x + 155, OUTER_R), y_row)
    # TAIL climbs on Metal1 under a grounded Metal2 line on each outer track, which screens
    # the bitlines from the tail's fall when SAE rises
    for x in (OUTER_L, OUTER_R):
        cell.box("m1", x - 105, y_tail_drain, x + 105, stack.rows[-1])
        m2_line(cell, x, y_strap, stack.rows[-1])
    y_input_top = stack.top

    # cross-coupled NMOS: single-finger islands A B A B, turned over in the upper two (source on
    # top), so the block is its own image under a half turn with XR, OUTP swapped for XL, OUTN.
    # Each device has one finger of each orientation. The dummy rows at both ends are split into
    # an XR half on the left and an XL half on the right, so that XL and XR meet the same tail
    # row below and the same reset block above.
    w, l = LATCH_N
    finger = w // 2
    islands = ["dummy", ("A", False), ("B", False), ("A", True), ("B", True), "dummy"]
    y = y_input_top + 210 + 150
    latch_n = []
    for island in islands:
        if island == "dummy":
            latch_n.append(dummy_row(cell, MID - finger // 2, y, finger, l, outer=0 if not latch_n else 1))
            y = latch_n[-1].top + 210 + 150
            continue
        kind, turned = island
        device = Mos(cell, "n", MID - finger // 2, y, finger, l)
        latch_n.append(device)
        y_source, y_drain, g = device.rows[0], device.rows[1], device.gates[0]
        if turned:
            y_source, y_drain = y_drain, y_source
        if kind == "A":
            nets, gate_side, gate_line = (INNER_L, OUTER_L), "right", OUTER_R
        else:
            nets, gate_side, gate_line = (INNER_R, OUTER_R), "left", OUTER_L
        via1(cell, nets[0], y_source)
        via1(cell, nets[1], y_drain)
        x_contact = 350 if gate_side == "left" else mirror(350)
        end = device.x1 if gate_side == "left" else device.x2
        gate_contact(cell, x_contact, g)
        cell.box("poly", min(x_contact - 150, end), g - l // 2, max(x_contact + 150, end), g + l - l // 2)
        cell.box("m1", min(x_contact, gate_line), g - 80, max(x_contact, gate_line), g + 80)
        via1(cell, gate_line, g)
        y = device.top + 210 + 150
    y_latch_n_top = latch_n[-1].top

    # resets: XL and XR below a shared VDD row, OUTN and OUTP above it; SAE comes up the middle
    # on Metal4 and reaches the upper gate through a poly link
    y_well = y_latch_n_top + 310 + 250
    y_reset = y_well + 310 + 150
    w, l = RESET_INNER
    inner = [Mos(cell, "p", x - w // 2, y_reset, w, l, clearance=450) for x in (1300, mirror(1300))]
    y_reset_gate, y_vdd_row = inner[0].gates[0], inner[0].rows[1]
    gate_contact(cell, MID, y_reset_gate)
    cell.box("poly", inner[0].x2 + 180, y_reset_gate - 65, inner[1].x1 - 180, y_reset_gate + 65)
    cell.stack(MID, y_reset_gate, 4, m2=(480, 300), m3=(W, 200), m4=(200, 290))
    cell.box("m3", 0, y_reset_gate - 100, W, y_reset_gate + 100)
    # Magic merges Via1 cuts 0.22 um apart into one contact, which would short XL to XR, so the
    # two vias sit 20 nm off their tracks towards the cell sides, 0.26 um apart.
    for device, x_line in zip(inner, (INNER_L, INNER_R)):
        y_drain = device.rows[0]
        x_via = x_line - 20 if x_line < MID else x_line + 20
        row_m1(cell, min(device.x1, x_line), max(device.x2, x_line), y_drain)
        cell.stack(x_via, y_drain, 2, m1=(210, 290), m2=(200, 290))
        m2_line(cell, x_line, stack.rows[2], y_drain)
    row_m1(cell, inner[0].x1 - 80, inner[1].x2 + 80, y_vdd_row)
    cell.stack(MID, y_vdd_row, 2, m1=(210, 290), m2=(200, 290))
    w, l = RESET_OUT
    outer = [Mos(cell, "p", x - w // 2, y_vdd_row, w, l, bare=(0,)) for x in (1300, mirror(1300))]
    y_outer_gate, y_outer_drain = outer[0].gates[0], outer[0].rows[1]
    cell.box("poly", outer[0].x2 + 180, y_outer_gate - 65, outer[1].x1 - 180, y_outer_gate + 65)
    cell.box("poly", MID - 65, y_reset_gate, MID + 65, y_outer_gate)
    row_m1(cell, OUTER_L - 145, outer[0].x2 + 30, y_outer_drain)
    row_m1(cell, outer[1].x1 - 30, OUTER_R + 145, y_outer_drain)
    via1(cell, OUTER_L, y_outer_drain)
    via1(cell, OUTER_R, y_outer_drain)
    y_outer_top = outer[0].top

    # cross-coupled PMOS: AABBAABB between two dummies on VDD, again its own image under a half
    # turn with the nets swapped. The B gates (OUTP) join on a poly bar to the left and the A
    # gates (OUTN) on one to the right, each with two contacts.
    w, l = LATCH_P
    finger = w // 4
    gates = ["V", "A", "A", "B", "B", "A", "A", "B", "B", "V"]
    rows = ["V", "V", "P", "V", "N", "V", "P", "V", "N", "V", "V"]
    y0 = y_outer_top + 340 + 150
    latch_p = Mos(cell, "p", MID - finger // 2, y0, finger, l, fingers=len(gates))
    for y, net in zip(latch_p.rows, rows):
        if net == "P":
            row_m1(cell, OUTER_L - 145, latch_p.x2, y)
            via1(cell, OUTER_L, y)
        elif net == "N":
            row_m1(cell, latch_p.x1, OUTER_R + 145, y)
            via1(cell, OUTER_R, y)
        else:
            via1(cell, MID, y)
    for side, members, contact_rows in (("left", (3, 8), (4, 8)), ("right", (1, 6), (2, 6))):
        x_bar = P_BAR if side == "left" else mirror(P_BAR)
        x_line = OUTER_L if side == "left" else OUTER_R
        end = latch_p.x1 - 180 if side == "left" else latch_p.x2 + 180
        picked = [k for k, g in enumerate(gates) if g == ("B" if side == "left" else "A")]
        for k in picked:
            g = latch_p.gates[k]
            cell.box("poly", min(x_bar, end), g - 65, max(x_bar, end), g + 65)
        cell.box("poly", x_bar - 150, latch_p.gates[members[0]] - 65, x_bar + 150, latch_p.gates[members[1]] + 65)
        for k in contact_rows:
            gate_contact(cell, x_bar, latch_p.rows[k])
            via1(cell, x_line, latch_p.rows[k])
    for k, outer_row in ((0, 0), (len(gates) - 1, len(rows) - 1)):
        g, y_row = latch_p.gates[k], latch_p.rows[outer_row]
        for x in (P_BAR, mirror(P_BAR)):
            end = latch_p.x1 - 180 if x < MID else latch_p.x2 + 180
            cell.box("poly", min(x, end), g - 65, max(x, end), g + 65)
            gate_contact(cell, x, g)
            cell.box("m1", x - 155, min(g, y_row) - 100, x + 155, max(g, y_row) + 100)
            row_m1(cell, min(x - 155, latch_p.x1), max(x + 155, latch_p.x2), y_row)

    # top VDD rail: N-well tie in the middle, buffer PMOS sources either side
    # the tie sits clear of the latch PMOS implant, which ends 0.3 um above its diffusion
    y_vdd = latch_p.top + 330 + 150
    tie_row(cell, "n", 1450, mirror(1450), y_vdd)
    cell.box("m1", 0, y_vdd - 150, W, y_vdd + 150)
    m2_line(cell, MID, y_vdd_row, y_vdd)
    via1(cell, MID, y_vdd)

    # implant joining the latch PMOS and the buffer PMOS either side of the tie
    cell.box("psd", 0, latch_p.top - 100, W, latch_p.top + 300)

    # output buffers, OUTP to OUTB on the left and OUTN to OUT on the right
    w, l = BUFFER_P
    buffer_p = [Mos(cell, "p", x - w // 2, y_vdd, w, l) for x in (700, mirror(700))]
    y_well_top = buffer_p[0].top + 310
    # the implant runs to the cell sides, where it merges with the mirrored neighbour's
    for device in buffer_p:
        edge = 0 if device.x1 < MID else W
        cell.box("psd", edge, y_vdd - 450, device.x2 + 300 if edge == 0 else device.x1 - 300, device.top + 300)
    w, l = BUFFER_N
    y_n = y_well_top + 310 + 150
    buffer_n = [Mos(cell, "n", x - w // 2, y_n, w, l) for x in (700, mirror(700))]
    y_gnd = buffer_n[0].rows[1]
    y_gate_contact = (buffer_p[0].rows[1] + buffer_n[0].rows[0]) // 2
    for p, n, x_line, name in ((buffer_p[0], buffer_n[0], OUTER_L, "OUTB"), (buffer_p[1], buffer_n[1], OUTER_R, "OUT")):
        left = p.x1 < MID
        x_contact = 1220 if left else mirror(1220)
        for device in (p, n):
            g = device.gates[0]
            end = device.x2 + 180 if left else device.x1 - 180
            cell.box("poly", min(end, x_contact - 65), g - 65, max(end, x_contact + 65), g + 65)
        cell.box("poly", x_contact - 65, p.gates[0], x_contact + 65, n.gates[0])
        gate_contact(cell, x_contact, y_gate_contact)
        cell.box("m2", min(x_contact, x_line) - 100, y_gate_contact - 100, max(x_contact, x_line) + 100, y_gate_contact + 100)
        via1(cell, x_contact, y_gate_contact)
        x_out = (p.x1 + p.x2) // 2
        cell.box("m1", x_out - 80, p.rows[1], x_out + 80, n.rows[0])
        cell.label("m1", name, x_out, y_gate_contact)
    m2_line(cell, OUTER_L, latch_n[1].rows[0], y_gate_contact)
    m2_line(cell, OUTER_R, latch_n[1].rows[0], y_gate_contact)

    # top GND rail with its substrate tie between the buffers
    tie_row(cell, "p", 1450, mirror(1450), y_gnd)
    cell.box("m1", 0, y_gnd - 150, W, y_gnd + 150)
    # The GND straps leave their vias for lines well clear of the SAE line on Metal4. Beside it
    # at 0.21 um they put 7.8 fF on SAE in every column, which slowed SAE and cost 0.18 pJ a read.
    for x, x_m4 in zip(GND_STRAPS, (GND_M4, mirror(GND_M4))):
        cell.stack(x, y_gnd, 4, m2=(380, 380), m3=(380, 380), m4=(200, 290))
        cell.box("m4", x_m4 - 100, y_strap, x_m4 + 100, y_gnd)
        for y in (y_strap, y_gnd):
            cell.box("m4", min(x, x_m4) - 100, y - 145, max(x, x_m4) + 100, y + 145)
    cell.box("m4", MID - 100, y_tail_gate, MID + 100, y_reset_gate)
    height = y_gnd + 600

    # wells and implants of the PMOS block and the buffer PMOS
    cell.box("nwell", 0, y_well, W, y_well_top)

    # ports
    cell.box("m2", BL - 100, 0, BL + 100, height)
    cell.box("m2", BLB - 100, 0, BLB + 100, height)
    cell.label("m2", "BL", BL, height // 2)
    cell.label("m2", "BLB", BLB, height // 2)
    cell.label("m3", "SAE", MID, y_reset_gate)
    cell.label("m1", "VDD", MID, y_vdd)
    cell.label("m1", "GND", MID, y_tie)

    cell.cell.transform(db.Trans(db.Trans.M0, db.Vector(0, height)))
    out = cell.write()
    box = cell.cell.bbox()
    print(f"wrote {out.name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
