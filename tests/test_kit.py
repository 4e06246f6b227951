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


def test_corner_words_name_the_process_sections():
    print("checking typ, slow and fast against tt, ss and ff, and section names passed as they are")
    assert kit.sections("typ,slow,fast") == ["tt", "ss", "ff"]
    assert kit.sections("ss, tt,ss") == ["ss", "tt"]
    assert kit.sections("sf,fs") == ["sf", "fs"]
    assert kit.section("fast") == "mos_ff"


def test_unknown_corner_word_fails():
    with pytest.raises(kit.KitError, match="corner 'hot' is not one of"):
        kit.sections("typ,hot")
    with pytest.raises(kit.KitError, match="no corner given"):
        kit.sections(" , ")


def test_unknown_device_fails():
    assert kit.device("sg13_lv_pmos") == "sg13_lv_pmos"
    with pytest.raises(kit.KitError, match="'nokit_nmos' is not one of sg13_lv_nmos, sg13_lv_pmos"):
        kit.device("nokit_nmos")


def test_models_folder_is_found():
    folder = kit.models()
    print(f"models at {folder}")
    assert (folder / "cornerMOSlv.lib").is_file()
