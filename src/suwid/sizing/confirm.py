# Confirming runs of a sized cell in ngspice

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from .spec import Corner


class ConfirmError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One confirming run: a corner with its supply, reference and common mode, and what it printed."""

    corner: Corner
    vdd: float
    iref: float
    vcm: float
    figures: dict[str, float]

    @property
    def label(self) -> str:
        return f"{self.corner.name}, {self.vdd:g} V, {1e6 * self.iref:g} uA, vcm {self.vcm:g} V"


def wired(netlist: str, wiring: dict[str, float]) -> str:
    """The slicer subcircuit with a wiring capacitor from each listed net to vss, in F."""
    lines = netlist.rstrip().splitlines()
    end = next(index for index in range(len(lines) - 1, -1, -1) if lines[index].lower().startswith(".ends"))
    added = [f"Cwire_{net} {net} vss {1e15 * value:.4g}f" for net, value in sorted(wiring.items())]
    return "\n".join(lines[:end] + ["* wiring from the spec file"] + added + lines[end:]) + "\n"


def header(corner: Corner, mismatch: bool = False, cell: str = "slicer", passives: bool = False,
           seed: int | None = None) -> list[str]:
    """The kit's models at the corner's process section and temperature, and the sized netlist of the cell; with
    mismatch, the section that draws each device's mismatch when the netlist is parsed, from seed when one is given.
    With passives, the resistor and MIM capacitor models at the corner's res and cap sections as well, in the
    order that signoff includes them, so that a seed draws the same mismatch as in signoff's own runs."""
    folder = kit.models()
    suffix = "_mismatch" if mismatch else ""
    lines = [f".lib {folder / 'cornerMOSlv.lib'} {kit.section(corner.process)}{suffix}"]
    if passives:
        lines += [f".lib {folder / 'cornerRES.lib'} res_{corner.res}{suffix}",
                  f".lib {folder / 'cornerCAP.lib'} cap_{corner.cap}{suffix}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [f".temp {corner.temp:g}", f".include {cell}.spice"]


def bench_deck(path: Path, corner: Corner, parameters: dict[str, float], mismatch: bool = False, cell: str = "slicer",
               passives: bool = False, seed: int | None = None) -> str:
    """A sign-off bench deck made runnable alone: the kit's models, the corner's temperature, the sized
    netlist and the parameters that signoff would set, in place of the deck's own defaults."""
    path = Path(path)
    if not path.is_file():
        raise ConfirmError(f"bench {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise ConfirmError(f"bench {path} is empty")
    defaults = [re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I) for line in lines[1:]]
    body = [line for line, default in zip(lines[1:], defaults)
            if not (default and default.group(1).lower() in parameters)]
    values = [f".param {name}={value:g}" for name, value in parameters.items()]
    return "\n".join([lines[0], *header(corner, mismatch, cell, passives, seed), *values, *body]) + "\n"


def figures(output: str, names: list[str], where: str) -> dict[str, float]:
    """The named figures that ngspice printed; a missing or unreadable one fails."""
    values, garbled = spice.printed(output)
    wrong = [text for text in garbled if text.split()[0] in names]
    if wrong:
        raise ConfirmError(f"{where}: {wrong[0]}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ConfirmError(f"{where}: ngspice printed no {', '.join(missing)}")
    return {name: values[name][-1] for name in names}


def run_all(cases: list[tuple[str, str, list[str], Corner, float, float, float]], netlist: str, folder: Path,
            jobs: int, cell: str = "slicer") -> list[Run]:
    """Run each (name, deck, figures, corner, vdd, iref, vcm) in its own folder with the cell's netlist, at most
    jobs at once."""
    folder = Path(folder)

    def one(case) -> Run:
        name, deck, wanted, corner, vdd, iref, vcm = case
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / f"{cell}.spice").write_text(netlist)
        try:
            output = spice.run(deck, place, "confirm")
        except spice.SpiceError as error:
            raise ConfirmError(f"{name}: {error}") from None
        run = Run(corner, vdd, iref, vcm, figures(output, wanted, f"{place / 'confirm.sp'}"))
        print(f"suwid size: {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in run.figures.items()), flush=True)
        return run

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, cases))


def delays(benches: Path, corners: list[Corner], vdd: float, iref: float, vcms: tuple[float, ...], netlist: str,
           folder: Path, jobs: int) -> list[Run]:
    """The delay bench at each corner and common mode."""
    cases = [(f"delay_{corner.name}_{vcm:g}", bench_deck(Path(benches) / "delay.sp", corner, {"vdd": vdd, "iref": iref, "vcm": vcm}),
              ["tpd_rise_ns", "tpd_fall_ns"], corner, vdd, iref, vcm) for corner in corners for vcm in vcms]
    return run_all(cases, netlist, folder, jobs)


def currents(benches: Path, corners: list[Corner], vdd: float, iref: float, vcms: tuple[float, ...], netlist: str,
             folder: Path, jobs: int) -> list[Run]:
    """The supply bench's current, the larger of the two output states, at each corner and common mode."""
    cases = [(f"supply_{corner.name}_{vcm:g}", bench_deck(Path(benches) / "supply.sp", corner, {"vdd": vdd, "iref": iref, "vcm": vcm}),
              ["idd_ua"], corner, vdd, iref, vcm) for corner in corners for vcm in vcms]
    return run_all(cases, netlist, folder, jobs)


@dataclass(frozen=True)
class Verdict:
    """A gate's worst figure against its bound."""

    name: str
    worst: float
    where: str
    bound: float

    @property
    def met(self) -> bool:
        return self.worst <= self.bound


def worst(runs: list[Run], bound: float, name: str) -> Verdict:
    """The largest figure over every run and every printed figure, against an upper bound."""
    if not runs:
        raise ConfirmError(f"{name}: no run to judge")
    value, where = max(((value, f"{run.label}, {key}") for run in runs for key, value in run.figures.items()),
                       key=lambda item: item[0])
    return Verdict(name, value, where, bound)
