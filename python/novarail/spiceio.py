"""Reading of ngspice raw files and screening of ngspice logs.

read_raw takes the binary and the ascii raw formats that ngspice writes with `write`
or `-r`, real or complex, one or several plots a file, and refuses anything short or
malformed. check_log scans the console output for the messages by which ngspice 45
reports a convergence fallback or a failed run, because such a run can still exit 0
and leave a raw file behind. write_spiceinit sets up a run folder for the kit's models.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError


@dataclass
class Plot:
    title: str
    name: str
    vectors: dict[str, np.ndarray]
    flags: str = "real"
    date: str = ""
    scale: str = ""

    def vector(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            raise MeasureError(f"plot '{self.name}' has no vector '{name}'")
        return self.vectors[key]


# run folder set-up

# the kit's compact models that ngspice loads as OSDI: PSP 103 (with its NQS form), the
# r3_cmc resistor and the MOS varactor
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(directory, pdk_root) -> None:
    """Write the .spiceinit of one run folder: one thread, the kit's OSDI models and its model path."""
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI_MODELS:
        path = kit / "osdi" / name
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath {kit / 'models'} )")
    (Path(directory) / ".spiceinit").write_text("\n".join(lines) + "\n")


# raw file parsing

_REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")


def read_raw(path) -> list[Plot]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} is missing")
    data = path.read_bytes()
    if not data.strip():
        raise MeasureError(f"raw file {path} is empty")

    plots = []
    position = 0
    while True:
        position = _skip_blank(data, position)
        if position >= len(data):
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def _skip_blank(data: bytes, position: int) -> int:
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _next_line(data: bytes, position: int, path) -> tuple[str, int]:
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"raw file {path} ends inside a header")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data: bytes, position: int, path) -> tuple[Plot, int]:
    if not data.startswith(b"Title:", position):
        raise MeasureError(f"raw file {path} is garbled at byte {position} (no 'Title:' line)")

    header = {}
    names = []
    kinds = []
    in_variables = False
    while True:
        line, position = _next_line(data, position, path)
        if line in ("Binary:", "Values:"):
            break

        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise MeasureError(f"raw file {path} has a garbled variable line: {line!r}")
            names.append(fields[1].lower())
            kinds.append(fields[2].lower())
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"raw file {path} has a garbled header line: {line!r}")
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
            if value.strip():
                raise MeasureError(f"raw file {path} has a garbled header line: {line!r}")
            continue
        in_variables = False
        header[key] = value.strip()

    for key in _REQUIRED_KEYS:
        if key not in header:
            raise MeasureError(f"raw file {path} lacks the '{key}' header line")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError:
        raise MeasureError(f"raw file {path} has a garbled variable or point count") from None
    if variable_count < 1 or len(names) != variable_count:
        raise MeasureError(f"raw file {path} lists {len(names)} variables but declares {variable_count}")
    if point_count < 1:
        raise MeasureError(f"raw file {path}: plot '{header['plotname']}' has no points")
    if len(set(names)) != len(names):
        raise MeasureError(f"raw file {path} names a vector twice in plot '{header['plotname']}'")

    flags = header["flags"].lower().split()
    complex_data = "complex" in flags
    if "unpadded" in flags or not ({"real", "complex"} & set(flags)):
        raise MeasureError(f"raw file {path} has unsupported flags '{header['flags']}'")

    if line == "Binary:":
        table, position = _binary_values(data, position, variable_count, point_count, complex_data, path)
    else:
        table, position = _ascii_values(data, position, variable_count, point_count, complex_data, path)

    # ngspice leaves the imaginary half of a complex frequency scale uninitialised,
    # so we keep its real part only
    vectors = {}
    for index, name in enumerate(names):
        column = np.array(table[:, index])
        if complex_data and kinds[index] == "frequency":
            column = column.real.copy()
        vectors[name] = column

    # ngspice names the swept source of a DC plot v(v-sweep) in the raw file but
    # v-sweep on its console, so we answer to both
    for name in names:
        match = re.fullmatch(r"[vi]\((.+-sweep)\)", name)
        if match and match.group(1) not in vectors:
            vectors[match.group(1)] = vectors[name]

    plot = Plot(
        title=header.get("title", ""),
        name=header["plotname"],
        vectors=vectors,
        flags=header["flags"],
        date=header.get("date", ""),
        scale=names[0],
    )
    return plot, position


def _binary_values(data, position, variable_count, point_count, complex_data, path):
    width = 2 if complex_data else 1
    count = variable_count * point_count * width
    if position + 8 * count > len(data):
        raise MeasureError(
            f"raw file {path} is truncated: {point_count} points of {variable_count} vectors "
            f"need {8 * count} bytes, {len(data) - position} remain"
        )
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    position += 8 * count
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(point_count, variable_count), position


def _ascii_values(data, position, variable_count, point_count, complex_data, path):
    table = np.empty((point_count, variable_count), dtype=complex if complex_data else float)
    for point in range(point_count):
        for index in range(variable_count):
            position = _skip_blank(data, position)
            if position >= len(data):
                raise MeasureError(f"raw file {path} is truncated at point {point} of {point_count}")
            line, position = _ascii_line(data, position, path)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise MeasureError(f"raw file {path} has a garbled value line: {line!r}")
            elif len(fields) != 1:
                raise MeasureError(f"raw file {path} has a garbled value line: {line!r}")
            table[point, index] = _parse_value(fields[-1], complex_data, path)
    return table, position


def _ascii_line(data: bytes, position: int, path) -> tuple[str, int]:
    # a value cut short still parses as a number, so a line without its newline
    # counts as truncated
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"raw file {path} is truncated inside a value line")
    return data[position:end].decode("latin-1"), end + 1


def _parse_value(text: str, complex_data: bool, path):
    try:
        if complex_data:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise MeasureError(f"raw file {path} has a garbled value {text!r}") from None


# log screening

# Each pattern is matched case-insensitively against one line of ngspice output. The
# texts are those that ngspice 45 prints, as kept under tests/cases/ngspice.
_LOG_PATTERNS = (
    ("gmin stepping", r"gmin step|trying gmin"),
    ("source stepping", r"source step|supplies reduced to"),
    ("timestep too small", r"timestep too small"),
    ("singular matrix", r"singular"),
    ("no convergence", r"no convergence|non-convergence|convergence problems|iteration limit reached|solution failed"),
    ("error", r"^error|error:"),
    ("fatal", r"fatal"),
    ("simulation aborted", r"simulations? aborted|simulation\(s\) aborted"),
)
_TRANSIENT_OP = ("transient operating point", r"transient op")

# A transient bench may start from an operating point that dynamic gmin stepping
# found; only these two notes are let through, so a failed stepping still fails.
_COMPLETED_GMIN = re.compile(r"^note: (starting dynamic gmin stepping|dynamic gmin stepping completed)$", re.IGNORECASE)


def check_log(text: str, *, allow_transient_op: bool = False, allow_completed_gmin: bool = False) -> None:
    if not text or not text.strip():
        raise MeasureError("ngspice log is empty")

    patterns = list(_LOG_PATTERNS)
    if not allow_transient_op:
        patterns.append(_TRANSIENT_OP)
    compiled = [(label, re.compile(pattern, re.IGNORECASE)) for label, pattern in patterns]

    # ngspice echoes the deck title, so we skip the title lines to keep a title
    # such as "error budget" from failing the run
    title = None
    for line in text.splitlines():
        if line.startswith("Circuit:"):
            title = line[len("Circuit:"):].strip().lower()
            break

    findings = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if line.startswith("Circuit:") or (title and stripped.lower() == title):
            continue
        if allow_completed_gmin and _COMPLETED_GMIN.match(stripped):
            continue
        labels = [label for label, pattern in compiled if pattern.search(stripped)]
        if labels:
            findings.append((number, labels, stripped))

    if findings:
        labels = sorted({label for _, found, _ in findings for label in found})
        shown = "; ".join(f"line {number}: {line}" for number, _, line in findings[:5])
        raise MeasureError(f"ngspice log shows {', '.join(labels)} ({shown})")
