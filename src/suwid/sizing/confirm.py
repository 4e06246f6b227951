# Confirming runs of a sized slicer in ngspice

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from .spec import Corner

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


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
        common = f", vcm {self.vcm:g} V" if self.vcm else ""
        return f"{self.corner.name}, {self.vdd:g} V, {1e6 * self.iref:g} uA{common}"


def wired(netlist: str, wiring: dict[str, float]) -> str:
    """The slicer subcircuit with a wiring capacitor from each listed net to vss, in F."""
    lines = netlist.rstrip().splitlines()
    end = next(index for index in range(len(lines) - 1, -1, -1) if lines[index].lower().startswith(".ends"))
    added = [f"Cwire_{net} {net} vss {1e15 * value:.4g}f" for net, value in sorted(wiring.items())]
    return "\n".join(lines[:end] + ["* wiring from the spec file"] + added + lines[end:]) + "\n"


def header(corner: Corner) -> list[str]:
    library = kit.models() / "cornerMOSlv.lib"
    return [f".lib {library} {kit.section(corner.process)}", f".temp {corner.temp:g}", ".include slicer.spice"]


def delay_deck(corner: Corner, vdd: float, iref: float, vcm: float, load: float) -> str:
    """Trip point by DC sweeps, then steps from 100 mV beyond it to 10 mV past it, with 100 ps edges."""
    return "\n".join([
        f"* suwid size: slicer delay at {corner.name}", *header(corner),
        f".param vcm={vcm:g} iref={iref:g} vdd={vdd:g} trip=0",
        "Vcm cm 0 {vcm}",
        "Vid vid 0 dc 0 pwl(0 {trip-0.1} 10n {trip-0.1} 10.1n {trip+0.01} 30.1n {trip+0.01} 30.2n {trip+0.1} "
        "40.1n {trip+0.1} 40.2n {trip-0.01} 61n {trip-0.01})",
        "Ep inp cm vid 0 0.5", "En inn cm vid 0 -0.5", "Vhalf half 0 {vdd/2}",
        "Vdd vdd 0 {vdd}", "Iref vdd ibias {iref}",
        "Xdut inp inn out vdd ibias vdd 0 slicer", f"Cload out 0 {1e15 * load:g}f",
        ".control",
        "dc Vid -50m 50m 1m", "meas dc coarse when v(out)=v(half) cross=1",
        "let low = coarse-1.5m", "let high = coarse+1.5m",
        "dc Vid $&low $&high 5u", "meas dc trip_v when v(out)=v(half) cross=1",
        "let rise_at = trip_v-0.045", "let fall_at = trip_v+0.045", "let half = v(half)[0]",
        'set trip = "$&trip_v"', 'set rise_at = "$&rise_at"', 'set fall_at = "$&fall_at"', 'set half = "$&half"',
        "alterparam trip=$trip", "reset",
        "tran 20p 61n",
        "meas tran tpd_rise trig v(vid) val=$rise_at rise=1 targ v(out) val=$half rise=1",
        "meas tran tpd_fall trig v(vid) val=$fall_at fall=1 targ v(out) val=$half fall=1",
        "let tpd_rise_ns = 1e9*tpd_rise", "let tpd_fall_ns = 1e9*tpd_fall",
        "print tpd_rise_ns tpd_fall_ns", "quit", ".endc", ".end", ""])


def current_deck(corner: Corner, vdd: float, iref: float, vcms: tuple[float, ...], load: float,
                 step: float = 0.05) -> str:
    """Supply current with the reference, at each common mode and both output states."""
    lines = [f"* suwid size: slicer supply current at {corner.name}", *header(corner)]
    names = []
    for index, vcm in enumerate(vcms):
        for state, sign in (("high", 1), ("low", -1)):
            name = f"{state}{index}"
            names.append(name)
            lines += [f"Vdd_{name} vdd_{name} 0 {vdd:g}", f"Iref_{name} vdd_{name} ibias_{name} {iref:g}",
                      f"Vp_{name} inp_{name} 0 {vcm + sign * step / 2:g}", f"Vn_{name} inn_{name} 0 {vcm - sign * step / 2:g}",
                      f"X{name} inp_{name} inn_{name} out_{name} vdd_{name} ibias_{name} vdd_{name} 0 slicer",
                      f"Cl_{name} out_{name} 0 {1e15 * load:g}f"]
    lines += [".control", "op"]
    lines += [f"let idd_{name}_ua = -1e6*i(Vdd_{name})" for name in names]
    lines += ["print " + " ".join(f"idd_{name}_ua" for name in names), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(output: str, names: list[str], where: str) -> dict[str, float]:
    """The named figures that ngspice printed; a missing or unreadable one fails."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ConfirmError(f"{where}: {match.group(1)} printed as {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ConfirmError(f"{where}: ngspice printed no {', '.join(missing)}")
    return found


def run_all(cases: list[tuple[str, str, list[str], Corner, float, float, float]], netlist: str, folder: Path,
            jobs: int) -> list[Run]:
    """Run each (name, deck, figures, corner, vdd, iref, vcm) in its own folder, at most jobs at once."""
    folder = Path(folder)

    def one(case) -> Run:
        name, deck, wanted, corner, vdd, iref, vcm = case
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "slicer.spice").write_text(netlist)
        try:
            output = spice.run(deck, place, "confirm")
        except spice.SpiceError as error:
            raise ConfirmError(f"{name}: {error}") from None
        run = Run(corner, vdd, iref, vcm, figures(output, wanted, f"{place / 'confirm.sp'}"))
        print(f"suwid size: {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in run.figures.items()), flush=True)
        return run

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, cases))


def delays(corners: list[Corner], vdd: float, iref: float, vcms: tuple[float, ...], load: float, netlist: str,
           folder: Path, jobs: int) -> list[Run]:
    cases = [(f"delay_{corner.name}_{vcm:g}", delay_deck(corner, vdd, iref, vcm, load), ["tpd_rise_ns", "tpd_fall_ns"],
              corner, vdd, iref, vcm) for corner in corners for vcm in vcms]
    return run_all(cases, netlist, folder, jobs)


def currents(corners: list[Corner], vdd: float, iref: float, vcms: tuple[float, ...], load: float, netlist: str,
             folder: Path, jobs: int) -> list[Run]:
    names = [f"idd_{state}{index}_ua" for index in range(len(vcms)) for state in ("high", "low")]
    cases = [(f"current_{corner.name}", current_deck(corner, vdd, iref, vcms, load), names, corner, vdd, iref, 0.0)
             for corner in corners]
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
