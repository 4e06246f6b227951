# Hdl21 generator tests

import dataclasses
import subprocess
from pathlib import Path

import pytest

from suwid import emit, rf_gm, slicer

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "tests" / "cases" / "slicer_sizes.toml"
RF_GM_SIZES = ROOT / "tests" / "cases" / "rf_gm_sizes.toml"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"

CONTINUED = """\
* the reference cards of MB and M1A, written over continuation lines, in upper case and other units
.SUBCKT slicer
+ INP INN OUT EN IBIAS VDD VSS
XMB IBIAS IBIAS
* a comment between the lines of one card
+ VSS VSS SG13_LV_NMOS
+ W = 2.0U L='1e-06' NG=2
XM1A O1N INP TAIL1
+ VSS sg13_lv_nmos w=6e-05 l=0.6u ng='6' m=1.0
.ENDS
"""


def run_generator(devices: list[emit.Device], folder: Path, block: emit.Block = emit.SLICER,
                  sizes: Path = SIZES) -> str:
    """Write the block's generator for these devices, run it in the Hdl21 environment and return the SPICE it writes."""
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"{HDL21_PYTHON} does not exist; run `make hdl21` to create the Hdl21 environment")
    script = emit.write_hdl21(devices, folder, sizes.name, block)
    assert script.name == f"{block.name}_hdl21.py"
    target = folder / f"{block.name}_hdl21.spice"
    done = subprocess.run([str(HDL21_PYTHON), str(script), "--out", str(target)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return target.read_text()


def replaced(devices: list[emit.Device], name: str, **changes) -> list[emit.Device]:
    return [dataclasses.replace(device, **changes) if device.name == name else device for device in devices]


@pytest.fixture(scope="module")
def reference() -> str:
    return slicer.netlist(SIZES)


@pytest.fixture(scope="module")
def hdl21_netlist(tmp_path_factory) -> str:
    print("running the generator of the test sizes in the Hdl21 environment")
    return run_generator(slicer.devices(SIZES), tmp_path_factory.mktemp("hdl21"))


def test_generator_header_and_one_line_per_device(tmp_path):
    devices = slicer.devices(SIZES)
    text = emit.write_hdl21(devices, tmp_path, SIZES.name).read_text()
    lines = text.splitlines()
    print(f"checking the header and device lines of {len(lines)} lines")
    assert "suwid size" in lines[0] and SIZES.name in lines[0]
    assert "do not edit" in lines[1]
    for device in devices:
        assert sum(line.strip().startswith(f"{device.name} = ") for line in lines) == 1, device.name
    module = text.split("\ndef main")[0].splitlines()
    titles = [line.strip() for line in module if line.startswith("    # ")]
    assert titles == ["# ports", "# bias mirror", "# A1 input stage", "# A2 with cross-coupled load and keep-alive sinks",
                      "# differential to single-ended stage", "# common-source stage",
                      "# enable inverter, inverter and NOR(x5, en_b)"]
    compile(text, "slicer_hdl21.py", "exec")


def test_hdl21_netlist_matches_the_netlist_writer(reference, hdl21_netlist):
    print("comparing the Hdl21 netlist with slicer.netlist device by device")
    ports, devices = emit.subcircuit(hdl21_netlist)
    assert ports == list(slicer.PORTS)
    assert len(devices) == len(slicer.TOPOLOGY)
    assert {card.model for card in devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert emit.compare_netlists(reference, hdl21_netlist) == []


def test_parser_reads_continuation_lines_units_and_case(reference):
    print("reading cards over continuation lines with units 1u, 1e-06 and 1.0U")
    ports, devices = emit.subcircuit(CONTINUED)
    assert ports == list(slicer.PORTS)
    assert devices["mb"] == emit.Card("mb", "sg13_lv_nmos", ("ibias", "ibias", "vss", "vss"),
                                      {"w": 2e-6, "l": 1e-6, "ng": 2.0})
    differences = emit.compare_netlists(reference, CONTINUED)
    assert differences and all(line.endswith("missing from the Hdl21 netlist") for line in differences)
    assert not any(line.startswith(("MB:", "M1A:")) for line in differences)


def test_renamed_ports_map_by_position(reference, hdl21_netlist):
    print("renaming the port vss to gnd in the Hdl21 netlist")
    renamed = hdl21_netlist.replace(" vss", " gnd")
    assert emit.compare_netlists(reference, renamed) == []


FAULTS = {
    "wider M1A": lambda devices: replaced(devices, "M1A", width=61.0),
    "longer M2XA": lambda devices: replaced(devices, "M2XA", length=0.8),
    "more fingers on M3T": lambda devices: replaced(devices, "M3T", fingers=4),
    "inputs of A1 swapped": lambda devices: replaced(replaced(devices, "M1A", gate="inn"), "M1B", gate="inp"),
    "drain and source of M4N swapped": lambda devices: replaced(devices, "M4N", drain="t4", source="x4"),
    "missing MRN2": lambda devices: [device for device in devices if device.name != "MRN2"],
    "extra MX": lambda devices: devices + [dataclasses.replace(devices[0], name="MX", drain="nx")],
}
EXPECTED = {
    "wider M1A": "M1A: w = 6.1e-05 in the Hdl21 netlist, 6e-05 in the reference",
    "longer M2XA": "M2XA: l = 8e-07 in the Hdl21 netlist, 7.5e-07 in the reference",
    "more fingers on M3T": "M3T: ng = 4 in the Hdl21 netlist, 5 in the reference",
    "inputs of A1 swapped": "M1B: gate on inp in the Hdl21 netlist, on inn in the reference",
    "drain and source of M4N swapped": "M4N: drain on t4 in the Hdl21 netlist, on x4 in the reference",
    "missing MRN2": "MRN2: missing from the Hdl21 netlist",
    "extra MX": "MX: only in the Hdl21 netlist",
}


@pytest.mark.parametrize("fault", FAULTS)
def test_comparison_catches_a_fault(fault, reference, tmp_path):
    print(f"planting the fault: {fault}")
    faulty = run_generator(FAULTS[fault](slicer.devices(SIZES)), tmp_path)
    differences = emit.compare_netlists(reference, faulty)
    print("\n".join(differences))
    assert EXPECTED[fault] in differences


GARBLED = [
    "",
    "this is no netlist\n",
    ".subckt other a b\nx1 a b a a sg13_lv_nmos w=1u l=1u\n.ends\n",
    ".subckt slicer inp inn\nxm1 inp inn inp inn sg13_lv_nmos w=1u l=1u\n",
    ".subckt slicer inp inn\nxm1 inp inn inp inn sg13_lv_nmos w=wide l=1u\n.ends\n",
    "+ inp inn\n.subckt slicer\n.ends\n",
]


@pytest.mark.parametrize("garbled", GARBLED)
def test_garbled_netlist_fails(garbled, reference):
    print(f"reading the garbled netlist {garbled[:30]!r}")
    with pytest.raises(emit.NetlistError):
        emit.compare_netlists(reference, garbled)
    with pytest.raises(emit.NetlistError):
        emit.compare_netlists(garbled, reference)


# RF transconductor, with all four kinds of device

@pytest.fixture(scope="module")
def rf_gm_reference() -> str:
    return rf_gm.netlist(RF_GM_SIZES)


@pytest.fixture(scope="module")
def rf_gm_hdl21_netlist(tmp_path_factory) -> str:
    print("running the rf_gm generator of the case sizes in the Hdl21 environment")
    return run_generator(rf_gm.devices(RF_GM_SIZES), tmp_path_factory.mktemp("rf_gm_hdl21"), emit.RF_GM, RF_GM_SIZES)


def test_rf_gm_generator_header_groups_and_primitives(tmp_path):
    devices = rf_gm.devices(RF_GM_SIZES)
    text = emit.write_hdl21(devices, tmp_path, RF_GM_SIZES.name, emit.RF_GM).read_text()
    lines = text.splitlines()
    print(f"checking the header and device lines of {len(lines)} lines")
    assert "suwid size" in lines[0] and RF_GM_SIZES.name in lines[0]
    assert "from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, RHIGH" in lines
    assert "class rf_gm:" in text
    for device in devices:
        assert sum(line.strip().startswith(f"{device.name} = ") for line in lines) == 1, device.name
    assert "    C1P = CAP_CMIM(IhpCapParams(w=20 * µ, l=20 * µ, m=1))(p=inp, n=g1p)" in lines
    assert "    R1P = RHIGH(IhpResParams(w=0.5 * µ, l=70 * µ, m=1))(p=ibias, n=g1p, b=vss)" in lines
    module = text.split("\ndef main")[0].splitlines()
    titles = [line.strip()[2:] for line in module if line.startswith("    # ")]
    assert titles == ["ports", *emit.RF_GM.group_titles.values()]
    compile(text, "rf_gm_hdl21.py", "exec")


def test_rf_gm_hdl21_netlist_matches_the_netlist_writer(rf_gm_reference, rf_gm_hdl21_netlist):
    print("comparing the rf_gm Hdl21 netlist with rf_gm.netlist device by device")
    ports, devices = emit.subcircuit(rf_gm_hdl21_netlist, "rf_gm")
    assert ports == list(rf_gm.PORTS)
    assert len(devices) == len(rf_gm.TOPOLOGY)
    assert {card.model for card in devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh"}
    assert devices["c1p"].parameters == pytest.approx({"w": 20e-6, "l": 20e-6, "m": 1.0}, rel=1e-9)
    assert devices["r1p"].nets == ("ibias", "g1p", "vss")
    assert emit.compare_netlists(rf_gm_reference, rf_gm_hdl21_netlist, "rf_gm") == []


# Faults in distinct devices, planted together so the generator runs once
RF_GM_FAULTS = {
    "wider C1P": (lambda devices: replaced(devices, "C1P", width=21.0), "C1P: w = 2.1e-05 in the Hdl21 netlist, 2e-05 in the reference"),
    "longer CD": (lambda devices: replaced(devices, "CD", length=26.0), "CD: l = 2.6e-05 in the Hdl21 netlist, 2.5e-05 in the reference"),
    "wider R4N": (lambda devices: replaced(devices, "R4N", width=0.6), "R4N: w = 6e-07 in the Hdl21 netlist, 5e-07 in the reference"),
    "longer RR1": (lambda devices: replaced(devices, "RR1", length=151.0), "RR1: l = 0.000151 in the Hdl21 netlist, 0.00015 in the reference"),
    "wider M1P": (lambda devices: replaced(devices, "M1P", width=32.5), "M1P: w = 3.25e-05 in the Hdl21 netlist, 3.2e-05 in the reference"),
    "more fingers on M0": (lambda devices: replaced(devices, "M0", fingers=40), "M0: ng = 40 in the Hdl21 netlist, 38 in the reference"),
    "plates of C4N swapped": (lambda devices: replaced(devices, "C4N", nets=("g4n", "inn")), "C4N: plus on g4n in the Hdl21 netlist, on inn in the reference"),
    "bulk of R1P on vdd": (lambda devices: replaced(devices, "R1P", nets=("ibias", "g1p", "vdd")), "R1P: bulk on vdd in the Hdl21 netlist, on vss in the reference"),
    "missing CC": (lambda devices: [device for device in devices if device.name != "CC"], "CC: missing from the Hdl21 netlist"),
}


@pytest.fixture(scope="module")
def rf_gm_faulty(rf_gm_reference, tmp_path_factory) -> list[str]:
    devices = rf_gm.devices(RF_GM_SIZES)
    for fault, (plant, _) in RF_GM_FAULTS.items():
        print(f"planting the fault: {fault}")
        devices = plant(devices)
    faulty = run_generator(devices, tmp_path_factory.mktemp("rf_gm_faulty"), emit.RF_GM, RF_GM_SIZES)
    differences = emit.compare_netlists(rf_gm_reference, faulty, "rf_gm")
    print("\n".join(differences))
    return differences


@pytest.mark.parametrize("fault", RF_GM_FAULTS)
def test_rf_gm_comparison_catches_a_fault(fault, rf_gm_faulty):
    print(f"looking for the fault: {fault}")
    assert RF_GM_FAULTS[fault][1] in rf_gm_faulty


def test_rf_gm_comparison_reports_only_the_faulty_devices(rf_gm_faulty):
    print(f"{len(rf_gm_faulty)} differences for {len(RF_GM_FAULTS)} faults")
    faulty = {expected.split(":")[0] for _, expected in RF_GM_FAULTS.values()}
    assert {line.split(":")[0] for line in rf_gm_faulty} == faulty
    assert "C4N: minus on inn in the Hdl21 netlist, on g4n in the reference" in rf_gm_faulty
