# Mismatch fit against diode pairs

import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, lut, mismatch, spice
from .proof import sigma_interval
from .sizing.ctcomp import pair_variances, threshold_slope
from .sizing.devices import KINDS, OperatingError, Tables
from .sizing.spec import SpecError, read_toml

PAIRS = 2000
SEEDS = (31, 32, 33)
LIMIT = 0.03
PROCESS = "tt"
TEMP = 27

# Diode voltages outside this range mean a device that never carried its current
LOWEST_V, HIGHEST_V = 0.05, 1.2

COEFFICIENTS = ("a_vt_mv_um", "a_beta_pct_um", "sigma_l_nm", "sigma_w_nm")


class FitCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    """One pair geometry of the check with its two currents, in um and A."""

    device: str
    width: float
    length: float
    currents: tuple[float, float]
    reason: str

    @property
    def label(self) -> str:
        return f"{self.device} {self.width:g}/{self.length:g}"

    @property
    def kind(self) -> str:
        return next(kind for kind, device in KINDS.items() if device == self.device)


# Geometries that the fit does not use, each where the slicer draws a matched pair, at the slicer's current and at
# one that puts more weight on the current factor
GEOMETRIES = (
    Geometry("sg13_lv_nmos", 30.0, 0.62, (12.5e-6, 200e-6), "A1 pair region: half of M1A at its length and current density"),
    Geometry("sg13_lv_nmos", 4.0, 0.18, (12.5e-6, 100e-6), "short channel: the single-ended pair's width and current "
             "at a length between the fit's 0.13 um and 0.25 um"),
    Geometry("sg13_lv_pmos", 3.7, 0.5, (5e-6, 25e-6), "PMOS: the A1 diode loads M1LA and M1LB at their current"),
)


@dataclass(frozen=True)
class Row:
    """One geometry at one current: the predicted sigma of the gate-voltage difference against the simulated one, V."""

    geometry: Geometry
    current: float
    gm_id: float
    feedback: float
    held: float
    simulated: float
    pairs: int

    @property
    def predicted(self) -> float:
        return self.feedback * self.held

    @property
    def interval(self) -> tuple[float, float]:
        return sigma_interval(self.simulated, self.pairs)

    @property
    def gap(self) -> float:
        return gap(self.predicted, self.simulated)

    @property
    def over(self) -> bool:
        return over(self.predicted, self.simulated)


def gap(predicted: float, simulated: float) -> float:
    return predicted / simulated - 1


def over(predicted: float, simulated: float) -> bool:
    """A gap beyond the limit, either way."""
    return abs(predicted - simulated) > LIMIT * abs(simulated)


def held_sigma(fitted: dict, width: float, length: float, gm_id: float, slope: float) -> float:
    """A pair's gate-referred sigma with its drains held, in V, as the sizing combines the fitted coefficients:
    the threshold variance and the current factor's relative variance over gm/ID squared."""
    threshold, factor = pair_variances(fitted, width, length, slope)
    return math.sqrt(threshold + factor / gm_id ** 2)


@dataclass(frozen=True)
class Bias:
    """One device of a diode pair at its current, from the tables."""

    volts: float
    gm_id: float
    slope: float
    feedback: float


def diode_bias(tables: Tables, geometry: Geometry, current: float) -> Bias:
    """The diode voltage, gm/ID, dVT/dL (V/um) and gm/(gm + gds) of one device of the pair at this current.

    A diode's drain follows its gate, so a threshold step moves the gate by gm/(gm + gds) of itself, not all of it.
    """
    kind, width, length = geometry.kind, geometry.width, geometry.length
    try:
        volts = tables.vgs_for(kind, PROCESS, TEMP, width, length, current)
        table = tables.table(kind, PROCESS)
        ids, gm, gds = (float(table.diagonal(quantity, length, volts, 0.0, TEMP)[0]) for quantity in ("ids", "gm", "gds"))
        slope = threshold_slope(tables, kind, PROCESS, TEMP, width, length, volts, volts)
    except (OperatingError, lut.LutError) as error:
        raise FitCheckError(f"{geometry.label} um at {1e6 * current:g} uA: {error}") from None
    return Bias(volts, gm / ids, slope, gm / (gm + gds))


def read_fit(folder: Path) -> dict:
    """The fitted coefficients of both devices; a missing file, key or value, or another kit's fit, fails."""
    path = Path(folder) / "mismatch.toml"
    try:
        found = read_toml(path, "mismatch fit")
    except SpecError as error:
        raise FitCheckError(f"{error}; build it with suwid lut --mismatch") from None
    for device in sorted({geometry.device for geometry in GEOMETRIES}):
        entry = found.get(device)
        if not isinstance(entry, dict):
            raise FitCheckError(f"{path} has no [{device}]")
        for key in COEFFICIENTS:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise FitCheckError(f"{path}: [{device}] {key} = {value!r} is not a number of zero or more")
    kit_now = lut.checksum(mismatch.library_files())
    if found.get("kit_checksum") != kit_now:
        raise FitCheckError(f"{path} was fitted on kit files of checksum {found.get('kit_checksum')!r}, and the kit's "
                            f"mismatch files now read {kit_now!r}; fit again with suwid lut --mismatch")
    return found


def deck(geometry: Geometry, pairs: int, seed: int) -> tuple[str, str]:
    """The pairs' netlist, each device a diode fed its current from one control voltage, and a control deck that
    sets the seed before it sources the netlist and writes every diode voltage at each current."""
    device, sign = geometry.device, -1 if geometry.device.endswith("pmos") else 1
    circuit = [f"* {device} diode pairs W = {geometry.width:g} um, L = {geometry.length:g} um",
               f".lib {kit.models() / 'cornerMOSlv.lib'} mos_tt_mismatch",
               f"Vset set 0 {geometry.currents[0]:g}"]
    for index in range(2 * pairs):
        circuit.append(f"X{index} d{index} d{index} 0 0 {device} w={geometry.width:g}u l={geometry.length:g}u ng=1")

        # Feed the current through 1 S from the control voltage, into an NMOS drain and out of a PMOS one
        ends = f"0 d{index}" if sign > 0 else f"d{index} 0"
        circuit.append(f"G{index} {ends} set 0 1")
    circuit += [".end", ""]
    control = [f"* seeded draw of {device} diode pairs", ".control", f"setseed {seed}", "source pairs.cir",
               "set filetype=binary"]
    control += [f"save v(d{index})" for index in range(2 * pairs)]
    for step, current in enumerate(geometry.currents):
        control += [f"alter Vset dc = {current:g}", "op", f"write diodes_{step}.raw"]
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(circuit), "\n".join(control)


def differences(path: Path, pairs: int) -> np.ndarray:
    """Each pair's gate-voltage difference, in V, from one raw file; a missing vector or an unbiased device fails."""
    try:
        raw = spice.read_raw(path)
        volts = np.abs([raw.vector(f"v(d{index})")[0] for index in range(2 * pairs)])
    except spice.SpiceError as error:
        raise FitCheckError(str(error)) from None
    if raw.data.shape[0] != 1:
        raise FitCheckError(f"{path} holds {raw.data.shape[0]} points, not one operating point")
    outside = np.flatnonzero((volts < LOWEST_V) | (volts > HIGHEST_V))
    if len(outside):
        raise FitCheckError(f"{path}: diode d{outside[0]} sits at {volts[outside[0]]:.4g} V, outside {LOWEST_V:g} to "
                            f"{HIGHEST_V:g} V, and {len(outside)} in all")
    return volts[0::2] - volts[1::2]


def shares(pairs: int, seeds: tuple[int, ...]) -> list[int]:
    """Pairs of each seed, as even as the count allows."""
    if pairs < 2 * len(seeds):
        raise FitCheckError(f"{pairs} pairs over {len(seeds)} seeds leave fewer than two pairs a seed")
    return [pairs // len(seeds) + (place < pairs % len(seeds)) for place in range(len(seeds))]


def simulate(geometry: Geometry, pairs: int, seed: int, folder: Path) -> list[np.ndarray]:
    """One seed's draw of one geometry in its own run folder: the pairs' differences at each current."""
    shutil.rmtree(folder, ignore_errors=True)
    circuit, control = deck(geometry, pairs, seed)
    folder.mkdir(parents=True)
    (folder / "pairs.cir").write_text(circuit)
    try:
        spice.run(control, folder, "draw")
    except spice.SpiceError as error:
        raise FitCheckError(str(error)) from None
    return [differences(folder / f"diodes_{step}.raw", pairs) for step in range(len(geometry.currents))]


def check(folder: Path, jobs: int, pairs: int = PAIRS, seeds: tuple[int, ...] = SEEDS,
          geometries: tuple[Geometry, ...] = GEOMETRIES) -> list[Row]:
    """Every geometry at both currents: the prediction from the fit and the tables, against the seeded draws."""
    folder = Path(folder)
    fit = read_fit(folder)
    tables = Tables(folder)

    # Predict first, so a missing table fails before any run
    biases = {(geometry, current): diode_bias(tables, geometry, current)
              for geometry in geometries for current in geometry.currents}
    runs = [(geometry, seed, count) for geometry in geometries for seed, count in zip(seeds, shares(pairs, seeds))]

    def one(run: tuple[Geometry, int, int]) -> list[np.ndarray]:
        geometry, seed, count = run
        place = folder / "runs" / "fit_check" / f"{geometry.device}_{geometry.width:g}x{geometry.length:g}_seed{seed}"
        found = simulate(geometry, count, seed, place)
        print(f"suwid lut: fit check {geometry.label} um, seed {seed}: {count} pairs", flush=True)
        return found

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        drawn = list(pool.map(one, runs))

    # Gather each case over its seeds
    rows = []
    for geometry in geometries:
        mine = [found for run, found in zip(runs, drawn) if run[0] == geometry]
        for step, current in enumerate(geometry.currents):
            values = np.concatenate([found[step] for found in mine])
            bias = biases[(geometry, current)]
            held = held_sigma(fit[geometry.device], geometry.width, geometry.length, bias.gm_id, bias.slope)
            rows.append(Row(geometry, current, bias.gm_id, bias.feedback, held, float(np.std(values, ddof=1)), len(values)))
    return rows


def table(rows: list[Row]) -> list[str]:
    lines = ["| device | W/L (um) | current (uA) | gm/ID (1/V) | gm/(gm+gds) | drains held (mV) | predicted (mV) | "
             "simulated (mV) | 95% interval (mV) | gap |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        low, high = row.interval
        mark = f" (over {100 * LIMIT:g}%)" if row.over else ""
        lines.append(f"| {row.geometry.device} | {row.geometry.width:g}/{row.geometry.length:g} | {1e6 * row.current:g} | "
                     f"{row.gm_id:.2f} | {row.feedback:.4f} | {1e3 * row.held:.3f} | {1e3 * row.predicted:.3f} | "
                     f"{1e3 * row.simulated:.3f} | {1e3 * low:.3f} to {1e3 * high:.3f} | {100 * row.gap:+.1f}%{mark} |")
    return lines


def report_text(rows: list[Row], fit: dict, seeds: tuple[int, ...], seconds: float, jobs: int) -> str:
    geometries = list(dict.fromkeys(row.geometry for row in rows))
    pairs = rows[0].pairs
    lines = ["# Mismatch fit against diode pairs", "",
             "Written by suwid lut --fit-check. Each device of a pair is a diode fed the same current, and the figure is "
             "the difference of the two gate voltages. The sigma with the drains held combines the fitted coefficients "
             f"as the sizing does, with gm/ID and dVT/dL from the {PROCESS} tables at {TEMP} C. A diode's drain follows "
             "its gate, so the prediction is that sigma times gm/(gm+gds) from the same tables. The draws use the kit's "
             f"mos_tt_mismatch section as the fit does. Each geometry has {pairs} pairs over seeds "
             f"{', '.join(map(str, seeds))}, and both of its currents run on the same draw. The fit was made with seed "
             f"{fit.get('seed')} on kit files of checksum {fit.get('kit_checksum')}. The runs took {seconds:.0f} s with "
             f"{jobs} at once.",
             "", "| geometry | why |", "|---|---|"]
    lines += [f"| {geometry.label} um | {geometry.reason} |" for geometry in geometries]
    lines += [""] + table(rows) + [""]
    high = [row for row in rows if row.over]
    if high:
        lines.append(f"Gaps over {100 * LIMIT:g}%: " + "; ".join(
            f"{row.geometry.label} um at {1e6 * row.current:g} uA, {100 * row.gap:+.1f}%" for row in high) + ".")
    else:
        lines.append(f"No gap is over {100 * LIMIT:g}%.")
    return "\n".join(lines) + "\n"


def write(folder: Path, jobs: int, pairs: int = PAIRS, seeds: tuple[int, ...] = SEEDS,
          geometries: tuple[Geometry, ...] = GEOMETRIES) -> tuple[list[Row], Path]:
    """Run the check and write folder/fit_check.md; a failed run leaves no report, not even an earlier one."""
    target = Path(folder) / "fit_check.md"
    target.unlink(missing_ok=True)
    start = time.monotonic()
    rows = check(folder, jobs, pairs, seeds, geometries)
    seconds = time.monotonic() - start
    partial = target.with_suffix(".md.part")
    partial.write_text(report_text(rows, read_fit(folder), seeds, seconds, jobs))
    partial.replace(target)
    return rows, target
