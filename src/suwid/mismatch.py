# Pair Monte Carlo and the fit of the mismatch coefficients

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import kit, lut, spice

# Pair geometries as (W, L) in um; area, length and width vary apart, so that the fit can tell their terms apart
GEOMETRIES = ((10.0, 0.13), (0.3, 5.0), (2.0, 2.0), (1.0, 0.25), (0.5, 0.5))
PAIRS = 1000
SEED = 11
GATES = (0.45, 1.0)
DRAIN = 0.6
STEP = 0.002


class MismatchError(RuntimeError):
    pass


def deck(device: str, width: float, length: float, pairs: int, seed: int) -> tuple[str, str]:
    """The pairs' netlist, and a control deck that sets the seed before it sources the netlist, so the draws
    follow the seed. Each instance draws its own threshold, mobility, length and width errors at the parse.

    Both gate voltages are run on the same parse, so every pair keeps its draw across them.
    """
    sign = -1 if device.endswith("pmos") else 1
    circuit = [f"* {device} pairs W = {width:g} um, L = {length:g} um",
               f".lib {kit.models() / 'cornerMOSlv.lib'} mos_tt_mismatch",
               f"Vg g 0 {sign * GATES[0]:g}", f"Vd d 0 {sign * DRAIN:g}"]
    circuit += [f"X{index} d g 0 0 {device} w={width:g}u l={length:g}u ng=1" for index in range(2 * pairs)]
    circuit += [".end", ""]
    control = [f"* seeded draw of {device} pairs", ".control", f"setseed {seed}", "source pairs.cir",
               "set filetype=binary"]
    control += [f"save @n.x{index}.n{device}[ids] @n.x{index}.n{device}[gm]" for index in range(2 * pairs)]
    for step, gate in enumerate(GATES):
        control += [f"alter Vg dc = {sign * gate:g}", "op", f"write pairs_{step}.raw"]
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(circuit), "\n".join(control)


def sample(device: str, width: float, length: float, folder: Path, pairs: int = PAIRS, seed: int = SEED) -> dict[str, np.ndarray]:
    """Threshold difference and relative current-factor difference of each pair at one geometry.

    At each gate voltage dI/I = dbeta/beta - gm/I * dVT, so the two gate voltages, whose gm/I differ,
    give both differences of each pair.
    """
    folder = Path(folder)
    circuit, control = deck(device, width, length, pairs, seed)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pairs.cir").write_text(circuit)
    spice.run(control, folder, "draw")
    first, second = slice(0, 2 * pairs, 2), slice(1, 2 * pairs, 2)
    relative, gm_id = [], []
    for step in range(len(GATES)):
        raw = spice.read_raw(folder / f"pairs_{step}.raw")
        current = np.abs([raw.vector(lut.probe(device, f"x{index}", "ids"))[0] for index in range(2 * pairs)])
        gm = np.abs([raw.vector(lut.probe(device, f"x{index}", "gm"))[0] for index in range(2 * pairs)])
        mean = (current[first] + current[second]) / 2
        relative.append((current[first] - current[second]) / mean)
        gm_id.append((gm[first] + gm[second]) / 2 / mean)
    delta_vt = (relative[1] - relative[0]) / (gm_id[0] - gm_id[1])
    delta_beta = relative[0] + gm_id[0] * delta_vt
    return {"delta_vt": delta_vt, "delta_beta": delta_beta}


def slopes(device: str, width: float, length: float, folder: Path) -> tuple[float, float]:
    """How the threshold moves with the drawn length and width at the fit's bias, in V/um, from nominal runs."""
    sign = -1 if device.endswith("pmos") else 1
    lines = [f"* {device} threshold slopes", f".lib {kit.models() / 'cornerMOSlv.lib'} mos_tt",
             f"Vg g 0 {sign * GATES[0]:g}", f"Vd d 0 {sign * DRAIN:g}"]
    shapes = ((width, length), (width, length + STEP), (width + STEP, length))
    lines += [f"X{index} d g 0 0 {device} w={w:g}u l={l:g}u ng=1" for index, (w, l) in enumerate(shapes)]
    lines += [".control", "op"] + [f"print @n.x{index}.n{device}[vth]" for index in range(3)]
    lines += ["quit", ".endc", ".end", ""]
    output = spice.run("\n".join(lines), folder, "slopes")
    found = [float(value) for value in re.findall(r"^@n\.x\d\.\S+\[vth\] = (\S+)$", output, re.M)]
    if len(found) != 3:
        raise MismatchError(f"{device} {width:g}/{length:g}: slope run printed {len(found)} thresholds, not 3")
    nominal, longer, wider = (abs(value) for value in found)
    return (longer - nominal) / STEP, (wider - nominal) / STEP


def fit(rows: list[dict]) -> dict[str, float]:
    """Fit the pair coefficients A_VT and A_beta and the per-device length and width errors to the variances.

    var(dVT) = A_VT^2 / WL + 2 sL^2 (dVT/dL)^2 + 2 sW^2 (dVT/dW)^2
    var(dbeta/beta) = A_beta^2 / WL + 2 sL^2 / L^2 + 2 sW^2 / W^2
    Each variance is weighted by its own sampling error, sqrt(2 / (N - 1)) of itself.
    """
    if len(rows) < 2:
        raise MismatchError(f"no geometry to fit, or only one: {len(rows)} given, and four coefficients need two or more")
    matrix, target, weight = [], [], []
    for row in rows:
        area = 1 / (row["width"] * row["length"])
        spread = math.sqrt(2 / (row["pairs"] - 1))
        matrix.append([area, 0.0, 2 * row["dvt_dl"] ** 2, 2 * row["dvt_dw"] ** 2])
        target.append(row["var_vt"])
        weight.append(1 / (spread * row["var_vt"]))
        matrix.append([0.0, area, 2 / row["length"] ** 2, 2 / row["width"] ** 2])
        target.append(row["var_beta"])
        weight.append(1 / (spread * row["var_beta"]))
    scaled = np.array(matrix) * np.array(weight)[:, None]
    solution, _ = nnls(scaled, np.array(target) * np.array(weight))
    covariance = np.linalg.pinv(scaled.T @ scaled)
    errors = np.sqrt(np.abs(np.diag(covariance)))
    a_vt, a_beta, sigma_l, sigma_w = (math.sqrt(max(value, 0.0)) for value in solution)

    # Standard errors of the square roots, from those of the squares
    def root_error(value: float, error: float) -> float:
        return error / (2 * value) if value > 0 else math.sqrt(error)

    return {"a_vt_mv_um": 1e3 * a_vt, "a_vt_error": 1e3 * root_error(a_vt, errors[0]),
            "a_beta_pct_um": 1e2 * a_beta, "a_beta_error": 1e2 * root_error(a_beta, errors[1]),
            "sigma_l_nm": 1e3 * sigma_l, "sigma_l_error": 1e3 * root_error(sigma_l, errors[2]),
            "sigma_w_nm": 1e3 * sigma_w, "sigma_w_error": 1e3 * root_error(sigma_w, errors[3])}


def library_files() -> list[Path]:
    folder = kit.models()
    return [folder / "sg13g2_moslv_mismatch.lib", folder / "sg13g2_moslv_mod_mismatch.lib"]


def measure(device: str, folder: Path, jobs: int, pairs: int = PAIRS, seed: int = SEED,
            geometries=GEOMETRIES) -> list[dict]:
    """The pair variances and threshold slopes of one device at every geometry, one run folder each."""
    kit.device(device)

    def one(shape: tuple[float, float]) -> dict:
        width, length = shape
        work = Path(folder) / f"{device}_{width:g}x{length:g}"
        drawn = sample(device, width, length, work, pairs, seed)
        dvt_dl, dvt_dw = slopes(device, width, length, work)
        print(f"suwid lut: {device} pairs {width:g}/{length:g} um: sigma dVT {1e3 * drawn['delta_vt'].std(ddof=1):.2f} mV, "
              f"sigma dbeta/beta {1e2 * drawn['delta_beta'].std(ddof=1):.2f} %", flush=True)
        return {"width": width, "length": length, "pairs": pairs, "var_vt": float(drawn["delta_vt"].var(ddof=1)),
                "var_beta": float(drawn["delta_beta"].var(ddof=1)), "dvt_dl": dvt_dl, "dvt_dw": dvt_dw}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, geometries))


def write(devices: list[str], folder: Path, jobs: int, pairs: int = PAIRS, seed: int = SEED,
          geometries=GEOMETRIES) -> Path:
    """Fit both devices and write folder/mismatch.toml with the coefficients, their errors and the kit's checksum."""
    folder = Path(folder)
    lines = ["# Mismatch coefficients fitted by suwid lut --mismatch from the kit's Monte Carlo; do not edit",
             f"seed = {seed}", f"pairs = {pairs}",
             f"geometries = [{', '.join(f'[{w:g}, {l:g}]' for w, l in geometries)}]",
             f'kit_checksum = "{lut.checksum(library_files())}"', ""]
    for device in devices:
        found = fit(measure(device, folder / "runs", jobs, pairs, seed, geometries))
        lines.append(f"[{device}]")
        lines += [f"{key} = {value:.6g}" for key, value in found.items()]
        lines.append("")
    target = folder / "mismatch.toml"
    partial = folder / "mismatch.toml.part"
    folder.mkdir(parents=True, exist_ok=True)
    partial.write_text("\n".join(lines))
    partial.replace(target)
    return target
