#!/usr/bin/env python3
"""Draws the Novarail core into build/gds/core.gds, top cell core; lengths are in nm."""
import sys
from pathlib import Path

import klayout.db as db

from draw import Cell

ROOT = Path(__file__).resolve().parent.parent
ROWS = COLUMNS = 16

# device widths in um, as in spice/bitcell.spice, spice/header.spice and spice/footer.spice
BITCELL = {"pd": 0.30, "pg": 0.15, "pu": 0.15}   # the cell below is drawn for exactly these
HEADER = {
    "tinv_p": 0.30, "tinv_n": 0.15,      # TUNE inverter
    "nand_pa": 0.15, "nand_pt": 0.30,    # NAND(ACTIVE, TUNEB) pull-ups
    "nand_na": 0.20, "nand_nt": 0.30,    # NAND pull-down stack
    "sinv_p": 0.30, "sinv_n": 0.15,      # select inverter
    "sw_hi": 1.0, "sw_lo": 1.0,          # PMOS rail switches from VDD_HI and VDD_LO
}
FOOTER = {
    "tinv_p": 0.30, "tinv_n": 0.15,
    "nand_pa": 0.15, "nand_pt": 0.30,
    "nand_na": 1.0, "nand_nt": 1.5,
    "sinv_p": 2.4, "sinv_n": 0.15,      # sinv_p: each device of the stacked pair
    "sw_lo": 26.0,                       # NMOS switch to GND_LO
    "sw_hi": 24.0,                       # NMOS switch to GND_HI
}
HEADER_FINGER = 1.0   # switch width per finger, um
FOOTER_FINGER = 2.0

W, H = 3420, 1620          # bitcell pitch
A, P = 420, 1340           # x of the NMOS and PMOS strips of the left half
BL = A + 200               # BL on Metal2, off its contact to leave room for the pads on the cell edge
YG, YD = 570, H - 570      # left gate row and left drain row
AW, AH = COLUMNS * W, ROWS * H
FOOTER_TRACKS = [860, 1270, 1680, 2090]   # M4 rail track of each footer slot, cell y
HEADER_TRACKS = [2100, 2520]


def bitcell(layout):
    """One half is drawn and its copy turned by 180 degrees, so both inverters face the same way."""
    cell = Cell(layout, "bitcell")
    half = [
        # left NMOS strip: GNDL contact on the cell edge, PD, D, PG, BL on the top edge
        ("activ", A - 150, 120, A + 150, 1200), ("activ", -150, 120, A + 150, 420),
        ("activ", A - 75, 1200, A + 75, 1470), ("activ", A - 150, 1470, A + 150, 1770),
        # left PMOS strip: VDDL on the bottom edge, PU, D
        ("activ", P - 150, -150, P + 150, 150), ("activ", P - 75, 150, P + 75, 900),
        ("activ", P - 150, 900, P + 150, 1200),
        # gate of the left inverter with its contact in the middle, and PG with the WL contact
        ("poly", A - 330, YG - 65, W // 2 + 150, YG + 65), ("poly", W // 2 - 150, YG - 150, W // 2 + 150, YG + 150),
        ("poly", -150, H - 350, A + 255, H - 220), ("poly", -150, H - 435, 150, H - 135),
        # D line to the gate of the right inverter, and pads for the vias
        ("m1", A - 130, YD - 80, W // 2 + 130, YD + 80),
        ("m1", -80, 665, 80, H - 155), ("m1", -105, 665, 105, 955), ("m1", -160, 125, 160, 415),
        ("m1", A - 105, H - 145, BL + 105, H + 145), ("m1", P - 105, -215, P + 105, 215),
        ("m2", BL - 100, -150, BL + 100, H + 150), ("m2", P - 100, -150, P + 100, H + 150),
        ("m2", -310, 125, 310, 415), ("m2", -310, 665, 310, 955),
        ("m3", -150, 170, W + 150, 370), ("m3", -150, 710, W + 150, 910),
        ("nwell", P - 460, 0, W // 2, H), ("psd", P - 400, -350, W // 2, H + 350),
    ]
    cuts = [("cont", 0, 270), ("cont", A, YD), ("cont", A, H), ("cont", P, 0), ("cont", P, YD),
            ("cont", W // 2, YG), ("cont", 0, H - 285),
            ("v1", 0, 270), ("v1", 0, 810), ("v1", BL, H), ("v1", P, 0), ("v2", 0, 270), ("v2", 0, 810)]
    turn = db.Trans(2, False, W, H)
    for layer, x1, y1, x2, y2 in half:
        for box in (db.Box(x1, y1, x2, y2), db.Box(x1, y1, x2, y2).transformed(turn)):
            cell.cell.shapes(cell.index[layer]).insert(box)
    for layer, x, y in cuts:
        size = 160 if layer == "cont" else 190
        for point in (db.Point(x, y), turn * db.Point(x, y)):
            cell.square(layer, point.x, point.y, size)
    return cell.cell


def switch_cell(layout, name, kind, sizes, finger, hs, track):
    """A header or footer along x: rail switch (low side), select logic, rail switch (high side).
    GND_LO runs on the bottom edge and VDD_HI on the top edge; the switch sources and GND_LO
    cross the cell on Metal2, and the drains rise to the M4 rail track at y = track."""
    cell = Cell(layout, name)
    pmos_switch = kind == "header"
    nb, pt = 650, hs - 700                      # bottom of the NMOS logic, top of the PMOS logic
    nf = {k: round(sizes[k] / finger) for k in ("sw_lo", "sw_hi")}
    assert all(abs(nf[k] * finger - sizes[k]) < 1e-9 for k in nf), "switch width is no whole number of fingers"
    hf = round(finger * 1000)
    sb = pt - hf if pmos_switch else 600         # bottom of the switch fingers
    top = sb + hf
    y_pad = sb - 250 if pmos_switch else top + 250

    # select logic between the switches; its outputs reach the switch gate pads at y_pad
    x_lo = 300
    ks = x_lo + nf["sw_lo"] * 520 + 920
    logic = header_logic if pmos_switch else footer_logic
    k_end, pins = logic(cell, sizes, ks, nb, pt, hs, y_pad)
    xp_lo, xp_hi = ks - 400, k_end + 400
    x_hi = k_end + 920
    length = x_hi + nf["sw_hi"] * 520 + 300
    cell.box("m1", 0, -120, length, 120)
    cell.box("m1", 0, hs - 120, length, hs + 120)

    # rail switches
    for x0, count, xp, source_to_rail in ((x_lo, nf["sw_lo"], xp_lo, not pmos_switch),
                                          (x_hi, nf["sw_hi"], xp_hi, False)):
        cell.box("activ", x0 - 150, sb, x0 + count * 520 + 150, top)
        ys = list(range(sb + 150, top - 149, 340))
        for k in range(count + 1):
            x = x0 + 520 * k
            for y in ys:
                cell.cont(x, y)
            cell.box("m1", x - 80, 0 if (k % 2 == 0 and source_to_rail) else ys[0] - 130, x + 80, ys[-1] + 130)
            if k % 2 == 0:
                cell.box("m2", x - 100, 0, x + 100, hs)
                cell.stack(x, ys[0], 2, m2=(200, 290))
                cell.stack(x, ys[-1], 2, m2=(200, 290))
                if pmos_switch and x0 == x_hi:
                    cell.stack(x, hs, 2, m2=(200, 290))
            else:
                cell.stack(x, track, 4, m2=(380, 380), m3=(740, 200))
        gate_x = [x0 + 260 + 520 * k for k in range(count)]
        if pmos_switch:
            bar = (sb - 230, sb - 100)
            for g in gate_x:
                cell.box("poly", g - 65, bar[0], g + 65, top + 180)
            cell.box("poly", xp - 150, sb - 400, xp + 150, sb - 100)
        else:
            bar = (top + 100, top + 230)
            for g in gate_x:
                cell.box("poly", g - 65, sb - 180, g + 65, bar[1])
            cell.box("poly", xp - 150, top + 100, xp + 150, top + 400)
        cell.box("poly", min(gate_x[0] - 65, xp), bar[0], max(gate_x[-1] + 65, xp), bar[1])
        cell.cont(xp, y_pad)
        cell.box("m1", xp - 130, y_pad - 80, xp + 130, y_pad + 80)

    # substrate tie under GND_LO; the header's N-well holds all of it, the footer's only its logic
    cell.box("activ", 0, -150, length, 150)
    cell.box("psd", -100, -250, length + 100, 250)
    for x in range(200, length - 100, 400):
        cell.cont(x, 0)
    if pmos_switch:
        cell.box("nwell", -300, sb - 310, length + 300, hs + 450)
        cell.box("psd", -100, sb - 300, length + 100, pt + 300)
        n_well_tie(cell, 0, length, hs)

    pins |= {"lo_sources": [x_lo + 520 * k for k in range(0, nf["sw_lo"] + 1, 2)],
             "hi_sources": [x_hi + 520 * k for k in range(0, nf["sw_hi"] + 1, 2)], "length": length}
    return cell.cell, pins


def n_well_tie(cell, x1, x2, hs):
    cell.box("activ", x1, hs - 150, x2, hs + 150)
    for x in range(x1 + 200, x2 - 149, 400):
        cell.cont(x, hs)


def header_logic(cell, sizes, ks, nb, pt, hs, y_pad):
    """Inverter of SELA, inverter of TUNE and NAND in one row, NMOS at the bottom and PMOS on
    top; the TUNE and ACTIVE contacts sit between the islands."""
    cs, kv = ks + 360, ks + 720
    k5, cu, k6 = ks + 1620, ks + 1980, ks + 2340
    k2, ca, k3, ct, k4 = ks + 3240, ks + 3600, ks + 3960, ks + 4320, ks + 4680
    x_tune, x_active = kv + 450, k6 + 450
    wn = {cs: sizes["sinv_n"], cu: sizes["tinv_n"], ca: sizes["nand_na"], ct: sizes["nand_nt"]}
    wp = {cs: sizes["sinv_p"], cu: sizes["tinv_p"], ca: sizes["nand_pa"], ct: sizes["nand_pt"]}
    wn = {c: round(w * 1000) for c, w in wn.items()}
    wp = {c: round(w * 1000) for c, w in wp.items()}
    islands = [(ks, cs, kv), (k5, cu, k6), (k2, ca, k3, ct, k4)]
    y_sela = pt - 820
    y_tuneb = y_sela - 400

    # logic diffusions: N bottom-aligned, P top-aligned
    for island in islands:
        for i, x in enumerate(island):
            if x in wn:
                cell.box("activ", x - 210, nb, x + 210, nb + wn[x])
                cell.box("activ", x - 210, pt - wp[x], x + 210, pt)
            else:
                near = [island[j] for j in (i - 1, i + 1) if 0 <= j < len(island)]
                cell.box("activ", x - 150, nb, x + 150, nb + max([300] + [wn[c] for c in near]))
                cell.box("activ", x - 150, pt - max([300] + [wp[c] for c in near]), x + 150, pt)
    for x in (ks, kv, k5, k6, k2, k4):
        cell.cont(x, nb + 150)
    for x in (ks, kv, k5, k6, k2, k3, k4):
        cell.cont(x, pt - 150)

    # logic gates; TUNE and ACTIVE reach their contacts under the NMOS diffusion
    for x in wn:
        bottom = 450 if x in (cu, ca) else nb - 180
        cell.box("poly", x - 65, bottom, x + 65, pt + 180)
    for x_pin, x_gate in ((x_tune, cu), (x_active, ca)):
        pin_pad(cell, x_pin, x_gate)
    for x, y in ((cs, y_sela), (ct, y_tuneb)):
        cell.box("poly", x - 150, y - 150, x + 150, y + 150)
        cell.cont(x, y)
        cell.box("m1", x - 80, y - 130, x + 80, y + 130)

    # supplies of the logic
    for x in (kv, k6, k4):
        cell.box("m1", x - 80, 0, x + 80, nb + 280)
    for x in (kv, k6, k3):
        cell.box("m1", x - 80, pt - 280, x + 80, hs)
    cell.box("m2", kv - 100, -145, kv + 100, hs)
    cell.stack(kv, 0, 2)

    # SELB to the low switch, SELA to the SELB inverter and the high switch
    xp_lo, xp_hi = ks - 400, k4 + 400
    cell.box("m1", ks - 80, min(nb + 20, y_pad - 80), ks + 80, max(pt - 20, y_pad + 80))
    cell.box("m1", xp_lo - 130, y_pad - 80, ks + 80, y_pad + 80)
    cell.box("m1", k2 - 80, nb + 20, k2 + 80, pt - 20)
    cell.box("m1", cs - 80, y_sela - 80, k4 + 80, y_sela + 80)
    cell.box("m1", k4 - 80, min(y_sela, y_pad) - 80, k4 + 80, max(pt - 20, y_pad + 80))
    cell.box("m1", k4 - 80, y_pad - 80, xp_hi + 130, y_pad + 80)

    # TUNEB on Metal2 from the TUNE inverter to the NAND gate, landing in the free NMID column
    cell.stack(k5, nb + 150, 2, m1=(210, 430))
    cell.stack(k5, pt - 150, 2, m1=(210, 430))
    cell.box("m2", k5 - 100, nb + 150, k5 + 100, pt - 150)
    cell.stack(k3, y_tuneb, 2, m1=(290, 210))
    cell.box("m1", k3, y_tuneb - 105, ct + 80, y_tuneb + 105)
    cell.box("m2", k5 - 100, y_tuneb - 100, k3 + 145, y_tuneb + 100)

    # ACTIVE up to Metal3, shared by every header
    cell.stack(x_active, 450, 3, m2=(380, 380), m3=(290, 200))
    cell.box("m3", x_active - 100, 0, x_active + 100, hs)
    return k4, {"tune": (x_tune, 450), "active": (x_active, 450), "kv": kv}


def pin_pad(cell, x_pin, x_gate):
    """Gate contact below the NMOS row at x_pin, with its poly bar to the gate at x_gate."""
    cell.box("poly", min(x_pin, x_gate - 65), 450, max(x_pin, x_gate + 65), 580)
    cell.box("poly", x_pin - 150, 280, x_pin + 150, 580)
    cell.cont(x_pin, 430)
    cell.box("m1", x_pin - 150, 300, x_pin + 150, 600)


def footer_logic(cell, sizes, ks, nb, pt, hs, y_pad):
    """Select inverter, TUNE inverter with the NAND pull-ups, and NAND pull-down, each an island
    with its own N-well where it has PMOS. The select PMOS pair lies across the cell (gates
    along x) so that both 2.4 um devices fit the row pair with one uncontacted middle node."""
    size = {k: round(v * 1000) for k, v in sizes.items()}
    a1 = ks + 300
    a2 = a1 + size["sinv_p"]
    kl, cn, kg = a2 + 770, a2 + 1130, a2 + 1490
    x_tune = kg + 470
    k5, cu, k6, c_pt, k7, c_pa, k8 = (kg + 920 + 360 * i for i in range(7))
    x_active = k8 + 460
    k2, ca, k3, ct, k4 = (k8 + 920 + 360 * i for i in range(5))

    # select PMOS pair: LOSEL contacts, gate next to LOSEL, middle node, gate next to VDD_HI, VDD_HI contacts
    y_losel, y_vdd = pt - 1020, pt - 150
    gates = [(y_losel + 190, y_losel + 320), (y_losel + 550, y_losel + 680)]
    cell.box("activ", a1, y_losel - 150, a2, pt)
    contacts = range(a1 + 150, a2 - 149, 340)
    for x in contacts:
        cell.cont(x, y_losel)
        cell.cont(x, y_vdd)
    for g1, g2 in gates:
        cell.box("poly", a1 - 180, g1, a2 + 180, g2)
    cell.box("poly", a2 + 180, gates[0][0], a2 + 480, gates[1][1])
    cell.box("m1", a1 + 20, y_vdd - 130, a2 - 20, hs)
    cell.box("nwell", a1 - 310, y_losel - 460, a2 + 310, hs + 450)
    cell.box("psd", a1 - 300, y_losel - 450, a2 + 300, pt + 300)

    # HISEL to both select gates: poly from the pair across to the select NMOS
    y_hisel = (gates[0][1] + gates[1][0]) // 2
    cell.cont(a2 + 330, y_hisel)
    cell.box("poly", a2 + 480, y_hisel - 65, cn + 65, y_hisel + 65)

    # NMOS diffusions at the bottom, PMOS of the TUNE inverter and the NAND on top
    def strip(columns, width, y_edge, sign):
        for i, x in enumerate(columns):
            if x in width:
                cell.box("activ", x - 210, y_edge, x + 210, y_edge + sign * width[x])
            else:
                near = [width[columns[j]] for j in (i - 1, i + 1) if 0 <= j < len(columns) and columns[j] in width]
                cell.box("activ", x - 150, y_edge, x + 150, y_edge + sign * max([300] + near))
    strip((kl, cn, kg), {cn: size["sinv_n"]}, nb, 1)
    strip((k5, cu, k6), {cu: size["tinv_n"]}, nb, 1)
    strip((k2, ca, k3, ct, k4), {ca: size["nand_na"], ct: size["nand_nt"]}, nb, 1)
    strip((k5, cu, k6, c_pt, k7, c_pa, k8), {cu: size["tinv_p"], c_pt: size["nand_pt"], c_pa: size["nand_pa"]}, pt, -1)
    for x in (kl, kg, k5, k6):
        cell.cont(x, nb + 150)
    for x in (k5, k6, k7, k8):
        cell.cont(x, pt - 150)
    n_top = {k2: nb + size["nand_na"], k4: nb + size["nand_nt"]}
    for x, y_top in n_top.items():
        for y in range(nb + 150, y_top - 149, 340):
            cell.cont(x, y)
    p_bottom = pt - 300
    cell.box("nwell", k5 - 460, p_bottom - 310, k8 + 460, hs + 450)
    cell.box("psd", k5 - 350, p_bottom - 300, k8 + 350, pt + 300)

    # N-well over the NAND pull-down, clear of its top, to carry the VDD_HI tie across the logic
    cell.box("nwell", a1 - 310, nb + size["nand_nt"] + 350, k4 + 460, hs + 450)
    n_well_tie(cell, a1 - 60, k4 + 150, hs)

    # gates: TUNE and ROWACT from their pads under the NMOS row
    cell.box("poly", cn - 65, nb - 180, cn + 65, y_hisel + 65)
    cell.box("poly", cu - 65, 450, cu + 65, pt + 180)
    pin_pad(cell, x_tune, cu)
    cell.box("poly", c_pa - 65, 450, c_pa + 65, pt + 180)
    cell.box("poly", ca - 65, 450, ca + 65, nb + size["nand_na"] + 180)
    pin_pad(cell, x_active, c_pa)
    pin_pad(cell, x_active, ca)
    y_tuneb_p = nb + 750
    cell.box("poly", c_pt - 65, y_tuneb_p - 150, c_pt + 65, pt + 180)
    cell.box("poly", c_pt - 150, y_tuneb_p - 150, c_pt + 150, y_tuneb_p + 150)
    cell.cont(c_pt, y_tuneb_p)
    y_tuneb_n = nb + size["nand_nt"] + 260
    cell.box("poly", ct - 65, nb - 180, ct + 65, y_tuneb_n + 150)
    cell.box("poly", ct - 150, y_tuneb_n - 150, ct + 150, y_tuneb_n + 150)
    cell.cont(ct, y_tuneb_n)

    # supplies
    for x in (kg, k6):
        cell.box("m1", x - 80, 0, x + 80, nb + 280)
    cell.box("m1", k4 - 80, 0, k4 + 80, n_top[k4] - 200)
    for x in (k6, k8):
        cell.box("m1", x - 80, pt - 280, x + 80, hs)
    cell.box("m2", kg - 100, -145, kg + 100, hs)
    cell.stack(kg, 0, 2)

    # LOSEL: pair, select NMOS and the low switch gate
    xp_lo, xp_hi = ks - 400, k4 + 400
    cell.box("m1", ks - 80, y_losel - 80, kl + 80, y_losel + 80)
    cell.box("m1", ks - 80, y_losel - 80, ks + 80, y_pad + 80)
    cell.box("m1", xp_lo - 130, y_pad - 80, ks + 80, y_pad + 80)
    cell.box("m1", kl - 80, nb + 20, kl + 80, y_losel + 80)

    # HISEL: NAND outputs, select gates and the high switch gate
    cell.box("m1", a2 + 180, y_hisel - 80, k2 + 80, y_hisel + 80)
    cell.box("m1", k7 - 80, y_hisel - 80, k7 + 80, pt - 20)
    cell.box("m1", k2 - 80, nb + 20, k2 + 80, y_pad + 80)
    cell.box("m1", k2 - 80, y_pad - 80, xp_hi + 130, y_pad + 80)

    # TUNEB on Metal2 from the TUNE inverter to both NAND gates
    cell.stack(k5, nb + 150, 2, m1=(210, 430))
    cell.stack(k5, pt - 150, 2, m1=(320, 290))
    cell.box("m2", k5 - 100, nb + 150, k5 + 100, pt - 150)
    cell.stack(c_pt, y_tuneb_p, 2, m1=(300, 300))
    cell.stack(ct, y_tuneb_n, 2, m1=(300, 300))
    cell.box("m2", k5 - 100, y_tuneb_p - 100, ct + 100, y_tuneb_p + 100)
    cell.box("m2", ct - 100, y_tuneb_p - 100, ct + 100, y_tuneb_n + 100)

    # ROWACT up to Metal3
    cell.stack(x_active, 450, 3, m2=(380, 380), m3=(290, 200))
    return k4, {"tune": (x_tune, 450), "active": (x_active, 450), "kv": kg}


def tap_row(top, y0, sign):
    """Substrate and N-well ties between the array and its neighbour, sign +1 above y0, -1 below."""
    def y(v):
        return y0 + sign * v
    for c in range(COLUMNS):
        x = c * W
        top.box("nwell", x + 880, y(0), x + 2540, y(1100))
        top.box("activ", x + 1190, y(550), x + 2230, y(850))
        for xc in range(x + 1340, x + 2230 - 149, 400):
            top.cont(xc, y(700))
    top.box("activ", -150, y(1350), AW + 150, y(1650))
    top.box("psd", -250, y(1250), AW + 250, y(1750))
    for xc in range(0, AW + 1, 400):
        top.cont(xc, y(1500))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "core")
    cell = bitcell(layout)

    # array: columns mirrored in x, rows mirrored in y, so neighbours share contacts
    for r in range(ROWS):
        for c in range(COLUMNS):
            mx, my = c % 2, r % 2
            rot = 2 if mx else 0
            mirror = bool(mx) != bool(my)
            dx = (c + mx) * W
            dy = (r + my) * H
            top.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, mirror, dx, dy)))

    tap_row(top, 0, -1)
    tap_row(top, AH, +1)

    # headers: two a column above the array, turned so that the cell height spans the column
    y_head = AH + 3300
    heads = [switch_cell(layout, f"header_{s}", "header", HEADER, HEADER_FINGER, W, HEADER_TRACKS[s]) for s in range(2)]
    head_length = heads[0][1]["length"]
    for c in range(COLUMNS):
        for s, (hcell, _) in enumerate(heads):
            y = y_head + s * head_length
            trans = db.Trans(db.Trans.R90, db.Vector((c + 1) * W, y)) if c % 2 else db.Trans(db.Trans.M45, db.Vector(c * W, y))
            top.cell.insert(db.CellInstArray(hcell.cell_index(), trans))

    # footers: four a row pair to the right of the array, one slot each
    x_foot = AW + 2300
    foots = [switch_cell(layout, f"footer_{s}", "footer", FOOTER, FOOTER_FINGER, 2 * H, FOOTER_TRACKS[s]) for s in range(4)]
    foot_length = foots[0][1]["length"]
    for b in range(ROWS // 2):
        for s, (fcell, _) in enumerate(foots):
            x = x_foot + s * foot_length
            trans = db.Trans(0, True, x, (b + 1) * 2 * H) if b % 2 else db.Trans(0, False, x, b * 2 * H)
            top.cell.insert(db.CellInstArray(fcell.cell_index(), trans))
    write(layout, top, heads, foots, y_head, x_foot)


def write(layout, top, heads, foots, y_head, x_foot):
    hp, fp = heads[0][1], foots[0][1]
    head_length, foot_length = hp["length"], fp["length"]
    x_end = x_foot + 4 * foot_length
    x_vdd = x_end + 400

    # supply spines on Metal3 left of the array: GND_LO at -600, VDD_HI at -1200
    y_top = y_head + 2 * head_length
    top.box("m3", -700, -1645, -500, y_top)
    top.box("m3", -1300, -845, -1100, y_top)
    for y0, sign in ((0, -1), (AH, 1)):
        y_vdd, y_gnd = y0 + sign * 700, y0 + sign * 1500
        top.box("m1", -1300, y_vdd - 80, x_vdd + 145 if sign < 0 else AW, y_vdd + 80)
        top.box("m1", -700, y_gnd - 80, x_end if sign < 0 else AW, y_gnd + 80)
        top.stack(-1200, y_vdd, 3, m2=(380, 380))
        top.stack(-600, y_gnd, 3, m2=(380, 380))

    # header rails: VDDL and VDDR leave the array on Metal2 and jog on Metal4 to their tracks
    for c in range(COLUMNS):
        for s, (x_rail, track) in enumerate(((P, HEADER_TRACKS[0]), (W - P, HEADER_TRACKS[1]))):
            if c % 2:
                x_rail, track = W - x_rail, W - track
            x_rail, track = c * W + x_rail, c * W + track
            y_jog = AH + 1800 + (1000 if s == 0 else 400)
            top.box("m2", x_rail - 100, AH, x_rail + 100, y_jog + 145)
            top.stack(x_rail, y_jog, 4, bottom=2, m3=(740, 200))
            if x_rail < track:
                top.box("m4", x_rail - 145, y_jog - 100, track + 100, y_jog + 100)
            else:
                top.box("m4", track - 100, y_jog - 100, x_rail + 145, y_jog + 100)
            top.box("m4", track - 100, y_jog - 100, track + 100, y_head + (s + 1) * head_length - 300)

    # header supplies: VDD_HI and GND_LO to the spines, VDD_LO and ACTIVE joined at the right
    for s in range(2):
        y = y_head + s * head_length
        for x_line, spine in ((hp["hi_sources"][0], -1200), (hp["kv"], -600)):
            top.box("m2", spine - 100, y + x_line - 100, 0, y + x_line + 100)
            top.box("m2", spine - 100, y + x_line - 145, spine + 100, y + x_line + 145)
            top.square("v2", spine, y + x_line, 190)
        top.box("m2", AW, y + hp["lo_sources"][0] - 100, AW + 700, y + hp["lo_sources"][0] + 100)
        top.box("m3", AW, y + hp["active"][0] - 100, AW + 400, y + hp["active"][0] + 100)
    top.box("m2", AW + 500, y_head + hp["lo_sources"][0] - 100, AW + 700, y_head + head_length + hp["lo_sources"][0] + 100)
    top.box("m3", AW + 200, y_head + hp["active"][0] - 100, AW + 400, y_head + head_length + hp["active"][0] + 100)

    # footer rails: GNDL and GNDR leave the array on Metal3 and jog on Metal4 to their tracks
    for b in range(ROWS // 2):
        base = b * 2 * H
        rails = [270, 1350, 2 * H - 1350, 2 * H - 270]        # GNDL, GNDR of the lower row, GNDR, GNDL of the upper
        slots = [0, 1, 2, 3] if b % 2 == 0 else [3, 2, 1, 0]
        # each rail jogs at its own x; a track only passes the jogs of rails that are still far away
        for k, (rail, s) in enumerate(zip(rails, slots)):
            y_rail = base + rail
            y_track = base + FOOTER_TRACKS[s] if b % 2 == 0 else base + 2 * H - FOOTER_TRACKS[s]
            x_jog = AW + 400 + 450 * (k if b % 2 == 0 else 3 - k)
            top.box("m3", AW, y_rail - 100, x_jog + 145, y_rail + 100)
            top.square("v3", x_jog, y_rail, 190)
            if y_track > y_rail:
                top.box("m4", x_jog - 100, y_rail - 145, x_jog + 100, y_track + 100)
            else:
                top.box("m4", x_jog - 100, y_track - 100, x_jog + 100, y_rail + 145)
            top.box("m4", x_jog - 100, y_track - 100, x_foot + s * foot_length + fp["length"] - 300 + 145, y_track + 100)
        # ROWACT links each row's two footers
        y_link = base + fp["active"][1] if b % 2 == 0 else base + 2 * H - fp["active"][1]
        for first in (0, 2):
            top.box("m3", x_foot + first * foot_length + fp["active"][0] - 145, y_link - 100,
                    x_foot + (first + 1) * foot_length + fp["active"][0] + 145, y_link + 100)

    # footer supplies: GND_LO down to the bottom tie row, GND_HI to a bus on top, VDD_HI on the right
    for s in range(4):
        x0 = x_foot + s * foot_length
        for x in fp["lo_sources"] + [fp["kv"]]:
            top.box("m2", x0 + x - 100, -1500, x0 + x + 100, 0)
            top.stack(x0 + x, -1500, 2)
        for x in fp["hi_sources"]:
            top.box("m2", x0 + x - 100, AH, x0 + x + 100, AH + 700)
    top.box("m2", x_foot, AH + 500, x_end, AH + 700)
    top.box("m2", x_vdd - 100, -845, x_vdd + 100, AH)
    top.stack(x_vdd, -700, 2)
    for y in range(2 * H, AH, 4 * H):
        top.box("m1", x_end - 10, y - 120, x_vdd + 105, y + 120)
        top.stack(x_vdd, y, 2)

    # ports
    for c in range(COLUMNS):
        bl, blb = (c * W + W - BL, c * W + BL) if c % 2 else (c * W + BL, c * W + W - BL)
        top.label("m2", f"BL{c}", bl, 8 * H + 810)
        top.label("m2", f"BLB{c}", blb, 8 * H + 810)
        for s, bus in enumerate(("TUNE_VDDL", "TUNE_VDDR")):
            x = c * W + (W - 430 if c % 2 else 430)
            top.label("m1", f"{bus}{c}", x, y_head + s * head_length + hp["tune"][0])
    for r in range(ROWS):
        top.label("m3", f"WL{r}", W // 2, r * H + 810)
    for b in range(ROWS // 2):
        base = b * 2 * H
        rows = {0: (2 * b, "L"), 1: (2 * b, "R"), 2: (2 * b + 1, "R"), 3: (2 * b + 1, "L")}
        slots = [0, 1, 2, 3] if b % 2 == 0 else [3, 2, 1, 0]
        y_pin = base + fp["tune"][1] if b % 2 == 0 else base + 2 * H - fp["tune"][1]
        for k, s in enumerate(slots):
            row, side = rows[k]
            top.label("m1", f"TUNE_GND{side}{row}", x_foot + s * foot_length + fp["tune"][0], y_pin)
        y_link = base + fp["active"][1] if b % 2 == 0 else base + 2 * H - fp["active"][1]
        for k, s in ((0, slots[0]), (2, slots[2])):
            row = rows[k][0]
            first = min(s, slots[k + 1])
            top.label("m3", f"ROWACT{row}", x_foot + first * foot_length + fp["active"][0] + foot_length // 2, y_link)
    top.label("m3", "ACTIVE", AW + 300, y_head + hp["active"][0])
    top.label("m3", "VDD_HI", -1200, 0)
    top.label("m3", "GND_LO", -600, 0)
    top.label("m2", "VDD_LO", AW + 600, y_head + hp["lo_sources"][0])
    top.label("m2", "GND_HI", (x_foot + x_end) // 2, AH + 600)

    out = ROOT / "build" / "gds" / "core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.cell.bbox()
    print(f"wrote {out.relative_to(ROOT)}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
