# Hdl21 generator writer and netlist comparison

import keyword
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import rf_gm, slicer


@dataclass(frozen=True)
class Block:
    name: str
    title: str
    ports: tuple[str, ...]
    group_titles: dict[str, str]


SLICER = Block("slicer", "Slicer", slicer.PORTS, {
    "bias": "bias mirror",
    "a1": "A1 input stage",
    "a2": "A2 with cross-coupled load and keep-alive sinks",
    "se": "differential to single-ended stage",
    "cs": "common-source stage",
    "logic": "enable inverter, inverter and NOR(x5, en_b)",
})
RF_GM = Block("rf_gm", "RF transconductor", rf_gm.PORTS, {
    "logic": "enable inverter",
    "bias": "reference mirror and gate biases",
    "loop": "reference divider, replica half and header amplifier",
    "header": "header and its decoupling",
    "half p": "half p",
    "half n": "half n",
})


@dataclass(frozen=True)
class Primitive:
    name: str
    parameters: str
    ports: tuple[str, ...]
    fingers: bool = False


# Kit models as ihp-hdl21 primitives, ports in the order of the SPICE card
PRIMITIVES = {
    "sg13_lv_nmos": Primitive("LV_NMOS", "IhpMosParams", ("d", "g", "s", "b"), fingers=True),
    "sg13_lv_pmos": Primitive("LV_PMOS", "IhpMosParams", ("d", "g", "s", "b"), fingers=True),
    "cap_cmim": Primitive("CAP_CMIM", "IhpCapParams", ("p", "n")),
    "rhigh": Primitive("RHIGH", "IhpResParams", ("p", "n", "b")),
}

# Names the generated script binds itself; a net or device of the same name would shadow them in the module body
SCRIPT_NAMES = {"h", "µ", *(primitive.name for primitive in PRIMITIVES.values()),
                *(primitive.parameters for primitive in PRIMITIVES.values())}

SCRIPT_HEAD = '''\
# {title} Hdl21 generator, written by `suwid size` from {source}
# Generated file: do not edit it; change the sizes and run suwid size again.

import argparse

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import {parameters}
from ihp_hdl21.primitives import {primitives}


# Sizes carry the micro prefix: the ihp-hdl21 parameter classes document um, but the kit's subcircuits take metres.
@h.module
class {name}:
    # ports
    {ports} = h.Ports({port_count})'''

SCRIPT_TAIL = '''

def main() -> None:
    parser = argparse.ArgumentParser(description="write the SPICE netlist of {name}")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    arguments = parser.parse_args()

    # Map onto the kit's primitives and netlist
    ihp_hdl21.compile({name})
    with open(arguments.out, "w") as file:
        h.netlist({name}, file, fmt="spice")
    print(f"{name}_hdl21: wrote {{arguments.out}}")


if __name__ == "__main__":
    main()
'''

PARAMETER_DEFAULTS = {"ng": 1.0, "m": 1.0}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
TERMINALS = {kind.model: kind.terminals for kind in rf_gm.KINDS.values()}

Device = slicer.Device | rf_gm.Device


class NetlistError(ValueError):
    pass


def checked_name(name: str) -> str:
    if not name.isidentifier() or keyword.iskeyword(name) or name in SCRIPT_NAMES:
        raise ValueError(f"{name!r} cannot be a name in the Hdl21 generator")
    return name


def placed(device: Device) -> tuple[str, tuple[str, ...]]:
    """The group of a slicer or rf_gm device and its nets in the order of its card."""
    if isinstance(device, slicer.Device):
        return device.group, (device.drain, device.gate, device.source, device.bulk)
    return device.stage, device.nets


def instance(device: Device) -> str:
    """The generator's line of one device: the kit primitive, sizes in um with the micro prefix."""
    primitive = PRIMITIVES.get(device.model)
    if primitive is None:
        raise ValueError(f"device {device.name}: model {device.model} is not one of {', '.join(PRIMITIVES)}")
    _, nets = placed(device)
    if len(nets) != len(primitive.ports):
        raise ValueError(f"device {device.name}: {len(nets)} nets, but {device.model} has {len(primitive.ports)} terminals")
    sizes = f"w={device.width:.6g} * µ, l={device.length:.6g} * µ"
    if primitive.fingers:
        sizes += f", ng={device.fingers}"
    connections = ", ".join(f"{port}={checked_name(net)}" for port, net in zip(primitive.ports, nets))
    return f"    {checked_name(device.name)} = {primitive.name}({primitive.parameters}({sizes}, m=1))({connections})"


def hdl21_generator(devices: list[Device], source: str, block: Block = SLICER) -> str:
    """The text of the block's Hdl21 generator, which builds it from these devices and netlists it."""
    used = [PRIMITIVES[device.model] for device in devices if device.model in PRIMITIVES]
    lines = [SCRIPT_HEAD.format(title=block.title, source=source, name=block.name,
                                parameters=", ".join(sorted({primitive.parameters for primitive in used})),
                                primitives=", ".join(sorted({primitive.name for primitive in used})),
                                ports=", ".join(map(checked_name, block.ports)), port_count=len(block.ports))]
    declared = set(block.ports)
    group = None
    for device in devices:

        # Open each group with its title and its new nets
        if placed(device)[0] != group:
            group = placed(device)[0]
            nets = []
            for member_group, member_nets in map(placed, devices):
                if member_group != group:
                    continue
                for net in member_nets:
                    if net not in declared and net not in nets:
                        nets.append(checked_name(net))
            declared.update(nets)
            lines.append("")
            lines.append(f"    # {block.group_titles.get(group, group)}")
            if len(nets) == 1:
                lines.append(f"    {nets[0]} = h.Signal()")
            elif nets:
                lines.append(f"    {', '.join(nets)} = h.Signals({len(nets)})")

        lines.append(instance(device))

    lines.append(SCRIPT_TAIL.format(name=block.name))
    return "\n".join(lines)


def write_hdl21(devices: list[Device], folder: Path, source: str, block: Block = SLICER) -> Path:
    """Write the block's Hdl21 generator, such as slicer_hdl21.py, into the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{block.name}_hdl21.py"
    target.write_text(hdl21_generator(devices, source, block))
    return target


@dataclass(frozen=True)
class Card:
    name: str
    model: str
    nets: tuple[str, ...]
    parameters: dict[str, float]


def value(text: str) -> float:
    """A SPICE number such as 1u, 1.0U, 1e-06 or '2u'."""
    bare = text.strip("'\"{}")
    match = NUMBER.fullmatch(bare)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def cards(text: str) -> list[list[str]]:
    """The lower-case words of each card, continuation lines joined and comments dropped."""
    found = []
    for line in text.splitlines():
        line = re.sub(r"(^|\s)[;$].*", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError("the netlist begins with a continuation line")
            found[-1] += re.sub(r"\s*=\s*", "=", line[1:]).split()
        else:
            found.append(re.sub(r"\s*=\s*", "=", line).split())
    return found


def subcircuit(text: str, name: str = "slicer") -> tuple[list[str], dict[str, Card]]:
    """The ports and device cards of one subcircuit of a SPICE netlist."""
    words = cards(text)
    start = next((index for index, card in enumerate(words) if card[:2] == [".subckt", name]), None)
    if start is None:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    ports = [word for word in words[start][2:] if "=" not in word]
    devices = {}
    for card in words[start + 1:]:
        if card[0] == ".ends":
            return ports, devices
        if card[0].startswith("."):
            if card[0] == ".subckt":
                raise NetlistError(f"subcircuit {name} has no .ends before {card[1]}")
            continue

        # Read nets, model and parameters
        positional = [word for word in card if "=" not in word]
        if len(positional) < 3:
            raise NetlistError(f"card {' '.join(card)!r} has no nets and model")
        parameters = dict(word.split("=", 1) for word in card if "=" in word)
        device = card[0][1:] if card[0].startswith("x") else card[0]
        if device in devices:
            raise NetlistError(f"subcircuit {name} has device {device.upper()} twice")
        devices[device] = Card(device, positional[-1], tuple(positional[1:-1]),
                               {key: value(setting) for key, setting in parameters.items()})
    raise NetlistError(f"subcircuit {name} has no .ends")


def compare_netlists(reference_text: str, hdl21_text: str, name: str = "slicer") -> list[str]:
    """The differences in model, sizes and connections between the reference and the Hdl21 netlist.

    Nets on the Hdl21 subcircuit's ports take the reference port names by position; a garbled netlist fails.
    """
    reference_ports, reference = subcircuit(reference_text, name)
    hdl21_ports, hdl21 = subcircuit(hdl21_text, name)
    differences = []

    # Map the Hdl21 ports onto the reference ones
    if len(hdl21_ports) != len(reference_ports):
        differences.append(f"ports: {' '.join(hdl21_ports)} in the Hdl21 netlist, {' '.join(reference_ports)} in the reference")
    mapping = dict(zip(hdl21_ports, reference_ports))
    for card in hdl21.values():
        for net in card.nets:
            if net not in mapping:
                mapping[net] = f"{net} (internal)" if net in reference_ports else net

    # Compare device by device
    for device, expected in reference.items():
        label = device.upper()
        found = hdl21.get(device)
        if found is None:
            differences.append(f"{label}: missing from the Hdl21 netlist")
            continue
        if found.model != expected.model:
            differences.append(f"{label}: model {found.model} in the Hdl21 netlist, {expected.model} in the reference")
        nets = tuple(mapping[net] for net in found.nets)
        if len(nets) != len(expected.nets):
            differences.append(f"{label}: {len(nets)} terminals in the Hdl21 netlist, {len(expected.nets)} in the reference")
        terminals = TERMINALS.get(expected.model, [f"terminal {index + 1}" for index in range(len(expected.nets))])
        for terminal, have, want in zip(terminals, nets, expected.nets):
            if have != want:
                differences.append(f"{label}: {terminal} on {have} in the Hdl21 netlist, on {want} in the reference")
        for key in ("w", "l", "ng", "m"):
            have = found.parameters.get(key, PARAMETER_DEFAULTS.get(key))
            want = expected.parameters.get(key, PARAMETER_DEFAULTS.get(key))
            if have is None or want is None:
                side = "Hdl21 netlist" if have is None else "reference"
                differences.append(f"{label}: {key} is missing from the {side}")
            elif not math.isclose(have, want, rel_tol=1e-9):
                differences.append(f"{label}: {key} = {have:g} in the Hdl21 netlist, {want:g} in the reference")

    # List the devices only the Hdl21 netlist has
    for device in hdl21:
        if device not in reference:
            differences.append(f"{device.upper()}: only in the Hdl21 netlist")
    return differences
