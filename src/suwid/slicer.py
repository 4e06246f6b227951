# S2 slicer topology and netlist

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

PORTS = ("inp", "inn", "out", "en", "ibias", "vdd", "vss")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Weight of a net's routing in the layout's placement, in units of 10 ps/fF: what 3 fF more on one net at a time
# cost the extracted slicer of commit beabb16, its wiring lumped on each net, at ss_hot with 8 uA and 1.14 V, worst
# over the delay bench's edges and common modes. The late nodes charge with the least current, so x3 and x4 cost
# the most. m3 is the single-ended mirror's diode and costs little by itself, and the tails less still.
DELAY_WEIGHTS = {"x3": 7.8, "x4": 6.9, "o2p": 2.2, "o2n": 2.2, "x5": 2.1, "o1n": 0.6, "o1p": 0.6, "out": 0.5, "m3": 0.1}
OTHER_WEIGHT = 0.05

# Kit limits of sg13_lv devices, in um
LENGTH_RANGE = (0.13, 10.0)
FINGER_WIDTH_RANGE = (0.15, 10.0)

# Devices as (name, kind, drain, gate, source, bulk, group)
TOPOLOGY = (
    # bias mirror
    ("MB", "nmos", "ibias", "ibias", "vss", "vss", "bias"),
    # A1 input stage
    ("M1T", "nmos", "t1", "ibias", "vss", "vss", "a1"),
    ("M1S", "nmos", "tail1", "en", "t1", "vss", "a1"),
    ("M1A", "nmos", "o1n", "inp", "tail1", "vss", "a1"),
    ("M1B", "nmos", "o1p", "inn", "tail1", "vss", "a1"),
    ("M1DA", "nmos", "o1n", "vss", "tail1", "vss", "a1"),
    ("M1DB", "nmos", "o1p", "vss", "tail1", "vss", "a1"),
    ("M1LA", "pmos", "o1n", "o1n", "vdd", "vdd", "a1"),
    ("M1LB", "pmos", "o1p", "o1p", "vdd", "vdd", "a1"),
    # A2 with cross-coupled load and keep-alive sinks
    ("M2T", "nmos", "t2", "ibias", "vss", "vss", "a2"),
    ("M2S", "nmos", "tail2", "en", "t2", "vss", "a2"),
    ("M2A", "nmos", "o2p", "o1n", "tail2", "vss", "a2"),
    ("M2B", "nmos", "o2n", "o1p", "tail2", "vss", "a2"),
    ("M2LA", "pmos", "o2p", "o2p", "vdd", "vdd", "a2"),
    ("M2LB", "pmos", "o2n", "o2n", "vdd", "vdd", "a2"),
    ("M2XA", "pmos", "o2p", "o2n", "vdd", "vdd", "a2"),
    ("M2XB", "pmos", "o2n", "o2p", "vdd", "vdd", "a2"),
    ("M2KA", "nmos", "o2p", "ibias", "tk", "vss", "a2"),
    ("M2KB", "nmos", "o2n", "ibias", "tk", "vss", "a2"),
    ("M2KS", "nmos", "tk", "en", "vss", "vss", "a2"),
    # differential to single-ended stage
    ("M3T", "nmos", "t3", "ibias", "vss", "vss", "se"),
    ("M3S", "nmos", "tail3", "en", "t3", "vss", "se"),
    ("M3A", "nmos", "m3", "o2n", "tail3", "vss", "se"),
    ("M3B", "nmos", "x3", "o2p", "tail3", "vss", "se"),
    ("M3PA", "pmos", "m3", "m3", "vdd", "vdd", "se"),
    ("M3PB", "pmos", "x3", "m3", "vdd", "vdd", "se"),
    ("M3UA", "pmos", "m3", "en", "vdd", "vdd", "se"),
    ("M3UB", "pmos", "x3", "en", "vdd", "vdd", "se"),
    # common-source stage
    ("M4P", "pmos", "x4", "x3", "vdd", "vdd", "cs"),
    ("M4N", "nmos", "x4", "ibias", "t4", "vss", "cs"),
    ("M4S", "nmos", "t4", "en", "vss", "vss", "cs"),
    ("M4D", "nmos", "x4", "en_b", "vss", "vss", "cs"),
    # enable inverter, inverter and NOR(x5, en_b)
    ("MENP", "pmos", "en_b", "en", "vdd", "vdd", "logic"),
    ("MENN", "nmos", "en_b", "en", "vss", "vss", "logic"),
    ("MIP", "pmos", "x5", "x4", "vdd", "vdd", "logic"),
    ("MIN", "nmos", "x5", "x4", "vss", "vss", "logic"),
    ("MRP1", "pmos", "nr", "en_b", "vdd", "vdd", "logic"),
    ("MRP2", "pmos", "out", "x5", "nr", "vdd", "logic"),
    ("MRN1", "nmos", "out", "x5", "vss", "vss", "logic"),
    ("MRN2", "nmos", "out", "en_b", "vss", "vss", "logic"),
)


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    group: str
    width: float
    length: float
    fingers: int

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    @property
    def finger_width(self) -> float:
        return self.width / self.fingers

    @property
    def area(self) -> float:
        return self.width * self.length

    def card(self) -> str:
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.width:.6g}u l={self.length:.6g}u ng={self.fingers} m=1")


def read_sizes(path: Path) -> dict[str, dict]:
    """Read the sizes file; every device of the topology needs w, l and ng, and nothing else may stand there."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes file {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"sizes file {path} is not valid TOML: {error}") from None
    devices = table.get("device")
    if not isinstance(devices, dict):
        raise SizesError(f"sizes file {path} has no [device.NAME] tables")
    known = {row[0] for row in TOPOLOGY}
    unknown = sorted(set(devices) - known)
    if unknown:
        raise SizesError(f"sizes file {path} names devices that the slicer does not have: {', '.join(unknown)}")
    missing = sorted(known - set(devices))
    if missing:
        raise SizesError(f"sizes file {path} gives no sizes for {', '.join(missing)}")
    return table


def devices(path: Path) -> list[Device]:
    """The slicer's devices with their sizes, checked against the kit's ranges."""
    table = read_sizes(path)
    found = []
    for name, kind, drain, gate, source, bulk, group in TOPOLOGY:
        entry = table["device"][name]
        try:
            width, length, fingers = float(entry["w"]), float(entry["l"]), int(entry.get("ng", 1))
        except (KeyError, TypeError, ValueError) as error:
            raise SizesError(f"device {name}: w and l must be numbers in um and ng a whole number ({error})") from None
        if not all(map(math.isfinite, (width, length))) or fingers < 1:
            raise SizesError(f"device {name}: w={entry.get('w')!r}, l={entry.get('l')!r}, ng={entry.get('ng')!r} are not sizes")
        if not LENGTH_RANGE[0] <= length <= LENGTH_RANGE[1]:
            raise SizesError(f"device {name}: l = {length} um lies outside the models' range {LENGTH_RANGE[0]} to {LENGTH_RANGE[1]} um")
        finger = width / fingers
        if not FINGER_WIDTH_RANGE[0] <= finger <= FINGER_WIDTH_RANGE[1]:
            raise SizesError(f"device {name}: finger width {finger:g} um lies outside {FINGER_WIDTH_RANGE[0]} to {FINGER_WIDTH_RANGE[1]} um")
        found.append(Device(name, kind, drain, gate, source, bulk, group, width, length, fingers))
    return found


def cards(devices: list[Device], source: str) -> str:
    """The flat SPICE subcircuit of the slicer, dummies included."""
    lines = [f"* S2 slicer, written by suwid from {source}", f".subckt slicer {' '.join(PORTS)}"]
    group = None
    for device in devices:
        if device.group != group:
            group = device.group
            lines.append(f"* {group}")
        lines.append(device.card())
    lines += [".ends slicer", ""]
    return "\n".join(lines)


def netlist(path: Path) -> str:
    """The flat SPICE subcircuit of a sizes file."""
    return cards(devices(path), Path(path).name)


def write_netlist(sizes: Path, folder: Path) -> Path:
    """Write slicer.spice and a copy of the sizes into the build folder, which the layout reads."""
    text = netlist(sizes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.toml").write_text(Path(sizes).read_text())
    target = folder / "slicer.spice"
    target.write_text(text)
    return target
