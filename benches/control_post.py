#!/usr/bin/env python3
"""Window census of the control testbench: second pulses after the clear, and missing windows."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))
sys.path.insert(0, str(HERE))
import generate  # noqa: E402
from novarail import benchio, pulses  # noqa: E402


def main():
    folder = benchio.run_folder()
    vectors = benchio.load_run(folder, "control.raw")
    time = benchio.vector(vectors, "time")
    half = float(benchio.vector(vectors, "v(vdd)")[-1]) / 2
    cycles = generate.control_cycles()
    edges = [generate.clock_edge(k) for k in range(len(cycles) + 1)]

    figures, second, missed = {}, 0, 0
    for name, kinds in generate.CONTROL_WINDOWS.items():
        counts = pulses.census(time, benchio.vector(vectors, f"v({name.lower()})"), half, edges)
        expected = [int(cycle.kind in kinds) for cycle in cycles]
        extra, missing = pulses.extra_and_missing(counts, expected)
        figures[f"{name.lower()}_second_pulses"] = extra
        figures[f"{name.lower()}_missed_windows"] = missing
        second += extra
        missed += missing
    figures["second_pulses"] = second
    figures["missed_windows"] = missed

    # timing of the first read, for the record
    read = next(k for k, cycle in enumerate(cycles) if cycle.kind == "read")
    edge = generate.clock_edge(read)
    for name in ("WLEN", "SAE"):
        rises = pulses.rising_crossings(time, benchio.vector(vectors, f"v({name.lower()})"), half)
        rises = rises[(rises > edge) & (rises < edges[read + 1])]
        if rises.size:
            figures[f"clock_to_{name.lower()}_ns"] = (rises[0] - edge) * 1e9

    for name, value in figures.items():
        benchio.figure(name, value)


if __name__ == "__main__":
    benchio.main_guard(main)
