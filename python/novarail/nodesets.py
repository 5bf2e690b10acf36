"""Starting levels of the core's nodes, so that its operating point needs no gmin stepping."""

import re
from pathlib import Path

from .errors import MeasureError

ROWS = 16
COLUMNS = 16
PER_LINE = 8


def inner_net(extracted, instance, block, node):
    """Net of a block inside the core: xcore.xcell15_3.d on the schematic, xcore.xcell15_3_d once extracted."""
    return f"{instance}.{block}_{node}" if extracted else f"{instance}.{block}.{node}"


def is_extracted(netlist_text):
    return re.search(r"\bxcell0_0_d\b", netlist_text.lower()) is not None


def core_levels(extracted, vdd, vtune, words, awake_rows, instance="xcore"):
    """Levels of every cell, rail, header and footer node of the core in an untuned access.

    words[r] is the word that row r stores (bit c is column c, 1 for D high). ACTIVE is high,
    every TUNE bit low, and ROWACT high on the awake rows only, so their GND rails sit on
    GND_LO and every other row's on GND_HI.
    """
    if len(words) != ROWS or any(not 0 <= word < 1 << COLUMNS for word in words):
        raise MeasureError(f"the core needs {ROWS} stored words of {COLUMNS} bits")
    if any(not 0 <= row < ROWS for row in awake_rows):
        raise MeasureError(f"awake rows {sorted(awake_rows)} lie outside 0 to {ROWS - 1}")
    levels = {}

    # headers: TUNE low with ACTIVE high puts every VDD rail on VDD_HI
    for column in range(COLUMNS):
        for side in ("l", "r"):
            block = f"xhead_{side}{column}"
            levels[f"{instance}.vdd{side}{column}"] = vdd
            for node, level in (("tuneb", vdd), ("losel", 0.0), ("nmid", 0.0), ("hisel", vdd)):
                levels[inner_net(extracted, instance, block, node)] = level

    # footers: an awake row's rails on GND_LO, every other row's on GND_HI
    ground = {}
    for row in range(ROWS):
        awake = row in awake_rows
        ground[row] = 0.0 if awake else vtune
        for side in ("l", "r"):
            block = f"xfoot_{side}{row}"
            levels[f"{instance}.gnd{side}{row}"] = ground[row]
            for node, level in (("tuneb", vdd), ("hisel", 0.0 if awake else vdd), ("nmid", 0.0),
                                ("pmid", vdd), ("losel", vdd if awake else 0.0)):
                levels[inner_net(extracted, instance, block, node)] = level

    # cells: the high node at VDD, the low node at its row's GND rail
    for row in range(ROWS):
        for column in range(COLUMNS):
            block = f"xcell{row}_{column}"
            high, low = ("d", "db") if words[row] >> column & 1 else ("db", "d")
            levels[inner_net(extracted, instance, block, high)] = vdd
            levels[inner_net(extracted, instance, block, low)] = ground[row]
    return levels


def nodeset_lines(levels):
    names = list(levels)
    return [".nodeset " + " ".join(f"v({name})={levels[name]:.9g}" for name in names[first:first + PER_LINE])
            for first in range(0, len(names), PER_LINE)]


def core_nodesets(netlist_path, vdd, vtune, words, awake_rows, instance="xcore"):
    """.nodeset lines of the core from its netlist, which must name every node that they set."""
    path = Path(netlist_path)
    if not path.is_file():
        raise MeasureError(f"netlist {path} is missing")
    text = path.read_text().lower()
    extracted = is_extracted(text)
    levels = core_levels(extracted, vdd, vtune, words, awake_rows, instance)

    # an extracted net must be in the netlist, a schematic block's instance must be
    names = set(re.findall(r"[a-z0-9_]+", text))
    missing = [name for name in levels if name.split(".")[1] not in names]
    if missing:
        raise MeasureError(f"netlist {path} has no node {missing[0]}")
    return nodeset_lines(levels)
