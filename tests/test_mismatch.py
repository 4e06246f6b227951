# Mismatch fit tests

import math

import numpy as np
import pytest

from suwid import kit, mismatch

# The kit's per-device coefficients, from its mismatch library, as a pair's A_VT in mV um
MODEL_A_VT = {"sg13_lv_nmos": math.sqrt(2) * 3.9, "sg13_lv_pmos": math.sqrt(2) * 2.2}


@pytest.mark.parametrize("device", sorted(MODEL_A_VT))
def test_fitted_pair_a_vt_matches_the_model_file(tmp_path, device):
    print(f"fitting {device} from {mismatch.PAIRS} pairs at each geometry")
    rows = mismatch.measure(device, tmp_path, jobs=2)
    found = mismatch.fit(rows)
    print(f"  A_VT {found['a_vt_mv_um']:.2f} +- {found['a_vt_error']:.2f} mV um, model {MODEL_A_VT[device]:.2f}")
    assert found["a_vt_mv_um"] == pytest.approx(MODEL_A_VT[device], rel=0.10)


def test_same_seed_draws_the_same_pairs(tmp_path):
    print("drawing 100 pairs twice with one seed, and once with another")
    first = mismatch.sample("sg13_lv_nmos", 1.0, 0.5, tmp_path / "a", pairs=100, seed=5)
    again = mismatch.sample("sg13_lv_nmos", 1.0, 0.5, tmp_path / "b", pairs=100, seed=5)
    other = mismatch.sample("sg13_lv_nmos", 1.0, 0.5, tmp_path / "c", pairs=100, seed=6)
    assert np.array_equal(first["delta_vt"], again["delta_vt"])
    assert np.array_equal(first["delta_beta"], again["delta_beta"])
    assert not np.array_equal(first["delta_vt"], other["delta_vt"])


def synthetic(a_vt: float, a_beta: float, sigma_l: float, sigma_w: float) -> list[dict]:
    """Variances that the fit's model gives exactly, in V, um and fractions."""
    rows = []
    for width, length in mismatch.GEOMETRIES:
        slope_l, slope_w = -0.5 / length, 0.01
        rows.append({"width": width, "length": length, "pairs": 1000, "dvt_dl": slope_l, "dvt_dw": slope_w,
                     "var_vt": a_vt ** 2 / (width * length) + 2 * sigma_l ** 2 * slope_l ** 2 + 2 * sigma_w ** 2 * slope_w ** 2,
                     "var_beta": a_beta ** 2 / (width * length) + 2 * sigma_l ** 2 / length ** 2 + 2 * sigma_w ** 2 / width ** 2})
    return rows


def test_fit_recovers_known_coefficients():
    print("fitting variances made from known coefficients")
    found = mismatch.fit(synthetic(5.5e-3, 0.007, 0.002, 0.004))
    print(f"  {found}")
    assert found["a_vt_mv_um"] == pytest.approx(5.5, rel=1e-3)
    assert found["a_beta_pct_um"] == pytest.approx(0.7, rel=1e-3)
    assert found["sigma_l_nm"] == pytest.approx(2.0, rel=1e-3)
    assert found["sigma_w_nm"] == pytest.approx(4.0, rel=1e-3)


def test_fit_tells_threshold_from_current_factor():
    print("fitting two sets whose threshold and current-factor terms are swapped in size")
    large_vt = mismatch.fit(synthetic(8e-3, 0.004, 0.002, 0.004))
    large_beta = mismatch.fit(synthetic(4e-3, 0.008, 0.002, 0.004))
    assert large_vt["a_vt_mv_um"] > large_beta["a_vt_mv_um"]
    assert large_vt["a_beta_pct_um"] < large_beta["a_beta_pct_um"]


def test_fit_without_rows_fails():
    with pytest.raises(mismatch.MismatchError, match="no geometry"):
        mismatch.fit([])


def test_wrong_device_fails(tmp_path):
    with pytest.raises(kit.KitError, match="'nokit_nmos' is not one of"):
        mismatch.measure("nokit_nmos", tmp_path, jobs=1, pairs=10)
