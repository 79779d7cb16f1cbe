# ------------------------------------------------------------------------------
# test_layout_wiring.py  wire loads read from an extracted netlist
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wiring  # noqa: E402

NETS = ["x1p", "x1n", "outp", "outn", "a1p", "a1n", "a2p", "a2n", "g2p", "g2n"]


def extracted(lines, cell="gain_core"):
    return "\n".join(["* gain_core, extracted by Magic", f".subckt {cell} vdd vss x1p x1n",
                      "X0 x1p inn tail1 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u",
                      "Rfloat0 net_1 0 1e15", *lines, f".ends {cell}"]) + "\n"


def test_a_coupling_counts_on_both_nets():
    totals = wiring.capacitance(extracted(["Cw0 x1p x1n 2f", "Cw1 x1p vss 3e-15", "Cw2 vss x1n 0.5f"]))
    assert totals["x1p"] == pytest.approx(5e-15)
    assert totals["x1n"] == pytest.approx(2.5e-15)
    assert totals["vss"] == pytest.approx(3.5e-15)


def test_continuation_and_other_cells():
    text = extracted(["Cw0 x1p", "+ vss 1.5f"]) + ".subckt other a b\nC9 x1p vss 1p\n.ends other\n"
    assert wiring.capacitance(text)["x1p"] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("line", ["L0 x1p vss 1n", "Cw0 x1p vss", "Cw0 x1p vss 2q", "V0 x1p 0 1"])
def test_unparsed_line_fails(line):
    with pytest.raises(wiring.WiringError):
        wiring.capacitance(extracted(["Cw1 x1p vss 1f", line]))


def test_missing_cell_or_no_capacitance_fails():
    with pytest.raises(wiring.WiringError, match="no subcircuit"):
        wiring.capacitance(extracted(["Cw0 x1p vss 1f"], cell="other"))
    with pytest.raises(wiring.WiringError, match="no capacitance"):
        wiring.capacitance(extracted([]))


def test_budget_met_and_over():
    totals = {net: 5e-15 for net in NETS}
    totals["outn"] = 15.5e-15
    lines, held = wiring.report(totals)
    assert not held
    assert [line.split()[-1] for line in lines[1:5]] == ["met", "met", "met", "over"]
    totals["outn"], totals["a2p"] = 15e-15, 10.2e-15
    lines, held = wiring.report(totals)
    assert not held and lines[7].split()[-1] == "over" and lines[4].split()[-1] == "met"
    totals["a2p"] = 9e-15
    assert wiring.report(totals)[1]


def test_missing_net_fails():
    totals = {net: 1e-15 for net in NETS if net != "g2n"}
    with pytest.raises(wiring.WiringError, match="g2n"):
        wiring.report(totals)


def test_bandwidth_needs_an_extracted_core(tmp_path):
    with pytest.raises(wiring.WiringError, match="not found"):
        wiring.bandwidth_ratio(tmp_path / "runs", tmp_path / "absent", 5, 27, 1.2)
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text(".subckt gain_core vdd vss\n.ends gain_core\n")
    with pytest.raises(wiring.WiringError, match="no extracted"):
        wiring.bandwidth_ratio(tmp_path / "runs", tmp_path, 5, 27, 1.2)
