# ------------------------------------------------------------------------------
# test_post.py  figures of the transient and noise benches
# ------------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np
import pytest

from rxamp import measure, post

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write_tone(path, amplitude, stop=600.02e-9):
    time = np.arange(0, stop, 20e-12)
    values = amplitude(time) * np.sin(2 * np.pi * 100e6 * time)
    path.write_text("\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, values)) + "\n")


def test_function_gain_known(run_folder, capsys):
    write_tone(run_folder / "tone.txt", lambda t: 0.02 + 0 * t)
    post.function()
    assert capsys.readouterr().out.strip() == f"gain_db = {20 * math.log10(10):.3f}"


def settling(time_constant):
    return lambda t: np.where(t > 50e-9, 0.02 * (1 - np.exp(-(t - 50e-9) / time_constant)), 0)


def stepping(edge):
    return lambda t: np.where(t >= edge, 0.02, 0.005)


def running_then(edge, before=0.02, rise=20e-9):
    """Short power-down case: full gain until pd rises, off until it falls at 50 ns, then 0.005 until `edge`."""
    return lambda t: np.where(t < rise, before, np.where(t < 50e-9, 0, np.where(t >= edge, 0.02, 0.005)))


SHORT = dict(post.SHORT_POWER_DOWNS)


def write_enable(folder, edges=(100e-9, 100e-9, 100e-9), short_edges=(100e-9, 100e-9), before=(0.02, 0.02),
                 skip=None):
    for code, edge in zip(post.ENABLE_CODES, edges):
        if code != skip:
            write_tone(folder / f"tone_code{code}.txt", stepping(edge), stop=450e-9)
    for (length, name), edge, level in zip(post.SHORT_POWER_DOWNS, short_edges, before):
        if length != skip:
            write_tone(folder / name, running_then(edge, level, 50e-9 - length * 1e-9), stop=450e-9)


def enable_lines(capsys):
    out = capsys.readouterr().out.splitlines()
    figure = [line for line in out if line.startswith("settle_ns")]
    assert len(figure) == 1
    return float(figure[0].split("=")[1]), out


def test_short_power_downs_are_30_and_2_ns():
    assert sorted(SHORT) == [2, 30]


def test_enable_settle_known(tmp_path, capsys):
    for code in post.ENABLE_CODES:
        write_tone(tmp_path / f"tone_code{code}.txt", settling(20e-9), stop=450e-9)
    for length, name in post.SHORT_POWER_DOWNS:
        write_tone(tmp_path / name, running_then(80e-9, rise=50e-9 - length * 1e-9), stop=450e-9)
    post.enable_figures(tmp_path, tmp_path, 6)
    assert 38 <= enable_lines(capsys)[0] <= 45


# 12 dB steps at known times; the slowest case is 150 ns after pd falls
@pytest.mark.parametrize("edges, short_edges", [
    ((170e-9, 200e-9, 185e-9), (120e-9, 130e-9)), ((200e-9, 170e-9, 185e-9), (130e-9, 120e-9)),
    ((185e-9, 170e-9, 200e-9), (120e-9, 120e-9)), ((120e-9, 170e-9, 185e-9), (200e-9, 130e-9)),
    ((170e-9, 185e-9, 120e-9), (130e-9, 200e-9))])
def test_enable_takes_the_slowest_case(tmp_path, capsys, edges, short_edges):
    write_enable(tmp_path, edges, short_edges)
    post.enable_figures(tmp_path, tmp_path, 6)
    assert enable_lines(capsys)[0] == pytest.approx(150, abs=2)


def test_enable_reports_every_case(tmp_path, capsys):
    write_enable(tmp_path, (120e-9, 160e-9, 140e-9), (190e-9, 175e-9))
    post.enable_figures(tmp_path, tmp_path, 11)
    lines = {line.split(":")[0]: line for line in enable_lines(capsys)[1] if ": settled" in line}
    expected = {"code 8 from power-up": 70, "code 0 from power-up": 110, "code 15 from power-up": 90,
                "code 11 after 30 ns of power-down": 140, "code 11 after 2 ns of power-down": 125}
    assert sorted(lines) == sorted(expected)
    for case, settle in expected.items():
        settled = re.search(r"settled in ([0-9.]+) ns", lines[case])
        assert float(settled.group(1)) == pytest.approx(settle, abs=2)
        assert "to 20.00 dB" in lines[case]
    assert "(20.00 dB before)" in lines["code 11 after 30 ns of power-down"]


@pytest.mark.parametrize("skip", [8, 0, 15, 30, 2])
def test_enable_with_a_case_missing_fails(tmp_path, skip):
    write_enable(tmp_path, skip=skip)
    with pytest.raises(measure.MeasureError):
        post.enable_figures(tmp_path, tmp_path, 6)


@pytest.mark.parametrize("name", ["tone_code0.txt", SHORT[30], SHORT[2]])
def test_enable_with_a_garbled_case_fails(tmp_path, name):
    write_enable(tmp_path)
    (tmp_path / name).write_text((CASES / "enable_tone_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        post.enable_figures(tmp_path, tmp_path, 6)


@pytest.mark.parametrize("length", [30, 2])
def test_enable_with_a_short_run_fails(tmp_path, length):
    write_enable(tmp_path)
    write_tone(tmp_path / SHORT[length], running_then(100e-9), stop=150e-9)
    with pytest.raises(measure.MeasureError):
        post.enable_figures(tmp_path, tmp_path, 6)


# 12 dB under or 8 dB over the final gain in the period before pd rises, in either case
@pytest.mark.parametrize("before", [(0.0, 0.02), (0.02, 0.005), (0.05, 0.02), (0.02, 0.0)])
def test_enable_from_a_part_not_running_fails(tmp_path, before):
    write_enable(tmp_path, before=before)
    with pytest.raises(measure.MeasureError, match="not running"):
        post.enable_figures(tmp_path, tmp_path, 6)


def test_enable_reads_each_case_from_its_folder(tmp_path, capsys):
    power_up, short = tmp_path / "power_up", tmp_path / "short"
    power_up.mkdir()
    short.mkdir()
    write_enable(power_up, (120e-9, 160e-9, 140e-9), skip=30)
    write_enable(short, short_edges=(190e-9, 175e-9), skip=8)
    post.enable_figures(power_up, short, 11)
    assert enable_lines(capsys)[0] == pytest.approx(140, abs=2)
    with pytest.raises(measure.MeasureError):
        post.enable_figures(short, power_up, 11)


def test_enable_from_a_running_part_within_a_decibel(tmp_path, capsys):
    level = 0.02 * 10 ** (-0.8 / 20)
    write_enable(tmp_path, before=(level, level))
    post.enable_figures(tmp_path, tmp_path, 6)
    assert enable_lines(capsys)[0] == pytest.approx(50, abs=2)


def test_missing_tone_fails(run_folder):
    with pytest.raises(measure.MeasureError):
        post.function()


def test_noise_contributions(run_folder, capsys):
    (run_folder / "contributions.txt").write_text("\n".join([
        "onoise_spectrum = 5.0e-08",
        "inoise_spectrum = 5.0e-09",
        "onoise_n.xdut.xcore.xr1p_1.nsg13_lv_nmos = 2.0e-08",
        "onoise_n.xdut.xcore.xr1p_1.nsg13_lv_nmos_idid = 1.9e-08",
        "onoise_n.xdut.xinput.xrp.nr1 = 1.0e-08",
        "onoise_n.xdut.xcore.xpair1p_1.nsg13_lv_nmos = 3.0e-08",
    ]) + "\n")
    post.noise()
    lines = capsys.readouterr().out.splitlines()
    assert "total 5.00" in lines[0]
    # gain 10: contributions referred to the input, largest first, parts left out
    assert lines[1].split() == ["n.xdut.xcore.xpair1p_1.nsg13_lv_nmos", "3.00"]
    assert lines[2].split() == ["n.xdut.xcore.xr1p_1.nsg13_lv_nmos", "2.00"]
    assert lines[3].split() == ["n.xdut.xinput.xrp.nr1", "1.00"]
    assert len(lines) == 4


def test_noise_garbled_fails(run_folder):
    (run_folder / "contributions.txt").write_text("onoise_spectrum = lots\n")
    with pytest.raises(measure.MeasureError):
        post.noise()


def test_noise_without_spectra_fails(run_folder):
    (run_folder / "contributions.txt").write_text("onoise_n.xdut.xinput.xrp.nr1 = 1.0e-08\n")
    with pytest.raises(measure.MeasureError):
        post.noise()
