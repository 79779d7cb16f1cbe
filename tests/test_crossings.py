# ------------------------------------------------------------------------------
# test_crossings.py  reading and failure handling of the crossing runs
# ------------------------------------------------------------------------------

import pytest

from rxamp import crossings


def test_figure_takes_the_last_printed_value():
    text = "bias_ua = 3.5\nother = 1\nbias_ua = 7.25\n"
    assert crossings.figure(text, "bias_ua") == pytest.approx(7.25)


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.figure("phase_margin_deg = 60\n", "bias_ua")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.figure("bias_ua = lots\n", "bias_ua")


def test_a_failed_crossing_is_kept_with_its_reason(monkeypatch):
    def broken(name, cells_file=None):
        raise crossings.CrossingError(f"startup failed at {name}")
    monkeypatch.setattr(crossings, "run_crossing", broken)
    name, result = crossings.try_crossing("ss_wcs_1v32_m20c")
    assert name == "ss_wcs_1v32_m20c"
    assert result == {"failed": "startup failed at ss_wcs_1v32_m20c"}


def test_models_name_the_process_and_passives():
    text = crossings.models("ss", "bcs")
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerRES.lib res_bcs" in text
    assert ".lib cornerCAP.lib cap_bcs" in text and ".lib cornerDIO.lib dio_ss" in text


def test_cells_of_a_sign_off_run_reach_the_crossing(monkeypatch, tmp_path):
    seen = {}

    def record(name, cells_file=None):
        seen[name] = cells_file
        return name, {}
    monkeypatch.setattr(crossings, "run_crossing", record)
    cells = tmp_path / "cells.spice"
    crossings.try_crossing("ff_bcs_1v08_85c", cells)
    crossings.try_crossing("ss_bcs_1v08_85c")
    assert seen == {"ff_bcs_1v08_85c": cells, "ss_bcs_1v08_85c": None}


def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(OSError):
        crossings.run_crossing("ss_bcs_1v08_85c", tmp_path / "absent.spice")


def test_command_refuses_a_missing_cells_file(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.main(["--cells", str(tmp_path / "absent.spice")])
