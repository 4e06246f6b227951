# gm/ID tables from the kit's PSP models

import bisect
import hashlib
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, spice

# Sweep axes; VGS, VDS and VSB are magnitudes, with the signs of a PMOS device taken care of in the deck
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0)
VGS = tuple(round(0.025 * step, 3) for step in range(49))
VDS = tuple(round(0.05 * step, 2) for step in range(25))
VSB = tuple(round(0.1 * step, 1) for step in range(10))
TEMPERATURES = (-40, 27, 125)
WIDTH = 5.0
FINGERS = 2

# The kit subcircuit's diffusion lengths at the end and between fingers, in um
Z1, Z2 = 0.34, 0.38

# Operating-point values of the PSP instance, with their units
QUANTITIES = {"ids": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F",
              "vth": "V", "cgsol": "F", "cgdol": "F", "cjd": "F", "cjs": "F"}
AXES = ("temp", "l", "vsb", "vds", "vgs")

# Values that grow about exponentially with VGS in weak inversion; these interpolate in their logarithm
LOGARITHMIC = ("ids", "gm", "gds", "gmb")


class LutError(ValueError):
    pass


def instance(row: int, column: int) -> str:
    """The name of the swept instance of one length (row) and source-bulk voltage (column)."""
    return f"x{row}_{column}"


def probe(device: str, name: str, quantity: str) -> str:
    """The vector that ngspice writes for one operating-point value of the PSP instance in a kit subcircuit."""
    inner = f"@n.{name}.n{device}[{quantity}]"
    return {"ids": f"i({inner})", "vth": f"v({inner})"}.get(quantity, inner)


def deck(device: str, section: str, lengths=LENGTHS, vgs=VGS, vds=VDS, vsb=VSB, temperatures=TEMPERATURES) -> str:
    """One deck for one corner: an instance for each length and source-bulk voltage, all swept over VGS and VDS
    in a nested DC sweep, once at each temperature, each sweep written to its own raw file."""
    sign = -1 if device.endswith("pmos") else 1
    library = kit.models() / "cornerMOSlv.lib"
    lines = [f"* {device} sweep at {section}", f".lib {library} {section}", "Vg g 0 0", "Vd d 0 0"]
    lines += [f"Vb{index} b{index} 0 {-sign * voltage:g}" for index, voltage in enumerate(vsb)]
    for row, length in enumerate(lengths):
        for column in range(len(vsb)):
            lines.append(f"X{row}_{column} d g 0 b{column} {device} w={WIDTH:g}u l={length:g}u ng={FINGERS}")
    lines += [".control", "set filetype=binary"]

    # Save only the instance values; one save line each keeps ngspice's line length in bounds
    for row in range(len(lengths)):
        for column in range(len(vsb)):
            name = instance(row, column)
            lines.append("save " + " ".join(f"@n.{name}.n{device}[{quantity}]" for quantity in QUANTITIES))
    step_g, step_d = vgs[1] - vgs[0], vds[1] - vds[0]
    for temperature in temperatures:
        lines += [f"option temp={temperature}",
                  f"dc Vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * step_g:g} Vd {sign * vds[0]:g} {sign * vds[-1]:g} {sign * step_d:g}",
                  f"write sweep_{temperature}.raw"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def checksum(paths) -> str:
    digest = hashlib.sha256()
    for path in sorted(paths):
        digest.update(Path(path).name.encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()[:16]


def model_files() -> list[Path]:
    folder = kit.models()
    return [folder / "cornerMOSlv.lib", folder / "sg13g2_moslv_mod.lib", folder / "sg13g2_moslv_parm.lib",
            kit.root() / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"]


def sweep(device: str, corner: str, folder: Path, lengths=LENGTHS, vgs=VGS, vds=VDS, vsb=VSB,
          temperatures=TEMPERATURES) -> dict[str, np.ndarray]:
    """Run one corner's deck and gather each quantity into an array over (temp, l, vsb, vds, vgs)."""
    kit.device(device)
    section = kit.section(corner)
    spice.run(deck(device, section, lengths, vgs, vds, vsb, temperatures), folder, "sweep")
    shape = (len(temperatures), len(lengths), len(vsb), len(vds), len(vgs))
    values = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for place, temperature in enumerate(temperatures):
        raw = spice.read_raw(Path(folder) / f"sweep_{temperature}.raw")
        if raw.data.shape[0] != len(vds) * len(vgs):
            raise LutError(f"{device} at {corner}, {temperature} C: {raw.data.shape[0]} points, not {len(vds) * len(vgs)}")
        for row in range(len(lengths)):
            for column in range(len(vsb)):
                name = instance(row, column)
                for quantity in QUANTITIES:
                    # The inner sweep is VGS, so the points run VGS fastest
                    grid = raw.vector(probe(device, name, quantity)).reshape(len(vds), len(vgs))
                    values[quantity][place, row, column] = grid
    return values


def write(device: str, corner: str, folder: Path, work: Path, **axes) -> Path:
    """Sweep one device at one corner and write folder/DEVICE/CORNER.npz; nothing is written when a step fails."""
    lengths = axes.get("lengths", LENGTHS)
    grid = {"temp": np.array(axes.get("temperatures", TEMPERATURES), float), "l": np.array(lengths, float),
            "vsb": np.array(axes.get("vsb", VSB)), "vds": np.array(axes.get("vds", VDS)), "vgs": np.array(axes.get("vgs", VGS))}
    # PSP gives a PMOS device's current, threshold and transconductances as magnitudes already
    values = sweep(device, corner, work, **axes)
    target = Path(folder) / device / f"{kit.section(corner)[4:]}.npz"
    target.parent.mkdir(parents=True, exist_ok=True)
    meta = {"device": device, "corner": kit.section(corner)[4:], "width_um": WIDTH, "fingers": FINGERS,
            "axes": list(AXES), "units": {**QUANTITIES, "l": "um", "vgs": "V", "vds": "V", "vsb": "V", "temp": "C"},
            "ngspice": spice.version(), "models": checksum(model_files())}
    partial = target.with_suffix(".part.npz")
    np.savez_compressed(partial, meta=json.dumps(meta), **{f"axis_{name}": axis for name, axis in grid.items()},
                        **values)
    partial.replace(target)
    return target


class Multilinear:
    """Linear interpolation on a regular grid of four axes, the same as scipy's RegularGridInterpolator with
    method "linear", without its overhead on the single points that the sizing asks for by the thousand."""

    def __init__(self, axes: tuple[np.ndarray, ...], grid: np.ndarray):
        self.axes = tuple(np.asarray(axis, float) for axis in axes)
        self.grid = np.asarray(grid, float)
        self.corners = [tuple((step >> bit) & 1 for bit in range(len(axes))) for step in range(2 ** len(axes))]
        self.lists = [axis.tolist() for axis in self.axes]

    def locate(self, point: list[float]) -> tuple[tuple[int, ...], list[float]]:
        """The grid cell that holds one point and the weight of each of its corners, in plain Python, which is
        many times faster than numpy for a single point."""
        indices, fractions = [], []
        for column, (axis, value) in enumerate(zip(self.lists, point)):
            if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
                raise LutError(f"a point lies outside the grid's axis {column}: {value:g}")
            index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            indices.append(index)
            fractions.append((value - axis[index]) / (axis[index + 1] - axis[index]))
        weights = []
        for corner in self.corners:
            weight = 1.0
            for bit, fraction in zip(corner, fractions):
                weight *= fraction if bit else 1 - fraction
            weights.append(weight)
        return tuple(indices), weights

    def at(self, indices: tuple[int, ...], weights: list[float]) -> float:
        """The grid's value at a point that locate found, which may be another grid's on the same axes."""
        first, second, third, fourth = indices
        block = self.grid[first:first + 2, second:second + 2, third:third + 2, fourth:fourth + 2].tolist()
        result = 0.0
        for corner, weight in zip(self.corners, weights):
            result += weight * block[corner[0]][corner[1]][corner[2]][corner[3]]
        return result

    def single(self, point: list[float]) -> float:
        return self.at(*self.locate(point))

    def __call__(self, points: np.ndarray) -> np.ndarray:
        points = np.atleast_2d(np.asarray(points, float))
        if points.shape[0] == 1:
            return np.array([self.single(points[0].tolist())])
        indices, fractions = [], []
        for column, axis in enumerate(self.axes):
            values = points[:, column]
            if np.any(values < axis[0] - 1e-9) or np.any(values > axis[-1] + 1e-9):
                raise LutError(f"a point lies outside the grid's axis {column}: {values.min():g} to {values.max():g}")
            index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
            indices.append(index)
            fractions.append((values - axis[index]) / (axis[index + 1] - axis[index]))
        result = np.zeros(points.shape[0])
        for corner in self.corners:
            weight = np.ones(points.shape[0])
            for bit, fraction in zip(corner, fractions):
                weight = weight * (fraction if bit else 1 - fraction)
            result += weight * self.grid[tuple(index + bit for index, bit in zip(indices, corner))]
        return result


@dataclass(frozen=True)
class Point:
    """Look-up results per um of width, for the finger count asked for."""

    vgs: float
    id_w: float
    gm_id: float
    gm_gds: float
    ft: float
    cgg_w: float
    cdd_w: float
    cgd_w: float


class Table:
    """One device at one corner, read from its npz file, with look-ups that never leave the grid."""

    def __init__(self, path: Path):
        path = Path(path)
        self.path = path
        if not path.is_file():
            raise LutError(f"table {path} does not exist; build it with suwid lut")
        try:
            with np.load(path) as found:
                self.meta = json.loads(str(found["meta"]))
                self.axes = {name: found[f"axis_{name}"] for name in AXES}
                self.values = {quantity: found[quantity] for quantity in QUANTITIES}
        except (OSError, ValueError, KeyError) as error:
            raise LutError(f"table {path} cannot be read: {error}") from None
        self.device, self.corner = self.meta["device"], self.meta["corner"]
        self.width, self.fingers = self.meta["width_um"], self.meta["fingers"]
        self.interpolators = {}

    def check(self, axis: str, value: float) -> None:
        grid = self.axes[axis]
        if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
            raise LutError(f"{self.device} at {self.corner}: {axis} = {value:g} lies outside the table's "
                           f"{grid[0]:g} to {grid[-1]:g}")

    def temperature(self, temp: float) -> int:
        matches = np.flatnonzero(np.isclose(self.axes["temp"], temp))
        if not len(matches):
            raise LutError(f"{self.device} at {self.corner}: temp = {temp:g} C is not one of the table's "
                           f"{', '.join(f'{t:g}' for t in self.axes['temp'])} C")
        return int(matches[0])

    def interpolator(self, quantity: str, place: int, kind: str = "linear") -> "Multilinear":
        """A linear interpolator of one quantity at one temperature over (log L, VSB, VDS, VGS).

        kind "log" interpolates the logarithm, and "positive" is 1 wherever the quantity is above zero.
        """
        key = (quantity, place, kind)
        if key not in self.interpolators:
            grid = self.values[quantity][place]
            if kind == "log":
                grid = np.log(np.maximum(grid, np.finfo(float).tiny))
            elif kind == "positive":
                grid = (grid > 0).astype(float)
            axes = (np.log(self.axes["l"]), self.axes["vsb"], self.axes["vds"], self.axes["vgs"])
            self.interpolators[key] = Multilinear(axes, grid)
        return self.interpolators[key]

    def raw(self, quantity: str, length: float, vgs: np.ndarray, vds: float, vsb: float, temp: float) -> np.ndarray:
        """One quantity of the swept instance along the given VGS values, linear in log(L) and the voltages.

        A current or conductance interpolates in its logarithm wherever every grid point around is above zero,
        because in weak inversion it grows about tenfold every 80 mV and a straight line between grid points
        read it 5% to 7% high. At VDS = 0, where the current is zero, it interpolates linearly.
        """
        for axis, value in (("l", length), ("vds", vds), ("vsb", vsb)):
            self.check(axis, value)
        gates = np.atleast_1d(np.asarray(vgs, float))
        self.check("vgs", float(gates.min()))
        self.check("vgs", float(gates.max()))
        points = np.column_stack([np.full(gates.shape, math.log(length)), np.full(gates.shape, vsb),
                                  np.full(gates.shape, vds), gates])
        return self.blend(quantity, self.temperature(temp), points)

    def diagonal(self, quantity: str, length: float, volts: np.ndarray, vsb: float, temp: float) -> np.ndarray:
        """One quantity of a diode-connected instance, VDS = VGS, along the given voltages."""
        for axis, value in (("l", length), ("vsb", vsb)):
            self.check(axis, value)
        volts = np.atleast_1d(np.asarray(volts, float))
        for value in (volts.min(), volts.max()):
            self.check("vgs", float(value))
            self.check("vds", float(value))
        points = np.column_stack([np.full(volts.shape, math.log(length)), np.full(volts.shape, vsb), volts, volts])
        return self.blend(quantity, self.temperature(temp), points)

    def blend(self, quantity: str, place: int, points: np.ndarray) -> np.ndarray:
        """A current or conductance in its logarithm where the grid around is above zero, else linearly."""
        linear = self.interpolator(quantity, place)
        if quantity not in LOGARITHMIC:
            return linear(points)
        positive, logarithm = self.interpolator(quantity, place, "positive"), self.interpolator(quantity, place, "log")

        # Locate a single point once for all three grids, which share their axes
        if points.shape[0] == 1:
            located = linear.locate(points[0].tolist())
            if positive.at(*located) > 1 - 1e-12:
                return np.exp(np.array([logarithm.at(*located)]))
            return np.array([linear.at(*located)])
        return np.where(positive(points) > 1 - 1e-12, np.exp(logarithm(points)), linear(points))

    def junction_scale(self, fingers: int) -> tuple[float, float]:
        """Drain and source junction area of a device with this finger count against the swept one's, per width."""
        return drain_area(fingers) / drain_area(self.fingers), source_area(fingers) / source_area(self.fingers)

    def at_vgs(self, length: float, vgs: float, vds: float, vsb: float = 0.0, temp: float = 27,
               fingers: int | None = None) -> Point:
        """The device's values per um of width at one bias."""
        values = {quantity: float(self.raw(quantity, length, vgs, vds, vsb, temp)[0]) for quantity in QUANTITIES}
        return self.point(values, vgs, fingers or self.fingers)

    def point(self, values: dict[str, float], vgs: float, fingers: int) -> Point:
        drain, _ = self.junction_scale(fingers)
        cgg = values["cgg"] + values["cgsol"] + values["cgdol"]
        cdd = values["cdd"] + values["cgdol"] + drain * values["cjd"]
        cgd = abs(values["cgd"]) + values["cgdol"]
        ids = values["ids"]
        if ids <= 0:
            raise LutError(f"{self.device} at {self.corner}: no drain current at VGS = {vgs:g} V")
        return Point(vgs, ids / self.width, values["gm"] / ids, values["gm"] / values["gds"],
                     values["gm"] / (2 * math.pi * cgg), cgg / self.width, cdd / self.width, cgd / self.width)

    def gate_at_gm_id(self, gm_id: float, length: float, vds: float, vsb: float = 0.0, temp: float = 27) -> float:
        """The VGS, above the peak of gm/ID, where gm/ID takes this value; one out of reach fails."""
        grid = self.axes["vgs"]
        fine = np.linspace(grid[0], grid[-1], 8 * (len(grid) - 1) + 1)
        ids = self.raw("ids", length, fine, vds, vsb, temp)
        gm = self.raw("gm", length, fine, vds, vsb, temp)
        usable = ids > 0
        ratio = np.where(usable, gm / np.where(usable, ids, 1.0), np.nan)
        peak = int(np.nanargmax(ratio))
        branch, volts = ratio[peak:], fine[peak:]
        reachable = (float(np.nanmin(branch)), float(np.nanmax(branch)))
        if not reachable[0] <= gm_id <= reachable[1]:
            raise LutError(f"{self.device} at {self.corner}, L = {length:g} um: gm/ID = {gm_id:g} /V lies outside the "
                           f"reachable {reachable[0]:.3g} to {reachable[1]:.3g} /V")
        return float(np.interp(gm_id, branch[::-1], volts[::-1]))

    def at_gm_id(self, gm_id: float, length: float, vds: float, vsb: float = 0.0, temp: float = 27,
                 fingers: int | None = None) -> Point:
        """The device's values per um of width at the VGS, above the peak of gm/ID, where gm/ID takes this value."""
        vgs = self.gate_at_gm_id(gm_id, length, vds, vsb, temp)
        values = {quantity: float(self.raw(quantity, length, vgs, vds, vsb, temp)[0]) for quantity in QUANTITIES}
        return self.point(values, vgs, fingers or self.fingers)


def drain_area(fingers: int) -> float:
    """The drain area that the kit's subcircuit gives a device per um of its total width, in um."""
    if fingers % 2:
        return (Z1 + (fingers - 1) / 2 * Z2) / fingers
    return Z2 / 2


def source_area(fingers: int) -> float:
    """The source area that the kit's subcircuit gives a device per um of its total width, in um."""
    if fingers % 2:
        return (Z1 + (fingers - 1) / 2 * Z2) / fingers
    return (2 * Z1 + max(0, (fingers - 2) / 2) * Z2) / fingers


def build(devices: list[str], corners: list[str], folder: Path, jobs: int, **axes) -> list[Path]:
    """Sweep every device at every corner, one ngspice process each in its own run folder, at most jobs at once."""
    folder = Path(folder)
    cases = [(device, kit.section(corner)[4:]) for device in devices for corner in corners]
    for device in devices:
        kit.device(device)

    def one(case: tuple[str, str]) -> Path:
        device, corner = case
        target = write(device, corner, folder, folder / "runs" / f"{device}_{corner}", **axes)
        print(f"suwid lut: wrote {target}", flush=True)
        return target

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, cases))


def load(device: str, corner: str, folder: Path = Path("build/lut")) -> Table:
    """The table of one device at one corner from the folder that suwid lut wrote."""
    return Table(Path(folder) / kit.device(device) / f"{kit.section(corner)[4:]}.npz")
