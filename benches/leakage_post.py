#!/usr/bin/env python3
"""Standby leakage of the macro from the leakage deck's quiet transient."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from novarail import benchio, supply  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402

WINDOW = 10e-9
HELD_CELLS = ("v(xcore.xcell0_0.d)", "v(xcore.xcell15_15.d)", "v(xcore.xcell9_7.d)")


def main():
    folder = benchio.run_folder()
    data = benchio.parameter("data")
    vectors = benchio.load_run(folder, "leakage.raw")
    time = benchio.vector(vectors, "time")
    vdd = float(benchio.vector(vectors, "v(vdd)")[-1])

    # standby must really hold, with every cell still on its data
    for name in ("v(csr)", "v(active)"):
        if benchio.vector(vectors, name)[-1] > 0.1 * vdd:
            raise MeasureError(f"{name} is high at the end, the macro left standby")
    for name in HELD_CELLS:
        stored = benchio.cell_vector(vectors, name)[-1] > 0.5 * vdd
        if stored != bool(data):
            raise MeasureError(f"{name} lost data {int(data)}")

    stop = float(time[-1])
    start = stop - WINDOW
    currents = {name: benchio.vector(vectors, f"i({name})") for name in ("vvdd_hi", "vvdd_lo", "vgnd_hi")}
    total, per_supply = supply.standby_leakage(time, currents, start, stop)
    periphery = supply.average_delivered(time, benchio.vector(vectors, "i(vvdd)"), start, stop)

    benchio.figure("standby_na", total * 1e9)
    benchio.figure("vdd_hi_na", per_supply["vvdd_hi"] * 1e9)
    benchio.figure("vdd_lo_na", per_supply["vvdd_lo"] * 1e9)
    benchio.figure("gnd_hi_na", per_supply["vgnd_hi"] * 1e9)
    benchio.figure("periphery_na", periphery * 1e9)
    if not np.isfinite(total):
        raise MeasureError("leakage is not finite")


if __name__ == "__main__":
    benchio.main_guard(main)
