# ------------------------------------------------------------------------------
# test_figures.py  readers of the figure inputs
# ------------------------------------------------------------------------------

import math
import pathlib

import pytest

from rxamp import figures

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_sweep_tt_1v20_27c.csv"


def variant(name, folder, change):
    """A copy of a case with its data rows passed through `change`."""
    lines = (CASES / name).read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    header, *rows = [line for line in lines if line and not line.startswith("#")]
    path = folder / f"variant_{name}"
    path.write_text("\n".join(comments + [header] + change(rows)) + "\n")
    return path


# ------------------------------------------------------------------------------
# Model sweeps
# ------------------------------------------------------------------------------

def test_model_sweep_reads():
    sweep = figures.read_model_sweep(TYPICAL)
    assert sweep.source.startswith("Synthetic test input")
    assert len(sweep.points) == 19
    assert sweep.points[(27.0, 5)] == pytest.approx((22.4, 740.0, 0.212))
    assert sweep.points[(-20.0, 0)] == pytest.approx((23.002, 566.3, 0.4))


def test_failed_point_is_counted_and_left_out_of_the_curves():
    sweep = figures.read_model_sweep(TYPICAL)
    assert sweep.failed == 1
    assert (85.0, 15) not in sweep.points
    temperatures, bandwidths = sweep.curve("bw_mhz", code=15)
    assert temperatures == [-20.0, 0.0, 27.0, 50.0]
    assert len(bandwidths) == 4


def test_curves_against_temperature_and_code():
    sweep = figures.read_model_sweep(TYPICAL)
    temperatures, gains = sweep.curve("gain_db", code=5)
    assert temperatures == [-20.0, 0.0, 27.0, 50.0, 85.0]
    assert gains[0] > gains[-1]
    codes, bandwidths = sweep.curve("bw_mhz", temperature=27)
    assert codes == [0, 5, 8, 15]
    assert bandwidths == sorted(bandwidths) and bandwidths[0] < bandwidths[-1]


def test_rows_in_either_order_give_the_same_curves(tmp_path):
    forward = figures.read_model_sweep(TYPICAL)
    backward = figures.read_model_sweep(variant(TYPICAL.name, tmp_path, lambda rows: rows[::-1]))
    assert backward.points == forward.points and backward.failed == forward.failed
    assert backward.curve("bw_mhz", code=8) == forward.curve("bw_mhz", code=8)


def test_a_curve_without_points_fails():
    with pytest.raises(figures.FigureError, match="code 3"):
        figures.read_model_sweep(TYPICAL).curve("bw_mhz", code=3)


@pytest.mark.parametrize("name", ["model_sweep_garbled.csv", "model_sweep_bad_header.csv", "no_such_sweep.csv"])
def test_garbled_or_missing_model_sweep_fails(name):
    with pytest.raises(figures.FigureError):
        figures.read_model_sweep(CASES / name)


@pytest.mark.parametrize("change, reason", [
    (lambda rows: rows + rows[:1], "twice"),
    (lambda rows: [rows[0].rsplit(",", 1)[0] + ","] + rows[1:], "status"),
    (lambda rows: [rows[0].replace(",ok", "")] + rows[1:], "status"),
    (lambda rows: rows + ["90,16,22.4,740.0,0.2,ok"], "code"),
    (lambda rows: rows + ["90,5,22.4,nan,0.2,ok"], "non-finite"),
    (lambda rows: rows + ["90,5,22.4,,0.2,ok"], "unreadable"),
    (lambda rows: rows + ["90,5,22.4,-740.0,0.2,ok"], "impossible"),
    (lambda rows: [], "no rows"),
], ids=["repeated", "no status", "short row", "code 16", "nan", "empty value", "negative", "no rows"])
def test_bad_model_rows_fail(tmp_path, change, reason):
    with pytest.raises(figures.FigureError, match=reason):
        figures.read_model_sweep(variant(TYPICAL.name, tmp_path, change))


def test_a_file_without_its_first_comment_fails(tmp_path):
    path = tmp_path / "model_sweep_tt_1v20_27c.csv"
    path.write_text("\n".join(TYPICAL.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(figures.FigureError, match="first line"):
        figures.read_model_sweep(path)


def test_every_corner_is_needed(tmp_path):
    for corner in figures.MODEL_CORNERS[:-1]:
        (tmp_path / f"model_sweep_{corner}.csv").write_text((CASES / f"model_sweep_{corner}.csv").read_text())
    with pytest.raises(figures.FigureError, match=figures.MODEL_CORNERS[-1]):
        figures.model_sweeps(tmp_path)
    assert set(figures.model_sweeps(CASES)) == set(figures.MODEL_CORNERS)


# ------------------------------------------------------------------------------
# Compression sweep
# ------------------------------------------------------------------------------

def test_compression_sweep_reads():
    sweep = figures.read_compression(CASES / "compression_tt_1v20_27c.csv")
    assert len(sweep.points) == 29 and sweep.failed == 1
    assert all(amplitude != pytest.approx(2 * 10 ** (4 / 20), abs=1e-3) for amplitude, _, _ in sweep.points)
    assert sweep.reference_db == pytest.approx(22.0, abs=0.01)
    # tanh(x) / x is 1 dB down at x = 0.6125
    assert sweep.found_mv == pytest.approx(1000 * 0.6125 / 10 ** (22 / 20), rel=0.02)
    assert sweep.netlist == "synthetic"


@pytest.mark.parametrize("name", ["compression_garbled.csv", "no_such_compression.csv",
                                  "model_sweep_tt_1v20_27c.csv"])
def test_garbled_or_missing_compression_sweep_fails(name):
    with pytest.raises(figures.FigureError):
        figures.read_compression(CASES / name)


def test_compression_sweep_that_never_compresses_fails(tmp_path):
    path = variant("compression_tt_1v20_27c.csv", tmp_path, lambda rows: rows[:10])
    with pytest.raises(figures.FigureError, match="never falls"):
        figures.read_compression(path)


def test_failed_compression_row_needs_its_amplitude(tmp_path):
    path = variant("compression_tt_1v20_27c.csv", tmp_path, lambda rows: [",,,ngspice failed"] + rows)
    with pytest.raises(figures.FigureError):
        figures.read_compression(path)
    assert math.isfinite(figures.read_compression(CASES / "compression_tt_1v20_27c.csv").found_mv)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_a_figure_without_its_input_is_reported_as_not_made(tmp_path, capsys):
    for corner in figures.MODEL_CORNERS[1:]:
        (tmp_path / f"model_sweep_{corner}.csv").write_text((CASES / f"model_sweep_{corner}.csv").read_text())
    status = figures.main(["--results", str(tmp_path), "--out", str(tmp_path / "figures"),
                           "--only", "bandwidth_code,gain_temperature"])
    printed = capsys.readouterr()
    assert status == 1
    assert "bandwidth_code: not made: missing results file" in printed.out
    assert "gain_temperature: not made" in printed.out
    assert "2 of 2 not made" in printed.err
    assert not (tmp_path / "figures").exists()


def test_an_unknown_figure_is_refused(tmp_path):
    assert figures.main(["--out", str(tmp_path), "--only", "noise_figure"]) == 2
