# Kit access tests

import pytest

from suwid import kit


def test_installed_kit_is_found():
    folder = kit.root()
    print(f"kit at {folder}")
    assert folder.name == "ihp-sg13g2"
    assert all(path.is_dir() for path in kit.pcell_paths())


def test_other_kit_name_fails():
    with pytest.raises(kit.KitError, match="'nokit' is not supported"):
        kit.root("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.pcell_paths()
