# Transconductor sizing tests

import math
import re
import shutil
from pathlib import Path

import pytest

from suwid import cli, emit, rf_gm
from suwid.sizing import confirm, gmin
from suwid.sizing import spec as specs
from suwid.sizing.ctcomp import SizingError
from suwid.sizing.devices import Tables

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "rf_gm.toml"
LUT = ROOT / "build" / "lut"
BUILD = ROOT / "build" / "rf_gm"
TT = specs.Corner("tt", "tt", 1.2, 27)


def tables() -> Tables:
    if not (LUT / "mismatch.toml").is_file():
        pytest.fail(f"{LUT} holds no tables and fit; run make lut first")
    return Tables(LUT)


def spec_copy(tmp_path: Path, text: str) -> Path:
    """A spec file in tmp_path beside a copy of the limits table that it names."""
    shutil.copy(ROOT / "signoff" / "rf_gm.limits.toml", tmp_path / "rf_gm.limits.toml")
    target = tmp_path / "rf_gm.toml"
    target.write_text(text.replace('limits = "../signoff/rf_gm.limits.toml"', 'limits = "rf_gm.limits.toml"'))
    return target


def built(name: str) -> Path:
    path = BUILD / name
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run make views first")
    return path


# Spec file
@pytest.mark.parametrize("case, message", [
    ("missing", "does not exist"),
    ("garbled", "is not valid TOML"),
    ("no_limits", "names no limits table"),
    ("nokit", "'nokit' is not supported"),
    ("topology", "is for topology"),
])
def test_bad_spec_fails_with_a_clear_message(tmp_path, case, message):
    print(f"gmin spec case {case}")
    text = SPEC.read_text()
    path = spec_copy(tmp_path, text)
    if case == "missing":
        path = tmp_path / "absent.toml"
    elif case == "garbled":
        path.write_text(text.replace("[stack]", "[stack"))
    elif case == "no_limits":
        path.write_text(re.sub(r"^limits = .*$", "", path.read_text(), flags=re.M))
    elif case == "nokit":
        path.write_text(path.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    elif case == "topology":
        path.write_text(path.read_text().replace('topology = "gmin"', 'topology = "ctcomp"'))
    with pytest.raises(specs.SpecError, match=message):
        specs.read(path, "gmin")


def test_command_reports_a_bad_spec(tmp_path, capsys):
    print("suwid size gmin with a spec that does not exist")
    status = cli.main(["size", "gmin", "--spec", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err


def test_fixed_device_that_rf_gm_lacks_fails(tmp_path):
    print("spec with a [fixed] entry for a device that rf_gm does not have")
    path = spec_copy(tmp_path, SPEC.read_text().replace("CD = [25.0, 25.0]", "CD = [25.0, 25.0]\nMX9 = [1.0, 0.13]"))
    sizing = gmin.Gmin(specs.read(path, "gmin"), tables())
    with pytest.raises(specs.SpecError, match="MX9, which rf_gm does not have"):
        sizing.sizes(4, {name: 0.13 for name in gmin.STACK})


# Headroom of the stack
def side(spare: float) -> gmin.Side:
    return gmin.Side("PMOS", "ss, -40 C, 1.14 V", 0.54, {"M4": 0.25, "M3": 0.54 - 0.25 - spare}, 0.03)


def test_side_just_inside_and_just_past_its_margin():
    print("PMOS side with 1 mV more and 1 mV less than its margin spare")
    gmin.check_sides([side(0.031)])
    with pytest.raises(SizingError, match=r"PMOS side at ss, -40 C, 1.14 V: 0.540 V .* 0.029 V spare, 0.03 V needed"):
        gmin.check_sides([side(0.029)])


@pytest.mark.parametrize("order", ["short first", "short last"])
def test_every_short_side_is_named(order):
    print(f"two sides, one short, {order}")
    sides = [side(0.02), side(0.05)] if order == "short first" else [side(0.05), side(0.02)]
    with pytest.raises(SizingError) as error:
        gmin.check_sides(sides)
    assert str(error.value).count("spare") == 1
    assert "0.020 V spare" in str(error.value)


@pytest.mark.parametrize("offset, fits", [(-0.001, True), (0.001, False)])
def test_table_headroom_check_just_inside_and_just_past(tmp_path, offset, fits):
    sizing = gmin.Gmin(specs.read(SPEC, "gmin"), tables())
    sizes = sizing.sizes(4, {name: 0.13 for name in gmin.STACK})
    least = min(item.spare for item in sizing.sides(sizes))
    print(f"least spare {least:.4f} V from the tables, margin set {offset:+.3f} V from it")
    path = spec_copy(tmp_path, re.sub(r"^side_v = .*$", f"side_v = {least + offset:.6f}", SPEC.read_text(), flags=re.M))
    tight = gmin.Gmin(specs.read(path, "gmin"), tables())
    if fits:
        gmin.check_sides(tight.sides(sizes))
    else:
        with pytest.raises(SizingError, match="the stack does not fit"):
            gmin.check_sides(tight.sides(sizes))


# Worst corners
@pytest.mark.parametrize("values", [[(2.3, "tt"), (2.1, "ss_hot")], [(2.1, "ss_hot"), (2.3, "tt")]])
def test_least_and_greatest_pick_by_value_in_either_order(values):
    print(f"figures {values}")
    assert gmin.least(values) == (2.1, "ss_hot")
    assert gmin.greatest(values) == (2.3, "tt")


def test_least_of_nothing_fails():
    with pytest.raises(SizingError, match="no figure"):
        gmin.least([])


def run(corner: str, vdd: float, **figures) -> confirm.Run:
    return confirm.Run(specs.Corner(corner, "ss", 1.2, 125), vdd, 10e-6, 0.6, figures)


@pytest.mark.parametrize("swap", [False, True])
def test_gate_takes_the_worst_run_in_either_order(swap):
    runs = [run("ff_hot", 1.14, gm_ms=2.05, idd_half_ua=110.0), run("tt", 1.26, gm_ms=2.4, idd_half_ua=113.0)]
    runs = runs[::-1] if swap else runs
    print(f"runs in order {[item.corner.name for item in runs]}")
    low = gmin.gate(runs, "gm_ms", 2.1, upper=False)
    high = gmin.gate(runs, "idd_half_ua", 114.0, upper=True)
    assert (low.worst, low.where, low.met) == (2.05, "ff_hot, 1.14 V", False)
    assert (high.worst, high.where, high.met) == (113.0, "tt, 1.26 V", True)


@pytest.mark.parametrize("value, upper, met", [(2.1 - 1e-6, False, False), (2.1 + 1e-6, False, True),
                                               (114 + 1e-6, True, False), (114 - 1e-6, True, True)])
def test_gate_just_inside_and_just_past_its_bound(value, upper, met):
    bound = 114 if upper else 2.1
    print(f"{value} against {'at most' if upper else 'at least'} {bound}")
    assert gmin.gate([run("tt", 1.2, figure=value)], "figure", bound, upper).met == met


def test_gate_without_a_figure_fails():
    with pytest.raises(SizingError, match="no figure"):
        gmin.gate([run("tt", 1.2, other=1.0)], "gm_ms", 2.1, upper=False)


# Sized unit in build/rf_gm
def test_written_sizes_read_back_into_the_written_netlist():
    print("sizes.toml against rf_gm.spice")
    assert rf_gm.netlist(built("sizes.toml")).splitlines()[1:] == built("rf_gm.spice").read_text().splitlines()[1:]


def test_hdl21_generator_of_the_sized_unit_is_written_for_rf_gm():
    text = built("rf_gm_hdl21.py").read_text()
    assert "class rf_gm:" in text
    primitives = sum(text.count(f" = {name}(") for name in ("LV_NMOS", "LV_PMOS", "CAP_CMIM", "RHIGH"))
    assert primitives == len(rf_gm.TOPOLOGY)


def test_predicted_gm_against_gm_id_times_current():
    """gm1 + gm4 of a half at tt against the spec's gm/ID of M1 and M4 times the stack current."""
    prediction = specs.read_toml(built("prediction.toml"), "prediction")
    design = specs.read(SPEC, "gmin")
    current = 1e-6 * prediction["current"]["stack_ua"]
    hand = (design.number("stack", "m1_gm_id") + design.number("stack", "m4_gm_id")) * current
    print(f"predicted {prediction['gm']['gm_ms']:.3f} mS, gm/ID times current {1e3 * hand:.3f} mS")
    assert prediction["gm"]["gm_ms"] == pytest.approx(1e3 * hand, rel=0.1)
    assert prediction["gm"]["coupled_ms"] < prediction["gm"]["gm_ms"]


def test_predicted_current_is_the_stack_and_half_the_branches():
    prediction = specs.read_toml(built("prediction.toml"), "prediction")
    design = specs.read(SPEC, "gmin")
    bias = design.section("bias")
    branches = sum(value for key, value in bias.items() if key.endswith("_ua"))
    finger = bias["reference_ua"] / bias["reference_fingers"]
    hand = prediction["current"]["stack_ua"] + (finger + branches) / 2
    print(f"predicted {prediction['current']['supply_ua']} uA, by hand {hand:.2f} uA")
    assert prediction["current"]["supply_ua"] == pytest.approx(hand, abs=0.01)


def test_predicted_offset_against_pelgrom_alone():
    """The offset sigma against the threshold terms of M1 and M4 alone, by hand: the other terms only add."""
    prediction = specs.read_toml(built("prediction.toml"), "prediction")
    fit = specs.read_toml(LUT / "mismatch.toml", "mismatch fit")
    sizes = {device.name: device for device in rf_gm.devices(built("sizes.toml"))}
    stack = 1e-6 * prediction["current"]["stack_ua"]
    design = specs.read(SPEC, "gmin")
    terms = []
    for name, model in (("M1P", "sg13_lv_nmos"), ("M4P", "sg13_lv_pmos")):
        gm_id = design.number("stack", f"{name[:2].lower()}_gm_id")
        area = sizes[name].width * sizes[name].length
        terms.append(gm_id * stack * 1e-3 * fit[model]["a_vt_mv_um"] / math.sqrt(area))
    hand = 1e3 * math.hypot(*terms) / (1e-3 * prediction["gm"]["coupled_ms"])
    print(f"predicted {prediction['offset']['sigma_mv']:.3f} mV, threshold terms alone {hand:.3f} mV")
    assert hand * 0.9 <= prediction["offset"]["sigma_mv"] <= hand * 1.5


def test_rhigh_length_against_the_fitted_resistance():
    """311 kOhm at 0.5 x 96 um is the model's resistance at tt that the spec's sheet and width loss fit."""
    sizing = gmin.Gmin(specs.read(SPEC, "gmin"), tables())
    resistor = sizing.resistor(311e3)
    print(f"311 kOhm drawn as {resistor.w:g} x {resistor.l:g} um")
    assert (resistor.w, resistor.l) == (0.5, 97.0)


def test_resistor_beyond_the_kit_fails():
    sizing = gmin.Gmin(specs.read(SPEC, "gmin"), tables())
    with pytest.raises(SizingError, match="beyond the kit's 1000 um"):
        sizing.resistor(5e6)


def test_hdl21_netlist_of_the_sized_unit_matches(tmp_path):
    """The generator in build/rf_gm, run in the Hdl21 environment, against rf_gm.spice device by device."""
    import subprocess
    python = ROOT / ".venv-hdl21" / "bin" / "python"
    if not python.is_file():
        pytest.fail(f"{python} does not exist; run make hdl21 first")
    target = tmp_path / "hdl21.spice"
    print("running build/rf_gm/rf_gm_hdl21.py")
    done = subprocess.run([str(python), str(built("rf_gm_hdl21.py")), "--out", str(target)], capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert emit.compare_netlists(built("rf_gm.spice").read_text(), target.read_text(), "rf_gm") == []
