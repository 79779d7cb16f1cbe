# ------------------------------------------------------------------------------
# test_compression.py  compression point and amplitude sweep
# ------------------------------------------------------------------------------

import concurrent.futures
import math

import pytest

from rxamp import compression


def tanh_one_db(gain=13.0):
    """Input where tanh(gain x) / x has fallen 1 dB below `gain`, by bisection."""
    low, high = 1e-6, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.tanh(gain * middle) / middle > gain * 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return low


def tanh_points(gain=13.0, first=2e-3, steps=30):
    amplitudes = [first * 10 ** (step / 20) for step in range(steps)]
    return [(amplitude, 20 * math.log10(math.tanh(gain * amplitude) / amplitude)) for amplitude in amplitudes]


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first", [2e-3, 2.7e-3])
def test_tanh_one_db_point_is_found(first):
    found, reference, expansion = compression.compression_point(tanh_points(first=first))
    assert abs(20 * math.log10(found / tanh_one_db())) < 0.2
    assert reference == pytest.approx(20 * math.log10(13), abs=0.01)
    assert expansion == 0.0


def test_scale_follows_the_curve():
    found, _, _ = compression.compression_point(tanh_points(gain=26.0))
    assert abs(20 * math.log10(found / tanh_one_db(26.0))) < 0.2


def test_a_curve_that_never_compresses_fails():
    with pytest.raises(compression.CompressionError):
        compression.compression_point([(amplitude, 22.0 - 0.02 * step)
                                       for step, (amplitude, _) in enumerate(tanh_points(steps=10))])


def expanding_points(steps=34, expansion_db=2.0):
    """A tanh curve whose gain first rises by `expansion_db`, peaking at step 18."""
    return [(amplitude, gain + expansion_db * math.exp(-((step - 18) / 5) ** 2))
            for step, (amplitude, gain) in enumerate(tanh_points(steps=steps))]


def test_expansion_before_compression_is_measured_from_the_first_point():
    points = expanding_points()
    found, reference, expansion = compression.compression_point(points)
    assert reference == pytest.approx(points[0][1])
    crossing = next(index for index, (_, gain) in enumerate(points) if gain < reference - 1)
    assert crossing > 20
    assert points[crossing - 1][0] < found < points[crossing][0]
    assert expansion == pytest.approx(max(gain for _, gain in points[:crossing]) - reference)
    assert 1.5 < expansion < 2.0


def test_a_rising_curve_fails():
    points = [(amplitude, 20.0 + 0.05 * step) for step, (amplitude, _) in enumerate(tanh_points(steps=14))]
    with pytest.raises(compression.CompressionError, match="rises"):
        compression.compression_point(points)


def test_a_sweep_that_starts_above_small_signal_fails():
    points = tanh_points(first=60e-3)
    with pytest.raises(compression.CompressionError, match="small-signal"):
        compression.compression_point(points)


@pytest.mark.parametrize("points", [
    [(1e-3, 20.0)],
    [(1e-3, 20.0), ("x", 18.0)],
    [(1e-3, 20.0), (2e-3,)],
    [(1e-3, 20.0), (2e-3, float("nan"))],
    [(-1e-3, 20.0), (2e-3, 18.0)],
    [(2e-3, 20.0), (1e-3, 18.0)],
    [(1e-3, 20.0), (1e-3, 18.0)],
])
def test_garbled_points_fail(points):
    with pytest.raises(compression.CompressionError):
        compression.compression_point(points)


def test_power_into_100_ohm():
    assert compression.dbm(2e-3) == pytest.approx(-46.99, abs=0.01)
    assert compression.dbm(1.0) == pytest.approx(6.99, abs=0.01)
    with pytest.raises(compression.CompressionError):
        compression.dbm(0.0)


# ------------------------------------------------------------------------------
# Output tone
# ------------------------------------------------------------------------------

def tone(envelope):
    time = [index * 20e-12 for index in range(int(compression.SETTLE_SECONDS / 20e-12) + 12000)]
    return time, [envelope(t) * math.sin(2 * math.pi * compression.TONE_HZ * t + 0.3) for t in time]


def test_settled_tone_amplitude_is_known():
    assert compression.settled_amplitude(*tone(lambda t: 0.25)) == pytest.approx(0.25, rel=1e-3)


def test_a_tone_still_growing_in_the_window_fails():
    time, signal = tone(lambda t: 0.25 * (1 + 2e6 * (t - compression.SETTLE_SECONDS)))
    with pytest.raises(compression.measure.MeasureError, match="not settled"):
        compression.settled_amplitude(time, signal)


def test_no_tone_fails():
    time, _ = tone(lambda t: 0.0)
    with pytest.raises(compression.measure.MeasureError):
        compression.settled_amplitude(time, [0.0] * len(time))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

CELLS = "".join(f".subckt {cell} vdd vss\n.ends\n" for cell in ("bias", "input_coupling", "output_buffer"))


def test_extracted_core_is_named():
    text = "* gain_core, extracted by Magic\n.subckt gain_core vdd vss\n.ends\n" + CELLS
    assert compression.describe_netlist(text).startswith("extracted gain core")


def test_schematic_core_is_named():
    assert compression.describe_netlist(".subckt gain_core vdd vss\n.ends\n" + CELLS) == "schematic of every block"


def test_a_missing_cell_fails():
    with pytest.raises(compression.CompressionError, match="gain_core"):
        compression.describe_netlist(CELLS)


def test_missing_sim_files_fail(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    with pytest.raises(compression.CompressionError, match="signoff sim"):
        compression.source_files(tmp_path / "header.spice", tmp_path / "cells.spice")


def test_another_corner_header_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* ss_1v08_m20c\n.temp -20\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(compression.CompressionError, match="tt_1v20_27c"):
        compression.source_files(tmp_path / "header.spice", tmp_path / "cells.spice")


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def fake_run(compressed_step, failed_step=None):
    """Run stand-in: gain 20 dB, 3 dB down from `compressed_step` on."""
    def run(work, header, netlist, code, step):
        volts = compression.amplitude(step)
        if step == failed_step:
            return step, volts, None, "ngspice failed"
        gain = 17.0 if step >= compressed_step else 20.0
        return step, volts, volts * 10 ** (gain / 20), "ok"
    return run


@pytest.mark.parametrize("compressed_step", [6, 7])
def test_sweep_stops_one_step_past_compression(compressed_step):
    rows = compression.sweep(None, None, None, 5, 2, concurrent.futures.ThreadPoolExecutor,
                             fake_run(compressed_step))
    assert len(rows) == compressed_step + 2
    assert [volts for volts, _, _ in rows] == pytest.approx([compression.amplitude(step)
                                                             for step in range(compressed_step + 2)])


def test_sweep_keeps_a_failed_run_and_goes_on():
    rows = compression.sweep(None, None, None, 5, 2, concurrent.futures.ThreadPoolExecutor, fake_run(6, 3))
    assert [status for _, _, status in rows] == ["ok"] * 3 + ["ngspice failed"] + ["ok"] * 4


def test_sweep_without_its_reference_ends():
    rows = compression.sweep(None, None, None, 5, 2, concurrent.futures.ThreadPoolExecutor, fake_run(6, 0))
    assert len(rows) == 2 and rows[0][2] == "ngspice failed"


def test_sweep_that_never_compresses_ends_at_the_step_limit():
    rows = compression.sweep(None, None, None, 5, 2, concurrent.futures.ThreadPoolExecutor, fake_run(1000))
    assert len(rows) == compression.MOST_STEPS


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def test_results_keep_a_failed_row_and_close_with_the_point(tmp_path):
    rows = [(volts, volts * 10 ** (gain / 20), "ok") for volts, gain in tanh_points(steps=32)]
    rows[4] = (rows[4][0], None, "ngspice failed in step04: timestep too small")
    path = tmp_path / "compression.csv"
    found, _, _ = compression.write_results(path, "python3 -m rxamp.compression", "schematic of every block", 5, rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by python3 -m rxamp.compression (python3 -m rxamp.compression); do not edit."
    assert lines[2] == "amplitude_mv,output_mv,gain_db,status"
    assert lines[3 + 4].endswith(",,,ngspice failed in step04: timestep too small")
    assert lines[-1].startswith(f"# Input 1 dB compression point {found * 1e3:.2f} mV")
    assert f"{compression.dbm(found):.2f} dBm" in lines[-1]


def test_results_without_compression_are_written_then_fail(tmp_path):
    rows = [(volts, volts * 10, "ok") for volts, _ in tanh_points(steps=5)]
    path = tmp_path / "compression.csv"
    with pytest.raises(compression.CompressionError):
        compression.write_results(path, "python3 -m rxamp.compression", "schematic of every block", 5, rows)
    assert path.read_text().splitlines()[-1].startswith("# No input 1 dB compression point")
