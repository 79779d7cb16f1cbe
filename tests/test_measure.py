# ------------------------------------------------------------------------------
# test_measure.py  known answers for the measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rxamp import measure

FREQUENCY = np.logspace(7, 10.5, 701)


def one_pole(corner_hz, dc_db=20.0):
    return dc_db - 10 * np.log10(1 + (FREQUENCY / corner_hz) ** 2)


def two_pole(natural_hz, quality, dc_db=20.0):
    ratio = FREQUENCY / natural_hz
    magnitude = 1 / np.sqrt((1 - ratio ** 2) ** 2 + (ratio / quality) ** 2)
    return dc_db + 20 * np.log10(magnitude)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def test_gain_at_reference():
    assert measure.value_at(FREQUENCY, one_pole(1e9), 100e6) == pytest.approx(20 - 10 * math.log10(1.01), abs=0.01)


def test_bandwidth_one_pole():
    # measured against the gain at 100 MHz, so 3 dB below that lies just above 1 GHz
    assert measure.bandwidth(FREQUENCY, one_pole(1e9)) == pytest.approx(1.0077e9, rel=0.003)


def test_bandwidth_two_pole_known():
    # Butterworth: -3 dB at the natural frequency
    assert measure.bandwidth(FREQUENCY, two_pole(2e9, 1 / math.sqrt(2))) == pytest.approx(2e9, rel=0.01)


def test_bandwidth_rising_response_fails():
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(FREQUENCY, -one_pole(1e9))


def test_peaking_known_quality():
    quality = 1.0
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert measure.peaking(FREQUENCY, two_pole(2e9, quality)) == pytest.approx(expected, abs=0.03)


def test_peaking_flat_response_is_zero():
    assert measure.peaking(FREQUENCY, one_pole(1e9)) == 0.0


def test_sweep_out_of_order_fails():
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(FREQUENCY[::-1], one_pole(1e9)[::-1])


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def test_drift_counts_a_peak_at_27c():
    bandwidths = {-20: 915e6, 27: 1050e6, 85: 910e6}
    assert measure.drift_percent(bandwidths) == pytest.approx(13.33, abs=0.01)


def test_drift_is_independent_of_order():
    forward = {-20: 1000e6, 27: 950e6, 85: 900e6}
    backward = {85: 900e6, 27: 950e6, -20: 1000e6}
    assert measure.drift_percent(forward) == pytest.approx(100 * 100 / 950)
    assert measure.drift_percent(backward) == measure.drift_percent(forward)


def test_drift_needs_27c():
    with pytest.raises(measure.MeasureError):
        measure.drift_percent({-20: 1e9, 85: 1e9})


# ------------------------------------------------------------------------------
# Transient tone
# ------------------------------------------------------------------------------

def tone(amplitude, frequency=100e6, stop=301e-9, step=20e-12):
    time = np.arange(0, stop, step)
    return time, amplitude(time) * np.sin(2 * np.pi * frequency * time + 0.3)


def test_tone_gain_known():
    time, output = tone(lambda t: 0.1 + 0 * t)
    gain = measure.tone_gain_db(time, output, 100e6, 100e-9, 300e-9, 2e-3)
    assert gain == pytest.approx(20 * math.log10(50), abs=0.02)


def test_tone_gain_other_frequency_is_rejected():
    time, output = tone(lambda t: 0.1 + 0 * t, frequency=150e6)
    assert measure.tone_gain_db(time, output, 100e6, 100e-9, 300e-9, 2e-3) < 0


def test_settle_time_of_a_rising_envelope():
    # envelope 1 - exp(-t / 20 ns) from enable at 50 ns: within 1 dB after about 44 ns
    enable = 50e-9
    time, output = tone(lambda t: np.where(t > enable, 1 - np.exp(-(t - enable) / 20e-9), 0), stop=400e-9)
    settle, final = measure.settle_time(time, output, 100e6, enable, 1.0)
    assert 35e-9 <= settle <= 60e-9
    assert final == pytest.approx(0.0, abs=0.1)


def test_settle_time_of_a_falling_envelope():
    enable = 50e-9
    time, output = tone(lambda t: np.where(t > enable, 1 + 3 * np.exp(-(t - enable) / 20e-9), 4), stop=400e-9)
    settle, _ = measure.settle_time(time, output, 100e6, enable, 1.0)
    # 3 exp(-t/tau) < 0.122 after 64 ns
    assert 55e-9 <= settle <= 80e-9


def test_settle_never_settled_fails():
    enable = 50e-9
    time, output = tone(lambda t: 1 + t / 20e-9, stop=400e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, output, 100e6, enable, 1.0)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_read_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 2)


def test_read_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e8 20.0\n2e8 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_read_wrong_width(tmp_path):
    path = tmp_path / "wide.txt"
    path.write_text("1e8 20.0 3\n2e8 19.0 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_read_good_file(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" 1.0e8  20.0\n 2.0e8  19.5\n")
    frequency, gain = measure.read_columns(path, 2)
    assert list(frequency) == [1e8, 2e8] and list(gain) == [20.0, 19.5]
