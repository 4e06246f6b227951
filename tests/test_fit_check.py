# Mismatch fit check tests

import re
import shutil
from pathlib import Path

import pytest

from suwid import cli, fitcheck, spice
from suwid.sizing.devices import Tables

ROOT = Path(__file__).resolve().parents[1]
LUT = ROOT / "build" / "lut"

# Three NMOS diode pairs of 30/0.62 um at 12.5 uA, written by tests/cases/fit_check_pairs.py
FIXTURE = ROOT / "tests" / "cases" / "fit_check_pairs.raw"


def built_lut() -> Path:
    if not (LUT / "mismatch.toml").is_file():
        pytest.fail(f"{LUT} holds no tables and fit; run make lut first")
    return LUT


def folder_with_fit(tmp_path: Path, tables: bool) -> Path:
    """A table folder with the built fit, and the built tables as well when asked."""
    shutil.copy(built_lut() / "mismatch.toml", tmp_path / "mismatch.toml")
    if tables:
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            (tmp_path / device).symlink_to(LUT / device)
    return tmp_path


# Prediction
def test_prediction_against_a_hand_calculation():
    # W = 4 um, L = 0.18 um, so WL = 0.72 um2; A_VT 5.6 mV um, A_beta 0.63 % um, sL 1.1 nm, sW 4.2 nm,
    # dVT/dL = -0.9 V/um, gm/ID = 18 /V, gm/(gm + gds) = 0.94:
    #   threshold = 5.6e-3^2 / 0.72 + 2 (1.1e-3 x 0.9)^2 = 4.3556e-5 + 1.9602e-6 = 4.5516e-5 V2
    #   factor = 6.3e-3^2 / 0.72 + 2 (1.1e-3 / 0.18)^2 + 2 (4.2e-3 / 4)^2 = 5.5125e-5 + 7.4691e-5 + 2.205e-6 = 1.32021e-4
    #   drains held = sqrt(4.5516e-5 + 1.32021e-4 / 18^2) = sqrt(4.5516e-5 + 4.0747e-7) = 6.7767 mV
    #   diode pair = 0.94 x 6.7767 = 6.3701 mV
    fitted = {"a_vt_mv_um": 5.6, "a_beta_pct_um": 0.63, "sigma_l_nm": 1.1, "sigma_w_nm": 4.2}
    held = fitcheck.held_sigma(fitted, 4.0, 0.18, 18.0, -0.9)
    row = fitcheck.Row(fitcheck.GEOMETRIES[1], 12.5e-6, 18.0, 0.94, held, 6.3e-3, 2000)
    print(f"drains held {1e3 * held:.4f} mV, diode pair {1e3 * row.predicted:.4f} mV, by hand 6.7767 and 6.3701 mV")
    assert 1e3 * held == pytest.approx(6.7767, rel=1e-3)
    assert 1e3 * row.predicted == pytest.approx(6.3701, rel=1e-3)
    assert 100 * row.gap == pytest.approx(100 * (6.3701 / 6.3 - 1), abs=0.1)


def test_diode_bias_carries_its_current():
    tables = Tables(built_lut())
    geometry = fitcheck.GEOMETRIES[0]
    bias = fitcheck.diode_bias(tables, geometry, 12.5e-6)
    table = tables.table("nmos", "tt")
    current = table.diagonal("ids", geometry.length, bias.volts, 0.0, 27)[0] * geometry.width / table.width
    print(f"{geometry.label} um at 12.5 uA: {bias.volts:.4f} V, {1e6 * current:.3f} uA, gm/ID {bias.gm_id:.2f} /V, "
          f"gm/(gm+gds) {bias.feedback:.4f}")
    assert current == pytest.approx(12.5e-6, rel=5e-3)
    assert 15 < bias.gm_id < 35
    assert 0.9 < bias.feedback < 1.0


@pytest.mark.parametrize("ratio, over", [(1.0299, False), (1.0301, True), (0.9701, False), (0.9699, True)])
def test_gap_just_under_and_just_over_3_percent(ratio, over):
    print(f"prediction {ratio} times the simulated sigma")
    assert fitcheck.over(ratio * 2.0e-3, 2.0e-3) == over
    assert fitcheck.Row(fitcheck.GEOMETRIES[0], 12.5e-6, 24.0, 1.0, ratio * 1.2e-3, 1.2e-3, 2000).over == over


def test_pairs_are_shared_over_the_seeds():
    assert fitcheck.shares(2000, (31, 32, 33)) == [667, 667, 666]
    with pytest.raises(fitcheck.FitCheckError, match="fewer than two pairs a seed"):
        fitcheck.shares(5, (31, 32, 33))


# Simulator output
def test_fixture_gives_each_pair_difference():
    volts = spice.read_raw(FIXTURE).data[0]
    found = fitcheck.differences(FIXTURE, 3)
    print(f"diode voltages {volts}, differences {found}")
    assert found.tolist() == pytest.approx((volts[0::2] - volts[1::2]).tolist())
    assert all(0.15 < value < 0.3 for value in volts)


def test_missing_output_fails(tmp_path):
    with pytest.raises(fitcheck.FitCheckError, match="does not exist"):
        fitcheck.differences(tmp_path / "diodes_0.raw", 3)


@pytest.mark.parametrize("case, change, message", [
    ("cut short", lambda data: data[:-8], "cut short"),
    ("no point count", lambda data: data.replace(b"No. Points: 1", b"No. Points: x"), "no readable variable"),
    ("not a number", lambda data: data[:-8] + b"\xff" * 8, "not finite"),
])
def test_garbled_output_fails(tmp_path, case, change, message):
    print(f"fixture {case}")
    garbled = tmp_path / "diodes_0.raw"
    garbled.write_bytes(change(FIXTURE.read_bytes()))
    with pytest.raises(fitcheck.FitCheckError, match=message):
        fitcheck.differences(garbled, 3)


def test_output_with_fewer_pairs_than_drawn_fails():
    with pytest.raises(fitcheck.FitCheckError, match=r"has no vector 'v\(d6\)'"):
        fitcheck.differences(FIXTURE, 4)


def test_diode_that_never_carried_its_current_fails(monkeypatch):
    monkeypatch.setattr(fitcheck, "LOWEST_V", 0.5)
    with pytest.raises(fitcheck.FitCheckError, match="outside 0.5 to 1.2 V"):
        fitcheck.differences(FIXTURE, 3)


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    print("a deck whose devices have no model")
    monkeypatch.setattr(fitcheck, "deck", lambda *_: ("* broken pairs\nX0 d0 d0 0 0 nomodel\n.end\n",
                                                    ".control\nsource pairs.cir\nop\nquit\n.endc\n.end\n"))
    with pytest.raises(fitcheck.FitCheckError, match="ngspice failed"):
        fitcheck.simulate(fitcheck.GEOMETRIES[0], 3, 31, tmp_path / "run")


# Inputs and the command
@pytest.mark.parametrize("tables, message", [(None, "mismatch fit .* does not exist"), (False, "table .* does not exist")])
def test_check_without_its_inputs_fails_and_leaves_no_report(tmp_path, capsys, tables, message):
    folder = tmp_path if tables is None else folder_with_fit(tmp_path, tables)
    (folder / "fit_check.md").write_text("an earlier report\n")
    status = cli.main(["lut", "--fit-check", "--out", str(folder), "--jobs", "1"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert not (folder / "fit_check.md").exists()
    assert re.search(message, error)


@pytest.mark.parametrize("case, change, message", [
    ("garbled", lambda text: text.replace("[sg13_lv_pmos]", "[sg13_lv_pmos"), "is not valid TOML"),
    ("no device", lambda text: text.replace("[sg13_lv_pmos]", "[sg13_lv_other]"), r"has no \[sg13_lv_pmos\]"),
    ("no number", lambda text: re.sub(r"a_vt_mv_um = \S+", 'a_vt_mv_um = "high"', text, count=1), "is not a number"),
])
def test_garbled_fit_fails(tmp_path, case, change, message):
    print(f"fit file {case}")
    folder = folder_with_fit(tmp_path, tables=True)
    fit = folder / "mismatch.toml"
    fit.write_text(change(fit.read_text()))
    with pytest.raises(fitcheck.FitCheckError, match=message):
        fitcheck.read_fit(folder)


def test_fit_of_other_kit_files_fails(tmp_path):
    folder = folder_with_fit(tmp_path, tables=True)
    fit = folder / "mismatch.toml"
    fit.write_text(re.sub(r'kit_checksum = "\w+"', 'kit_checksum = "0000"', fit.read_text()))
    with pytest.raises(fitcheck.FitCheckError, match="fit again"):
        fitcheck.read_fit(folder)


def test_small_check_of_one_geometry(tmp_path):
    print("six PMOS diode pairs over three seeds, at both currents")
    folder = folder_with_fit(tmp_path, tables=True)
    rows, target = fitcheck.write(folder, 1, pairs=6, geometries=(fitcheck.GEOMETRIES[2],))
    for line in fitcheck.table(rows):
        print(line)
    assert [row.current for row in rows] == [5e-6, 25e-6]
    assert all(row.pairs == 6 and 0.5e-3 < row.simulated < 6e-3 for row in rows)
    assert "| sg13_lv_pmos | 3.7/0.5 | 5 |" in target.read_text()
