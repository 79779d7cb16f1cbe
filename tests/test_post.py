# ------------------------------------------------------------------------------
# test_post.py  figures of the transient and noise benches
# ------------------------------------------------------------------------------

import math
import pathlib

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


def enable_figure(capsys):
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("settle_ns")]
    assert len(figure) == 1
    return float(figure[0].split("=")[1])


def test_enable_settle_known(run_folder, capsys):
    for code in post.ENABLE_CODES:
        write_tone(run_folder / f"tone_code{code}.txt", settling(20e-9), stop=450e-9)
    post.enable()
    assert 38 <= enable_figure(capsys) <= 45


@pytest.mark.parametrize("edges", [(170e-9, 200e-9, 185e-9), (200e-9, 170e-9, 185e-9),
                                   (185e-9, 170e-9, 200e-9), (170e-9, 185e-9, 200e-9)])
def test_enable_takes_the_slowest_code(run_folder, capsys, edges):
    # 12 dB steps at known times, in codes 8, 0 and 15; the slowest is 150 ns after pd falls
    for code, edge in zip(post.ENABLE_CODES, edges):
        write_tone(run_folder / f"tone_code{code}.txt", stepping(edge), stop=450e-9)
    post.enable()
    assert enable_figure(capsys) == pytest.approx(150, abs=2)


def test_enable_reports_every_code(run_folder, capsys):
    for code, edge in zip(post.ENABLE_CODES, (120e-9, 160e-9, 140e-9)):
        write_tone(run_folder / f"tone_code{code}.txt", stepping(edge), stop=450e-9)
    post.enable()
    lines = {line.split(":")[0]: line for line in capsys.readouterr().out.splitlines() if line.startswith("code")}
    assert sorted(lines) == ["code 0", "code 15", "code 8"]
    for code, expected in ((8, 70), (0, 110), (15, 90)):
        assert float(lines[f"code {code}"].split()[4]) == pytest.approx(expected, abs=2)
        assert "to 20.00 dB" in lines[f"code {code}"]


def test_enable_with_a_code_missing_fails(run_folder):
    for code in post.ENABLE_CODES[:-1]:
        write_tone(run_folder / f"tone_code{code}.txt", settling(20e-9), stop=450e-9)
    with pytest.raises(measure.MeasureError):
        post.enable()


def test_enable_with_a_garbled_code_fails(run_folder):
    for code in post.ENABLE_CODES:
        write_tone(run_folder / f"tone_code{code}.txt", settling(20e-9), stop=450e-9)
    (run_folder / "tone_code0.txt").write_text((CASES / "enable_tone_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        post.enable()


def test_enable_with_a_short_run_fails(run_folder):
    for code in post.ENABLE_CODES:
        write_tone(run_folder / f"tone_code{code}.txt", settling(20e-9), stop=450e-9 if code else 150e-9)
    with pytest.raises(measure.MeasureError):
        post.enable()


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
