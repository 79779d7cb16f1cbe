# ------------------------------------------------------------------------------
# test_post.py  figures of the transient and noise benches
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rxamp import measure, post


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


def enable_figure(capsys):
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("settle_ns")]
    return float(figure[0].split("=")[1])


def test_enable_settle_known(run_folder, capsys):
    for code in post.ENABLE_CODES:
        write_tone(run_folder / f"tone_code{code}.txt", settling(20e-9), stop=450e-9)
    post.enable()
    assert 35 <= enable_figure(capsys) <= 60


@pytest.mark.parametrize("slow_code", [0, 15])
def test_enable_takes_the_slowest_code(run_folder, capsys, slow_code):
    for code in post.ENABLE_CODES:
        write_tone(run_folder / f"tone_code{code}.txt", settling(40e-9 if code == slow_code else 10e-9),
                   stop=450e-9)
    post.enable()
    assert 80 <= enable_figure(capsys) <= 120


def test_enable_with_a_code_missing_fails(run_folder):
    for code in post.ENABLE_CODES[:-1]:
        write_tone(run_folder / f"tone_code{code}.txt", settling(20e-9), stop=450e-9)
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
