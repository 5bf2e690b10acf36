#!/usr/bin/env python3
"""Data retention voltage of a 2,000-cell mismatch die from hold butterflies over a list of array supplies."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sample  # noqa: E402
from novarail import butterfly, retention, statistics  # noqa: E402
from novarail.errors import MeasureError  # noqa: E402
from sample import BenchError, Condition, say  # noqa: E402

CELLS = 2000
SUPPLIES = (0.03, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.11, 0.125, 0.15, 0.2)
SWEEP_STEPS = 40

ENVIRONMENT = tuple(name for name in sample.ENVIRONMENT if name != "SIGNOFF_VTUNE")


def hold_conditions(supplies):
    """Hold sweeps at each array supply, left side first: wordline low, bitlines and rails at the supply."""
    return [Condition(side, supply, 0.0, supply, 0.0, supply, SWEEP_STEPS)
            for side in ("left", "right") for supply in supplies]


def hold_margins(setting, cells, supplies, prefix="retention"):
    """Smaller hold lobe of every cell at every supply, shaped (supplies, cells), volts."""
    sweeps = hold_conditions(supplies)
    # below the top supply a cell without gain may not flip; at the top every cell must. The
    # sweep checks and the lobe checks both apply this one rule.
    top = supplies[-1]

    # At ss and 0 C the right-hand sweeps, which force D, needed gmin stepping at every supply
    # when their first operating point was sought from 0 V. Every cell now starts from a stored
    # zero on the lowest supply, where the right-hand sweeps begin.
    results, repeat = sample.simulate_sweeps(setting, cells, sweeps, prefix, flat_below=top,
                                             start=(0.0, supplies[0]))
    spread = sample.check_mismatch(*results[len(supplies) - 1])

    margins = np.zeros((len(supplies), cells))
    for index in range(len(supplies)):
        (level, curve_l), (_, curve_r) = results[index], results[len(supplies) + index]
        zero, one = butterfly.hold_snm(level, curve_l, curve_r, must_flip=not supplies[index] < top)
        margins[index] = np.minimum(zero, one)
    return margins, {"trip_spread": spread, "repeat_difference": repeat}


def run_bench(setting, cells, supplies):
    sample.write_spiceinit(setting)
    margins, details = hold_margins(setting, cells, supplies)
    try:
        voltages = retention.drv(supplies, margins)
    except MeasureError as error:
        raise MeasureError(f"{error}; widen SUPPLIES in benches/retention.py") from None

    values = [
        ("drv_p3s_v", statistics.mean_plus_3sigma(voltages)),
        ("drv_mean_v", float(np.mean(voltages))),
        ("drv_sigma_v", statistics.sigma(voltages)),
        ("drv_max_v", float(np.max(voltages))),
    ]
    record = {
        "corner": setting.corner,
        "temp": setting.temp,
        "seed": setting.seed,
        "cells": cells,
        "unit": "V",
        "supplies": list(supplies),
        "hold_min_snm": np.round(margins, 7).tolist(),
        "drv": np.round(voltages, 7).tolist(),
    }
    (setting.directory / "retention.json").write_text(json.dumps(record) + "\n")
    sample.remove_raw_files(setting, "retention")

    for name, value in values:
        print(f"{name} = {value:.4f}", flush=True)
    worst = int(np.argmax(voltages))
    say(f"{cells} cells at {setting.corner}, {setting.temp:g} C, seed {setting.seed}, "
        f"hold butterflies at {len(supplies)} supplies from {supplies[0]:g} V to {supplies[-1]:g} V")
    say(f"trip points spread {details['trip_spread'] * 1e3:.2f} mV across the cells at {supplies[-1]:g} V, "
        f"a repeated sweep matched within {details['repeat_difference'] * 1e6:.3f} uV")
    say(f"highest retention voltage {voltages[worst] * 1e3:.1f} mV in cell {worst}")
    for index, supply in enumerate(supplies):
        holding = int(np.sum(margins[index] > 0))
        say(f"{supply * 1e3:6.1f} mV: {holding} of {cells} cells hold, "
            f"smallest hold SNM {np.min(margins[index]) * 1e3:+.2f} mV")
    say(f"CPU time {sample.cpu_seconds():.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", type=int, default=CELLS, help="sample size")
    arguments = parser.parse_args(argv)
    try:
        setting = sample.Setting.from_environment(required=ENVIRONMENT)
        run_bench(setting, arguments.cells, SUPPLIES)
    except (BenchError, MeasureError) as error:
        say(f"retention bench failed: {error}", sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
