# The noise deck biases its own copy of the comparator's input pair and tail
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def sizes(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s.*?\sw=(\S+)\s+l=(\S+)", text, re.M)
        assert match, f"{name} not found"
        found[name] = match.groups()
    return found


def test_pair_and_tail_match_the_comparator():
    comparator = sizes((ROOT / "cells/comparator.spice").read_text(), ["xm1p", "xm1n", "xs0"])
    deck = (ROOT / "benches/comp_noise.sp").read_text()
    for tag in ("l", "h"):
        copy = sizes(deck, [f"xm1p{tag}", f"xm1n{tag}", f"xs0{tag}"])
        assert copy[f"xm1p{tag}"] == comparator["xm1p"]
        assert copy[f"xm1n{tag}"] == comparator["xm1n"]
        assert copy[f"xs0{tag}"] == comparator["xs0"]


def test_a_changed_size_is_seen():
    deck = (ROOT / "benches/comp_noise.sp").read_text().replace("w=20u l=0.8u", "w=10u l=0.8u", 1)
    copy = sizes(deck, ["xm1pl"])
    comparator = sizes((ROOT / "cells/comparator.spice").read_text(), ["xm1p"])
    assert copy["xm1pl"] != comparator["xm1p"]
