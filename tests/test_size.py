# Slicer sizing tests

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from suwid import cli, emit, slicer, spice
from suwid.sizing import confirm, ctcomp, report
from suwid.sizing import spec as specs
from suwid.sizing.devices import Tables

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPEC = ROOT / "specs" / "slicer.toml"
LUT = ROOT / "build" / "lut"
HAND = CASES / "slicer_sizes.toml"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


def tables() -> Tables:
    if not (LUT / "mismatch.toml").is_file():
        pytest.fail(f"{LUT} holds no tables and fit; run make lut first")
    return Tables(LUT)


def hand_slicer(design: specs.Spec) -> ctcomp.Slicer:
    sizes = {device.name: ctcomp.Size(device.width, device.length, device.fingers) for device in slicer.devices(HAND)}
    return ctcomp.Slicer(design, tables(), sizes)


def spec_copy(tmp_path: Path, text: str) -> Path:
    """A spec file in tmp_path beside a copy of the limits table that it names."""
    shutil.copy(ROOT / "signoff" / "slicer.limits.toml", tmp_path / "slicer.limits.toml")
    target = tmp_path / "slicer.toml"
    target.write_text(text.replace('limits = "../signoff/slicer.limits.toml"', 'limits = "slicer.limits.toml"'))
    return target


# Spec files
def test_spec_reads_limits_and_inputs():
    print("reading specs/slicer.toml")
    design = specs.read(SPEC, "ctcomp")
    assert design.limit("offset_sigma", "max") == 2.0
    assert design.limit("supply_current", "max") == 150
    assert design.corner("ss_hot").temp == 125
    assert design.pair("ranges", "supply_v") == (1.14, 1.26)


@pytest.mark.parametrize("case, message", [
    ("missing", "does not exist"),
    ("garbled", "is not valid TOML"),
    ("no_limits", "names no limits table"),
    ("limits_missing", "limits table .* does not exist"),
    ("nokit", "'nokit' is not supported"),
    ("topology", "is for topology"),
])
def test_bad_spec_fails_with_a_clear_message(tmp_path, case, message):
    print(f"spec case {case}")
    text = SPEC.read_text()
    path = spec_copy(tmp_path, text)
    if case == "missing":
        path = tmp_path / "absent.toml"
    elif case == "garbled":
        path.write_text(text.replace("[margins]", "[margins"))
    elif case == "no_limits":
        path.write_text(re.sub(r"^limits = .*$", "", path.read_text(), flags=re.M))
    elif case == "limits_missing":
        (tmp_path / "slicer.limits.toml").unlink()
    elif case == "nokit":
        path.write_text(path.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    elif case == "topology":
        path.write_text(path.read_text().replace('topology = "ctcomp"', 'topology = "latch"'))
    with pytest.raises(specs.SpecError, match=message):
        specs.read(path, "ctcomp")


def test_spec_without_a_design_input_fails(tmp_path):
    print("spec with no [bias] unit_ua")
    path = spec_copy(tmp_path, re.sub(r"^unit_ua = .*$", "", SPEC.read_text(), flags=re.M))
    design = specs.read(path, "ctcomp")
    with pytest.raises(specs.SpecError, match="unit_ua must be a number"):
        design.number("bias", "unit_ua")


def test_command_reports_a_bad_spec(tmp_path, capsys):
    print("suwid size with a spec that does not exist")
    status = cli.main(["size", "ctcomp", "--spec", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err


# Level check and gates
def test_level_just_past_its_margin_fails():
    print("levels at the margin plus and minus 1 uV")
    assert not ctcomp.Level("A1 tail", "here", 0.1 - 1e-6, 0.1).met
    assert ctcomp.Level("A1 tail", "here", 0.1 + 1e-6, 0.1).met


def test_sizing_checks_just_past_their_bounds():
    print("keep-alive bound, level list and gain bound, each just past and just inside")
    ratio, tail = 0.1, 20e-6
    bound = tail * ratio / (1 - ratio)
    with pytest.raises(ctcomp.SizingError, match="keep the off-side diode on|keeps the off-side diode on"):
        ctcomp.check_keep_alive(bound * (1 - 1e-6), tail, ratio)
    ctcomp.check_keep_alive(bound * (1 + 1e-6), tail, ratio)
    with pytest.raises(ctcomp.SizingError, match="1 level checks missed: A1 tail"):
        ctcomp.check_levels([ctcomp.Level("A1 tail", "here", 0.0999, 0.1), ctcomp.Level("x4 high", "here", 0.5, 0.05)])
    ctcomp.check_levels([ctcomp.Level("A1 tail", "here", 0.1001, 0.1)])
    with pytest.raises(ctcomp.SizingError, match="below 80 dB"):
        ctcomp.check_gain((79.99, "ff_hot"), 80)
    ctcomp.check_gain((80.01, "ff_hot"), 80)


def test_offset_target_below_the_later_stages_fails(tmp_path):
    print("sizing with a 30% offset margin, below what the later stages give alone")
    path = spec_copy(tmp_path, SPEC.read_text().replace("offset = 0.085", "offset = 0.3"))
    design = specs.read(path, "ctcomp")
    sizer = ctcomp.Sizer(design, tables(), specs.read_toml(LUT / "mismatch.toml", "fit"))
    with pytest.raises(ctcomp.SizingError, match="the later stages alone give"):
        sizer.derive(sizer.units())


def test_offset_target_that_rounding_misses_names_the_later_stages(tmp_path):
    print("sizing for 1.7 mV: the pair is lengthened until its steps run out, and the message gives both shares")
    path = spec_copy(tmp_path, SPEC.read_text().replace("offset = 0.085", "offset = 0.15"))
    design = specs.read(path, "ctcomp")
    sizer = ctcomp.Sizer(design, tables(), specs.read_toml(LUT / "mismatch.toml", "fit"))
    with pytest.raises(ctcomp.SizingError, match=r"against the offset target of 1.700 mV; the later stages give 1\.\d+ mV"):
        sizer.derive(sizer.units())


def test_level_check_on_the_tables_has_a_case_just_past():
    design = specs.read(SPEC, "ctcomp")
    sized = hand_slicer(design)
    condition = ctcomp.Condition(design.corner("ss_cold"), 1.14, 12e-6, 0.5)
    found = sized.balance(condition)
    room = next(level.room for level in sized.levels(found, {"tail": 0.1, "level": 0.05}) if level.name == "A1 tail")
    print(f"A1 tail room at {condition.label}: {1e3 * room:.1f} mV")
    levels = sized.levels(found, {"tail": room + 1e-4, "level": 0.05})
    assert not next(level for level in levels if level.name == "A1 tail").met
    levels = sized.levels(found, {"tail": room - 1e-4, "level": 0.05})
    assert next(level for level in levels if level.name == "A1 tail").met


# Remedies of an A1 tail miss
def test_remedy_order_is_the_same_for_two_misses_in_either_order():
    tail = ctcomp.Level("A1 tail", "ss_cold, 1.14 V, 12 uA, vcm 0.5 V", 0.080, 0.1)
    level = ctcomp.Level("x4 high against the inverter's switching level", "sf, 1.14 V, 12 uA, vcm 0.5 V", 0.040, 0.05)
    other = ctcomp.Level("A1 tail", "ss_cold, 1.14 V, 8 uA, vcm 0.5 V", 0.095, 0.1)
    print("two misses in both orders: the A1 tail with another level, and the A1 tail at two conditions")
    for first, second in ((tail, level), (tail, other)):
        assert ctcomp.next_remedy([first, second], 0) == ctcomp.next_remedy([second, first], 0) == 1
        assert [found.name for found in ctcomp.worst_first([first, second])] == \
            [found.name for found in ctcomp.worst_first([second, first])]
        for order in ((first, second), (second, first)):
            with pytest.raises(ctcomp.SizingError) as error:
                ctcomp.check_levels(list(order))
            assert str(error.value).startswith(f"2 level checks missed: A1 tail at {tail.condition}: 80 mV")

    print("each remedy in turn, then none; a miss elsewhere has none")
    assert [ctcomp.next_remedy([tail], tried) for tried in range(len(ctcomp.PAIR_REMEDIES))] == \
        [*range(1, len(ctcomp.PAIR_REMEDIES)), None]
    assert ctcomp.next_remedy([level], 0) is None
    assert ctcomp.next_remedy([ctcomp.Level("A1 tail", "here", 0.1001, 0.1)], 0) is None


def test_spent_remedies_are_named_only_for_a_tail_miss():
    tail = ctcomp.Level("A1 tail", "here", 0.0999, 0.1)
    level = ctcomp.Level("x4 low against the inverter's switching level", "here", 0.0499, 0.05)
    with pytest.raises(ctcomp.SizingError, match="the A1 tail's remedies are spent, the last being the A1 pair at 1.6"):
        ctcomp.check_levels([tail], "A1 pair at 1.6 times its length and gm/ID 31 /V")
    with pytest.raises(ctcomp.SizingError) as error:
        ctcomp.check_levels([level], "A1 pair at 1.6 times its length and gm/ID 31 /V")
    assert "remedies" not in str(error.value)


def test_pair_remedies_raise_the_tail_on_the_tables():
    design = specs.read(SPEC, "ctcomp")
    sizer = ctcomp.Sizer(design, tables(), specs.read_toml(LUT / "mismatch.toml", "fit"))
    condition = ctcomp.Condition(design.corner("ss_cold"), 1.14, 12e-6, 0.5)
    rooms = []
    for step in (0, 1, 3):
        sizer.remedy = step
        sizes = sizer.derive(sizer.units())
        found = ctcomp.Slicer(design, sizer.tables, sizes).balance(condition)
        rooms.append(found.nodes["tail1"])
        print(f"{sizer.remedy_text()}: pair {sizes['M1A'].w:g}/{sizes['M1A'].l:g} um, A1 tail {1e3 * rooms[-1]:.1f} mV "
              f"at {condition.label}")
    assert rooms[0] < rooms[1] < rooms[2]


def test_pair_remedy_past_the_longest_model_fails():
    design = specs.read(SPEC, "ctcomp")
    sizer = ctcomp.Sizer(design, tables(), specs.read_toml(LUT / "mismatch.toml", "fit"))
    sizer.remedy = 2
    print(f"{sizer.remedy_text()} on a pair of 4000 um2, 6.7 um long before the remedy")
    with pytest.raises(ctcomp.SizingError, match="past the models' longest 10 um"):
        sizer.pair(4000.0, 25e-6, (0.3, 0.25), None)
    sizer.remedy = 0
    assert sizer.pair(4000.0, 25e-6, (0.3, 0.25), None)["M1A"].l < 10


def run(corner: str, figures: dict[str, float]) -> confirm.Run:
    return confirm.Run(specs.Corner(corner, "ss", 1.2, 125), 1.14, 8e-6, 0.5, figures)


def test_transient_gate_just_past_its_bound_fails():
    print("delay gate at 5.94 ns with 5.940001 ns and 5.939999 ns")
    assert not confirm.worst([run("ss_hot", {"tpd_rise_ns": 5.940001})], 5.94, "delay").met
    assert confirm.worst([run("ss_hot", {"tpd_rise_ns": 5.939999})], 5.94, "delay").met


def test_gates_pick_the_worst_in_either_order():
    slow, fast = run("ss_hot", {"tpd_rise_ns": 5.8, "tpd_fall_ns": 5.9}), run("ss_cold", {"tpd_rise_ns": 4.7, "tpd_fall_ns": 4.9})
    for runs in ([slow, fast], [fast, slow]):
        verdict = confirm.worst(runs, 6.0, "delay")
        print(f"worst {verdict.worst} at {verdict.where}")
        assert verdict.worst == 5.9 and verdict.where.startswith("ss_hot") and verdict.where.endswith("tpd_fall_ns")
    for results in ([(95.7, "a"), (98.0, "b")], [(98.0, "b"), (95.7, "a")]):
        assert ctcomp.worst_gain(results) == (95.7, "a")
    estimates = {"a": {"rise": 5e-9, "fall": 6e-9}, "b": {"rise": 6.5e-9, "fall": 4e-9}}
    for order in (list(estimates.items()), list(reversed(estimates.items()))):
        assert ctcomp.slowest(dict(order))[0] == "b"


def test_gate_without_a_figure_fails():
    print("ngspice output without tpd_fall_ns, and with a garbled figure")
    with pytest.raises(confirm.ConfirmError, match="printed no tpd_fall_ns"):
        confirm.figures("tpd_rise_ns = 5.1\n", ["tpd_rise_ns", "tpd_fall_ns"], "deck")
    with pytest.raises(confirm.ConfirmError, match="no run"):
        confirm.worst([], 6.0, "delay")
    assert confirm.figures("tpd_rise_ns = 5.1\ntpd_fall_ns = 5.2e+00\n", ["tpd_rise_ns", "tpd_fall_ns"], "deck") == \
        {"tpd_rise_ns": 5.1, "tpd_fall_ns": 5.2}


def test_bench_deck_takes_the_parameters_and_refuses_a_missing_bench(tmp_path):
    corner = specs.read(SPEC, "ctcomp").corner("ss_hot")
    deck = confirm.bench_deck(ROOT / "benches" / "slicer" / "delay.sp", corner, {"vdd": 1.14, "iref": 8e-6, "vcm": 0.5})
    print("delay bench at ss_hot with 1.14 V, 8 uA and vcm = 0.5 V")
    assert ".param vcm=0.5" in deck and ".param vcm=0.6" not in deck and ".param iref=8e-06" in deck
    assert ".temp 125" in deck and "mos_ss" in deck and ".include slicer.spice" in deck
    assert deck.splitlines()[0] == (ROOT / "benches" / "slicer" / "delay.sp").read_text().splitlines()[0]
    with pytest.raises(confirm.ConfirmError, match="does not exist"):
        confirm.bench_deck(tmp_path / "absent.sp", corner, {})


# Table figures against a second simulation
def op_deck(netlist: str, corner: specs.Corner, vdd: float, iref: float, vcm: float) -> str:
    return "\n".join([f"* balance of the hand-sized slicer at {corner.name}", *confirm.header(corner),
                      f"Vdd vdd 0 {vdd}", f"Iref vdd ibias {iref}", f"Vp inp 0 {vcm}", f"Vn inn 0 {vcm}",
                      "Xdut inp inn out vdd ibias vdd 0 slicer", ".control", "op",
                      "print v(xdut.tail1) v(xdut.o1n) v(xdut.o2p) v(xdut.m3) v(xdut.tail3)",

                      "print @n.xdut.xm1a.nsg13_lv_nmos[gm]", f"alter Vp dc = {vcm + 0.025}", f"alter Vn dc = {vcm - 0.025}",
                      "op", "let idd = -i(Vdd)", "print idd", "quit", ".endc", ".end", ""])


@pytest.mark.parametrize("corner, vdd, iref, vcm", [("tt", 1.2, 10e-6, 0.6), ("ss_cold", 1.14, 12e-6, 0.5),
                                                    ("ff_hot", 1.26, 12e-6, 0.7)])
def test_balance_agrees_with_an_operating_point(tmp_path, corner, vdd, iref, vcm):
    design = specs.read(SPEC, "ctcomp")
    sized = hand_slicer(design)
    condition = ctcomp.Condition(design.corner(corner), vdd, iref, vcm)
    found = sized.balance(condition)
    (tmp_path / "slicer.spice").write_text(slicer.netlist(HAND))
    output = spice.run(op_deck(slicer.netlist(HAND), design.corner(corner), vdd, iref, vcm), tmp_path, "op")
    values = {match.group(1).lower(): float(match.group(2)) for match in
              re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", output, flags=re.M)}
    simulated = {"tail1": values["v(xdut.tail1)"], "o1": values["v(xdut.o1n)"], "o2": values["v(xdut.o2p)"],
                 "m3": values["v(xdut.m3)"], "tail3": values["v(xdut.tail3)"]}
    print(f"{condition.label}: " + ", ".join(f"{node} {found.nodes[node]:.3f}/{value:.3f} V" for node, value in simulated.items()))
    for node, value in simulated.items():
        assert found.nodes[node] == pytest.approx(value, abs=0.03), node
    # At zero input the logic sits at its switching level and draws current, so the supply is taken at 50 mV
    print(f"supply {1e6 * found.supply:.1f} uA against {1e6 * values['idd']:.1f} uA")
    assert found.supply == pytest.approx(values["idd"], rel=0.05)
    gm = values["@n.xdut.xm1a.nsg13_lv_nmos[gm]"]
    print(f"pair gm {1e6 * found.devices['M1A'].gm:.1f} uS against {1e6 * gm:.1f} uS")

    # The tables' 2.5 um fingers put the wide pair's gate voltage about 26 mV high at ss_cold
    assert found.devices["M1A"].gm == pytest.approx(gm, rel=0.1)


def test_offset_terms_match_a_hand_calculation():
    design = specs.read(SPEC, "ctcomp")
    sized = hand_slicer(design)
    found = sized.balance(ctcomp.Condition(design.corner("tt"), 1.2, 10e-6, 0.6))
    coefficients = specs.read_toml(LUT / "mismatch.toml", "fit")
    terms = sized.offset_terms(found, coefficients)
    pair = terms[0]
    by_hand = 1e-3 * coefficients["sg13_lv_nmos"]["a_vt_mv_um"] / math.sqrt(60 * 0.6)
    print(f"A1 pair {1e3 * pair.sigma:.3f} mV against A_VT / sqrt(WL) = {1e3 * by_hand:.3f} mV")
    assert pair.sigma == pytest.approx(by_hand, rel=0.05)
    # The loads' current-factor share is mostly their 2.4 nm length error at L = 0.5 um
    load, fitted, bias = terms[1], coefficients["sg13_lv_pmos"], found.devices["M1LA"]
    threshold = 1e-3 * fitted["a_vt_mv_um"] / math.sqrt(3.7 * 0.5)
    factor = math.sqrt((1e-2 * fitted["a_beta_pct_um"]) ** 2 / (3.7 * 0.5) + 2 * (1e-3 * fitted["sigma_l_nm"] / 0.5) ** 2
                       + 2 * (1e-3 * fitted["sigma_w_nm"] / 3.7) ** 2)
    by_hand = math.hypot(threshold, factor / bias.gm_id) * bias.gm / found.devices["M1A"].gm
    print(f"A1 loads {1e3 * load.sigma:.3f} mV against {1e3 * by_hand:.3f} mV by hand")
    assert load.sigma == pytest.approx(by_hand, rel=0.05)
    assert report.pair_sigma(60, 0.6, found.devices["M1A"].gm_id, sized.length_slope("M1A", found),
                             coefficients["sg13_lv_nmos"]) == pytest.approx(pair.sigma, rel=1e-9)


def test_miss_chance_of_a_forty_sample_sigma():
    print("chance that 40 samples of a 2.32 mV slicer read 2.0 mV or less")
    assert report.miss_chance(2.32e-3, 2.0e-3) == pytest.approx(0.12, abs=0.02)
    assert report.miss_chance(1.0e-3, 2.0e-3) > 0.999


# Audit
def audit_folder(tmp_path: Path, width: float, length: float) -> Path:
    folder = tmp_path / "sized"
    folder.mkdir(exist_ok=True)
    shutil.copy(ROOT / "signoff" / "slicer.limits.toml", tmp_path / "slicer.limits.toml")
    (folder / "prediction.toml").write_text("\n".join([
        f'limits = "{tmp_path / "slicer.limits.toml"}"', "[pair]", "gm_id = 24.0", "dvt_dl_v_um = 0.02",
        "[offset]", "later_mv = 1.5", ""]))
    (folder / "slicer.spice").write_text("\n".join([
        ".subckt slicer inp inn out en ibias vdd vss",
        f"XM1A o1n inp tail1 vss sg13_lv_nmos w={width:.9g}u l={length:.9g}u ng=6 m=1",
        f"XM1B o1p inn tail1 vss sg13_lv_nmos w={width:.9g}u l={length:.9g}u ng=6 m=1", ".ends slicer", ""]))
    return folder


def boundary_width(length: float) -> float:
    """The pair width at which the audit's sigma equals the 2.0 mV limit, by bisection."""
    fitted = specs.read_toml(LUT / "mismatch.toml", "fit")["sg13_lv_nmos"]
    low, high = 1.0, 1000.0
    for _ in range(80):
        middle = (low + high) / 2
        sigma = math.hypot(report.pair_sigma(middle, length, 24.0, 0.02, fitted), 1.5e-3)
        low, high = (middle, high) if sigma > 2.0e-3 else (low, middle)
    return (low + high) / 2


def test_audit_just_under_and_just_over_the_limit(tmp_path):
    width = boundary_width(0.6)
    print(f"boundary pair width at L = 0.6 um: {width:.3f} um")
    sigma, limit = report.audit(audit_folder(tmp_path, width * 1.001, 0.6), LUT)
    assert sigma < limit == 2.0
    sigma, limit = report.audit(audit_folder(tmp_path, width * 0.999, 0.6), LUT)
    assert sigma > limit


@pytest.mark.parametrize("damage, message", [
    ("no_netlist", "does not exist"),
    ("no_prediction", "does not exist"),
    ("garbled_card", "cannot read the size"),
    ("one_device", "does not hold both"),
    ("unequal", "differ"),
])
def test_audit_of_a_damaged_folder_fails(tmp_path, damage, message):
    print(f"audit with {damage}")
    folder = audit_folder(tmp_path, 60, 0.6)
    netlist = folder / "slicer.spice"
    if damage == "no_netlist":
        netlist.unlink()
    elif damage == "no_prediction":
        (folder / "prediction.toml").unlink()
    elif damage == "garbled_card":
        netlist.write_text(netlist.read_text().replace("w=60u", "w=sixtyu", 1))
    elif damage == "one_device":
        netlist.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("XM1B")))
    elif damage == "unequal":
        netlist.write_text(netlist.read_text().replace("w=60u", "w=61u", 1))
    with pytest.raises(report.AuditError, match=message):
        report.audit(folder, LUT)


def test_audit_command_fails_over_the_limit(tmp_path, capsys):
    folder = audit_folder(tmp_path, boundary_width(0.6) * 0.999, 0.6)
    print("suwid size --audit on a pair just too small")
    assert cli.main(["size", "--audit", str(folder), "--lut", str(LUT)]) == 1
    assert "over the limit" in capsys.readouterr().err


# Variants of the project's own, sized whole
@pytest.mark.parametrize("name", ["spec_tight", "spec_loose"])
def test_variant_is_sized(tmp_path, name):
    path = CASES / f"{name}.toml"
    out = tmp_path / name
    print(f"sizing {path.name}")
    assert cli.main(["size", "ctcomp", "--spec", str(path), "--out", str(out)]) == 0
    prediction = specs.read_toml(out / "prediction.toml", "prediction")
    design = specs.read(path, "ctcomp")
    print(f"{name}: pair gm {prediction['pair']['gm_us']} uS, current {prediction['current']['supply_ua']} uA at tt, "
          f"offset {prediction['offset']['sigma_mv']} mV, delay {prediction['delay']['confirmed_ns']} ns confirmed "
          f"and {prediction['delay']['estimate_ns']} ns estimated at {prediction['delay']['corner']}")
    assert prediction["offset"]["sigma_mv"] <= design.limit("offset_sigma", "max")
    assert prediction["delay"]["confirmed_ns"] <= design.limit("delay_rise", "max")
    assert prediction["current"]["confirmed_ua"] <= design.limit("supply_current", "max")
    sigma, limit = report.audit(out, LUT)
    assert sigma <= limit

    # The estimate adds the stages' recoveries end to end, so it reads long, but not by half again
    ratio = prediction["delay"]["estimate_ns"] / prediction["delay"]["confirmed_ns"]
    print(f"delay estimate over the confirming transient: {ratio:.2f}")
    assert 0.8 <= ratio <= 1.5

    # The Hdl21 generator writes the same devices as slicer.spice
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"{HDL21_PYTHON} does not exist; run make hdl21")
    subprocess.run([str(HDL21_PYTHON), str(out / "slicer_hdl21.py"), "--out", str(out / "hdl21.spice")], check=True)
    differences = emit.compare_netlists((out / "slicer.spice").read_text(), (out / "hdl21.spice").read_text())
    print(f"{len(differences)} differences against the Hdl21 netlist")
    assert differences == []
