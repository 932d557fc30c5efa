# A listed cell without a layout must not contain, through its schematic, a cell that has one:
# signoff would then simulate that drawn cell from its schematic in every deck that uses it.
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted(p for p in (ROOT / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
SWEEPS = sorted((ROOT / "sweeps").glob("*.toml"))
INSTANCE = re.compile(r"^x\S*\s+(.*)$", re.IGNORECASE)


def read_config(path):
    config = tomllib.loads(path.read_text())
    if "include" in config:
        included = read_config(ROOT / config["include"])
        for key in ("cell", "bench"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def listed_cells(config):
    """Every cell a configuration names, with its layout or None."""
    library = config.get("library", {})
    layouts = {}
    for name in library.get("cells", []):
        layouts[name] = library["layout"].replace("{cell}", name) if "layout" in library else None
    for cell in config.get("cell", []):
        layouts[cell["name"]] = cell.get("layout", layouts.get(cell["name"]))
    for bench in config.get("bench", []):
        names = bench.get("cell", [])
        for name in [names] if isinstance(names, str) else names:
            layouts.setdefault(name, None)
    return layouts


def children(name, pattern):
    """Subcircuits a schematic instantiates; names with no schematic of the project are the kit's."""
    path = ROOT / pattern.replace("{cell}", name)
    if not path.exists():
        raise FileNotFoundError(f"no schematic for the listed cell {name}: {path}")
    names = set()
    for line in path.read_text().splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            words = [word for word in match.group(1).split() if "=" not in word]
            names.add(words[-1])
    return {child for child in names if (ROOT / pattern.replace("{cell}", child)).exists()}


def hidden_layouts(path):
    """Pairs (listed cell without a layout, drawn cell it contains)."""
    config = read_config(path)
    pattern = config.get("library", {}).get("schematic", "cells/{cell}.spice")
    layouts = listed_cells(config)
    drawn = {name for name, layout in layouts.items() if layout}
    pairs = []
    for parent in sorted(name for name, layout in layouts.items() if not layout):
        seen, todo = set(), [parent]
        children(parent, pattern)
        while todo:
            for child in children(todo.pop(), pattern) - seen:
                seen.add(child)
                todo.append(child)
        pairs += [(parent, child) for child in sorted(seen & drawn)]
    return pairs


@pytest.mark.parametrize("path", CONFIGS + SWEEPS, ids=lambda p: p.name)
def test_no_listed_cell_hides_a_layout(path):
    assert hidden_layouts(path) == []


def test_the_whole_column_listed_hides_the_drawn_blocks():
    pairs = hidden_layouts(ROOT / "tests/cases/column_parent_listed.toml")
    assert pairs == [("column", "comparator"), ("column", "line_switches")]


def test_a_listed_cell_without_a_schematic_fails(tmp_path):
    config = tmp_path / "broken.toml"
    config.write_text('[library]\ncells = ["nosuchcell"]\nschematic = "cells/{cell}.spice"\n')
    with pytest.raises(FileNotFoundError):
        hidden_layouts(config)


def test_configurations_are_found():
    assert {p.name for p in CONFIGS} >= {"column.toml", "comparator.toml", "line_switches.toml"}
