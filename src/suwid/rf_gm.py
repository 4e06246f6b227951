# RF transconductor topology and netlist

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .slicer import FINGER_WIDTH_RANGE, LENGTH_RANGE, MODELS, SizesError

PORTS = ("inp", "inn", "outp", "outn", "en", "ibias", "vdd", "vss")


@dataclass(frozen=True)
class Kind:
    model: str
    terminals: tuple[str, ...]
    keys: tuple[str, ...]


KINDS = {
    "nmos": Kind(MODELS["nmos"], ("drain", "gate", "source", "bulk"), ("w", "l", "ng")),
    "pmos": Kind(MODELS["pmos"], ("drain", "gate", "source", "bulk"), ("w", "l", "ng")),
    "cmim": Kind("cap_cmim", ("plus", "minus"), ("w", "l")),
    "rhigh": Kind("rhigh", ("a", "b", "bulk"), ("w", "l")),
}

# Kit limits of the passives, in um. The kit states 7 to 75 um only for cap_rfcmim (capacitors_mod.lib); the
# layout rules of cap_cmim (MIM.a, MIM.g) allow a 1.14 um side and up to 5625 um2, so this range lies inside both.
CMIM_SIDE_RANGE = (7.0, 75.0)
# resistors_mod.lib gives no rhigh range; these are the PyCell's rhigh_minW, rhigh_minL and 1 mm maxima (sg13g2_tech.json).
RHIGH_WIDTH_RANGE = (0.5, 1000.0)
RHIGH_LENGTH_RANGE = (0.96, 1000.0)

# Devices as (name, kind, nets in terminal order, stage); rhigh bulks sit on vss
TOPOLOGY = (
    # enable inverter
    ("MIP", "pmos", "enb en vdd vdd", "logic"),
    ("MIN", "nmos", "enb en vss vss", "logic"),
    # reference mirror, cascoded so that MB1 sees M1's drain voltage, and the gate biases; RB3 hangs from the
    # header node, so that M4's drop does not take the header's
    ("MBC", "nmos", "ibias vc2 yb vss", "bias"),
    ("MB1", "nmos", "yb ibias vss vss", "bias"),
    ("MSW1", "nmos", "ibias enb vss vss", "bias"),
    ("MN4", "nmos", "vb4 ibias vss vss", "bias"),
    ("MB4", "pmos", "vb4 vb4 vdd vdd", "bias"),
    ("MSW4", "pmos", "vb4 en vdd vdd", "bias"),
    ("MN3", "nmos", "vc3 ibias vss vss", "bias"),
    ("MB3", "pmos", "vc3 vc3 y3 vdd", "bias"),
    ("RB3", "rhigh", "vh y3 vss", "bias"),
    ("MP2", "pmos", "vc2 vb4 vdd vdd", "bias"),
    ("MB2", "nmos", "vc2 vc2 y2 vss", "bias"),
    ("RB2", "rhigh", "y2 vss vss", "bias"),
    # reference divider, replica half and header amplifier
    ("RR1", "rhigh", "vdd vref vss", "loop"),
    ("RR2", "rhigh", "vref vrb vss", "loop"),
    ("MSR", "nmos", "vrb en vss vss", "loop"),
    ("M0R", "pmos", "vhr vg0 vdd vdd", "loop"),
    ("M4R", "pmos", "x4r vb4 vhr vdd", "loop"),
    ("M3R", "pmos", "vr vc3 x4r vdd", "loop"),
    ("M2R", "nmos", "vr vc2 x1r vss", "loop"),
    ("M1R", "nmos", "x1r ibias vss vss", "loop"),
    ("MAT", "nmos", "tla ibias vss vss", "loop"),
    ("MA1", "nmos", "da vr tla vss", "loop"),
    ("MA2", "nmos", "vg0 vref tla vss", "loop"),
    ("MAL1", "pmos", "da da vdd vdd", "loop"),
    ("MAL2", "pmos", "vg0 da vdd vdd", "loop"),
    ("MSW0", "pmos", "vg0 en vdd vdd", "loop"),
    ("CC", "cmim", "vr vg0", "loop"),
    # header and its decoupling
    ("M0", "pmos", "vh vg0 vdd vdd", "header"),
    ("CD", "cmim", "vdd vh", "header"),
    # half p
    ("C1P", "cmim", "inp g1p", "half p"),
    ("C4P", "cmim", "inp g4p", "half p"),
    ("R1P", "rhigh", "ibias g1p vss", "half p"),
    ("R4P", "rhigh", "vb4 g4p vss", "half p"),
    ("M4P", "pmos", "x4p g4p vh vdd", "half p"),
    ("M3P", "pmos", "outp vc3 x4p vdd", "half p"),
    ("M2P", "nmos", "outp vc2 x1p vss", "half p"),
    ("M1P", "nmos", "x1p g1p vss vss", "half p"),
    # half n
    ("C1N", "cmim", "inn g1n", "half n"),
    ("C4N", "cmim", "inn g4n", "half n"),
    ("R1N", "rhigh", "ibias g1n vss", "half n"),
    ("R4N", "rhigh", "vb4 g4n vss", "half n"),
    ("M4N", "pmos", "x4n g4n vh vdd", "half n"),
    ("M3N", "pmos", "outn vc3 x4n vdd", "half n"),
    ("M2N", "nmos", "outn vc2 x1n vss", "half n"),
    ("M1N", "nmos", "x1n g1n vss vss", "half n"),
)

# Matched devices of the two halves, each ...P with its ...N
HALVES = tuple((name, name[:-1] + "N") for name, _, _, stage in TOPOLOGY if stage == "half p")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nets: tuple[str, ...]
    stage: str
    width: float
    length: float
    fingers: int = 1

    @property
    def model(self) -> str:
        return KINDS[self.kind].model

    @property
    def sizes(self) -> tuple[float, float, int]:
        return self.width, self.length, self.fingers

    def card(self) -> str:
        head = f"X{self.name} {' '.join(self.nets)} {self.model} w={self.width:.6g}u l={self.length:.6g}u"
        if self.kind == "cmim":
            return head
        if self.kind == "rhigh":
            return f"{head} m=1"
        return f"{head} ng={self.fingers} m=1"


def read_sizes(path: Path) -> dict[str, dict]:
    """The [device.NAME] tables of a sizes file; every device of rf_gm needs one, and no other device may stand there."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes file {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"sizes file {path} is not valid TOML: {error}") from None
    entries = table.get("device")
    if not isinstance(entries, dict):
        raise SizesError(f"sizes file {path} has no [device.NAME] tables")

    # Check the names against the topology
    known = [row[0] for row in TOPOLOGY]
    unknown = sorted(set(entries) - set(known))
    if unknown:
        raise SizesError(f"sizes file {path} names devices that rf_gm does not have: {', '.join(unknown)}")
    missing = [name for name in known if name not in entries]
    if missing:
        raise SizesError(f"sizes file {path} gives no sizes for {', '.join(missing)}")
    return entries


def number(name: str, key: str, entry: dict) -> float:
    """One size of a device's table, in um."""
    setting = entry[key]
    if isinstance(setting, bool) or not isinstance(setting, (int, float)) or not math.isfinite(setting):
        raise SizesError(f"device {name}: {key} = {setting!r} is not a size in um")
    return float(setting)


def inside(name: str, label: str, setting: float, allowed: tuple[float, float], owner: str) -> None:
    if not allowed[0] <= setting <= allowed[1]:
        raise SizesError(f"device {name}: {label} = {setting:g} um lies outside {owner} {allowed[0]:g} to "
                         f"{allowed[1]:g} um")


def sized(row: tuple, entry: dict) -> Device:
    """One device of the topology with its checked sizes."""
    name, kind, nets, stage = row
    allowed = KINDS[kind].keys
    if not isinstance(entry, dict):
        raise SizesError(f"device {name}: sizes must be a table of {', '.join(allowed)}, not {entry!r}")
    missing = [key for key in allowed if key not in entry]
    if missing:
        raise SizesError(f"device {name}: {', '.join(missing)} missing; {kind} devices take {', '.join(allowed)}")
    extra = sorted(set(entry) - set(allowed))
    if extra:
        raise SizesError(f"device {name}: {', '.join(extra)} not known; {kind} devices take {', '.join(allowed)}")
    width, length = number(name, "w", entry), number(name, "l", entry)

    # Check each kind against the kit's ranges
    if kind == "cmim":
        inside(name, "w", width, CMIM_SIDE_RANGE, "the cmim side range")
        inside(name, "l", length, CMIM_SIDE_RANGE, "the cmim side range")
        return Device(name, kind, tuple(nets.split()), stage, width, length)
    if kind == "rhigh":
        inside(name, "w", width, RHIGH_WIDTH_RANGE, "the rhigh width range")
        inside(name, "l", length, RHIGH_LENGTH_RANGE, "the rhigh length range")
        return Device(name, kind, tuple(nets.split()), stage, width, length)
    fingers = entry["ng"]
    if isinstance(fingers, float) and fingers.is_integer():
        fingers = int(fingers)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizesError(f"device {name}: ng = {fingers!r} is not a whole number of fingers from 1 up")
    inside(name, "l", length, LENGTH_RANGE, "the models' range")
    inside(name, "finger width", width / fingers, FINGER_WIDTH_RANGE, "the models' range")
    return Device(name, kind, tuple(nets.split()), stage, width, length, fingers)


def devices(path: Path) -> list[Device]:
    """The devices of a sizes file, checked against the kit's ranges and matched across the halves."""
    return checked(read_sizes(path))


def checked(entries: dict[str, dict]) -> list[Device]:
    """The devices of rf_gm from a table of sizes by name, checked against the kit's ranges and matched across the
    halves."""
    missing = [row[0] for row in TOPOLOGY if row[0] not in entries]
    if missing:
        raise SizesError(f"no sizes for {', '.join(missing)}")
    found = {row[0]: sized(row, entries[row[0]]) for row in TOPOLOGY}

    # Refuse halves that differ
    for first, second in HALVES:
        pairs = zip(("w", "l", "ng"), found[first].sizes, found[second].sizes, (" um", " um", ""))
        unequal = [f"{key} = {one:g} and {other:g}{unit}" for key, one, other, unit in pairs if one != other]
        if unequal:
            raise SizesError(f"devices {first} and {second} must have equal sizes, not {', '.join(unequal)}")
    return list(found.values())


def cards(devices: list[Device], source: str) -> str:
    """The flat SPICE subcircuit of rf_gm."""
    lines = [f"* RF transconductor unit, written by suwid from {source}", f".subckt rf_gm {' '.join(PORTS)}"]
    stage = None
    for device in devices:
        if device.stage != stage:
            stage = device.stage
            lines.append(f"* {stage}")
        lines.append(device.card())
    lines += [".ends rf_gm", ""]
    return "\n".join(lines)


def netlist(path: Path) -> str:
    """The flat SPICE subcircuit of a sizes file."""
    return cards(devices(path), Path(path).name)


def write_netlist(sizes: Path, folder: Path) -> Path:
    """Write rf_gm.spice into the build folder."""
    text = netlist(sizes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "rf_gm.spice"
    target.write_text(text)
    return target
