# ------------------------------------------------------------------------------
# test_layout_floorplan.py  netlist reading and row order of the layout
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import gain_core  # noqa: E402
import rules  # noqa: E402


def swap_side(name):
    return re.sub(r"(\d|_)([pn])(_\d+)?$", lambda m: m.group(1) + {"p": "n", "n": "p"}[m.group(2)] + (m.group(3) or ""), name)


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
    order = gain_core.centroid(["a1", "a2", "a3", "a4"], ["b1", "b2", "b3", "b4"])
    assert order == ["a1", "b1", "b2", "a2", "b3", "a3", "a4", "b4"]
    with pytest.raises(SystemExit):
        gain_core.centroid(["a1", "a2"], ["b1"])


def test_centroid_right_half_mirrors_the_left_with_sets_exchanged():
    order = gain_core.centroid([f"a{i}" for i in range(4)], [f"b{i}" for i in range(4)])
    kinds = [name[0] for name in order]
    assert kinds[4:] == [{"a": "b", "b": "a"}[k] for k in reversed(kinds[:4])]
    centre = lambda kind: sum(i for i, k in enumerate(kinds) if k == kind) / 4
    assert centre("a") == centre("b") == 3.5


def test_pack_shares_a_track_between_mirrored_halves_only():
    slots = gain_core.pack({"x1p": (-20.0, -0.5), "x1n": (0.5, 20.0), "vbp": (-20.0, 20.0)})
    assert slots["x1p"] == slots["x1n"] == 0
    assert slots["vbp"] == 1
    # an n net on the left may not take the p net's height
    slots = gain_core.pack({"x1p": (-20.0, -0.5), "x1n": (-20.0, -0.5)})
    assert slots["x1p"] != slots["x1n"]


def test_pack_keeps_one_track_between_a_pair_in_a_channel():
    slots = gain_core.pack({"g2p": (-20.0, 18.0), "g2n": (-18.0, 20.0), "vss": (-25.0, 25.0)})
    assert abs(slots["g2p"] - slots["g2n"]) == 2
    buses = gain_core.pack({"g2p": (-20.0, 18.0), "g2n": (-18.0, 20.0)}, {"g2p": 2, "g2n": 2})
    assert sorted(buses.values()) == [0, 1]


def test_pack_leaves_out_a_net_past_its_limit():
    slots = gain_core.pack({"outp": (-20.0, 20.0), "outn": (-20.0, 20.0)}, {"outp": 1, "outn": 1})
    assert list(slots.values()) == [0]


def test_track_offsets_widen_around_signal_nets():
    offsets, width = gain_core.track_offsets({"vss": 0, "vbp": 1, "x1p": 2})
    assert offsets == pytest.approx([0.35, 1.05, 2.05])
    assert width == pytest.approx(2.55)
    assert gain_core.track_offsets({}) == ([], 0.0)


def test_interleave_spreads_the_minor_list():
    assert gain_core.interleave(["b1", "b2", "b3", "b4"], ["a1", "a2"]) == ["b1", "a1", "b2", "b3", "a2", "b4"]
    assert gain_core.interleave(["r1", "r2"], ["m1"]) == ["r1", "m1", "r2"]


def unit(name, nodes, group, w="4.62u", ng="4"):
    return {"name": name, "model": "sg13_lv_pmos", "nodes": nodes.split(), "group": group,
            "params": {"w": w, "l": "0.2u", "ng": ng}}


def test_parallel_units_are_drawn_as_one_device():
    bleeds = [unit(f"xbleed1p_{k}", "x1p vg1 vdd vdd", "load1") for k in (1, 2, 3)]
    other = unit("xbleed1n_1", "x1n vg1 vdd vdd", "load1")
    wider = unit("xbleed1p_4", "x1p vg1 vdd vdd", "load1", w="9.24u")
    for order in (bleeds + [other, wider], [wider, other] + bleeds[::-1]):
        merged = {i["name"]: i.get("units", 1) for i in gain_core.merge_units(order)}
        first = order[0]["name"] if order[0] in bleeds else bleeds[-1]["name"]
        assert merged == {first: 3, "xbleed1n_1": 1, "xbleed1p_4": 1}
    request = gain_core.pcell_request(gain_core.merge_units(bleeds)[0])
    assert request == ("pmos", {"w": "13.86u", "l": "0.2u", "ng": "12"})


def pair_unit(name, nodes, w="14.4u"):
    return {"name": name, "model": "sg13_lv_nmos", "nodes": nodes.split(), "group": "pair1",
            "params": {"w": w, "l": "0.13u", "ng": "2"}}


PAIR = [pair_unit(f"xpair1p_{k}", "x1n inp tail1 vss") for k in (1, 2, 3, 4)] \
    + [pair_unit(f"xpair1n_{k}", "x1p inn tail1 vss") for k in (1, 2, 3, 4)]


def test_pair_units_become_one_row_in_centroid_order():
    for order in (PAIR, PAIR[::-1]):
        merged = gain_core.merge_units([dict(unit) for unit in order])
        assert [i["name"] for i in merged] == ["xpair1"]
        names = [u["name"][-3:] for u in merged[0]["order"]]
        assert names == ["p_1", "n_1", "n_2", "p_2", "n_3", "p_3", "p_4", "n_4"]
    assert gain_core.pcell_request(merged[0]) == ("nmos", {"w": "115.2u", "l": "0.13u", "ng": "16"})
    with pytest.raises(SystemExit, match="differ in size"):
        gain_core.merge_units(PAIR[:7] + [pair_unit("xpair1n_4", "x1p inn tail1 vss", w="9.6u")])


def md_unit(number, nodes):
    return {"name": f"xmd1p_{number}", "model": "sg13_lv_nmos", "nodes": nodes.split(), "group": "gyrator1",
            "params": {"w": "5u", "l": "0.4u", "ng": "1"}}


MD = [md_unit(1, "vrg1p vrg1p m1pa vss"), md_unit(2, "m1pa vrg1p x1p vss"),
      md_unit(3, "vrg1p vrg1p m1pb vss"), md_unit(4, "m1pb vrg1p x1p vss")]


def test_md_chains_become_rows_that_turn_their_outputs_inward():
    for order in (MD, MD[::-1]):
        merged = {i["name"]: [u["name"] for u in i["order"]] for i in gain_core.merge_units([dict(u) for u in order])}
        assert merged == {"xmd1p_1": ["xmd1p_2", "xmd1p_1"], "xmd1p_3": ["xmd1p_3", "xmd1p_4"]}
    assert gain_core.strip_nets(MD[1::-1], 4) == ["m1pa", "x1p", "m1pa", "vrg1p", "m1pa"]
    assert gain_core.strip_nets(MD[2:], 4) == ["m1pb", "vrg1p", "m1pb", "x1p", "m1pb"]


def test_strip_nets_of_one_device_and_of_a_pair():
    tail = dict(PAIR[0], nodes=["tail1", "vtail", "vss", "vss"])
    assert gain_core.strip_nets([tail], 3) == ["vss", "tail1", "vss", "tail1"]
    # a source that alone is a signal net takes the inner strip
    assert gain_core.strip_nets([MD[1]], 2) == ["m1pa", "x1p", "m1pa"]
    order = gain_core.merge_units([dict(u) for u in PAIR])[0]["order"]
    nets = gain_core.strip_nets(order, 16)
    assert nets[0::2] == ["tail1"] * 9
    assert nets[1::2] == ["x1n", "x1p", "x1p", "x1n", "x1p", "x1n", "x1n", "x1p"]
    with pytest.raises(SystemExit, match="cannot share"):
        gain_core.strip_nets([MD[0], MD[3]], 2)


def synthetic_mos(fingers, height=3.0, pitch=0.51):
    """A bare stand-in for the kit's MOS PCell: active, Metal1 strips and gate fingers."""
    cell = gdstk.Cell("mos")
    cell.add(gdstk.rectangle((0, 0), (pitch * fingers + 0.3, height), layer=1))
    for k in range(fingers + 1):
        cell.add(gdstk.rectangle((0.07 + pitch * k, 0), (0.23 + pitch * k, height), layer=8))
    for k in range(fingers):
        cell.add(gdstk.rectangle((0.34 + pitch * k, -0.18), (0.47 + pitch * k, height + 0.18), layer=5))
    return cell


def test_pair_macro_straps_each_drain_on_its_own_strips():
    order = gain_core.merge_units([dict(u) for u in PAIR[:2] + PAIR[4:6]])[0]
    macro = gain_core.mos_macro(order, synthetic_mos(8), {"x1p": 0.35, "x1n": 2.0})
    _, strips = gain_core.mos_geometry(macro.pcell)
    centre = lambda k: round((strips[k][0] + strips[k][1]) / 2, 3)
    vias = {}
    for shape in macro.shapes:
        if (shape.layer, shape.datatype) == gain_core.VIA1:
            (x0, y0), (x1, y1) = shape.bounding_box()
            vias.setdefault(round((y0 + y1) / 2, 3), []).append(round((x0 + x1) / 2, 3))
    assert sorted(vias[0.35]) == [centre(3), centre(5)]
    assert sorted(vias[2.0]) == [centre(1), centre(7)]
    stubs = {net: (x, direction) for net, x, _, direction in macro.stubs}
    assert stubs["x1p"][1] == stubs["x1n"][1] == 0
    assert stubs["tail1"][1] == -1
    assert stubs["inp"][0] < 0 < 4.38 < stubs["inn"][0]
    assert stubs["inp"][1] == stubs["inn"][1] == 1
    with pytest.raises(SystemExit, match="without buses"):
        gain_core.mos_macro(order, synthetic_mos(8), {})


def test_diode_joins_its_gate_strap_and_local_node_gets_no_stub():
    chain = gain_core.merge_units([dict(u) for u in MD])[0]
    chain["local"] = {"m1pa"}
    macro = gain_core.mos_macro(chain, synthetic_mos(2 * len(chain["order"])), {"x1p": 0.35})
    assert sorted(net for net, *_ in macro.stubs) == ["vrg1p", "x1p"]


def test_every_row_of_the_core_is_a_mirror_image():
    _, instances = gain_core.read_netlist(ROOT / "circuits/gain_core.sp")
    placed = [i for i in instances if i["model"] not in gain_core.WIRE_LOADS]
    for instance in placed:
        instance["group"] = gain_core.group_of(instance)
    placed = gain_core.merge_units(gain_core.split_halves(placed))
    seen = []
    for index, row in enumerate(gain_core.ROWS):
        order = gain_core.compose_row(index, placed)
        left = [n for n, mirrored in order if mirrored is False]
        right = [n for n, mirrored in order if mirrored]
        centre = [n for n, mirrored in order if mirrored is None]
        assert centre == ([f"xpair{row[0][-1]}"] if row[0].startswith("pair") else [])
        assert len(left) == len(right) or not centre and abs(len(left) - len(right)) == 1
        if centre:
            assert left[-1] == right[0] == f"dummy_{centre[0]}"
        for a, b in zip(reversed(left), right):
            if gain_core.side_of(a) and gain_core.side_of(b):
                assert swap_side(a) == b
        seen += [n for n, _ in order if not n.startswith("dummy_")]
    assert sorted(seen) == sorted(i["name"] for i in placed)


GYRATOR = [[(r"xr1{}_\d+", r"xmd1{}_\d+"), r"xpd1{}"], [r"xh1\w*"]]
GYRATOR_NAMES = ["xr1p_1", "xmd1p_1", "xmd1p_3", "xpd1p", "xr1n_1", "xmd1n_1", "xmd1n_3", "xpd1n"]


def test_group_by_side_follows_its_patterns_outward():
    for names in (GYRATOR_NAMES, GYRATOR_NAMES[::-1]):
        order = gain_core.row_order(GYRATOR[0], names)
        assert order == [("xpd1p", False), ("xmd1p_3", False), ("xr1p_1", False), ("xmd1p_1", False),
                         ("xmd1n_1", True), ("xr1n_1", True), ("xmd1n_3", True), ("xpd1n", True)]
    pair = [r"xpair2{}_\d+", r"xneut2{}_\d+", r"xsn2{}"]
    names = ["xsn2n", "xneut2p_1", "xpair2", "xsn2p", "xneut2n_1"]
    for order in (names, names[::-1]):
        assert gain_core.row_order(pair, order) == [
            ("xsn2p", False), ("xneut2p_1", False), ("dummy_xpair2", False), ("xpair2", None),
            ("dummy_xpair2", True), ("xneut2n_1", True), ("xsn2n", True)]


def test_groups_nest_from_the_centre_out(monkeypatch):
    monkeypatch.setattr(gain_core, "ROWS", [("gyrator1", "nmos", False, GYRATOR)])
    placed = [{"name": name, "group": (0, 0)} for name in GYRATOR_NAMES] \
        + [{"name": name, "group": (0, 1)} for name in ("xh1d", "xh1m", "xh1t")]
    names = [name for name, _ in gain_core.compose_row(0, placed)]
    assert names == ["xh1t", "xh1d"] + [n for n, _ in gain_core.row_order(GYRATOR[0], GYRATOR_NAMES)] + ["xh1m"]
    assert gain_core.compose_row(0, []) == []


def test_instance_in_two_groups_fails_and_a_shared_group_goes_by_type(monkeypatch):
    monkeypatch.setattr(gain_core, "ROWS", [("low", "nmos", False, [[r"xm\d"], [r"xh\w*"]]),
                                            ("high", "pmos", False, [[r"xm1"], [r"xh\w*"]])])
    with pytest.raises(SystemExit, match="xm1"):
        gain_core.group_of({"name": "xm1", "model": "sg13_lv_nmos"})
    assert gain_core.group_of({"name": "xm2", "model": "sg13_lv_pmos"}) == (0, 0)
    assert gain_core.group_of({"name": "xh1a", "model": "sg13_lv_pmos"}) == (1, 1)
    assert gain_core.group_of({"name": "xh1a", "model": "sg13_lv_nmos"}) == (0, 1)


# ------------------------------------------------------------------------------
# Devices drawn as two halves
# ------------------------------------------------------------------------------

def hold_device(name, w="10u", ng="2"):
    return {"name": name, "model": "sg13_lv_pmos", "nodes": "vdd vg1 vdd vdd".split(), "group": "extra1",
            "params": {"w": w, "l": "2u", "ng": ng}}


def test_split_device_becomes_two_halves_of_half_its_fingers():
    other = hold_device("xh1b", w="0.69u", ng="1")
    for order in ([hold_device("xh1cap"), other], [other, hold_device("xh1cap")]):
        drawn = {i["name"]: i["params"] for i in gain_core.split_halves(order)}
        assert drawn == {"xh1cap_p": {"w": "5u", "l": "2u", "ng": "1"},
                         "xh1cap_n": {"w": "5u", "l": "2u", "ng": "1"},
                         "xh1b": {"w": "0.69u", "l": "2u", "ng": "1"}}
    assert gain_core.pcell_request(gain_core.split_halves([hold_device("xh2cap", w="6.6u")])[1]) \
        == ("pmos", {"w": "3.3u", "l": "2u", "ng": "1"})
    with pytest.raises(SystemExit, match="cannot halve"):
        gain_core.split_halves([hold_device("xh1cap", ng="3")])


def test_halves_sit_at_the_outer_ends_of_their_group():
    names = ["xh1sp", "xh1cap_n", "xsrc1n", "xh1b", "xh1cap_p", "xh1sn", "xsrc1p"]
    for order in (names, names[::-1]):
        left, right = gain_core.halves(order)
        assert left == ["xsrc1p", "xh1b", "xh1sp", "xh1cap_p"]
        assert right == ["xsrc1n", "xh1sn", "xh1cap_n"]
    assert gain_core.side_of("xh1cap_n") == "n" and gain_core.side_of("xh1sn") is None


# ------------------------------------------------------------------------------
# Devices added to a stage
# ------------------------------------------------------------------------------

EXTRA = ROOT / "tests/cases/layout_extra_devices.sp"


def test_added_devices_go_beside_their_stage_by_type():
    _, instances = gain_core.read_netlist(EXTRA)
    placed = [i for i in instances if i["model"] not in gain_core.WIRE_LOADS]
    for instance in placed:
        instance["group"] = gain_core.group_of(instance)
    rows = {i["name"]: [gain_core.ROWS[i["group"][0]][0]] for i in placed}
    assert rows["xh1p"] == ["gyrator1"] and rows["xh2t"] == ["gyrator2"]
    assert rows["xh1lp"] == ["load1"] and rows["xh2ln"] == ["load2"]
    assert rows["xh1rp"] == rows["xh2rn"] == rows["xh1c"] == ["passive"]
    assert rows["xbleed1p_1"] == ["load1"]


def test_window_levels_of_the_core_sit_beside_their_stage():
    _, instances = gain_core.read_netlist(ROOT / "circuits/gain_core.sp")
    window = [i for i in instances if re.fullmatch(r"xh[12]w\w+", i["name"])]
    assert len(window) == 14
    for instance in window:
        row = gain_core.ROWS[gain_core.group_of(instance)[0]][0]
        stage = instance["name"][2]
        assert row == ("load" if instance["model"] == "sg13_lv_pmos" else "gyrator") + stage


def test_added_devices_are_drawn_and_keep_the_rules(tmp_path):
    output = gain_core.build(EXTRA, tmp_path / "gain_core.gds", tmp_path)
    figures = rules.measure(rules.flat_polygons(output))
    assert not rules.failures(figures)
    library = gdstk.read_gds(str(output))
    labels = {label.text for label in library.top_level()[0].labels}
    assert {"vb1", "vb2", "vbp"} <= labels
