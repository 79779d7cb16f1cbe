# ------------------------------------------------------------------------------
# test_trim_table.py  trim table written from the model
# ------------------------------------------------------------------------------

import pytest

from rxamp import model, trim, trim_table


def rows(order=1):
    listed = [(code, 800e6 * (1 + 0.03 * (code - 8)), 0.2 - 0.01 * code, 1.2 + 0.06 * code) for code in range(16)]
    return listed[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_table_is_relative_to_code_8_in_either_order(tmp_path, order):
    path = tmp_path / "table.csv"
    path.write_text("\n".join(trim_table.table_lines(rows(order), "test rows", 1.65)) + "\n")
    table = trim.load_table(path)
    assert table[8].bw_ratio == 1.0
    assert table[0].bw_ratio == pytest.approx(0.76, abs=1e-4)
    assert table[15].bw_ratio == pytest.approx(1.21, abs=1e-4)
    assert table[15].supply_ma == pytest.approx(2.1)
    assert trim.centre_bandwidth(path) == pytest.approx(800e6)
    assert trim.centre_supply(path) == pytest.approx(1.65)
    assert "make trim-table" in path.read_text().splitlines()[0]


def test_missing_parameters_fail(tmp_path):
    centre = tmp_path / "centre.json"
    centre.write_text('{"bandwidth_hz": 9e8, "supply_ma": 1.7}')
    assert trim_table.main(["--parameters", str(tmp_path / "absent.json"), "--centre", str(centre),
                            "--out", str(tmp_path / "t.csv")]) == 2
    (tmp_path / "short.json").write_text('{"n0": 10.5}')
    with pytest.raises(model.ModelError):
        trim_table.main(["--parameters", str(tmp_path / "short.json"), "--centre", str(centre),
                         "--out", str(tmp_path / "t.csv")])


@pytest.mark.parametrize("text", [None, "{}", '{"supply_ma": "lots"}', '{"supply_ma": -1.7}', "not json"])
def test_missing_or_garbled_centre_run_fails(tmp_path, text):
    centre = tmp_path / "centre.json"
    if text is not None:
        centre.write_text(text)
    (tmp_path / "short.json").write_text('{"n0": 10.5}')
    assert trim_table.main(["--parameters", str(tmp_path / "short.json"), "--centre", str(centre),
                            "--out", str(tmp_path / "t.csv")]) == 2
