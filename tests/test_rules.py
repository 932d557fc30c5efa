import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases import rule_layouts as layouts

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_good_layout_passes(tmp_path):
    code, figures = run(layouts.good(tmp_path / "good.gds"))
    assert code == 0
    assert figures["lu_b_nplus_areas"] == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_errors"] == 0
    assert figures["wide_lines"] >= 2
    assert figures["wide_space_errors"] == 0


@pytest.mark.parametrize("distance, errors", [(15, 0), (19.9, 0), (20.2, 1), (25, 1)])
def test_tie_reach(tmp_path, distance, errors):
    code, figures = run(layouts.far_nplus(tmp_path / "far.gds", distance))
    assert code == 0
    assert figures["lu_b_errors"] == errors


def test_well_tie_is_not_counted(tmp_path):
    code, figures = run(layouts.nplus_in_well(tmp_path / "well.gds"))
    assert code == 0
    assert figures["lu_b_nplus_areas"] == 0
    assert figures["lu_b_errors"] == 0


def test_tie_needs_a_contact(tmp_path):
    code, figures = run(layouts.untied(tmp_path / "untied.gds"))
    assert code == 0
    assert figures["lu_b_ties"] == 0
    assert figures["lu_b_errors"] == 1


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space, errors", [(0.20, 1), (0.21, 1), (0.22, 0), (0.25, 0)])
def test_metal1_wide_space(tmp_path, wide_first, space, errors):
    path = layouts.metal_pair(tmp_path / "m1.gds", layouts.METAL1, 0.5, space, 2.0, wide_first)
    code, figures = run(path)
    assert code == 0
    assert figures["metal1_wide_space_errors"] == errors
    assert figures["wide_space_errors"] == errors


def test_metal1_narrow_lines_keep_the_plain_space(tmp_path):
    path = layouts.metal_pair(tmp_path / "narrow.gds", layouts.METAL1, 0.3, 0.2, 2.0, other_width=0.3)
    assert run(path)[1]["wide_space_errors"] == 0


def test_metal1_short_run_keeps_the_plain_space(tmp_path):
    path = layouts.metal_pair(tmp_path / "short.gds", layouts.METAL1, 0.5, 0.2, 0.9)
    assert run(path)[1]["wide_space_errors"] == 0


@pytest.mark.parametrize("space, errors", [(0.23, 1), (0.24, 0)])
def test_metal2_wide_space(tmp_path, space, errors):
    path = layouts.metal_pair(tmp_path / "m2.gds", layouts.METAL2, 0.4, space, 2.0)
    code, figures = run(path)
    assert figures["metal2_wide_space_errors"] == errors


@pytest.mark.parametrize("space, errors", [(0.5, 1), (0.6, 0)])
def test_very_wide_space(tmp_path, space, errors):
    path = layouts.metal_pair(tmp_path / "m2wide.gds", layouts.METAL2, 10.5, space, 11.0, other_width=10.5)
    code, figures = run(path)
    assert figures["metal2_wide_space_errors"] == errors


@pytest.mark.parametrize("space, errors", [(4.0, 1), (5.0, 0)])
def test_topmetal2_wide_space(tmp_path, space, errors):
    path = layouts.metal_pair(tmp_path / "tm2.gds", layouts.TOPMETAL2, 6.0, space, 60.0, other_width=2.0)
    code, figures = run(path)
    assert figures["topmetal2_wide_space_errors"] == errors


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path / "missing.gds")
    assert code != 0
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    code, figures = run(path)
    assert code != 0
    assert figures == {}


def test_absent_top_cell_fails(tmp_path):
    code, figures = run(layouts.no_top(tmp_path / "empty.gds"))
    assert code != 0
    assert figures == {}


def test_unknown_named_top_cell_fails(tmp_path):
    code, figures = run(layouts.good(tmp_path / "good.gds"), "nosuchcell")
    assert code != 0


def test_two_top_cells_fail(tmp_path):
    code, figures = run(layouts.two_tops(tmp_path / "two.gds"))
    assert code != 0


def test_two_wide_lines_count_once(tmp_path):
    path = layouts.metal_pair(tmp_path / "both.gds", layouts.METAL1, 0.5, 0.2, 2.0, other_width=0.5)
    assert run(path)[1]["metal1_wide_space_errors"] == 1


@pytest.mark.parametrize("far_first", [True, False])
def test_one_far_area_among_near_ones(tmp_path, far_first):
    sketch = layouts.Sketch()
    sketch.tie(0, 0)
    for x in ((25, 10) if far_first else (10, 25)):
        sketch.nplus(x, 0)
    code, figures = run(sketch.write(tmp_path / "mixed.gds"))
    assert figures["lu_b_nplus_areas"] == 2
    assert figures["lu_b_errors"] == 1


@pytest.mark.parametrize("bad_first", [True, False])
def test_blocks_sum_their_errors(tmp_path, bad_first):
    good = f"{layouts.good(tmp_path / 'good.gds')}:top"
    bad = f"{layouts.far_nplus(tmp_path / 'far.gds', 25)}:top"
    code, figures = run("--blocks", *((bad, good) if bad_first else (good, bad)))
    assert code == 0
    assert figures["lu_b_errors"] == 1
    assert figures["wide_space_errors"] == 0


def test_blocks_with_a_missing_one_fail(tmp_path):
    good = f"{layouts.good(tmp_path / 'good.gds')}:top"
    code, figures = run("--blocks", good, f"{tmp_path / 'missing.gds'}:top")
    assert code != 0
    assert figures == {}
