"""Shapes, devices and ties shared by the layout scripts; lengths are in nm."""
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
          "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
          "nwell": (31, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

CONT, CONT_PITCH = 160, 340
GATE_CAP = 180        # poly past the diffusion
WELL = 310            # N-well around P+ diffusion, and from it to N+ diffusion
SELECT = 300          # pSD around P+ diffusion and its gates


class Cell:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def cont(self, x, y):
        self.square("cont", x, y, CONT)

    def stack(self, x, y, top, bottom=1, **pads):
        """Vias from metal `bottom` up to metal `top` at (x, y), with a landing pad on each metal;
        pads={"m2": (width, height)} overrides a pad that would be too small or too wide."""
        sizes = {"m1": (210, 290), "m2": (290, 200), "m3": (290, 200), "m4": (290, 200)} | pads
        for level in range(bottom, top + 1):
            width, height = sizes[f"m{level}"]
            self.box(f"m{level}", x - width // 2, y - height // 2, x + width // 2, y + height // 2)
            if level > bottom:
                self.square(f"v{level - 1}", x, y, 190)

    def label(self, layer, name, x, y):
        self.square(layer, x, y, 100)
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(x, y)))

    def write(self, name=None):
        """Writes this cell alone to build/gds/NAME.gds and returns the path."""
        out = ROOT / "build" / "gds" / f"{name or self.cell.name}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out), db.SaveLayoutOptions())
        return out


def contacts_across(x1, x2):
    """Centres of a row of contacts inside a diffusion from x1 to x2."""
    count = max(1, (x2 - x1 - 140) // CONT_PITCH)
    first = (x1 + x2) // 2 - (count - 1) * CONT_PITCH // 2
    return [first + k * CONT_PITCH for k in range(count)]


class Mos:
    """A transistor with horizontal gates, fingers stacked upwards from y0: diffusion row, gate,
    diffusion row, gate, ... The channel width runs along x from x1. Rows are numbered from the
    bottom; a row that takes no contacts (the middle of a series stack) is listed in `bare`."""

    def __init__(self, cell, kind, x1, y0, w, l, fingers=1, bare=(), clearance=None):
        self.kind, self.x1, self.x2, self.w, self.l = kind, x1, x1 + w, w, l
        narrow = w < 300
        # contact centre to gate edge: the contact rule, or room for the dog-bone around the contacts
        self.clearance = clearance or (230 if narrow else 190)
        pitch = l + 2 * self.clearance
        self.rows = [y0 + k * pitch for k in range(fingers + 1)]
        self.gates = [y + pitch // 2 for y in self.rows[:-1]]
        xc = (self.x1 + self.x2) // 2
        cell.box("activ", self.x1, y0 - 150, self.x2, self.rows[-1] + 150)
        for k, y in enumerate(self.rows):
            if k in bare:
                continue
            if narrow:
                cell.box("activ", xc - 150, y - 150, xc + 150, y + 150)
            xs = contacts_across(min(self.x1, xc - 150), max(self.x2, xc + 150))
            for x in xs:
                cell.cont(x, y)
            cell.box("m1", xs[0] - 230, y - 100, xs[-1] + 230, y + 100)
        for y in self.gates:
            cell.box("poly", self.x1 - GATE_CAP, y - l // 2, self.x2 + GATE_CAP, y + l - l // 2)
        if kind == "p":
            low, high = min(self.x1, xc - 150), max(self.x2, xc + 150)
            cell.box("psd", low - SELECT, y0 - 150 - SELECT, high + SELECT, self.rows[-1] + 150 + SELECT)
        self.bottom, self.top = y0 - 150, self.rows[-1] + 150


def gate_contact(cell, x, y, poly_to=None):
    """A poly pad with its contact and Metal1 at (x, y); poly_to=(x, y) draws a 130 nm poly
    bar to a gate's end."""
    cell.box("poly", x - 150, y - 150, x + 150, y + 150)
    cell.cont(x, y)
    cell.box("m1", x - 155, y - 155, x + 155, y + 155)
    if poly_to:
        gx, gy = poly_to
        cell.box("poly", min(x, gx) - 65, min(y, gy) - 65, max(x, gx) + 65, max(y, gy) + 65)


def tie(cell, kind, x1, x2, y):
    """A substrate ("p") or N-well ("n") tie 300 nm high along x, with Metal1 over its contacts."""
    cell.box("activ", x1, y - 150, x2, y + 150)
    xs = contacts_across(x1, x2)
    for x in xs:
        cell.cont(x, y)
    cell.box("m1", xs[0] - 230, y - 100, xs[-1] + 230, y + 100)
    if kind == "p":
        cell.box("psd", x1 - SELECT, y - 150 - SELECT, x2 + SELECT, y + 150 + SELECT)


def vbar(cell, x, y1, y2):
    """A Metal1 strap 160 nm wide from y1 to y2 at x."""
    cell.box("m1", x - 80, min(y1, y2), x + 80, max(y1, y2))
