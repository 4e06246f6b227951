# gm/ID table tests

import math
import re
from pathlib import Path

import numpy as np
import pytest

from suwid import kit, lut, spice

DEVICE = "sg13_lv_nmos"
LENGTHS = (0.13, 1.0)
VSB = (0.0, 0.3)


@pytest.fixture(scope="module")
def table(tmp_path_factory) -> lut.Table:
    """A small table of the NMOS device at tt and 27 C, swept by the same code as the full build."""
    folder = tmp_path_factory.mktemp("lut")
    print(f"sweeping {DEVICE} at tt, L = {LENGTHS}, VSB = {VSB}")
    path = lut.write(DEVICE, "typ", folder, folder / "run", lengths=LENGTHS, vsb=VSB, temperatures=(27,))
    return lut.Table(path)


def operating_point(length: float, vgs: float, vds: float, vsb: float, folder: Path) -> dict[str, float]:
    """A fresh ngspice operating point of the swept device, with an AC run for its gate and drain capacitance."""
    frequency = 1e6
    deck = "\n".join([
        "* operating point and capacitance of one device",
        f".lib {kit.models() / 'cornerMOSlv.lib'} mos_tt",
        f"Vg g 0 dc {vgs} ac 1", f"Vd d 0 dc {vds}", f"Vb b 0 {-vsb}",
        f"X1 d g 0 b {DEVICE} w={lut.WIDTH:g}u l={length:g}u ng={lut.FINGERS}",
        ".control", "op",
        *(f"print @n.x1.n{DEVICE}[{name}]" for name in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")),
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let cgate = -imag(i(Vg))/(2*pi*{frequency:g})", "print cgate",
        "alter Vg ac 0", "alter Vd ac 1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let cdrain = -imag(i(Vd))/(2*pi*{frequency:g})", "print cdrain",
        "quit", ".endc", ".end", ""])
    output = spice.run(deck, folder, "point")
    found = {}
    for name, value in re.findall(r"^(?:@n\.x1\.n\w+\[)?(\w+)\]?\s*=\s*(\S+)$", output, re.M):
        found[name] = float(value)
    return found


def test_grid_point_matches_a_fresh_operating_point(table, tmp_path):
    print("checking the table at a grid point against a fresh operating point")
    fresh = operating_point(1.0, 0.6, 0.6, 0.3, tmp_path)
    for name in ("ids", "gm", "gds", "cgg"):
        stored = float(table.raw(name, 1.0, 0.6, 0.6, 0.3, 27)[0])
        print(f"  {name}: table {stored:.5g}, fresh {fresh[name]:.5g}")
        assert stored == pytest.approx(fresh[name], rel=0.01)


@pytest.mark.parametrize("vgs", (0.2125, 0.4125))
def test_point_between_grid_points_matches_a_fresh_operating_point(table, tmp_path, vgs):
    print(f"checking the table between grid points, at VGS = {vgs} V, against a fresh operating point")
    fresh = operating_point(1.0, vgs, 0.625, 0.0, tmp_path)
    for name in ("ids", "gm", "gds"):
        stored = float(table.raw(name, 1.0, vgs, 0.625, 0.0, 27)[0])
        print(f"  {name}: table {stored:.5g}, fresh {fresh[name]:.5g}")
        assert stored == pytest.approx(fresh[name], rel=0.03)


@pytest.mark.parametrize("length", LENGTHS)
def test_total_capacitances_match_an_ac_measurement(table, tmp_path, length):
    print(f"checking gate and drain capacitance at L = {length} um against an AC run")
    fresh = operating_point(length, 0.6, 0.6, 0.0, tmp_path)
    point = table.at_vgs(length, 0.6, 0.6)
    gate, drain = point.cgg_w * lut.WIDTH, point.cdd_w * lut.WIDTH
    print(f"  gate: table {gate:.4g} F, AC {fresh['cgate']:.4g} F; intrinsic cgg alone {fresh['cgg']:.4g} F")
    print(f"  drain: table {drain:.4g} F, AC {fresh['cdrain']:.4g} F")
    assert gate == pytest.approx(fresh["cgate"], rel=0.10)
    assert drain == pytest.approx(fresh["cdrain"], rel=0.10)


def test_transit_frequency_matches_a_hand_calculation(table, tmp_path):
    print("checking fT at one point against gm / (2 pi Cgg) from the AC run")
    fresh = operating_point(0.13, 0.6, 0.6, 0.0, tmp_path)
    by_hand = fresh["gm"] / (2 * math.pi * fresh["cgate"])
    point = table.at_vgs(0.13, 0.6, 0.6)
    print(f"  table {point.ft / 1e9:.2f} GHz, by hand {by_hand / 1e9:.2f} GHz")
    assert point.ft == pytest.approx(by_hand, rel=0.10)


def test_gm_id_look_up_returns_that_gm_id(table):
    print("checking that a look-up at a gm/ID lands on that gm/ID")
    for target in (8.0, 15.0, 22.0):
        point = table.at_gm_id(target, 1.0, 0.6)
        print(f"  gm/ID {target}: VGS {point.vgs:.3f} V, gm/ID {point.gm_id:.3f}")
        assert point.gm_id == pytest.approx(target, rel=0.02)
    assert table.at_gm_id(8.0, 1.0, 0.6).vgs > table.at_gm_id(15.0, 1.0, 0.6).vgs


def test_single_point_look_up_equals_the_vector_one(table):
    print("checking one point against the same point among others, in weak inversion, strong inversion and at VDS = 0")
    gates = [0.05, 0.2125, 0.7, 1.1]
    for quantity in ("ids", "gm", "gds", "cgg"):
        for vds in (0.0, 0.6):
            vector = table.raw(quantity, 0.5, gates, vds, 0.1, 27)
            single = [float(table.raw(quantity, 0.5, gate, vds, 0.1, 27)[0]) for gate in gates]
            assert single == pytest.approx(vector.tolist(), rel=1e-12)


def test_unreachable_gm_id_fails_with_the_reachable_range(table):
    with pytest.raises(lut.LutError, match=r"gm/ID = 60 /V lies outside the reachable"):
        table.at_gm_id(60.0, 1.0, 0.6)


@pytest.mark.parametrize("axis, inside, outside", [
    ("l", (0.13, 1.0), (0.129, 1.001)),
    ("vgs", (0.0, 1.2), (-0.001, 1.201)),
    ("vds", (0.0, 1.2), (-0.001, 1.201)),
    ("vsb", (0.0, 0.3), (-0.001, 0.301)),
])
def test_look_ups_just_inside_and_just_past_each_axis_end(table, axis, inside, outside):
    print(f"checking {axis} just inside {inside} and just past {outside}")
    bias = {"length": 0.5, "vgs": 0.6, "vds": 0.6, "vsb": 0.1}
    name = {"l": "length"}.get(axis, axis)
    for value in inside:
        table.raw("ids", **{**bias, name: value}, temp=27)
    for value in outside:
        with pytest.raises(lut.LutError, match=rf"{axis} = {value:g} lies outside"):
            table.raw("ids", **{**bias, name: value}, temp=27)


def test_temperature_off_the_table_fails(table):
    with pytest.raises(lut.LutError, match="temp = 85 C is not one of"):
        table.at_vgs(1.0, 0.6, 0.6, temp=85)


def test_junction_capacitance_follows_the_kit_areas():
    print("checking the drain and source areas per width that the kit's subcircuit gives")
    assert lut.drain_area(2) == pytest.approx(0.19)
    assert lut.drain_area(1) == pytest.approx(0.34)
    assert lut.source_area(2) == pytest.approx(0.34)
    assert lut.source_area(4) == pytest.approx((0.68 + 0.38) / 4)
    assert lut.drain_area(3) < lut.drain_area(1)


def test_wrong_device_fails(tmp_path):
    with pytest.raises(kit.KitError, match="'sg13_hv_nmos' is not one of"):
        lut.write("sg13_hv_nmos", "typ", tmp_path, tmp_path / "run")
    assert not list(tmp_path.rglob("*.npz"))


def test_wrong_corner_fails(tmp_path):
    with pytest.raises(kit.KitError, match="corner 'medium' is not one of"):
        lut.write(DEVICE, "medium", tmp_path, tmp_path / "run")


def test_other_kit_name_fails():
    with pytest.raises(kit.KitError, match="'nokit' is not supported"):
        kit.root("nokit")


def test_unset_pdk_root_fails_and_leaves_no_table(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        lut.write(DEVICE, "typ", tmp_path, tmp_path / "run", lengths=LENGTHS, vsb=VSB, temperatures=(27,))
    assert not list(tmp_path.rglob("*.npz"))


def test_truncated_raw_file_fails(tmp_path):
    print("checking that a raw file cut short is refused")
    source = sweep_raw(tmp_path)
    content = source.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[: len(content) - 100])
    with pytest.raises(spice.SpiceError, match="is cut short"):
        spice.read_raw(cut)


def test_garbled_raw_file_fails(tmp_path):
    print("checking that a raw file without its counts or binary section is refused")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: many\nNo. Points: 3\nFlags: real\nVariables:\nBinary:\n" + bytes(48))
    with pytest.raises(spice.SpiceError, match="no readable variable and point counts"):
        spice.read_raw(garbled)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n 0 1.0\n")
    with pytest.raises(spice.SpiceError, match="no binary section"):
        spice.read_raw(text)
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.read_raw(tmp_path / "missing.raw")
    unlisted = tmp_path / "unlisted.raw"
    unlisted.write_bytes(b"Title: x\nNo. Variables: 1\nNo. Points: 1\nFlags: real\nBinary:\n" + bytes(8))
    with pytest.raises(spice.SpiceError, match="no variable list"):
        spice.read_raw(unlisted)
    nameless = tmp_path / "nameless.raw"
    nameless.write_bytes(b"Title: x\nNo. Variables: 1\nNo. Points: 1\nFlags: real\nVariables:\n\t0\nBinary:\n" + bytes(8))
    with pytest.raises(spice.SpiceError, match="variable line without a name"):
        spice.read_raw(nameless)


def test_failed_sweep_leaves_no_table(monkeypatch, tmp_path):
    print("checking that a sweep whose raw file is cut short writes no table")
    original = spice.run

    def cut_short(deck, folder, name="run"):
        output = original(deck, folder, name)
        for path in Path(folder).glob("sweep_*.raw"):
            path.write_bytes(path.read_bytes()[:-64])
        return output

    monkeypatch.setattr(spice, "run", cut_short)
    with pytest.raises(spice.SpiceError, match="cut short"):
        lut.write(DEVICE, "typ", tmp_path, tmp_path / "run", lengths=(1.0,), vsb=(0.0,), temperatures=(27,))
    assert not list(tmp_path.glob(f"{DEVICE}/*.npz"))


def sweep_raw(folder: Path) -> Path:
    deck = "\n".join(["* tiny sweep", f".lib {kit.models() / 'cornerMOSlv.lib'} mos_tt", "Vg g 0 0", "Vd d 0 0.6",
                      f"X1 d g 0 0 {DEVICE} w=1u l=1u", ".control", "set filetype=binary", "dc Vg 0 1 0.1",
                      "write tiny.raw", "quit", ".endc", ".end", ""])
    spice.run(deck, folder, "tiny")
    raw = spice.read_raw(folder / "tiny.raw")
    assert raw.data.shape[0] == 11 and np.all(np.isfinite(raw.data))
    return folder / "tiny.raw"


def test_command_with_a_wrong_device_fails(tmp_path, capsys):
    from suwid import cli
    assert cli.main(["lut", "--device", "nokit_nmos", "--corners", "typ", "--out", str(tmp_path)]) == 1
    assert "'nokit_nmos' is not one of" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.npz"))


def test_command_writes_a_table_and_its_plot(tmp_path):
    from suwid import cli
    print("running suwid lut for the NMOS device at tt")
    assert cli.main(["lut", "--device", DEVICE, "--corners", "tt", "--out", str(tmp_path), "--jobs", "1"]) == 0
    table = lut.load(DEVICE, "typ", tmp_path)
    assert table.values["ids"].shape == (3, 12, 10, 25, 49)
    assert table.meta["models"] and table.meta["ngspice"].startswith("ngspice-")
    assert (tmp_path / DEVICE / "tt.png").stat().st_size > 10000
