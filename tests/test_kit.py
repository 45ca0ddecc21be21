# ==============================================================================
# test_kit.py  Kit ngspice settings for runs outside signoff
# ==============================================================================

import pytest

from aloholdr import kit


def fake_kit(root, text):
    path = root / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return root


KIT_INIT = "* init\n* compatibility\nset ngbehavior=hsa\n* load time\nset ng_nomodcheck\n"


def test_writes_kit_lines_thread_and_extra(tmp_path):
    root = fake_kit(tmp_path / "pdk", KIT_INIT)
    path = kit.write_spiceinit(tmp_path / "run", ["set enable_noisy_r"], pdk_root=root)
    lines = path.read_text().splitlines()
    assert lines[1:] == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set enable_noisy_r"]


def test_missing_kit_init_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no kit ngspice init"):
        kit.write_spiceinit(tmp_path / "run", pdk_root=tmp_path / "nokit")


def test_kit_init_without_compatibility_fails(tmp_path):
    root = fake_kit(tmp_path / "pdk", "set ng_nomodcheck\n")
    with pytest.raises(kit.KitError, match="ngbehavior"):
        kit.write_spiceinit(tmp_path / "run", pdk_root=root)


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_lines()


def test_real_kit_has_the_settings():
    assert kit.kit_lines()[:2] == ["set ngbehavior=hsa", "set ng_nomodcheck"]


def test_outside_signoff_the_settings_are_written(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    root = fake_kit(tmp_path / "pdk", KIT_INIT)
    path = kit.ensure_settings(tmp_path / "run", pdk_root=root)
    assert "set ngbehavior=hsa" in path.read_text().splitlines()


def test_under_signoff_its_own_settings_stay(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "signoff"))
    assert kit.ensure_settings(tmp_path / "run", pdk_root=tmp_path / "nokit") is None
    assert not (tmp_path / "run" / ".spiceinit").exists()
