# ------------------------------------------------------------------------------
# test_model.py  Verilog-A model against its equations
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from rxamp import measure, model, spice

CASES = model.ROOT / "tests" / "cases"
SUPPLY = 1.2

LAWS = {
    "gm1_a":   0.8,   "gm1_b1":  -1e-3,   "gm1_b2":  -2e-6,
    "gmp1_a":  0.6,   "gmp1_b1": -2e-3,
    "go1_a":   0.5,   "go1_b1":  2e-3,
    "cl1_b1":  2e-4,
    "imd1_a":  0.9,   "imd1_b1": 3e-3,
    "it1_a":   1.0,
    "gm2_a":   0.8,   "gm2_b1":  -1.2e-3,
    "gmp2_a":  0.6,   "gmp2_b1": -1.5e-3,
    "go2_a":   0.5,   "go2_b1":  2e-3,
    "cg2_b1":  1e-4,
    "imd2_a":  0.9,   "imd2_b1": 2.5e-3,  "imd2_b2": 4e-6,
    "it2_a":   1.0,
    "gf_a":    0.5,   "gf_b1":   -1e-3,
    "isup_a":  1.0,   "isup_b1": 1e-3,    "isup_b2": 2e-6,
}
TYPICAL = {**model.DEFAULTS, **LAWS}


@pytest.fixture(scope="module")
def osdi():
    """The compiled model, rebuilt by make when it is missing or older than its source."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH, so the model can't be built")
    done = subprocess.run(["make", "model"], cwd=model.ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not model.OSDI.is_file():
        pytest.fail(f"make model failed:\n{done.stdout}\n{done.stderr}")
    return model.OSDI


def tone_gain(time, output, frequency, amplitude, settled_periods):
    stop = time[-1]
    return measure.tone_amplitude(time, output, frequency, stop - settled_periods / frequency, stop) / amplitude


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_parameters_match_the_verilog_a_source():
    declared = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*(from\s*[\[(]0:inf\))?\s*;",
                          model.SOURCE.read_text(), re.M)
    assert tuple(name for name, _, _ in declared) == model.PARAMETERS
    assert {name: float(value) for name, value, _ in declared} == model.DEFAULTS
    assert {name for name, _, bound in declared if bound.replace(" ", "") == "from(0:inf)"} == set(model.POSITIVE)
    assert {name for name, _, bound in declared if bound.replace(" ", "") == "from[0:inf)"} == set(model.NON_NEGATIVE)


def test_parameter_list_order():
    assert model.PARAMETERS[:6] == ("n0", "gm1", "gm1_a", "gm1_b1", "gm1_b2", "gmp1")
    assert model.PARAMETERS[-13:] == ("kr1", "kr2", "cax1", "cax2", "kin", "tin", "kc", "tc", "kf", "tb",
                                      "co", "voc", "cin")
    assert len(model.PARAMETERS) == 1 + 4 * 17 + 13


def test_missing_parameter_fails():
    params = dict(TYPICAL)
    del params["kr2"]
    with pytest.raises(model.ModelError, match="kr2"):
        model.check(params)
    with pytest.raises(model.ModelError):
        model.model_card(params, "rxamp_va")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "fast"])
def test_non_finite_parameter_fails(value):
    with pytest.raises(model.ModelError, match="gm2"):
        model.check({**TYPICAL, "gm2": value})


def test_unknown_or_out_of_bounds_parameter_fails():
    # ngspice would only warn about an unknown name and run without it
    with pytest.raises(model.ModelError, match="gm9"):
        model.check({**TYPICAL, "gm9": 1e-3})
    with pytest.raises(model.ModelError, match="imd1"):
        model.check({**TYPICAL, "imd1": 0.0})
    with pytest.raises(model.ModelError, match="cin"):
        model.check({**TYPICAL, "cin": -1e-15})


def test_model_card_holds_every_parameter_once():
    card = model.model_card(TYPICAL, "rxamp_va")
    assert card.startswith(".model rxamp_va rxamp_model\n+ n0=10.5\n")
    pairs = re.findall(r"(\w+)=(\S+)", card)
    assert [name for name, _ in pairs] == list(model.PARAMETERS)
    assert all(float(value) == pytest.approx(TYPICAL[name], rel=1e-12) for name, value in pairs)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_law_of_code_and_temperature():
    scale_ratio = (10.5 + 15) / (10.5 + 0)
    assert model.law(TYPICAL, "gm1", 27, 8) == pytest.approx(5e-3)
    assert model.law(TYPICAL, "gm1", 27, 15) / model.law(TYPICAL, "gm1", 27, 0) == pytest.approx(scale_ratio ** 0.8)
    assert model.law(TYPICAL, "gm1", 85, 8) == pytest.approx(5e-3 * math.exp(-1e-3 * 58 - 2e-6 * 58 ** 2))
    assert model.law(TYPICAL, "gm1", -20, 8) == pytest.approx(5e-3 * math.exp(1e-3 * 47 - 2e-6 * 47 ** 2))


def test_resistance_follows_the_md_current():
    assert model.resistance(model.DEFAULTS, 1, 27, 8) == pytest.approx(5491.49, rel=1e-5)
    hot = model.resistance(TYPICAL, 1, 85, 8)
    assert hot == pytest.approx(model.thermal_voltage(85) / (1.57 * 3e-6 * math.exp(3e-3 * 58)))


def test_known_stage():
    r, cg, cl = 5e3, 30e-15, 150e-15
    params = {**model.DEFAULTS, "imd1": model.thermal_voltage(27) / (1.57 * r), "cax1": 0.0}
    assert model.resistance(params, 1, 27, 8) == pytest.approx(r)

    dc = model.stage_response(params, 1, [1.0], 27, 8)[0]
    assert dc.real == pytest.approx(5e-3 / (6e-4 + 2e-4), rel=1e-9)

    # a frequency of j / (2 pi R cg) puts s on the zero at -1 / (R cg)
    zero = model.stage_response(params, 1, [1j / (2 * math.pi * r * cg)], 27, 8)[0]
    assert abs(zero) < 1e-9 * abs(dc)

    # far above the poles the output node is cl alone
    high = 1e13
    assert abs(model.stage_response(params, 1, [high], 27, 8)[0]) == pytest.approx(
        5e-3 / (2 * math.pi * high * cl), rel=1e-3)

    # a bridge across R moves the zero to -1 / (R (cg + cax))
    bridged = {**params, "cax1": 10e-15}
    zero = model.stage_response(bridged, 1, [1j / (2 * math.pi * r * (cg + 10e-15))], 27, 8)[0]
    assert abs(zero) < 1e-9 * abs(dc)


def test_response_in_band_is_the_product_of_the_gains():
    gain = abs(model.response(model.DEFAULTS, [100e6], 27, 8)[0])
    stages = abs(model.stage_response(model.DEFAULTS, 1, [100e6], 27, 8)[0]
                 * model.stage_response(model.DEFAULTS, 2, [100e6], 27, 8)[0])
    assert gain == pytest.approx(0.9 * 0.9 * 0.8 * stages, rel=0.01)


# ------------------------------------------------------------------------------
# Compiled model against the equations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temperature", [-20, 85])
@pytest.mark.parametrize("code", [0, 15])
def test_ac_matches_the_equations(osdi, tmp_path, temperature, code):
    frequency, gain_db = model.ac_sweep(tmp_path, TYPICAL, temperature, code, SUPPLY, osdi=osdi)
    expected = model.response(TYPICAL, frequency, temperature, code)
    band = frequency <= 5e9
    assert frequency[0] == pytest.approx(10e6) and frequency[-1] == pytest.approx(20e9)
    assert np.max(np.abs(10 ** (gain_db[band] / 20) / np.abs(expected[band]) - 1)) < 0.005

    response = model.run_ac(tmp_path, TYPICAL, temperature, code, SUPPLY, osdi=osdi)
    assert response.bandwidth_hz == pytest.approx(measure.bandwidth(frequency, 20 * np.log10(np.abs(expected))),
                                                  rel=0.005)
    assert response.gain_db == pytest.approx(20 * math.log10(abs(model.response(TYPICAL, [100e6], temperature,
                                                                                 code)[0])), abs=0.01)
    for stage in (1, 2):
        _, plus, minus = response.levels[f"stage {stage}"]
        assert plus == minus == pytest.approx(model.resistance(TYPICAL, stage, temperature, code), rel=1e-6)


def test_ac_with_a_slow_source_and_a_heavy_load(osdi, tmp_path):
    # 5 kohm into cin puts the input pole near 1.6 GHz, where 50 ohm would hide it
    frequency, gain_db = model.ac_sweep(tmp_path, TYPICAL, 27, 8, SUPPLY, load_farads=300e-15, source_ohms=5e3,
                                        osdi=osdi)
    expected = model.response(TYPICAL, frequency, 27, 8, load_farads=300e-15, source_ohms=5e3)
    band = frequency <= 5e9
    assert np.max(np.abs(10 ** (gain_db[band] / 20) / np.abs(expected[band]) - 1)) < 0.005
    nominal = model.response(TYPICAL, frequency, 27, 8)
    assert np.abs(expected[band][-1]) < 0.5 * np.abs(nominal[band][-1])


def test_codes_decode_as_the_law(osdi, tmp_path):
    currents = {code: model.run_op(tmp_path / f"code_{code}", TYPICAL, 27, code, SUPPLY, osdi=osdi).supply_current
                for code in (0, 1, 2, 4, 8, 15)}
    for code, current in currents.items():
        assert current == pytest.approx(1.5e-3 * (10.5 + code) / 18.5, rel=1e-6)
    assert currents[15] / currents[0] == pytest.approx(25.5 / 10.5, rel=1e-6)


@pytest.mark.parametrize("temperature", [-20, 85])
def test_supply_current_follows_its_law(osdi, tmp_path, temperature):
    point = model.run_op(tmp_path, TYPICAL, temperature, 5, SUPPLY, osdi=osdi)
    assert point.supply_current == pytest.approx(model.law(TYPICAL, "isup", temperature, 5), rel=1e-6)
    assert point.resistance_1 == pytest.approx(model.resistance(TYPICAL, 1, temperature, 5), rel=1e-6)
    assert point.resistance_2 == pytest.approx(model.resistance(TYPICAL, 2, temperature, 5), rel=1e-6)
    assert point.output_level == pytest.approx(0.45, rel=1e-6)


def test_power_down(osdi, tmp_path):
    enabled = model.run_ac(tmp_path / "enabled", TYPICAL, 27, 8, SUPPLY, osdi=osdi)
    disabled = model.run_ac(tmp_path / "disabled", TYPICAL, 27, 8, SUPPLY, osdi=osdi, powered_down=True)
    assert disabled.gain_db < enabled.gain_db - 40
    point = model.run_op(tmp_path / "op", TYPICAL, 27, 8, SUPPLY, osdi=osdi, powered_down=True)
    assert point.supply_current == pytest.approx(2e-7, rel=1e-3)
    assert abs(point.output_level) < 1e-6


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def test_small_tone_has_the_ac_gain(osdi, tmp_path):
    frequency, amplitude = 200e6, 2e-3
    time, output = model.run_tran(tmp_path, TYPICAL, 27, 8, SUPPLY, amplitude, frequency, 60, osdi=osdi)
    expected = abs(model.response(TYPICAL, [frequency], 27, 8)[0])
    assert tone_gain(time, output, frequency, amplitude, 30) == pytest.approx(expected, rel=0.02)


def test_large_tone_compresses_to_the_tanh_limit(osdi, tmp_path):
    frequency, amplitude = 200e6, 0.3
    time, output = model.run_tran(tmp_path, TYPICAL, 27, 8, SUPPLY, amplitude, frequency, 60, osdi=osdi)
    gain = tone_gain(time, output, frequency, amplitude, 30)
    assert 20 * math.log10(gain / abs(model.response(TYPICAL, [frequency], 27, 8)[0])) < -6

    # stage 2 delivers at most a square wave of it2, whose fundamental is 4/pi it2
    s = 2j * math.pi * frequency
    after = (abs(model.stage_response(TYPICAL, 2, [frequency], 27, 8)[0]) / model.law(TYPICAL, "gm2", 27, 8)
             * 0.8 * abs(s * 40e-9 / (1 + s * 40e-9))
             * abs(4e-3 / (4e-3 + s * (40e-15 + 100e-15))))
    limit = 4 / math.pi * 4e-4 * after
    assert 0.8 * limit < gain * amplitude < 1.001 * limit


def test_tone_without_whole_periods_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_tran(tmp_path, TYPICAL, 27, 8, SUPPLY, 1e-3, 200e6, 2.5)


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

def test_missing_osdi_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing compiled model"):
        model.run_ac(tmp_path / "run", TYPICAL, 27, 8, SUPPLY, osdi=tmp_path / "rxamp.osdi")


def test_missing_parameter_fails_before_the_run(osdi, tmp_path):
    params = dict(TYPICAL)
    del params["tb"]
    with pytest.raises(model.ModelError, match="tb"):
        model.run_ac(tmp_path, params, 27, 8, SUPPLY, osdi=osdi)
    assert not (tmp_path / "ac.sp").exists()


def test_unloadable_osdi_fails(tmp_path):
    broken = tmp_path / "broken.osdi"
    broken.write_text("not a shared library\n")
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.run_ac(tmp_path / "run", TYPICAL, 27, 8, SUPPLY, osdi=broken)
    assert (tmp_path / "run" / "ac.log").exists()


def fake_ngspice(monkeypatch, stdout="", stderr="", output=None):
    def run(command, cwd, **_):
        if output is not None:
            shutil.copy(output, cwd / "ac.txt")
        return subprocess.CompletedProcess(command, 0, stdout, stderr)
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_garbled_output_fails(osdi, tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, stdout=(CASES / "model_ok.log").read_text(), output=CASES / "model_ac_garbled.txt")
    with pytest.raises(model.ModelError, match="garbled"):
        model.run_ac(tmp_path, TYPICAL, 27, 8, SUPPLY, osdi=osdi)


def test_missing_output_fails(osdi, tmp_path, monkeypatch):
    # the good ac.txt of an earlier run must not stand in for the missing one
    model.ac_sweep(tmp_path, TYPICAL, 27, 8, SUPPLY, osdi=osdi)
    assert (tmp_path / "ac.txt").exists()
    fake_ngspice(monkeypatch, stdout=(CASES / "model_ok.log").read_text())
    with pytest.raises(model.ModelError, match="missing simulator output"):
        model.run_ac(tmp_path, TYPICAL, 27, 8, SUPPLY, osdi=osdi)


def test_ignored_parameter_warning_fails(osdi, tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, stderr=(CASES / "model_unrecognized.log").read_text())
    with pytest.raises(model.ModelError, match="unrecognized parameter"):
        model.run_op(tmp_path, TYPICAL, 27, 8, SUPPLY, osdi=osdi)


def test_floating_inputs_fail(osdi, tmp_path):
    # cin alone leaves inp and inn without a DC path
    text = model.deck(TYPICAL, 27, 8, SUPPLY, [], [], osdi=osdi)
    with pytest.raises(model.ModelError, match="singular matrix"):
        model.simulate(tmp_path, "op", text, ("op.txt",), osdi)
