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


def test_sliding_gains_known():
    time, output = tone(lambda t: 0.1 + 0 * t)
    gains = measure.sliding_gains(time, output, 100e6, [100e-9, 100.25e-9, 187.3e-9], 2e-3)
    assert gains == pytest.approx([20 * math.log10(50)] * 3, abs=0.01)


def test_sliding_gains_outside_the_transient_fails():
    time, output = tone(lambda t: 0.1 + 0 * t)
    with pytest.raises(measure.MeasureError):
        measure.sliding_gains(time, output, 100e6, [295e-9], 2e-3)


def test_settle_time_of_a_rising_envelope():
    # envelope 1 - exp(-t / 20 ns) from enable at 50 ns: within 1 dB after 44.3 ns
    enable = 50e-9
    time, output = tone(lambda t: np.where(t > enable, 1 - np.exp(-(t - enable) / 20e-9), 0), stop=400e-9)
    settle, final = measure.settle_time(time, output, 100e6, enable, 1.0)
    assert 38e-9 <= settle <= 45e-9
    assert final == pytest.approx(0.0, abs=0.01)


def test_settle_time_of_a_falling_envelope():
    # 3 exp(-t / 20 ns) < 0.122 after 64 ns
    enable = 50e-9
    time, output = tone(lambda t: np.where(t > enable, 1 + 3 * np.exp(-(t - enable) / 20e-9), 4), stop=400e-9)
    settle, _ = measure.settle_time(time, output, 100e6, enable, 1.0)
    assert 57e-9 <= settle <= 65e-9


def stepped(before, edge, after=1.0, phase=0.3, stop=450e-9):
    time = np.arange(0, stop, 20e-12)
    return time, np.where(time < edge, before, after) * np.sin(2 * np.pi * 100e6 * time + phase)


@pytest.mark.parametrize("before", [0.0, 0.5, 2.0])
@pytest.mark.parametrize("phase", [0.0, 0.8, 1.6, 2.4, 3.2, 4.0, 4.8, 5.6])
def test_settle_time_of_an_amplitude_step(before, phase):
    time, output = stepped(before, 143.7e-9, phase=phase)
    settle, final = measure.settle_time(time, output, 100e6, 50e-9, 1.0)
    assert settle == pytest.approx(93.7e-9, abs=2e-9)
    assert final == pytest.approx(0.0, abs=0.01)


def test_settle_time_follows_a_late_step():
    early = measure.settle_time(*stepped(0.5, 120e-9), 100e6, 50e-9, 1.0)[0]
    late = measure.settle_time(*stepped(0.5, 220e-9), 100e6, 50e-9, 1.0)[0]
    assert late - early == pytest.approx(100e-9, abs=0.5e-9)


def test_settle_time_counts_from_enable():
    time, output = stepped(0.0, 180e-9)
    at_50 = measure.settle_time(time, output, 100e6, 50e-9, 1.0)[0]
    at_80 = measure.settle_time(time, output, 100e6, 80e-9, 1.0)[0]
    assert at_50 - at_80 == pytest.approx(30e-9, abs=0.5e-9)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_settle_time_sees_a_factor_of_two(factor):
    # settled by 100 ns, then off by the factor from 200 to 230 ns
    time = np.arange(0, 450e-9, 20e-12)
    amplitude = np.where((time >= 200e-9) & (time < 230e-9), factor, 1.0) * (time >= 100e-9)
    output = amplitude * np.sin(2 * np.pi * 100e6 * time)
    settle, _ = measure.settle_time(time, output, 100e6, 50e-9, 1.0)
    assert settle == pytest.approx(180e-9, abs=2e-9)


def test_settle_time_final_value_known():
    # 0.1 V out of 2 mV in: 33.98 dB; twice the amplitude reads 6.02 dB more
    time, output = stepped(0.0, 100e-9, after=0.1)
    _, final = measure.settle_time(time, output, 100e6, 50e-9, 2e-3)
    _, double = measure.settle_time(time, 2 * output, 100e6, 50e-9, 2e-3)
    assert final == pytest.approx(20 * math.log10(50), abs=0.01)
    assert double - final == pytest.approx(20 * math.log10(2), abs=0.01)


def test_settle_time_already_settled_is_zero():
    time, output = stepped(1.0, 0.0)
    assert measure.settle_time(time, output, 100e6, 50e-9, 1.0)[0] == 0.0


def test_settle_never_settled_fails():
    enable = 50e-9
    time, output = tone(lambda t: 1 + t / 20e-9, stop=400e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, output, 100e6, enable, 1.0)


def test_settle_dip_among_the_final_periods_fails():
    time = np.arange(0, 450e-9, 20e-12)
    amplitude = np.where((time >= 400e-9) & (time < 410e-9), 0.5, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, amplitude * np.sin(2 * np.pi * 100e6 * time), 100e6, 50e-9, 1.0)


@pytest.mark.parametrize("change", ["reversed", "repeated", "not_finite", "short", "enable_late",
                                    "enable_early", "step", "amplitude"])
def test_settle_garbled_input_fails(change):
    time, output = stepped(0.0, 100e-9)
    enable, step, amplitude = 50e-9, 0.25e-9, 1.0
    if change == "reversed":
        time = time[::-1].copy()
    elif change == "repeated":
        time[500] = time[499]
    elif change == "not_finite":
        output[9000] = np.nan
    elif change == "short":
        time, output = time[:7500], output[:7500]
    elif change == "enable_late":
        enable = 500e-9
    elif change == "enable_early":
        enable = -1e-9
    elif change == "step":
        step = 0.0
    elif change == "amplitude":
        amplitude = 0.0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, output, 100e6, enable, amplitude, step=step)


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
