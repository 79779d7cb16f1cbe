# ------------------------------------------------------------------------------
# test_peaking_spread.py  worst mismatch samples of a trimmed run
# ------------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from rxamp import peaking_spread

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "peaking_spread"


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "trimmed"
    shutil.copytree(CASES, folder)
    return folder


def edit(folder, sample, old, new):
    log = folder / sample / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


def set_peaking(folder, sample, temperature, value, figure):
    log = folder / sample / "command.log"
    lines = log.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("held code") and f" at {temperature} C:" in line:
            lines[index] = line.rsplit(" peaking ", 1)[0] + f" peaking {value} dB"
        if line.startswith("peaking_db"):
            lines[index] = f"peaking_db = {figure}"
    log.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_case_run():
    run = peaking_spread.read_run(CASES)
    assert sorted(run) == ["ss_1v08_m20c", "tt_1v20_27c"]
    assert sorted(run["ss_1v08_m20c"]) == [1, 2, 3, 10]
    assert run["ss_1v08_m20c"][2] == (9, 1.204, -20)
    # sample 3 peaks most when hot
    assert run["ss_1v08_m20c"][3] == (12, 0.853, 85)
    assert peaking_spread.worst(run["ss_1v08_m20c"], 2) == [(2, 9, 1.204, -20), (3, 12, 0.853, 85)]


def test_nominal_corner_left_out():
    # the folder without _sample_ peaks 0.439 dB and is not a sample
    assert all(value[1] != 0.439 for value in peaking_spread.read_run(CASES)["ss_1v08_m20c"].values())


def test_worst_moves_with_the_data(run_copy):
    # the worst first at sample 2, then at sample 1 once it peaks more
    set_peaking(run_copy, "ss_1v08_m20c_sample_1", -20, 1.31, 1.312)
    worst = peaking_spread.worst(peaking_spread.read_run(run_copy)["ss_1v08_m20c"], 2)
    assert worst == [(1, 11, 1.312, -20), (2, 9, 1.204, -20)]


def test_ties_go_to_the_lower_sample(run_copy):
    assert peaking_spread.worst(peaking_spread.read_run(run_copy)["tt_1v20_27c"], 1) == [(1, 6, 0.049, -20)]
    set_peaking(run_copy, "tt_1v20_27c_sample_1", -20, 0.00, 0)
    assert peaking_spread.worst(peaking_spread.read_run(run_copy)["tt_1v20_27c"], 2) == [(1, 6, 0.0, -20),
                                                                                          (2, 7, 0.0, -20)]


def test_command_prints_worst_first(capsys):
    assert peaking_spread.main([str(CASES), "--worst", "2"]) == 0
    out = capsys.readouterr().out
    assert ("ss_1v08_m20c        4 samples, worst: sample 2 (code 9, -20 C) 1.204, "
            "sample 3 (code 12, 85 C) 0.853") in out
    assert "tt_1v20_27c         2 samples" in out


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path, capsys):
    assert peaking_spread.main([str(tmp_path / "none")]) == 2
    assert "missing" in capsys.readouterr().err


def test_no_samples_fails(tmp_path, capsys):
    shutil.copytree(CASES / "ss_1v08_m20c", tmp_path / "trimmed" / "ss_1v08_m20c")
    assert peaking_spread.main([str(tmp_path / "trimmed")]) == 2
    assert "no mismatch sample folders" in capsys.readouterr().err


def test_missing_log_fails(run_copy, capsys):
    (run_copy / "ss_1v08_m20c_sample_3" / "command.log").unlink()
    assert peaking_spread.main([str(run_copy)]) == 2
    assert "command.log: missing" in capsys.readouterr().err


def test_garbled_peaking_fails(run_copy, capsys):
    edit(run_copy, "ss_1v08_m20c_sample_2", "peaking 0.98 dB", "peaking O.98 dB")
    assert peaking_spread.main([str(run_copy)]) == 2
    assert "not a number" in capsys.readouterr().err


BROKEN = [
    # (sample, text, replaced by, message)
    ("ss_1v08_m20c_sample_2", "at 27 C: gain", "at 27 C gain", "unparsed line"),
    ("ss_1v08_m20c_sample_1", "held code 11 at 85 C: gain 20.48 dB, bandwidth 968.9 MHz, peaking 0.30 dB\n", "",
     "no held peaking at 85 C"),
    ("ss_1v08_m20c_sample_1", "peaking_db = 0.612\n", "", "needs one peaking_db line, found 0"),
    # a figure that is not the largest held peaking, as a swapped or stale line would give
    ("ss_1v08_m20c_sample_2", "peaking_db = 1.204", "peaking_db = 0.71", "is not the largest held peaking"),
    ("ss_1v08_m20c_sample_2", "held code 9 at 85 C", "held code 10 at 85 C", "differ"),
]


@pytest.mark.parametrize("sample, old, new, message", BROKEN)
def test_broken_log_fails(run_copy, sample, old, new, message):
    edit(run_copy, sample, old, new)
    with pytest.raises(peaking_spread.SpreadError, match=message):
        peaking_spread.read_run(run_copy)


def test_bad_count_fails(capsys):
    assert peaking_spread.main([str(CASES), "--worst", "0"]) == 2
