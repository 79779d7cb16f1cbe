# ------------------------------------------------------------------------------
# test_spice.py  run folder set-up
# ------------------------------------------------------------------------------

import pytest

from rxamp import spice


def fake_kit(root):
    init = root / spice.KIT_INIT
    init.parent.mkdir(parents=True)
    init.write_text("set ngbehavior=hsa\n")


def test_kit_init_is_copied_with_one_thread(tmp_path, monkeypatch):
    fake_kit(tmp_path / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "run").mkdir()
    spice.write_init(tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"


def test_missing_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError):
        spice.write_init(tmp_path)


def test_missing_kit_init_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        spice.write_init(tmp_path)
