"""Shared steps of the post scripts that signoff runs after a testbench deck."""

import os
import sys
from pathlib import Path

from .errors import MeasureError
from .spiceio import check_log, read_raw


def run_folder() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def parameter(name: str) -> float:
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None


def load_run(folder: Path, raw_name: str) -> dict:
    """Vectors of the last plot of a deck's rawfile, after its log has been checked."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    # the transient starts from an operating point; a completed gmin stepping there is fine
    check_log(log.read_text(errors="replace"), allow_completed_gmin=True)
    plots = read_raw(folder / raw_name)
    return plots[-1].vectors


def vector(vectors: dict, name: str):
    if name not in vectors:
        raise MeasureError(f"vector {name} is not in the rawfile")
    return vectors[name]


def cell_vector(vectors: dict, name: str):
    """A node inside a cell of the core, as v(xcore.xcell0_0.d) on the schematic.

    The extracted core is one flat subcircuit, where the inner path x/n becomes x_n, so the
    same node is v(xcore.xcell0_0_d) there. Exactly one of the two names must be present.
    """
    inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else ""
    instance, _, path = inner.partition(".")
    if not instance or "." not in path:
        raise MeasureError(f"{name} does not name a node inside a cell of an instance")
    flat = f"v({instance}.{path.replace('.', '_')})"
    found = [each for each in (name, flat) if each in vectors]
    if len(found) != 1:
        raise MeasureError(f"vector {name} is not in the rawfile" if not found
                           else f"both {name} and {flat} are in the rawfile")
    return vectors[found[0]]


def figure(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")


def main_guard(body) -> None:
    """Runs a post script; any failure prints its reason and no figure, and exits 1."""
    try:
        body()
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
