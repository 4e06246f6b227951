# Slicer netlist writer tests

import re
from pathlib import Path

import pytest

from suwid import slicer

SIZES = Path(__file__).resolve().parent / "cases" / "slicer_sizes.toml"
CASES = Path(__file__).resolve().parent / "cases"


def card_sizes(netlist: str) -> dict[str, dict[str, str]]:
    """Device name to its w, l, ng and m, read from the written cards."""
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0][1:]] = dict(word.split("=") for word in words[6:])
    return found


def with_entry(name: str, **values) -> str:
    """The design's sizes with one device's table replaced."""
    text = SIZES.read_text()
    table = re.search(rf"\[device\.{name}\]\n(?:[^\[\n].*\n|\n)*", text).group(0)
    body = "".join(f"{key} = {value}\n" for key, value in values.items())
    return text.replace(table, f"[device.{name}]\n{body}")


def test_subcircuit_has_the_port_order_of_the_specification(tmp_path):
    print("writing the netlist of the design sizes")
    text = slicer.write_netlist(SIZES, tmp_path).read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split() == [".subckt", "slicer", "inp", "inn", "out", "en", "ibias", "vdd", "vss"]
    assert text.rstrip().splitlines()[-1] == ".ends slicer"
    assert (tmp_path / "sizes.toml").read_text() == SIZES.read_text()


def test_every_device_is_written_once_with_its_kit_model():
    text = slicer.netlist(SIZES)
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    print(f"{len(cards)} device cards")
    assert len(cards) == len(slicer.TOPOLOGY) == 40
    assert len({card[0] for card in cards}) == len(cards)
    assert {card[5] for card in cards} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    for card in cards:
        model = card[5]
        bulk = card[4]
        assert bulk == ("vss" if model == "sg13_lv_nmos" else "vdd"), card


def test_dummies_are_written_with_their_drawn_connections():
    cards = {line.split()[0]: line.split() for line in slicer.netlist(SIZES).splitlines() if line.startswith("X")}
    print("checking dummies M1DA and M1DB")
    assert cards["XM1DA"][1:6] == ["o1n", "vss", "tail1", "vss", "sg13_lv_nmos"]
    assert cards["XM1DB"][1:6] == ["o1p", "vss", "tail1", "vss", "sg13_lv_nmos"]
    sizes = card_sizes(slicer.netlist(SIZES))
    pair_finger = float(sizes["M1A"]["w"].rstrip("u")) / int(sizes["M1A"]["ng"])
    for dummy in ("M1DA", "M1DB"):
        assert float(sizes[dummy]["w"].rstrip("u")) / int(sizes[dummy]["ng"]) == pytest.approx(pair_finger)
        assert sizes[dummy]["l"] == sizes["M1A"]["l"]


def test_sizes_of_the_design_reach_the_cards():
    sizes = card_sizes(slicer.netlist(SIZES))
    devices = {device.name: device for device in slicer.devices(SIZES)}
    for name, device in devices.items():
        assert float(sizes[name]["w"].rstrip("u")) == pytest.approx(device.width)
        assert float(sizes[name]["l"].rstrip("u")) == pytest.approx(device.length)
        assert int(sizes[name]["ng"]) == device.fingers
        assert sizes[name]["m"] == "1"


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(slicer.SizesError, match="does not exist"):
        slicer.netlist(tmp_path / "absent.toml")


def test_garbled_sizes_file_fails():
    print(f"reading {CASES / 'garbled_sizes.toml'}")
    with pytest.raises(slicer.SizesError, match="not valid TOML"):
        slicer.netlist(CASES / "garbled_sizes.toml")


def test_sizes_file_without_devices_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("title = 'no devices'\n")
    with pytest.raises(slicer.SizesError, match="no \\[device.NAME\\] tables"):
        slicer.netlist(path)


def test_missing_device_fails(tmp_path):
    text = SIZES.read_text()
    table = re.search(r"\[device\.M4D\]\n(?:[^\[\n].*\n|\n)*", text).group(0)
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(table, ""))
    with pytest.raises(slicer.SizesError, match="no sizes for M4D"):
        slicer.netlist(path)


def test_unknown_device_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text() + "[device.M9X]\nw = 1.0\nl = 0.13\n")
    with pytest.raises(slicer.SizesError, match="does not have: M9X"):
        slicer.netlist(path)


def test_size_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(with_entry("MB", w="'wide'", l=2.0))
    with pytest.raises(slicer.SizesError, match="device MB"):
        slicer.netlist(path)


@pytest.mark.parametrize("length, accepted", [(0.13, True), (0.129, False), (10.0, True), (10.01, False)])
def test_length_just_inside_and_just_past_the_model_range(tmp_path, length, accepted):
    path = tmp_path / "sizes.toml"
    path.write_text(with_entry("MB", w=2.0, l=length))
    print(f"MB with l = {length} um")
    if accepted:
        assert "l=" + f"{length:g}u" in slicer.netlist(path)
    else:
        with pytest.raises(slicer.SizesError, match="outside the models' range"):
            slicer.netlist(path)


@pytest.mark.parametrize("width, fingers, accepted", [(0.15, 1, True), (0.28, 2, False), (10.0, 1, True), (20.2, 2, False)])
def test_finger_width_just_inside_and_just_past_the_range(tmp_path, width, fingers, accepted):
    path = tmp_path / "sizes.toml"
    path.write_text(with_entry("MB", w=width, l=2.0, ng=fingers))
    print(f"MB with w = {width} um in {fingers} fingers")
    if accepted:
        slicer.netlist(path)
    else:
        with pytest.raises(slicer.SizesError, match="finger width"):
            slicer.netlist(path)


def test_zero_fingers_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(with_entry("MB", w=2.0, l=2.0, ng=0))
    with pytest.raises(slicer.SizesError, match="are not sizes"):
        slicer.netlist(path)
