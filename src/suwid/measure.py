# Crossing finder

import math
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException

# Halfway through the delay deck's input steps, which run from 100 mV before the trip point to 10 mV past it
STEP_MIDDLE = 0.045

# Least bound on a disagreement, per unit
FLOORS = {"ns": 0.020, "mV": 0.020}


class MeasureError(RuntimeError):
    pass


def waves(path: Path) -> dict[str, np.ndarray]:
    """The vectors of a binary ngspice raw file holding one real plot, by name in file order; the scale comes
    first. A missing, short, garbled or complex file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} does not exist")

    # Without a list of traces, spicelib reads the header alone
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        if raw.get_nr_plots() == 0:
            raise MeasureError(f"raw file {path} holds no plot; it is empty, cut short in its header or garbled")
        if raw.get_nr_plots() > 1:
            raise MeasureError(f"raw file {path} holds {raw.get_nr_plots()} plots, not one")
        points = raw.nPoints
        found = {name: raw.get_trace(name).get_wave(0) for name in raw.get_trace_names()}
    except (SpiceReadException, ValueError, IndexError, KeyError, UnicodeError) as error:
        raise MeasureError(f"raw file {path} is unreadable: {error}") from None

    # Check shape and values
    for name, values in found.items():
        if values.dtype != np.float64:
            raise MeasureError(f"raw file {path} holds {values.dtype} data in {name}, not real")
        if len(values) != points:
            raise MeasureError(f"raw file {path} has {len(values)} of its {points} points in {name}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"raw file {path} holds values of {name} that are not finite")
    return found


def vector(found: dict[str, np.ndarray], name: str, path: Path) -> np.ndarray:
    """One vector of a raw file's contents; a missing one fails with the file's name."""
    if name not in found:
        raise MeasureError(f"raw file {path} has no vector {name!r}, only {', '.join(found)}")
    return found[name]


def crossings(x, y, level: float, sense: str = "either") -> np.ndarray:
    """The x where y crosses level, in sample order, by linear interpolation between samples.

    Sense is "rise", "fall" or "either". A sample exactly on the level, or a run of them, is one crossing at
    its first sample, with the sense of the samples on either side; touching the level and turning back
    is no crossing.
    """
    if sense not in ("rise", "fall", "either"):
        raise MeasureError(f"sense {sense!r} is not rise, fall or either")
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"x and y differ in shape: {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("x or y holds values that are not finite")

    # Pair each sample off the level with the next one off it
    offset = y - level
    off = np.flatnonzero(offset != 0)
    before, after = off[:-1], off[1:]
    changed = np.sign(offset[before]) != np.sign(offset[after])
    before, after = before[changed], after[changed]
    rising = offset[before] < 0

    # Interpolate, or take the first sample on the level
    slope = (x[after] - x[before]) / (y[after] - y[before])
    found = np.where(after == before + 1, x[before] + (level - y[before]) * slope, x[before + 1])

    if sense == "rise":
        return found[rising]
    if sense == "fall":
        return found[~rising]
    return found


def first_crossing(x, y, level: float, sense: str, after: float) -> float:
    """The first crossing at or after x = after, along the sweep (so at or below it where x falls).
    None fails."""
    found = crossings(x, y, level, sense)
    x = np.asarray(x, dtype=float)
    direction = -1.0 if len(x) > 1 and x[-1] < x[0] else 1.0
    later = found[direction * (found - after) >= 0]
    if not len(later):
        raise MeasureError(f"no {sense} crossing of {level:.6g} at or after {after:.6g}")
    return float(later[0])


def half_supply(found: dict[str, np.ndarray], vdd: float, path: Path) -> float:
    """Half the supply, checked against the deck's own v(half)."""
    half = vector(found, "v(half)", path)
    if np.max(np.abs(half - vdd / 2)) > 1e-6:
        raise MeasureError(f"raw file {path} has v(half) = {half[0]:.6g} V, not half of vdd = {vdd:g} V")
    return vdd / 2


def delays(raw_path: Path, trip_v: float, vdd: float) -> dict[str, float]:
    """Rise and fall delay in ns from the delay deck's raw file, as its measures take them: v(vid) through
    trip_v - 45 mV rising to v(out) through vdd/2 rising, and v(vid) through trip_v + 45 mV falling to
    v(out) through vdd/2 falling.

    Each target is the first crossing after its trigger; ngspice counts the target's edges from time zero
    instead, which gives the same delay unless v(out) crosses half the supply before the trigger.
    """
    found = waves(raw_path)
    time = vector(found, "time", raw_path)
    vid = vector(found, "v(vid)", raw_path)
    out = vector(found, "v(out)", raw_path)
    half = half_supply(found, vdd, raw_path)

    # Measure the rising edge
    rise_trigger = first_crossing(time, vid, trip_v - STEP_MIDDLE, "rise", time[0])
    rise_target = first_crossing(time, out, half, "rise", rise_trigger)

    # Measure the falling edge
    fall_trigger = first_crossing(time, vid, trip_v + STEP_MIDDLE, "fall", time[0])
    fall_target = first_crossing(time, out, half, "fall", fall_trigger)

    return {"tpd_rise_ns": 1e9 * (rise_target - rise_trigger), "tpd_fall_ns": 1e9 * (fall_target - fall_trigger)}


def trip_points(up_path: Path, down_path: Path, vdd: float) -> dict[str, float]:
    """Offset and hysteresis in mV from the offset deck's two fine sweeps: the first rise of v(out) through
    vdd/2 in the upward sweep and its first fall in the downward one, each over the sweep's scale."""
    trips = []
    for path, sense in ((up_path, "rise"), (down_path, "fall")):
        found = waves(path)
        sweep_name, sweep = next(iter(found.items()))
        if sweep_name == "time":
            raise MeasureError(f"raw file {path} is a transient, not a DC sweep")
        trips.append(first_crossing(sweep, vector(found, "v(out)", path), half_supply(found, vdd, path), sense,
                                    sweep[0]))
    up, down = trips
    return {"vos_mv": 0.5e3 * (up + down), "hyst_mv": 1e3 * (up - down)}


def agree(figure: float, remeasured: float, rel: float = 0.02, abs: float = 0.0) -> bool:
    """Whether a figure and its re-measurement lie within rel of the figure or abs, whichever is wider."""
    if not (math.isfinite(figure) and math.isfinite(remeasured)):
        return False
    return math.fabs(figure - remeasured) <= max(rel * math.fabs(figure), abs)


def check(name: str, printed: float, remeasured: float, unit: str) -> None:
    """Fail when a printed figure and its re-measurement differ by more than 2 % of the printed value or
    20 ps (ns figures) or 20 uV (mV figures), whichever is wider."""
    if unit not in FLOORS:
        raise MeasureError(f"{name}: no bound for unit {unit!r}, only {', '.join(FLOORS)}")
    if not agree(printed, remeasured, 0.02, FLOORS[unit]):
        bound = max(0.02 * math.fabs(printed), FLOORS[unit])
        raise MeasureError(f"{name}: printed {printed:.6g} {unit} but re-measured {remeasured:.6g} {unit}, "
                           f"apart by more than {bound:.3g} {unit}")


def recheck(bench: str, folder: Path, figures: dict[str, list[float]], vdd: float) -> list[str]:
    """Measure a delay or offset run's figures again from its raw files; other benches have none to measure.

    Returns what was compared, and raises where a figure and its second measurement disagree.
    """
    folder = Path(folder)
    if bench == "delay":
        printed = {name: last(figures, name) for name in ("trip_mv", "tpd_rise_ns", "tpd_fall_ns")}
        again = delays(folder / "delay.raw", 1e-3 * printed["trip_mv"], vdd)
        pairs = [(name, "ns") for name in ("tpd_rise_ns", "tpd_fall_ns")]
    elif bench == "offset":
        printed = {name: last(figures, name) for name in ("vos_mv", "hyst_mv")}
        again = trip_points(folder / "offset_up.raw", folder / "offset_down.raw", vdd)
        pairs = [("vos_mv", "mV"), ("hyst_mv", "mV")]
    else:
        return []
    for name, unit in pairs:
        check(name, printed[name], again[name], unit)
    return [f"{bench} {name} {printed[name]:.6g}/{again[name]:.6g} {unit}" for name, unit in pairs]


def last(figures: dict[str, list[float]], name: str) -> float:
    if not figures.get(name):
        raise MeasureError(f"the run printed no {name} to measure again")
    return figures[name][-1]
