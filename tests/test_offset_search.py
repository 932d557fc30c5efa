import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comp_offset.sp"
STANDINS = ROOT / "tests" / "cases" / "comp_offset_standins.spice"
RESOLUTION_MV = 0.125


def search(tmp_path, offset_low_mv, offset_high_mv, standins=STANDINS):
    # The stand-in comparator reads offset_low below a 1.05 V column rail and offset_high above it.
    title, *body = DECK.read_text().splitlines()
    header = [
        ".param vdd=1.2 vdd_low=0.9 vdd_logic=1.2",
        f".param offset_low={offset_low_mv * 1e-3} offset_high={offset_high_mv * 1e-3}",
        f".include {standins}",
    ]
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join([title, *header, *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures


@pytest.mark.parametrize("low, high", [(7.0, -3.0), (-7.0, 11.0), (0.3, 25.0)])
def test_known_offsets(tmp_path, low, high):
    figures = search(tmp_path, low, high)
    assert figures["offset_mv"] == pytest.approx(low, abs=RESOLUTION_MV)
    assert figures["offset_high_mv"] == pytest.approx(high, abs=RESOLUTION_MV)


@pytest.mark.parametrize("low, high", [(40.0, 0.0), (-40.0, 0.0), (0.0, 33.0), (0.0, -500.0)])
def test_offset_beyond_reach_fails(tmp_path, low, high):
    figures = search(tmp_path, low, high)
    beyond = "offset_mv" if abs(low) > 32 else "offset_high_mv"
    inside = "offset_high_mv" if beyond == "offset_mv" else "offset_mv"
    assert figures.get(beyond) == "failed"
    assert isinstance(figures[inside], float)


def test_missing_comparator_reads_nothing(tmp_path):
    text = STANDINS.read_text()
    standins = tmp_path / "no_comparator.spice"
    standins.write_text(re.sub(r"\.subckt comparator.*?\.ends comparator\n", "", text, flags=re.DOTALL))
    figures = search(tmp_path, 7.0, 7.0, standins=standins)
    assert not isinstance(figures.get("offset_mv"), float)
    assert not isinstance(figures.get("offset_high_mv"), float)
