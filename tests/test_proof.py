# Tool proof tests

import math
import shutil
from pathlib import Path

import pytest

from suwid import proof
from suwid.sizing.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
TT = Corner("tt", "tt", 1.2, 27)


# Tolerance and intervals
@pytest.mark.parametrize("ratio, met", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_prediction_just_inside_and_just_past_the_tolerance(ratio, met):
    print(f"prediction {ratio} times the simulated figure")
    assert proof.judged(ratio * 2.0, 2.0) == met
    assert proof.Figure("gm", "mS", ratio * 2.0, 2.0, None).met == met


def test_figure_with_failed_samples_is_missed_whatever_its_error():
    assert not proof.Figure("offset_sigma", "mV", 2.0, 2.0, (1.9, 2.1), "3 of 1000 samples failed").met


def wilson_hilferty(probability: float, degrees: int) -> float:
    """The chi-square quantile by the Wilson-Hilferty cube, with the normal quantile of 0.975 written out."""
    normal = 1.959964 if probability > 0.5 else -1.959964
    part = 2 / (9 * degrees)
    return degrees * (1 - part + normal * math.sqrt(part)) ** 3


def test_sigma_interval_against_a_hand_calculation():
    low, high = proof.sigma_interval(2.0, 1000)
    hand = (2.0 * math.sqrt(999 / wilson_hilferty(0.975, 999)), 2.0 * math.sqrt(999 / wilson_hilferty(0.025, 999)))
    print(f"interval {low:.5f} to {high:.5f} mV, by hand {hand[0]:.5f} to {hand[1]:.5f} mV")
    assert low == pytest.approx(hand[0], rel=1e-3)
    assert high == pytest.approx(hand[1], rel=1e-3)
    assert low < 2.0 < high


def test_sigma_interval_of_one_sample_fails():
    with pytest.raises(proof.ProofError, match="two samples"):
        proof.sigma_interval(1.0, 1)


# Inputs
def folder_with(tmp_path: Path, text: str | None, netlist: str = "rf_gm.spice") -> Path:
    (tmp_path / netlist).write_text("* netlist\n")
    if text is not None:
        (tmp_path / "prediction.toml").write_text(text)
    return tmp_path


GOOD = """limits = "signoff/rf_gm.limits.toml"
[gm]
corner = "tt"
gm_ms = 3.15
[current]
corner = "tt"
supply_ua = 101.6
[offset]
corner = "tt"
sigma_mv = 2.3
"""


@pytest.mark.parametrize("case, text, message", [
    ("missing", None, "does not exist"),
    ("garbled", GOOD.replace("[gm]", "[gm"), "is not valid TOML"),
    ("no corner", GOOD.replace('[current]\ncorner = "tt"', "[current]"), r"\[current\] names no corner"),
    ("no section", GOOD.replace("[offset]", "[offsets]"), r"has no \[offset\]"),
    ("no number", GOOD.replace("gm_ms = 3.15", 'gm_ms = "high"'), "is not a positive number"),
    ("no limits", GOOD.replace('limits = "signoff/rf_gm.limits.toml"', ""), "names no limits table"),
])
def test_bad_prediction_fails_with_a_clear_message(tmp_path, case, text, message):
    print(f"prediction case {case}")
    folder = folder_with(tmp_path, text)
    with pytest.raises(proof.ProofError, match=message):
        proof.read_prediction(folder, proof.block_of(folder))


def test_folder_without_a_block_netlist_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="exactly one of"):
        proof.block_of(tmp_path)


def test_corner_that_the_table_lacks_fails(tmp_path):
    prediction = proof.read_prediction(folder_with(tmp_path, GOOD), proof.BLOCKS["rf_gm"])
    assert proof.corner_named(prediction, "ss_hot").temp == 125
    with pytest.raises(proof.ProofError, match="no corner 'nocorner'"):
        proof.corner_named(prediction, "nocorner")


@pytest.mark.parametrize("samples", [999, 10])
def test_fewer_than_1000_samples_fail(tmp_path, samples):
    folder = folder_with(tmp_path, GOOD)
    print(f"{samples} samples")
    with pytest.raises(proof.ProofError, match="1000 samples or more"):
        proof.prove(folder, samples, 1)
    with pytest.raises(proof.ProofError, match="1000 samples or more"):
        proof.offset_samples(proof.BLOCKS["rf_gm"], TT, samples, "", tmp_path, 1)


# Samples
@pytest.mark.parametrize("figures, reason", [
    (None, "no figures"),
    ({"out_error_mv": 0.1}, "no vos_mv"),
    ({"vos_mv": 50.0, "out_error_mv": 0.1}, "input 50.000 mV outside"),
    ({"vos_mv": -50.0, "out_error_mv": 0.1}, "input -50.000 mV outside"),
    ({"vos_mv": 1.0, "out_error_mv": 10.0}, "output 10.000 mV from mid-rail"),
    ({"vos_mv": 1.0, "out_error_mv": -10.0}, "output -10.000 mV from mid-rail"),
    ({"vos_mv": 1.0}, "no out_error_mv"),
])
def test_sample_outside_its_window_is_failed(figures, reason):
    sample = proof.judge_sample(7, figures, "", loop=True)
    print(f"{figures}: {sample.reason}")
    assert sample.vos_mv is None
    assert reason in sample.reason


def test_sample_inside_its_windows_counts():
    assert proof.judge_sample(7, {"vos_mv": 49.9, "out_error_mv": -9.9}, "", loop=True).vos_mv == 49.9
    assert proof.judge_sample(7, {"vos_mv": -3.0}, "", loop=False).vos_mv == -3.0


def test_sample_whose_run_fails_is_counted_failed(tmp_path):
    print("one sample of a slicer netlist that ngspice cannot read")
    sample = proof.run_sample(proof.BLOCKS["slicer"], TT, 3, ".subckt slicer inp inn\nXbroken a b nomodel\n.ends\n",
                              tmp_path)
    assert sample.vos_mv is None
    assert sample.seed == 3 and sample.reason


def test_failed_samples_are_counted_but_not_in_the_sigma():
    samples = [proof.Sample(1, 1.0), proof.Sample(2, None, "no figures"), proof.Sample(3, -1.0)]
    assert proof.sample_sigma(samples) == pytest.approx(math.sqrt(2))
    run = proof.Proof(proof.BLOCKS["slicer"], [], samples, [], (1.0, 40), 1.0)
    assert [sample.seed for sample in run.failed] == [2]


# Method checks
@pytest.mark.parametrize("open_mv, met", [(1.0 - 0.0199, True), (1.0 - 0.0201, False), (1.0 + 0.0199, True),
                                          (1.0 + 0.0201, False)])
def test_loop_check_just_inside_and_just_past_20_uv(open_mv, met):
    check = proof.LoopCheck(1, 1.0, open_mv)
    print(f"closed 1 mV, open {open_mv} mV: {check.difference_uv:+.2f} uV")
    assert check.met == met


def test_signoff_sigma_is_read_for_its_corner():
    output = ("row offset_sigma_extremes, met on the schematic: 1.9 mV (at most 2) at ff_hot, sigma of 40 samples\n"
              "row offset_sigma, met on the schematic: 1.747919 mV (at most 2) at tt, sigma of 40 samples\n")
    assert proof.signoff_sigma(output, "tt") == (1.747919, 40)
    at = "row offset_sigma, met on the schematic: 1.75 mV (at most 2) at tt vcm=0.6, sigma of 40 samples\n"
    assert proof.signoff_sigma(at, "tt") == (1.75, 40)
    with pytest.raises(proof.ProofError, match="no offset_sigma row at ss_hot"):
        proof.signoff_sigma(output, "ss_hot")


# Pending rows
def figures(gm_ok: bool, offset_ok: bool) -> list[proof.Figure]:
    return [proof.Figure("gm", "mS", 3.0 if gm_ok else 4.0, 3.0, None),
            proof.Figure("current", "uA", 100.0, 100.0, None),
            proof.Figure("offset_sigma", "mV", 2.0 if offset_ok else 3.0, 2.0, (1.9, 2.1))]


@pytest.mark.parametrize("gm_ok, offset_ok", [(False, True), (True, False)])
def test_a_miss_must_be_pending_in_either_figure(gm_ok, offset_ok):
    run = proof.Proof(proof.BLOCKS["rf_gm"], figures(gm_ok, offset_ok), [], [], (2.0, 40), 2.0)
    missed = "gm" if not gm_ok else "offset_sigma"
    print(f"miss of {missed}")
    assert proof.verdicts(run, []) == ([f"suwid:proof:rf_gm:{missed}"], [])
    assert proof.verdicts(run, [f"suwid:proof:rf_gm:{missed}"]) == ([], [])


def test_pending_row_under_which_nothing_misses_must_go():
    run = proof.Proof(proof.BLOCKS["rf_gm"], figures(True, True), [], [], (2.0, 40), 2.0)
    assert proof.verdicts(run, ["suwid:proof:rf_gm:gm", "suwid:proof:slicer:gm"]) == ([], ["suwid:proof:rf_gm:gm"])


def test_method_checks_miss_by_their_own_keys():
    checks = [proof.LoopCheck(1, 1.0, 1.0), proof.LoopCheck(2, 1.0, 1.05)]
    run = proof.Proof(proof.BLOCKS["slicer"], figures(True, True), [], checks, (2.0, 40), 2.1)
    assert proof.misses(run) == ["suwid:proof:slicer:loop_check", "suwid:proof:slicer:signoff_check"]


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="does not exist"):
        proof.pending_rows(tmp_path / "pending")


# One real sample of each block
@pytest.mark.parametrize("name", ["slicer", "rf_gm"])
def test_one_sample_of_the_built_block(tmp_path, name):
    folder = ROOT / "build" / name
    if not (folder / f"{name}.spice").is_file():
        pytest.fail(f"{folder} holds no {name}.spice; run make views and make rf_gm first")
    block = proof.BLOCKS[name]
    netlist = (folder / f"{name}.spice").read_text()
    nodes = proof.nominal_nodes(block, TT, netlist, tmp_path / "nominal")
    sample = proof.run_sample(block, TT, 1, netlist, tmp_path, nodes)
    print(f"{name} seed 1: {sample.vos_mv} mV {sample.reason}")
    assert sample.vos_mv is not None and abs(sample.vos_mv) < 20
    shutil.rmtree(tmp_path, ignore_errors=True)
