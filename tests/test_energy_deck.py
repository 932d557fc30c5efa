# The split energy deck meters each block's supply in its own copy of the column
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
METER = re.compile(r"^vmeter_\w+\s+(vddr|vddc)\s+(\w+)\s+0$")


def column_body(text):
    """Instance lines of the subcircuit column, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith(".subckt column "):
            inside = True
        elif line.startswith(".ends") and inside:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + " ".join(line[1:].split())
        elif inside and line and not line.startswith("*") and not line.startswith("+"):
            lines.append(" ".join(line.split()))
    raise ValueError("no complete subcircuit column")


def unmetered(lines):
    """Instances with each metered net named as the supply it comes from."""
    nets = {}
    for line in lines:
        match = METER.match(line)
        if match:
            nets[match.group(2)] = match.group(1)
    instances = []
    for line in lines:
        if METER.match(line):
            continue
        instances.append(" ".join(nets.get(word, word) for word in line.split()))
    return sorted(instances), nets


def test_the_copy_is_the_column():
    column, _ = unmetered(column_body((ROOT / "cells/column.spice").read_text()))
    copy, nets = unmetered(column_body((ROOT / "benches/energy_split.sp").read_text()))
    assert copy == column
    assert set(nets.values()) == {"vddr", "vddc"} and len(nets) == 6


def test_a_changed_instance_is_seen():
    deck = (ROOT / "benches/energy_split.sp").read_text().replace("\n+ bl blb cl ref vddc_cells vss array", "\n+ bl blb ref cl vddc_cells vss array")
    column, _ = unmetered(column_body((ROOT / "cells/column.spice").read_text()))
    copy, _ = unmetered(column_body(deck))
    assert copy != column


def test_a_deck_without_the_column_fails():
    try:
        column_body("* nothing here\n")
    except ValueError:
        return
    raise AssertionError("no error for a deck without the column")
