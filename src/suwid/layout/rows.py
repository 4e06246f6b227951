# Device rows

from dataclasses import dataclass

import klayout.db as db

from ..slicer import Device
from . import pcells, shapes

# Vertical positions in a row, in um from the bottom of its diffusion
GATE_Y = -0.4

# Poly heads overlap the PCell's fingers, which end 0.18 um under the diffusion
HEAD_TOP = -0.12
BOTTOM = GATE_Y - shapes.PAD_HEIGHT / 2
TOP_MARGIN = 0.18


@dataclass(frozen=True)
class Strap:
    """A terminal raised to Metal2 at a Via1, to be carried to its net's track above (up) or below."""

    net: str
    x: float
    y: float
    up: bool


@dataclass(frozen=True)
class Placed:
    """A transistor in a row with the net of each S/D strip and of each finger."""

    transistor: pcells.Transistor
    x: float
    strips: tuple[str, ...]
    gates: tuple[str, ...]
    joined: bool


@dataclass
class Row:
    kind: str
    placed: list[Placed]
    y: float = 0.0

    @property
    def height(self) -> float:
        return max(item.transistor.finger_width for item in self.placed)

    @property
    def width(self) -> float:
        return max((item.x + item.transistor.right for item in self.placed), default=0.0)

    @property
    def top(self) -> float:
        return self.y + self.height + TOP_MARGIN


def device_placed(device: Device, transistor: pcells.Transistor, x: float) -> Placed:
    """A device as one PCell: even strips on its source, odd ones on its drain, fingers joined below."""
    strips = tuple(device.source if index % 2 == 0 else device.drain for index in range(device.fingers + 1))
    return Placed(transistor, x, strips, (device.gate,) * device.fingers, joined=True)


def matched(first: Device, second: Device) -> bool:
    """Whether two devices are the A and B halves of one matched pair, such as M2A and M2B."""
    same = (first.kind, first.width, first.length, first.fingers) == (second.kind, second.width, second.length, second.fingers)
    return same and first.name[:-1] == second.name[:-1] and first.name[-1] + second.name[-1] == "AB"


def units(devices: list[Device]) -> list[list[Device]]:
    """Devices in their order, with matched halves kept together."""
    found: list[list[Device]] = []
    for device in devices:
        if found and len(found[-1]) == 1 and matched(found[-1][0], device):
            found[-1].append(device)
        else:
            found.append([device])
    return found


def pack(layout: db.Layout, devices: list[Device], kind: str, budgets: list[float], space: float) -> list[Row]:
    """Devices left to right in their given order, starting a new row where one would pass its budget in um.

    Row i has budgets[i], and every row after the list has the last one. Matched halves share a row.
    """
    rows, placed, x = [], [], 0.0
    for unit in units(devices):
        transistors = [pcells.transistor(layout, device.name, device.kind, device.width, device.length, device.fingers)
                       for device in unit]
        length = sum(transistor.right + space for transistor in transistors) - space
        if placed and x + length > budgets[min(len(rows), len(budgets) - 1)]:
            rows.append(Row(kind, placed))
            placed, x = [], 0.0
        for device, transistor in zip(unit, transistors):
            placed.append(device_placed(device, transistor, x))
            x = shapes.snap(x + transistor.right + space)
    if placed:
        rows.append(Row(kind, placed))
    return rows


def terminals(item: Placed) -> list[Strap]:
    """Where each S/D strip and gate rises to Metal2, with y from the bottom of the row's diffusion.

    Strips rise at the upper edge of the diffusion; gates below it, under every finger or under the
    middle finger of a joined gate.
    """
    top = item.transistor.finger_width
    found = [Strap(net, shapes.snap(item.x + strip), top, True) for net, strip in zip(item.strips, item.transistor.strips)]
    centres = [shapes.snap(item.x + gate) for gate in item.transistor.gates]
    if item.joined:
        return found + [Strap(item.gates[0], centres[len(centres) // 2], GATE_Y, False)]
    return found + [Strap(net, centre, GATE_Y, False) for net, centre in zip(item.gates, centres)]


def draw_bar(canvas: shapes.Canvas, item: Placed, y: float) -> None:
    """Join the fingers of one gate on a poly bar under the diffusion."""
    half = item.transistor.length / 2
    bottom = y + GATE_Y - shapes.CONTACT / 2 - shapes.ACTIV_ENCLOSURE
    left, right = item.x + item.transistor.gates[0] - half, item.x + item.transistor.gates[-1] + half
    canvas.box("poly", left, bottom, right, y + HEAD_TOP)


def draw(canvas: shapes.Canvas, row: Row) -> list[Strap]:
    """The row's PCells, gate bars, gate contacts and Via1s; returns the row's straps at their height."""
    found = []
    for item in row.placed:
        canvas.place(item.transistor.cell, item.x, row.y)
        if item.joined and len(item.gates) > 1:
            draw_bar(canvas, item, row.y)
        for strap in terminals(item):
            y = row.y + strap.y
            if strap.up:
                shapes.via1(canvas, strap.x, y)
            else:
                shapes.gate_contact(canvas, strap.x, y, row.y + HEAD_TOP, item.transistor.length)
            found.append(Strap(strap.net, strap.x, y, strap.up))
    return found
