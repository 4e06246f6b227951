# RF transconductor netlist writer tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from suwid import kit, rf_gm, spice

CASES = Path(__file__).resolve().parent / "cases"
SIZES = CASES / "rf_gm_sizes.toml"
STAGES = ["logic", "bias", "loop", "header", "half p", "half n"]

OPERATING_POINT = """\
* rf_gm operating point with inputs and outputs held at mid-supply
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include rf_gm.spice

Xgm inp inn outp outn en ibias vdd 0 rf_gm

Vdd vdd 0 1.2
Ven en 0 1.2
Ibias vdd ibias 10u
Vinp inp 0 0.6
Vinn inn 0 0.6
Voutp outp 0 0.6
Voutn outn 0 0.6

.control
op
let outp_current = -i(voutp)
let outn_current = -i(voutn)
let supply_current = -i(vdd)
let header = v(xgm.vh)
let replica = v(xgm.vr)
let reference = v(xgm.vref)
print outp_current outn_current supply_current header replica reference
quit
.endc
.end
"""


def with_entry(name: str, **values) -> str:
    """The case sizes with one device's table replaced."""
    text = SIZES.read_text()
    table = re.search(rf"\[device\.{name}\]\n(?:[^\[\n].*\n|\n)*", text).group(0)
    body = "".join(f"{key} = {value}\n" for key, value in values.items())
    return text.replace(table, f"[device.{name}]\n{body}\n")


def refused(tmp_path: Path, text: str, match: str) -> str:
    """Write the sizes, expect the reader to refuse them with this message and return the message."""
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(rf_gm.SizesError, match=match) as error:
        rf_gm.netlist(path)
    print(f"refused: {error.value}")
    return str(error.value)


def accepted(tmp_path: Path, text: str) -> str:
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return rf_gm.netlist(path)


def test_subcircuit_has_the_port_order_of_the_specification(tmp_path):
    print("writing the netlist of the case sizes")
    target = rf_gm.write_netlist(SIZES, tmp_path)
    lines = target.read_text().rstrip().splitlines()
    assert target == tmp_path / "rf_gm.spice"
    assert lines[0].startswith("* ") and SIZES.name in lines[0]
    assert lines[1].split() == [".subckt", "rf_gm", "inp", "inn", "outp", "outn", "en", "ibias", "vdd", "vss"]
    assert lines[-1] == ".ends rf_gm"


def test_every_device_is_written_once_under_its_stage():
    lines = rf_gm.netlist(SIZES).splitlines()
    cards = [line.split() for line in lines if line.startswith("X")]
    print(f"{len(cards)} device cards")
    assert len(cards) == len(rf_gm.TOPOLOGY) == 47
    assert len({card[0] for card in cards}) == len(cards)
    assert [line[2:] for line in lines[2:] if line.startswith("* ")] == STAGES
    models = {[word for word in card if "=" not in word][-1] for card in cards}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh"}


def test_one_card_of_each_kind():
    cards = {line.split()[0]: line for line in rf_gm.netlist(SIZES).splitlines() if line.startswith("X")}
    print("checking M1P, M4P, C1P, R1P and RR1")
    assert cards["XM1P"] == "XM1P x1p g1p vss vss sg13_lv_nmos w=32u l=0.13u ng=19 m=1"
    assert cards["XM4P"] == "XM4P x4p g4p vh vdd sg13_lv_pmos w=21.5u l=0.13u ng=19 m=1"
    assert cards["XC1P"] == "XC1P inp g1p cap_cmim w=20u l=20u"
    assert cards["XR1P"] == "XR1P ibias g1p vss rhigh w=0.5u l=70u m=1"
    assert cards["XRR1"] == "XRR1 vdd vref vss rhigh w=0.5u l=150u m=1"


def test_topology_nets_fit_each_kind():
    for name, kind, nets, stage in rf_gm.TOPOLOGY:
        nets = nets.split()
        assert len(nets) == len(rf_gm.KINDS[kind].terminals), name
        assert stage in STAGES, name
        if kind == "rhigh":
            assert nets[2] == "vss", name
        if kind in ("nmos", "pmos"):
            assert nets[3] == ("vss" if kind == "nmos" else "vdd"), name
    print(f"{len(rf_gm.TOPOLOGY)} rows fit their kinds")


def test_half_n_mirrors_half_p():
    rows = {row[0]: row for row in rf_gm.TOPOLOGY}
    renamed = {"inp": "inn", "outp": "outn", "g1p": "g1n", "g4p": "g4n", "x4p": "x4n", "x1p": "x1n"}
    print(f"matched halves: {', '.join(f'{first}/{second}' for first, second in rf_gm.HALVES)}")
    assert len(rf_gm.HALVES) == 8
    for first, second in rf_gm.HALVES:
        assert rows[first][1] == rows[second][1]
        assert rows[second][3] == "half n"
        assert [renamed.get(net, net) for net in rows[first][2].split()] == rows[second][2].split()


def test_sizes_of_the_case_reach_the_cards_and_the_halves_match():
    devices = {device.name: device for device in rf_gm.devices(SIZES)}
    for name, device in devices.items():
        card = next(line.split() for line in rf_gm.netlist(SIZES).splitlines() if line.startswith(f"X{name} "))
        parameters = dict(word.split("=") for word in card if "=" in word)
        assert float(parameters["w"].rstrip("u")) == pytest.approx(device.width), name
        assert float(parameters["l"].rstrip("u")) == pytest.approx(device.length), name
        if device.kind in ("nmos", "pmos"):
            assert int(parameters["ng"]) == device.fingers, name
    for first, second in rf_gm.HALVES:
        assert devices[first].sizes == devices[second].sizes


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(rf_gm.SizesError, match="does not exist"):
        rf_gm.netlist(tmp_path / "absent.toml")


def test_garbled_sizes_file_fails():
    print(f"reading {CASES / 'garbled_sizes.toml'}")
    with pytest.raises(rf_gm.SizesError, match="not valid TOML"):
        rf_gm.netlist(CASES / "garbled_sizes.toml")


def test_sizes_file_without_devices_fails(tmp_path):
    refused(tmp_path, "title = 'no devices'\n", r"no \[device.NAME\] tables")


def test_missing_device_fails(tmp_path):
    text = SIZES.read_text()
    table = re.search(r"\[device\.CD\]\n(?:[^\[\n].*\n|\n)*", text).group(0)
    refused(tmp_path, text.replace(table, ""), "gives no sizes for CD$")


def test_unknown_device_fails(tmp_path):
    refused(tmp_path, SIZES.read_text() + "\n[device.M9X]\nw = 1.0\nl = 0.13\nng = 1\n", "rf_gm does not have: M9X$")


@pytest.mark.parametrize("name, values, missing", [
    ("M1R", {"w": 0.9, "l": 0.13}, "ng missing; nmos devices take w, l, ng"),
    ("CC", {"w": 20}, "l missing; cmim devices take w, l"),
    ("RR2", {"l": 60}, "w missing; rhigh devices take w, l"),
])
def test_missing_key_fails(tmp_path, name, values, missing):
    refused(tmp_path, with_entry(name, **values), f"device {name}: {missing}")


def test_unknown_key_fails(tmp_path):
    refused(tmp_path, with_entry("CD", w=25, l=25, ng=2), "device CD: ng not known; cmim devices take w, l")


@pytest.mark.parametrize("values, match", [
    ({"w": "'wide'", "l": 6, "ng": 1}, "w = 'wide' is not a size in um"),
    ({"w": 0.3, "l": 6, "ng": 0}, "ng = 0 is not a whole number of fingers"),
    ({"w": 0.3, "l": 6, "ng": 1.5}, "ng = 1.5 is not a whole number of fingers"),
])
def test_size_that_is_not_a_number_fails(tmp_path, values, match):
    refused(tmp_path, with_entry("MB2", **values), f"device MB2: {re.escape(match)}")


@pytest.mark.parametrize("length, allowed", [(0.13, True), (0.129, False), (10.0, True), (10.01, False)])
def test_mos_length_just_inside_and_just_past_the_model_range(tmp_path, length, allowed):
    print(f"MB2 with l = {length} um")
    text = with_entry("MB2", w=0.3, l=length, ng=1)
    if allowed:
        assert f"l={length:g}u" in accepted(tmp_path, text)
    else:
        message = refused(tmp_path, text, "device MB2: l = ")
        assert message == f"device MB2: l = {length:g} um lies outside the models' range 0.13 to 10 um"


@pytest.mark.parametrize("width, fingers, allowed", [(0.15, 1, True), (0.28, 2, False), (100.0, 10, True),
                                                     (20.2, 2, False)])
def test_mos_finger_width_just_inside_and_just_past_the_range(tmp_path, width, fingers, allowed):
    print(f"M0 with w = {width} um in {fingers} fingers")
    text = with_entry("M0", w=width, l=0.13, ng=fingers)
    if allowed:
        accepted(tmp_path, text)
    else:
        message = f"device M0: finger width = {width / fingers:g} um lies outside the models' range 0.15 to 10 um"
        refused(tmp_path, text, re.escape(message))


@pytest.mark.parametrize("width, length, allowed", [(7.0, 75.0, True), (6.99, 20.0, False), (20.0, 75.01, False)])
def test_cmim_side_just_inside_and_just_past_the_range(tmp_path, width, length, allowed):
    print(f"CC with w = {width} um and l = {length} um")
    text = with_entry("CC", w=width, l=length)
    if allowed:
        assert f"XCC vr vg0 cap_cmim w={width:g}u l={length:g}u" in accepted(tmp_path, text)
    else:
        key, setting = ("w", width) if width < 7 else ("l", length)
        refused(tmp_path, text, re.escape(f"device CC: {key} = {setting:g} um lies outside the cmim side range 7 to 75 um"))


@pytest.mark.parametrize("width, length, match", [
    (0.5, 0.96, None),
    (0.49, 60.0, "w = 0.49 um lies outside the rhigh width range 0.5 to 1000 um"),
    (0.5, 0.95, "l = 0.95 um lies outside the rhigh length range 0.96 to 1000 um"),
    (0.5, 1000.1, "l = 1000.1 um lies outside the rhigh length range 0.96 to 1000 um"),
])
def test_rhigh_size_just_inside_and_just_past_the_range(tmp_path, width, length, match):
    print(f"RR1 with w = {width} um and l = {length} um")
    text = with_entry("RR1", w=width, l=length)
    if match is None:
        assert f"XRR1 vdd vref vss rhigh w={width:g}u l={length:g}u m=1" in accepted(tmp_path, text)
    else:
        refused(tmp_path, text, f"device RR1: {re.escape(match)}")


@pytest.mark.parametrize("changed", ["M1P", "M1N"])
def test_unequal_mos_halves_fail_in_either_order(tmp_path, changed):
    message = refused(tmp_path, with_entry(changed, w=33, l=0.13, ng=19), "devices M1P and M1N must have equal sizes")
    wider = "32 and 33" if changed == "M1N" else "33 and 32"
    assert f"w = {wider} um" in message


@pytest.mark.parametrize("changed, values", [("C4P", {"w": 16, "l": 17}), ("C4N", {"w": 16, "l": 17}),
                                             ("R1N", {"w": 0.5, "l": 71}), ("M4P", {"w": 20, "l": 0.13, "ng": 5})])
def test_unequal_passive_and_finger_halves_fail(tmp_path, changed, values):
    first = changed[:-1] + "P"
    refused(tmp_path, with_entry(changed, **values), f"devices {first} and {first[:-1]}N must have equal sizes")


def test_case_netlist_finds_its_operating_point_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the operating point of rf_gm cannot be checked")
    models = kit.models()
    osdi = kit.root() / "libs.tech" / "ngspice" / "osdi"
    for library in ("psp103.osdi", "r3_cmc.osdi"):
        assert (osdi / library).is_file(), f"{osdi / library} does not exist"

    # Write the netlist, the deck and a .spiceinit that loads PSP and the resistor model
    rf_gm.write_netlist(SIZES, tmp_path)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi / 'psp103.osdi'}'\n"
                                         f"osdi '{osdi / 'r3_cmc.osdi'}'\n")
    (tmp_path / "op.sp").write_text(OPERATING_POINT.format(models=models))

    # Run the operating point
    print(f"running ngspice on {tmp_path / 'op.sp'}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=300)
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*Error", line)]
    assert done.returncode == 0 and not errors, errors or output[-2000:]

    # Read the figures and check the outputs
    figures, garbled = spice.printed(output)
    assert not garbled, garbled
    for name in ("outp_current", "outn_current", "supply_current", "header", "replica", "reference"):
        assert len(figures.get(name, [])) == 1, f"{name} was not printed once:\n{output[-2000:]}"
        print(f"{name} = {figures[name][0]:.4g}")
    assert abs(figures["outp_current"][0]) < 10e-6
    assert abs(figures["outn_current"][0]) < 10e-6
