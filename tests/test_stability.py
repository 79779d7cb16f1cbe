# ------------------------------------------------------------------------------
# test_stability.py  phase margin from double injection
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rxamp import stability

FREQUENCY = np.logspace(3, 11, 321)


def two_pole_loop(gain, first_pole, second_pole, load_share):
    """Runs of a loop T = g / (Yo + YL) with T = gain / ((1 + s/p1)(1 + s/p2)).

    load_share sets YL against Yo, so the voltage ratio alone is far from T
    when it is not small.
    """
    s = 2j * math.pi * FREQUENCY
    driver = np.full(FREQUENCY.shape, 1e-3, dtype=complex)
    load = load_share * driver + s * 1e-15
    wanted = gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))
    transconductance = wanted * (driver + load)

    # voltage run: V(y) - V(x) = 1, no net current into the break
    y = driver / (driver + transconductance + load)
    x = y - 1
    voltage_run = (FREQUENCY, x, y, driver * x + transconductance * y)

    # current run: 1 A into y, x and y joined
    node = 1 / (driver + transconductance + load)
    current_run = (FREQUENCY, node, node, (driver + transconductance) * node)
    return voltage_run, current_run, wanted


def analytic_margin(gain, first_pole, second_pole):
    fine = np.logspace(3, 11, 200001)
    s = 2j * math.pi * fine
    loop = gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))
    index = np.argmin(abs(abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[index])), fine[index]


def write_all(folder, poles):
    """Every loop and state of the bench, each loop with its own second pole."""
    for loop, (_, states) in stability.LOOPS.items():
        for state in states:
            write_runs(folder, loop, state, *two_pole_loop(100, 1e6, poles[loop], 1.0)[:2])


def write_runs(folder, loop, state, voltage_run, current_run):
    for kind, (frequency, x, y, current) in (("voltage", voltage_run), ("current", current_run)):
        columns = np.column_stack([frequency, x.real, x.imag, y.real, y.imag, current.real, current.imag])
        np.savetxt(folder / f"loop_{loop}_{state}_{kind}.txt", columns)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("load_share", [0.0, 0.5, 3.0])
def test_combined_gain_is_the_loop_gain(load_share):
    voltage_run, current_run, wanted = two_pole_loop(100, 1e6, 1e8, load_share)
    _, gain = stability.loop_gain(voltage_run, current_run)
    assert np.allclose(gain, wanted, rtol=1e-6)


def test_margin_of_a_two_pole_loop():
    voltage_run, current_run, _ = two_pole_loop(100, 1e6, 1e8, 1.0)
    margin, unity = stability.phase_margin(*stability.loop_gain(voltage_run, current_run))
    expected, expected_unity = analytic_margin(100, 1e6, 1e8)
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert 45 < margin < 60


def test_closer_poles_give_less_margin():
    wide = stability.phase_margin(*stability.loop_gain(*two_pole_loop(100, 1e6, 1e9, 1.0)[:2]))[0]
    close = stability.phase_margin(*stability.loop_gain(*two_pole_loop(100, 1e6, 3e7, 1.0)[:2]))[0]
    assert wide > 75 and close < 35


def test_voltage_ratio_alone_is_not_used():
    voltage_run, current_run, wanted = two_pole_loop(100, 1e6, 1e8, 3.0)
    _, x, y, _ = voltage_run
    assert not np.allclose(-x / y, wanted, rtol=0.1)


# ------------------------------------------------------------------------------
# Least over loops and states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("worst", ["cm", "cb", "h1", "h2"])
def test_least_margin_over_loops_whichever_is_worst(tmp_path, worst):
    poles = {loop: 3e7 if loop == worst else 1e9 for loop in stability.LOOPS}
    write_all(tmp_path, poles)
    least = stability.judge(tmp_path)
    expected, _ = analytic_margin(100, 1e6, 3e7)
    assert least == pytest.approx(expected, abs=0.5)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, "cm", "closed", *two_pole_loop(100, 1e6, 1e8, 1.0)[:2])
    with pytest.raises(Exception) as raised:
        stability.judge(tmp_path)
    assert "missing" in str(raised.value)


def test_missing_hold_run_fails(tmp_path):
    write_all(tmp_path, {loop: 1e8 for loop in stability.LOOPS})
    (tmp_path / "loop_h2_code15_voltage.txt").unlink()
    with pytest.raises(Exception) as raised:
        stability.judge(tmp_path)
    assert "missing" in str(raised.value)


def test_garbled_run_fails(tmp_path):
    write_all(tmp_path, {loop: 1e8 for loop in stability.LOOPS})
    path = tmp_path / "loop_cb_open_current.txt"
    path.write_text(path.read_text().replace("e+", "x+", 1))
    with pytest.raises(Exception):
        stability.judge(tmp_path)


def test_positive_feedback_fails():
    voltage_run, current_run, _ = two_pole_loop(-100, 1e6, 1e8, 1.0)
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(*stability.loop_gain(voltage_run, current_run))


def test_loop_without_unity_crossing_fails():
    voltage_run, current_run, _ = two_pole_loop(1e9, 1e-3, 1e-3, 1.0)
    frequency, gain = stability.loop_gain(voltage_run, current_run)
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(frequency, np.full(gain.shape, 0.5 + 0j))
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(frequency, np.full(gain.shape, 5 + 0j))
