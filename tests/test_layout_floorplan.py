# ------------------------------------------------------------------------------
# test_layout_floorplan.py  netlist reading and row order of the layout
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import gain_core  # noqa: E402


def swap_side(name):
    return re.sub(r"(\d)([pn])(_\d+)?$", lambda m: m.group(1) + {"p": "n", "n": "p"}[m.group(2)] + (m.group(3) or ""), name)


def test_unknown_instance_fails_loudly():
    _, instances = gain_core.read_netlist(ROOT / "tests/cases/layout_unplaceable.sp")
    names = [i["name"] for i in instances]
    assert names == ["xpair1p_1", "xpair1n_1", "xextra", "xw_tail"]
    with pytest.raises(SystemExit, match="xextra"):
        gain_core.group_of(instances[2])


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(SystemExit, match="no subcircuit"):
        gain_core.read_netlist(path)


def test_centroid_order():
    assert gain_core.centroid(["a1", "a2", "a3", "a4"], ["b1", "b2", "b3", "b4"]) == \
        ["a1", "b1", "b2", "a2", "a3", "b3", "b4", "a4"]
    with pytest.raises(SystemExit):
        gain_core.centroid(["a1", "a2"], ["b1"])


def test_interleave_spreads_the_minor_list():
    assert gain_core.interleave(["b1", "b2", "b3", "b4"], ["a1", "a2"]) == ["b1", "a1", "b2", "b3", "a2", "b4"]
    assert gain_core.interleave(["r1", "r2"], ["m1"]) == ["r1", "m1", "r2"]


def test_every_row_of_the_core_is_a_mirror_image():
    _, instances = gain_core.read_netlist(ROOT / "circuits/gain_core.sp")
    placed = [i for i in instances if i["model"] not in gain_core.WIRE_LOADS]
    for instance in placed:
        instance["group"] = gain_core.group_of(instance)
    seen = []
    for _, _, groups in gain_core.ROWS:
        order = gain_core.compose_row(groups, [i for i in placed if i["group"] in groups])
        left = [n for n, mirrored in order if not mirrored]
        right = [n for n, mirrored in order if mirrored]
        assert len(left) == len(right) or abs(len(left) - len(right)) == 1
        for a, b in zip(reversed(left), right):
            if gain_core.side_of(a) and gain_core.side_of(b) and not a.startswith("xpair") and not a.startswith("xneut"):
                assert swap_side(a) == b
        seen += [n for n, _ in order if n != "dummy"]
    assert sorted(seen) == sorted(i["name"] for i in placed)
