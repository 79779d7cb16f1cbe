# ------------------------------------------------------------------------------
# test_gain_spread.py  chain gain over the corners of a trimmed run
# ------------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from rxamp import gain_spread

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "gain_spread"


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "trimmed"
    shutil.copytree(CASES, folder)
    return folder


def set_gain(folder, corner, temperature, gain):
    log = folder / corner / "command.log"
    lines = log.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("held code") and f" at {temperature} C:" in line:
            head, tail = line.split(": gain ", 1)
            lines[index] = f"{head}: gain {gain} dB," + tail.split(" dB,", 1)[1]
    log.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_case_run():
    run = gain_spread.read_run(CASES)
    assert sorted(run) == ["ff_1v32_85c", "ss_1v08_m20c", "tt_1v20_27c"]
    assert run["ss_1v08_m20c"][:2] == (1.08, 11)
    assert gain_spread.spread(run) == ((20.49, "ss_1v08_m20c", 85), (23.79, "ff_1v32_85c", -20))
    assert gain_spread.spread(run, (1.08, 1.2)) == ((20.49, "ss_1v08_m20c", 85), (22.17, "tt_1v20_27c", -20))


def test_least_moves_with_the_data(run_copy):
    # the least first at ss, 85 C, then at ff, 1.32 V, -20 C
    set_gain(run_copy, "ff_1v32_85c", -20, 19.5)
    least, most = gain_spread.spread(gain_spread.read_run(run_copy))
    assert least == (19.5, "ff_1v32_85c", -20)
    assert most == (23.49, "ff_1v32_85c", 27)
    assert gain_spread.spread(gain_spread.read_run(run_copy), (1.08, 1.2))[0] == (20.49, "ss_1v08_m20c", 85)


def test_lines_in_any_order(run_copy):
    log = run_copy / "ss_1v08_m20c" / "command.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[::-1]) + "\n")
    assert gain_spread.read_run(run_copy) == gain_spread.read_run(CASES)


def test_mismatch_samples_left_out(run_copy):
    shutil.copytree(run_copy / "ss_1v08_m20c", run_copy / "ss_1v08_m20c_sample_1")
    set_gain(run_copy, "ss_1v08_m20c_sample_1", 85, 18.0)
    assert "ss_1v08_m20c_sample_1" not in gain_spread.read_run(run_copy)


def test_command_prints_both_spreads(capsys):
    assert gain_spread.main([str(CASES)]) == 0
    out = capsys.readouterr().out
    assert "spread over every corner: 3.30 dB" in out
    assert "spread over 1.08 and 1.2 V: 1.68 dB" in out


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_garbled_gain_fails(run_copy, capsys):
    set_gain(run_copy, "tt_1v20_27c", 27, "2l.9")
    assert gain_spread.main([str(run_copy)]) == 2
    assert "not a number" in capsys.readouterr().err


BROKEN = {
    "unparsed": ("command.log", "held code 6 at 85 C: gain", "held code 6 at 85 C gain"),
    "-20 C": ("command.log", "held code 6 at -20 C:", "stage at -20 C:"),
    "differ": ("command.log", "held code 6 at 85 C", "held code 7 at 85 C"),
    "vdd": ("header.spice", ".param vdd=1.2", ""),
}


@pytest.mark.parametrize("message", BROKEN)
def test_broken_corner_fails(run_copy, message):
    name, old, new = BROKEN[message]
    path = run_copy / "tt_1v20_27c" / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(gain_spread.SpreadError, match=message):
        gain_spread.read_run(run_copy)


@pytest.mark.parametrize("name", ["command.log", "header.spice"])
def test_missing_file_fails(run_copy, name):
    (run_copy / "ff_1v32_85c" / name).unlink()
    assert gain_spread.main([str(run_copy)]) == 2


def test_empty_or_missing_folder_fails(tmp_path):
    assert gain_spread.main([str(tmp_path)]) == 2
    assert gain_spread.main([str(tmp_path / "absent")]) == 2
