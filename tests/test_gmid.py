# ------------------------------------------------------------------------------
# test_gmid.py  reading the gm/ID tables
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rxamp import gmid


def test_parse_known_sweep():
    # one row of wrdata: x, value pairs for every vector of every length
    values = {"ids": 1e-4, "gm": 1.6e-3, "gds": 5e-5, "cgg": 10e-15, "cgd": 2e-15, "cdd": 3e-15,
              "cgsol": 1e-15, "cgdol": 1e-15, "cjd": 2e-15, "vth": 0.4}
    row = []
    for _ in gmid.LENGTHS_UM:
        for name in gmid.VECTORS:
            row += [0.5, values[name]]
    table = gmid.parse("\n".join(" ".join(str(value) for value in row) for _ in range(12)), 1.2, "nmos")
    first = dict(zip(gmid.COLUMNS, table[0]))
    assert first["gm_id"] == pytest.approx(16.0)
    assert first["id_w"] == pytest.approx(1e-4 / gmid.WIDTH_UM * 1e6)
    assert first["cgg_w"] == pytest.approx(1.2)
    assert first["ft_ghz"] == pytest.approx(1.6e-3 / (2 * np.pi * 12e-15) / 1e9)


def test_parse_garbled_sweep_fails():
    with pytest.raises(gmid.SweepError):
        gmid.parse("1 2 3\nfoo bar\n", 1.2, "nmos")


def test_committed_table_lookup():
    # gm/ID of 16 sits in moderate inversion: a few uA/um at L = 0.13 um
    assert 2 < gmid.lookup("nmos", "tt_1v20_27c", 0.13, 16, "id_w") < 10


def test_lookup_outside_table_fails():
    with pytest.raises(gmid.SweepError):
        gmid.lookup("nmos", "tt_1v20_27c", 0.13, 60, "id_w")
