# ------------------------------------------------------------------------------
# test_bench_enable.py  decks of bench enable
# ------------------------------------------------------------------------------

import pytest

from rxamp import acbench, bench_enable


@pytest.mark.parametrize("code, bits", [(11, [1, 0, 1, 1]), (6, [0, 1, 1, 0]), (0, [0, 0, 0, 0]),
                                        (15, [1, 1, 1, 1]), (8, [1, 0, 0, 0]), (1, [0, 0, 0, 1])])
def test_code_parameters(code, bits):
    assert bench_enable.code_parameters(code) == [("code3", bits[0]), ("code2", bits[1]), ("code1", bits[2]),
                                                  ("code0", bits[3])]


@pytest.mark.parametrize("code", [-1, 16])
def test_code_out_of_range_fails(code):
    with pytest.raises(acbench.BenchError):
        bench_enable.code_parameters(code)


def test_short_power_down_deck(tmp_path):
    text = bench_enable.deck_text(bench_enable.SHORT_POWER_DOWN, tmp_path / "header.spice", tmp_path / "cells.spice",
                                  bench_enable.code_parameters(11))
    lines = text.splitlines()
    assert lines[0] == "rxamp enable after a short power-down"
    assert lines[1:7] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                          ".param code3=1", ".param code2=0", ".param code1=1", ".param code0=1"]
    assert f".include {acbench.TOP}" in lines
    assert bench_enable.TOP_INCLUDE not in lines
    # every code bit that the deck reads is set
    for bit in range(4):
        assert f"{{code{bit}}}" in text


def test_power_up_deck(tmp_path):
    lines = bench_enable.deck_text(bench_enable.POWER_UP, "h", "c").splitlines()
    assert lines[:3] == ["rxamp enable: gain settling after pd falls", ".include h", ".include c"]
    assert lines.count(f".include {acbench.TOP}") == 1


@pytest.mark.parametrize("text", [
    "",
    "* no title\n.include circuits/rxamp.sp\n.end\n",
    "title\n.end\n",
    "title\n.include circuits/rxamp.sp\n.include circuits/rxamp.sp\n.end\n",
])
def test_deck_without_a_title_or_one_top_include_fails(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(acbench.BenchError):
        bench_enable.deck_text(deck, "h", "c")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(acbench.BenchError):
        bench_enable.deck_text(tmp_path / "none.sp", "h", "c")
