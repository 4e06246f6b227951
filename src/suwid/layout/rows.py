# Device rows

import dataclasses
import functools
from dataclasses import dataclass

import klayout.db as db

from ..slicer import Device
from . import pcells, shapes

# Vertical positions in a row, in um from the bottom of its diffusion
GATE_Y = -0.4

# Poly heads overlap the PCell's fingers, which end 0.18 um under the diffusion
HEAD_TOP = -0.12
HEAD_OVERLAP = 0.03
BOTTOM = GATE_Y - shapes.PAD_HEIGHT / 2
TOP_MARGIN = 0.18


@dataclass(frozen=True)
class Strap:
    """A terminal raised to Metal2 at a Via1, to be carried to its net's track above (up) or below."""

    net: str
    x: float
    y: float
    up: bool
    gate: bool = False


@dataclass(frozen=True)
class Placed:
    """A transistor in a row with the net of each S/D strip and of each finger."""

    transistor: pcells.Transistor
    x: float
    strips: tuple[str, ...]
    gates: tuple[str, ...]
    joined: bool
    name: str = ""
    tied: bool = False
    flipped: bool = False
    grounded: bool = False
    ring_space: float = 0.0
    ring: str = ""
    source: str = ""

    def level(self, y: float) -> float:
        """A height drawn under an upright device, mirrored over a flipped one, from the bottom of its diffusion."""
        return self.transistor.height - y if self.flipped else y

    @property
    def head(self) -> float:
        """Where the poly heads under the fingers end, from the bottom of the diffusion.

        A finger narrower than a contact ends less than 0.18 um under its diffusion pads, so its head reaches
        higher to overlap it, and still keeps the 0.07 um GatPoly space to the pads (Gat.d).
        """
        return max(HEAD_TOP, self.transistor.poly_bottom + HEAD_OVERLAP)


@dataclass
class Row:
    kind: str
    placed: list[Placed]
    y: float = 0.0

    @property
    def width(self) -> float:
        return max((item.x + item.transistor.right for item in self.placed), default=0.0)

    @property
    def top(self) -> float:
        margins = (-BOTTOM if item.flipped else TOP_MARGIN for item in self.placed)
        return self.y + max(item.transistor.height + margin for item, margin in zip(self.placed, margins))


def device_placed(device: Device, transistor: pcells.Transistor, x: float, mirrored: bool = False) -> Placed:
    """A device as one PCell: even strips on its source, odd ones on its drain, fingers joined below.

    A diode-connected device has its drain tied to its gate under the diffusion. A mirrored device with an
    odd finger count has its source strip on the right.
    """
    strips = tuple(device.source if index % 2 == 0 else device.drain for index in range(device.fingers + 1))
    if mirrored and device.fingers % 2:
        strips = strips[::-1]
    return Placed(transistor, x, strips, (device.gate,) * device.fingers, joined=True, name=device.name,
                  tied=device.drain == device.gate, source=device.source)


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
            placed.append(device_placed(device, transistor, x, mirrored=len(unit) == 2 and device is unit[0]))
            x = shapes.snap(x + transistor.right + space)
    if placed:
        rows.append(Row(kind, placed))
    return rows


@functools.cache
def terminals(item: Placed) -> tuple[Strap, ...]:
    """Where each S/D strip and gate rises to Metal2, with y from the bottom of the row's diffusion.

    Strips rise at the upper edge of the diffusion; gates below it, under every finger or under the
    middle finger of a joined gate. A flipped device has its strips at the lower edge and its gates above.
    The drain strips of a tied device and the source strips of a grounded one have no strap of their own.
    """
    rising = [(net, strip) for net, strip in between_ends(item.strips, item.transistor.strips, item.ring)
              if not (item.tied and net == item.gates[0]) and not (item.grounded and net == item.source)]
    found = [Strap(net, shapes.snap(item.x + strip), item.level(item.transistor.height), not item.flipped)
             for net, strip in rising]
    centres = [shapes.snap(item.x + gate) for gate in item.transistor.gates]
    gates = list(between_ends(item.gates, centres, item.ring))
    if item.joined:
        gates = [(item.gates[0], centres[len(centres) // 2])]
    return tuple(found + [Strap(net, centre, item.level(GATE_Y), item.flipped, gate=True) for net, centre in gates])


def between_ends(nets: tuple[str, ...], places: tuple[float, ...], ring: str) -> list[tuple[str, float]]:
    """Nets with their places, without the outer two where those are on the tie ring's net and join it."""
    pairs = list(zip(nets, places))
    if ring and pairs[0][0] == ring and pairs[-1][0] == ring:
        return pairs[1:-1]
    return pairs


def draw_ring_ties(canvas: shapes.Canvas, item: Placed, y: float) -> None:
    """Join the outer gates, and the outer strips where they are on the ring's net, to the tie ring on Metal1.

    The gates join through contacts on their poly heads.
    """
    transistor = item.transistor
    half = shapes.TIE_WIDTH / 2
    left, right = item.x - item.ring_space, item.x + transistor.right + item.ring_space
    if item.strips[0] == item.ring:
        middle = y + transistor.height / 2
        bottom, top = middle - shapes.PAD_HEIGHT / 2, middle + shapes.PAD_HEIGHT / 2
        canvas.box("metal1", left, bottom, item.x + transistor.strips[0] + half, top)
        canvas.box("metal1", item.x + transistor.strips[-1] - half, bottom, right, top)
    low, high = y + GATE_Y - shapes.PAD_HEIGHT / 2, y + GATE_Y + shapes.PAD_HEIGHT / 2
    for gate, end in ((transistor.gates[0], left), (transistor.gates[-1], right)):
        x = shapes.snap(item.x + gate)
        shapes.gate_contact(canvas, x, y + GATE_Y, y + item.head, transistor.length, via=False)
        canvas.box("metal1", min(end, x), low, max(end, x), high)


def draw_bar(canvas: shapes.Canvas, item: Placed, y: float) -> None:
    """Join the fingers of one gate on a poly bar beside the diffusion."""
    half = item.transistor.length / 2
    outer = y + item.level(GATE_Y - shapes.CONTACT / 2 - shapes.ACTIV_ENCLOSURE)
    inner = y + item.level(item.head)
    left, right = item.x + item.transistor.gates[0] - half, item.x + item.transistor.gates[-1] + half
    canvas.box("poly", left, min(outer, inner), right, max(outer, inner))


def draw_tie(canvas: shapes.Canvas, item: Placed, y: float) -> None:
    """Join a diode-connected device's drain strips to its gate contact on Metal1 beside the diffusion.

    The drain columns reach the strips' own Metal1, which on a finger narrower than a contact starts above
    the diffusion's edge.
    """
    drains = [item.x + strip for net, strip in zip(item.strips, item.transistor.strips) if net == item.gates[0]]
    gate = item.x + item.transistor.gates[len(item.transistor.gates) // 2]
    half = shapes.TIE_WIDTH / 2
    low, high = sorted(y + item.level(GATE_Y + side * shapes.PAD_HEIGHT / 2) for side in (-1, 1))
    canvas.box("metal1", min(drains + [gate]) - half, low, max(drains + [gate]) + half, high)
    edge = y + item.level(item.transistor.strip_bottom)
    for x in drains:
        canvas.box("metal1", x - half, min(low, edge), x + half, max(high, edge))


def draw_source_bar(canvas: shapes.Canvas, first: Placed, second: Placed, y: float) -> None:
    """Join the facing source strips of a matched pair's two halves on Metal1, at the edge where they rise.

    Without the bar the two sources met only through the supply routing, whose drop differed between
    them, and at ff_hot that drop fed the output state back into the first stages as a small hysteresis.
    """
    half = shapes.PAD_HEIGHT / 2
    level = y + first.level(first.transistor.height)
    left, right = first.x + first.transistor.strips[-1], second.x + second.transistor.strips[0]
    canvas.box("metal1", left - shapes.TIE_WIDTH / 2, level - half, right + shapes.TIE_WIDTH / 2, level + half)


def source_pairs(row: Row) -> list[tuple[Placed, Placed]]:
    """Neighbouring A and B halves whose facing strips are both on their source net."""
    found = []
    for first, second in zip(row.placed, row.placed[1:]):
        halves = first.name[:-1] == second.name[:-1] and first.name[-1:] + second.name[-1:] == "AB"
        if halves and first.joined and second.joined and first.flipped == second.flipped \
                and first.strips[-1] == second.strips[0] and first.strips[-1] not in first.gates:
            found.append((first, second))
    return found


def draw(canvas: shapes.Canvas, row: Row) -> list[Strap]:
    """The row's PCells, gate bars, gate contacts and Via1s; returns the row's straps at their height."""
    for first, second in source_pairs(row):
        draw_source_bar(canvas, first, second, row.y)
    found = []
    for item in row.placed:
        canvas.place(item.transistor.cell, item.x, row.y)
        if item.joined and len(item.gates) > 1:
            draw_bar(canvas, item, row.y)
        if item.tied:
            draw_tie(canvas, item, row.y)
        if item.ring_space:
            draw_ring_ties(canvas, item, row.y)
        for strap in terminals(item):
            y = row.y + strap.y
            if strap.gate:
                shapes.gate_contact(canvas, strap.x, y, row.y + item.level(item.head), item.transistor.length)
            else:
                shapes.via1(canvas, strap.x, y)
            found.append(dataclasses.replace(strap, y=y))
    return found
