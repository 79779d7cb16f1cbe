# ------------------------------------------------------------------------------
# test_layout_rules.py  own LU.b and wide-metal measures on small cases
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def box(x0, y0, x1, y1, layer):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(x0, y0, x1, y1):
    return [box(x0, y0, x1, y1, ACTIV), box(x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1, PSD)]


def ground():
    """N+ beside a tie, so that LU.b holds in the metal cases."""
    return [box(0, -3, 1, -2, ACTIV)] + tie(2, -3, 3, -2)


def figure(polygons, name):
    return rules.measure(polygons + ground())[name]


def broken(polygons):
    return rules.failures(rules.measure(polygons + ground()))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_latch_up_far_tie_breaks_the_rule():
    shapes = [box(0, 0, 1, 1, ACTIV)] + tie(26, 0, 27, 1)
    assert rules.latch_up_distance(shapes) == pytest.approx(26.0, abs=0.05)
    assert any("LU.b" in text for text in rules.failures(rules.measure(shapes)))


def test_latch_up_near_tie_keeps_the_rule():
    shapes = [box(0, 0, 1, 1, ACTIV)] + tie(11, 0, 12, 1)
    assert rules.latch_up_distance(shapes) == pytest.approx(11.0, abs=0.05)
    assert not rules.failures(rules.measure(shapes))


def test_latch_up_takes_the_farthest_point_in_either_order():
    near, far = box(0, 0, 1, 1, ACTIV), box(-15, 0, -14, 1, ACTIV)
    ties = tie(5, 0, 6, 1)
    assert rules.latch_up_distance([near, far] + ties) == pytest.approx(20.0, abs=0.05)
    assert rules.latch_up_distance([far, near] + ties) == pytest.approx(20.0, abs=0.05)


def test_latch_up_ignores_n_plus_in_a_well():
    shapes = [box(0, 0, 1, 1, ACTIV), box(40, 0, 41, 1, ACTIV), box(39, -1, 42, 2, NWELL)] + tie(4, 0, 5, 1)
    assert rules.latch_up_distance(shapes) == pytest.approx(4.0, abs=0.05)


def test_latch_up_without_tie_or_without_n_plus():
    assert math.isinf(rules.latch_up_distance([box(0, 0, 1, 1, ACTIV)]))
    with pytest.raises(ValueError):
        rules.latch_up_distance(tie(0, 0, 1, 1))


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def pair(layer, width, length, space, other_width=0.2, other_length=None):
    other_length = length if other_length is None else other_length
    return [box(0, 0, length, width, layer),
            box(0, width + space, other_length, width + space + other_width, layer)]


def test_metal2_beside_a_wide_line():
    assert figure(pair(METAL2, 0.5, 5, 0.22), "metal2_w0.39_space_um") == pytest.approx(0.22)
    assert any("metal2" in text for text in broken(pair(METAL2, 0.5, 5, 0.22)))
    kept = pair(METAL2, 0.5, 5, 0.30)
    assert figure(kept, "metal2_w0.39_space_um") == pytest.approx(0.30)
    assert not broken(kept)


def test_metal2_short_run_or_narrow_line_is_not_wide():
    assert figure(pair(METAL2, 0.5, 5, 0.22, other_length=0.8), "metal2_w0.39_space_um") is None
    assert figure(pair(METAL2, 0.39, 5, 0.22), "metal2_w0.39_space_um") is None


def test_metal1_beside_a_wide_line():
    assert figure(pair(METAL1, 0.4, 3, 0.20), "metal1_w0.3_space_um") == pytest.approx(0.20)
    assert any("metal1" in text for text in broken(pair(METAL1, 0.4, 3, 0.20)))
    assert not broken(pair(METAL1, 0.4, 3, 0.25))


def test_metal3_beside_a_line_over_ten_um():
    shapes = pair(METAL3, 12, 12, 0.5)
    assert figure(shapes, "metal3_w10_space_um") == pytest.approx(0.5)
    assert any("wider than 10" in text for text in broken(shapes))
    assert not broken(pair(METAL3, 12, 12, 0.7))


def test_topmetal2_beside_a_wide_line():
    shapes = pair(TOPMETAL2, 6, 60, 4.0, other_width=2)
    assert figure(shapes, "topmetal2_w5_space_um") == pytest.approx(4.0)
    assert any("topmetal2" in text for text in broken(shapes))
    assert not broken(pair(TOPMETAL2, 6, 60, 5.5, other_width=2))


def test_margin_takes_the_tightest_tier():
    figures = rules.measure(pair(METAL2, 0.5, 5, 0.30) + pair(METAL3, 12, 12, 0.7, other_width=0.3) + ground())
    assert rules.margin(figures) == pytest.approx(0.06)
    figures = rules.measure(pair(METAL3, 12, 12, 0.7, other_width=0.3) + ground())
    assert rules.margin(figures) == pytest.approx(0.10)


def test_least_space_in_either_order():
    near, far = pair(METAL2, 0.5, 5, 0.22), pair(METAL2, 0.5, 5, 0.40)
    far = [p.translate(0, 20) for p in far]
    assert figure(near + far, "metal2_w0.39_space_um") == pytest.approx(0.22)
    assert figure(far + near, "metal2_w0.39_space_um") == pytest.approx(0.22)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(Exception):
        rules.report(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        rules.report(garbled)


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    for name in ("one", "two"):
        library.new_cell(name).add(box(0, 0, 1, 1, ACTIV))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    with pytest.raises(SystemExit):
        rules.report(path)
