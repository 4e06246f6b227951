# Slicer floorplan

import dataclasses
import itertools
import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import slicer
from . import pair, pcells, rows, shapes
from .rows import Placed, Row, Strap

TOP = "slicer"

# Placement, in um
DEVICE_SPACE = 0.75
RING_SPACE = 0.5
WELL_SPACE = 1.2
WELL_ENCLOSURE = 0.35
STRIP_WELL_SPACE = 1.0
MINIMUM_STRIP = 2.0

# Vertical clearances, in um
ZONE_SPACE = 0.25
METAL_SPACE = 0.25
TIE_SPACE = 0.4
WELL_TIE_SPACE = 1.0
STRIP_EDGE_SPACE = 1.0

# Routing, in um
TRACK_PITCH = 0.42
TRACK_END = 0.2
METAL_GAP = 0.22
TRACK_MINIMUM = 0.75
RISER_REACH = 1000.0
RISER_SPACE = 1.5
CHANNEL_GUESS = 2.0
FLIP_PASSES = 4
EXHAUSTIVE = 3
COUPLING_REACH = 1.0
CLOSE = 0.52
VIA_CLEAR = 0.45
LABEL_LENGTH = 0.5

# Bands of rows above the pair's, by stage: A2 with A1's loads, the single-ended pair, the common-source stage,
# then the logic. The single-ended mirror sits with the common-source stage, so that neither m3 nor x3 reaches
# the channel of A2's outputs under the single-ended pair.
# PMOS bias diodes join A1's band, beside the loads whose gates they bias; NMOS bias devices go beside the pair.
BANDS = {"bias": 1, "a1": 1, "a2": 1, "se": 2, "cs": 3, "logic": 4}
MOVED = {"M3PA": 3, "M3PB": 3}
ENABLE = "en"


@dataclass
class Zone:
    """Metal3 tracks in a channel between two rows, on levels that nets share where their spans do not meet.

    under holds, for each net, the nets whose tracks must lie below its own.
    """

    nets: list[str]
    under: dict[str, set[str]] = field(default_factory=dict)
    spans: dict[str, list[float]] = field(default_factory=dict)
    levels: dict[str, int] = field(default_factory=dict)
    extents: dict[str, tuple[float, float]] = field(default_factory=dict)
    y: float = 0.0

    def track(self, net: str) -> float:
        return shapes.snap(self.y + self.levels[net] * TRACK_PITCH)

    @property
    def top(self) -> float:
        return shapes.snap(self.y + max(self.levels.values()) * TRACK_PITCH) + shapes.STRAP_END

    def reach(self, net: str, x: float) -> None:
        span = self.spans.setdefault(net, [x, x])
        span[:] = [min(span[0], x), max(span[1], x)]

    def extent(self, net: str) -> tuple[float, float]:
        """Where a net's track is drawn: past its outer vias, and long enough for the kit's least Metal3 area."""
        left, right = self.spans[net][0] - TRACK_END, self.spans[net][1] + TRACK_END
        grow = max(0.0, TRACK_MINIMUM - (right - left)) / 2
        return shapes.snap(left - grow), shapes.snap(right + grow)


@dataclass
class Riser:
    """A Metal2 column that joins a net's tracks in two zones."""

    net: str
    x: float
    low: Zone
    high: Zone


@dataclass
class Block:
    """Items at the right end of some rows, inside one closed tie ring."""

    items: list[list[Placed]]
    first: int
    tie: str
    well: bool
    x: float = 0.0
    ring: db.DBox | None = None

    @property
    def last(self) -> int:
        return self.first + len(self.items) - 1

    @property
    def width(self) -> float:
        return max(item.x + item.transistor.right for items in self.items for item in items)

    @property
    def space(self) -> float:
        """Room from the devices on its left to the ring's outer edge."""
        return WELL_SPACE if self.well else RING_SPACE

    @property
    def outer(self) -> tuple[float, float]:
        margin = RING_SPACE + shapes.TAP_WIDTH
        return self.x - margin, self.x + self.width + margin


@dataclass
class Plan:
    """Rows from the bottom up, the blocks at their right ends, their ties and the channels between the rows."""

    rows: list[Row]
    blocks: list[Block]
    ties: list[tuple[db.DBox, int]] = field(default_factory=list)
    well_strips: list[db.DBox] = field(default_factory=list)
    strip_levels: dict[int, float] = field(default_factory=dict)
    channels: list[list[Zone]] = field(default_factory=list)
    risers: list[Riser] = field(default_factory=list)
    cursor: float = 0.0
    after_zone: bool = False

    def zone(self, zone: Zone) -> None:
        space = ZONE_SPACE if self.after_zone else METAL_SPACE
        zone.y = shapes.snap(self.cursor + space + shapes.STRAP_END)
        self.cursor, self.after_zone = zone.top, True

    def tie(self, space: float) -> float:
        bottom = shapes.snap(self.cursor + space)
        self.cursor, self.after_zone = bottom + shapes.TAP_WIDTH, False
        return bottom

    def lift(self, row: Row, space: float) -> None:
        row.y = shapes.snap(self.cursor + space - rows.BOTTOM)
        self.cursor, self.after_zone = row.top, False

    def block(self, index: int) -> Block | None:
        return next((block for block in self.blocks if block.first <= index <= block.last), None)


def net_order(devices: list[slicer.Device]) -> list[str]:
    """Nets by first use: ports first, then drains, gates and sources in the topology's order."""
    found = list(slicer.PORTS)
    for device in devices:
        found += [net for net in (device.drain, device.gate, device.source) if net not in found]
    return found


def band(device: slicer.Device, bias: set[str], ground: str, first_stage: str, gates: set[str]) -> int:
    """The band of rows that holds a device: 0 beside the pair, else its stage's band.

    Band 0 holds the NMOS bias devices, every mirror tail, every enable switch whose drain drives no gate, and the
    first stage's other NMOS devices. Their nets are slow or quiet, and they keep the later channels clear.
    """
    tail = device.kind == "nmos" and device.gate in bias and device.source == ground
    switch = device.kind == "nmos" and device.gate == ENABLE and device.drain not in gates
    if device.kind == "nmos" and (device.group == "bias" or tail or switch or device.group == first_stage):
        return 0
    return MOVED.get(device.name, BANDS[device.group])


def bands(devices: list[slicer.Device]) -> dict[tuple[int, str], list[slicer.Device]]:
    """The devices of each band and kind in the topology's order, without the pair and its dummies."""
    named = {device.name: device for device in devices}
    ground, first_stage = named[pair.PAIR[0]].bulk, named[pair.PAIR[0]].group
    bias = {device.gate for device in devices if device.group == "bias"}
    gates = {device.gate for device in devices}
    found: dict[tuple[int, str], list[slicer.Device]] = {}
    for device in (device for device in devices if device.name not in pair.PAIR + pair.DUMMIES):
        found.setdefault((band(device, bias, ground, first_stage, gates), device.kind), []).append(device)
    return found


def balance(layout: db.Layout, devices: list[slicer.Device], count: int) -> list[Row]:
    """NMOS devices in count rows of about equal width, the widest unit first into the narrowest row."""
    units = rows.units(devices)
    sizes = [sum(pcells.transistor(layout, device.name, device.kind, device.width, device.length, device.fingers).right
                 for device in unit) + DEVICE_SPACE * (len(unit) - 1) for unit in units]
    widths, chosen = [0.0] * count, [[] for _ in range(count)]
    for size, unit in sorted(zip(sizes, units), key=lambda entry: -entry[0]):
        target = min(range(count), key=widths.__getitem__)
        widths[target] += size + (DEVICE_SPACE if chosen[target] else 0.0)
        chosen[target] += unit
    return [single_row(layout, [device for device in devices if device in held], "nmos") for held in chosen]


def single_row(layout: db.Layout, devices: list[slicer.Device], kind: str) -> Row:
    """Devices of one kind left to right in one row, in their given order."""
    return rows.pack(layout, devices, kind, [math.inf], DEVICE_SPACE)[0] if devices else Row(kind, [])


def plan(layout: db.Layout, devices: list[slicer.Device]) -> Plan:
    """Band 0 beside the pair's rows, closed on the right by the pair's ring, then a row for each later band,
    closed by one well ring round their PMOS devices."""
    named = {device.name: device for device in devices}
    grouped = bands(devices)
    if (0, "pmos") in grouped:
        raise ValueError("the floorplan has no PMOS row beside the pair for "
                         + ", ".join(device.name for device in grouped[0, "pmos"]))
    ring = Block([[half] for half in pair.rows(layout, named, RING_SPACE)], 0, named[pair.PAIR[0]].bulk, well=False)
    packed = balance(layout, grouped.get((0, "nmos"), []), len(ring.items))
    found = [ring]
    later = sorted({index for index, _ in grouped if index})
    packed += [single_row(layout, grouped.get((index, "nmos"), []), "nmos") for index in later]
    upper = [single_row(layout, grouped.get((index, "pmos"), []), "pmos").placed for index in later]
    if any(upper):
        bulk = next(device.bulk for device in devices if device.kind == "pmos")
        found.append(Block(upper, len(packed) - len(upper), bulk, well=True))

    # Close rows with their blocks, each row's own devices pushed against its block
    for block in found:
        used = max(packed[index].width for index in range(block.first, block.last + 1))
        block.x = shapes.snap(used + block.space + shapes.TAP_WIDTH + RING_SPACE) if used else 0.0
        for index, items in enumerate(block.items, block.first):
            shift = shapes.snap(used - packed[index].width)
            packed[index].placed = [dataclasses.replace(item, x=item.x + shift) for item in packed[index].placed]
            packed[index].placed += [dataclasses.replace(item, x=block.x + item.x) for item in items]

    # Align the well ring's right edge with the pair ring's, which puts A2 over A1's outputs
    well = found[-1] if found[-1].well else None
    offset = shapes.snap(ring.outer[1] - well.outer[1]) if well else 0.0
    if offset > 0:
        well.x += offset
        for row in packed[well.first:well.last + 1]:
            row.placed = [dataclasses.replace(item, x=item.x + offset) for item in row.placed]
    return Plan(packed, found)


def own_units(row: Row, kind: str) -> list[list[Placed]]:
    """The devices of one kind in a row, left to right, the A and B halves of a matched pair as one unit."""
    found: list[list[Placed]] = []
    for item in (item for item in row.placed if item.joined and item.transistor.kind == kind):
        last = found[-1][-1].name if found else ""
        if last[:-1] == item.name[:-1] and last[-1:] + item.name[-1:] == "AB":
            found[-1].append(item)
        else:
            found.append([item])
    return found


def repack(row: Row, kind: str, units: list[list[Placed]]) -> None:
    """Lay a row's units of one kind out again in the given order, from where the first of them starts."""
    x = min(item.x for unit in units for item in unit)
    placed = []
    for item in (item for unit in units for item in unit):
        placed.append(dataclasses.replace(item, x=x))
        x = shapes.snap(x + item.transistor.right + DEVICE_SPACE)
    row.placed = placed + [item for item in row.placed if not (item.joined and item.transistor.kind == kind)]


def weight(net: str) -> float:
    """What a micron of a net's routing costs in the choice of shape, placement and orientation."""
    if net in slicer.DELAY_WEIGHTS:
        return slicer.DELAY_WEIGHTS[net]
    return 0.0 if net in slicer.PORTS else slicer.OTHER_WEIGHT


def channel_heights(plan: Plan) -> list[float]:
    """A guess at the height of each channel before routing, from the rows under it."""
    found = [0.0]
    for row in plan.rows:
        tallest = max((item.transistor.height for item in row.placed), default=0.0)
        found.append(found[-1] + tallest + CHANNEL_GUESS)
    return found


def partners() -> set[frozenset[str]]:
    """The drain nets of the A and B halves of each matched pair, which run side by side by design."""
    drains = {name: drain for name, _, drain, *_ in slicer.TOPOLOGY}
    return {frozenset((drains[name], drains[name[:-1] + "B"])) for name in drains
            if name.endswith("A") and name[:-1] + "B" in drains and drains[name] != drains[name[:-1] + "B"]}


PARTNERS = partners()


def reach(plan: Plan, heights: list[float]) -> tuple[float, int]:
    """The weighted routing that the straps ask for, and the strap count.

    A net costs the height from its lowest channel to its highest, and its width across each channel that it
    reaches, each times its weight, and more where it shares a channel with another weighted net.
    """
    found: dict[str, dict[int, list[float]]] = {}
    count = 0
    for index, row in enumerate(plan.rows):
        for strap in (strap for item in row.placed for strap in rows.terminals(item)):
            count += 1
            if weight(strap.net):
                found.setdefault(strap.net, {}).setdefault(index + strap.up, []).append(strap.x)
    total = 0.0
    for net, channels in found.items():
        levels = [heights[index] for index in channels]
        spans = sum(max(xs) - min(xs) for xs in channels.values())
        total += weight(net) * (max(levels) - min(levels) + spans)
    return round(total + shared(found), 4), count


def shared(found: dict[str, dict[int, list[float]]]) -> float:
    """Where two weighted nets overlap in a channel, by both weights, unless they are the outputs of one pair.

    Their coupling slows both, and from a late stage into an early one it closes a regenerative loop.
    """
    signals = [net for net in found if net in slicer.DELAY_WEIGHTS]
    total = 0.0
    for first, second in itertools.combinations(signals, 2):
        if frozenset((first, second)) in PARTNERS:
            continue
        for channel in set(found[first]) & set(found[second]):
            one, other = found[first][channel], found[second][channel]
            overlap = min(max(one), max(other)) - max(min(one), min(other)) + 2 * COUPLING_REACH
            total += max(0.0, overlap) * (weight(first) + weight(second))
    return total


def lay(plan: Plan, index: int, kind: str, units: list[list[Placed]], flips: tuple[bool, ...], ground: str) -> None:
    """Lay a row's units of one kind out in the given order, each upright or flipped, and ground those that can."""
    row = plan.rows[index]
    repack(row, kind, [[dataclasses.replace(item, flipped=flip) for item in unit] for unit, flip in zip(units, flips)])
    row.placed = [dataclasses.replace(item, grounded=grounded(plan, index, item, ground)) for item in row.placed]


def improve(plan: Plan, index: int, kind: str, ground: str, heights: list[float]) -> bool:
    """Give one row's units of one kind the order and orientations with the shortest weighted routing.

    Every order and orientation is tried for a few units; for more, each unit is moved to its best place
    and then flipped where that helps.
    """
    units = own_units(plan.rows[index], kind)
    if not units:
        return False
    flips = tuple(unit[0].flipped for unit in units)
    before = best = (reach(plan, heights), units, flips)
    if len(units) <= EXHAUSTIVE:
        trials = ((list(order), states) for order in itertools.permutations(units)
                  for states in itertools.product((False, True), repeat=len(units)))
    else:
        trials = [(units[:start] + units[start + 1:], flips) for start in range(len(units))]
        trials = [(order[:place] + [units[start]] + order[place:], flips)
                  for start, (order, _) in enumerate(trials) for place in range(len(units))]
        trials += [(units, flips[:place] + (not flips[place],) + flips[place + 1:]) for place in range(len(units))]
    for order, states in trials:
        lay(plan, index, kind, order, states, ground)
        cost = reach(plan, heights)
        if cost < best[0]:
            best = (cost, order, states)
    lay(plan, index, kind, best[1], best[2], ground)
    return best[0] < before[0]


def arrange(plan: Plan, ground: str) -> None:
    """Order and orient the units of each row, a row and a kind at a time, while the weighted routing shortens.

    A device whose source is the net of the strip on the side where its strips rise is grounded: its source
    strips reach that strip on Metal1, and their straps go.
    """
    heights = channel_heights(plan)
    for _ in range(FLIP_PASSES):
        changed = False
        for index, kind in ((index, kind) for index in range(len(plan.rows)) for kind in ("nmos", "pmos")):
            changed = improve(plan, index, kind, ground, heights) or changed
        if not changed:
            return


def tie_under(plan: Plan, index: int, item: Placed, ground: str) -> str | None:
    """The net of the substrate or well strip that runs under the whole of an item, if one does."""
    block = plan.block(index)
    strips = [(strip(plan, index), ground)] + ([(well_strip(plan, index), block.tie)] if block else [])
    for span, net in strips:
        if span and span[0] <= item.x and item.x + item.transistor.right <= span[1]:
            return net
    return None


def tie(plan: Plan, index: int, item: Placed, ground: str) -> tuple[str, str, int] | None:
    """The strip or ring edge on the side where an item's strips rise that runs over its whole width, as its net,
    "strip", "bottom" or "top", and the row of the strip or the block of the ring, if no ring edge of another net
    lies between them."""
    block = plan.block(index)
    inside = block is not None and block.outer[0] <= item.x and item.x + item.transistor.right <= block.outer[1]
    if item.flipped:
        net = tie_under(plan, index, item, ground)
        if net:
            return net, "strip", index
        return (block.tie, "bottom", plan.blocks.index(block)) if inside and index == block.first else None
    if inside and index == block.last:
        return block.tie, "top", plan.blocks.index(block)
    net = tie_under(plan, index + 1, item, ground) if index + 1 < len(plan.rows) else None
    left, right = item.x - RING_SPACE, item.x + item.transistor.right + RING_SPACE
    for other in (other for other in plan.blocks if other.first == index + 1 or other.last == index):
        if other.tie != net and left < other.outer[1] and other.outer[0] < right:
            return None
    return (net, "strip", index + 1) if net else None


def grounded(plan: Plan, index: int, item: Placed, ground: str) -> bool:
    """Whether an item's source strips can reach the tie on the side where its strips rise, on Metal1."""
    found = tie(plan, index, item, ground)
    return bool(item.source) and found is not None and found[0] == item.source


def tie_level(plan: Plan, kind: str, place: int) -> float:
    """The centre line of a tie: a strip under row place, or the bottom or top edge of block place's ring."""
    if kind == "strip":
        return plan.strip_levels[place]
    ring = plan.blocks[place].ring
    return ring.bottom + shapes.TAP_WIDTH / 2 if kind == "bottom" else ring.top - shapes.TAP_WIDTH / 2


def draw_grounds(canvas: shapes.Canvas, plan: Plan, ground: str) -> None:
    """Metal1 from the source strips of each grounded device to its tie, under the Metal2 and Metal3 between."""
    half = shapes.TIE_WIDTH / 2
    for index, row in enumerate(plan.rows):
        for item in (item for item in row.placed if item.grounded):
            _, kind, place = tie(plan, index, item, ground)
            level, edge = tie_level(plan, kind, place), row.y + item.level(item.transistor.strip_top)
            for net, strip in zip(item.strips, item.transistor.strips):
                if net == item.source:
                    canvas.box("metal1", item.x + strip - half, min(edge, level), item.x + strip + half, max(edge, level))


def strip(plan: Plan, index: int) -> tuple[float, float] | None:
    """The x span of the substrate strip under a row's NMOS devices on the left, if it has room for one."""
    block = plan.block(index)
    left = min((item.x for item in plan.rows[index].placed), default=0.0) - RING_SPACE - shapes.TAP_WIDTH
    if block is None:
        right = plan.rows[index].width + RING_SPACE
    else:
        right = block.outer[0] - (STRIP_WELL_SPACE if block.well else 0.0)
    return (left, right) if right - left >= MINIMUM_STRIP else None


def well_strip(plan: Plan, index: int) -> tuple[float, float] | None:
    """The x span of the n-tap strip across a well ring under each of its rows but the first.

    The strip meets the ring's sides, which tie it, and keeps every PMOS device near a well tie however
    tall the rows grow.
    """
    block = plan.block(index)
    if block is None or not block.well or index == block.first:
        return None
    return block.outer


def ordered(nets: set[str], order: list[str]) -> list[str]:
    return sorted(nets, key=order.index)


def topological(above: dict[str, set[str]], rank) -> list[str] | None:
    """Nets from the bottom up with every net below those in its set, or None for a cycle."""
    waiting = {net: sum(net in later for later in above.values()) for net in above}
    ready = [net for net, count in waiting.items() if count == 0]
    found = []
    while ready:
        net = min(ready, key=rank)
        ready.remove(net)
        found.append(net)
        for later in above[net]:
            waiting[later] -= 1
            if waiting[later] == 0:
                ready.append(later)
    return found if len(found) == len(above) else None


def channel(ups: list[Strap], downs: list[Strap], order: list[str]) -> list[Zone]:
    """The tracks between two rows: one shared set where the straps allow an order, else one set for each side.

    A strap that comes up from the row below must end under any strap of another net that comes down
    close beside it.
    """
    rising, falling = {strap.net for strap in ups}, {strap.net for strap in downs}
    above: dict[str, set[str]] = {net: set() for net in rising | falling}
    for up in ups:
        above[up.net] |= {down.net for down in downs if down.net != up.net and abs(down.x - up.x) < CLOSE}

    # Inner nets with more straps from below than from above low, which keeps their straps short
    def rank(net: str) -> tuple[int, int]:
        lean = sum(strap.net == net for strap in downs) - sum(strap.net == net for strap in ups)
        return (0 if net in slicer.PORTS else lean), order.index(net)

    shared = topological(above, rank)
    if shared is None:
        return [Zone(ordered(nets, order)) for nets in (rising, falling) if nets]
    return [Zone(shared, {net: {lower for lower in above if net in above[lower]} for net in shared})]


def sides(plan: Plan, ground: str) -> list[tuple[list[Strap], list[Strap]]]:
    """The straps that reach each channel from below and from above.

    From below come the row's rising terminals and the ties of rings that close there, from above the
    next row's falling terminals and the tie of the strip under that row.
    """
    straps = [[strap for item in row.placed for strap in rows.terminals(item)] for row in plan.rows]
    found = []
    for index in range(len(plan.rows) + 1):
        ups = [strap for strap in straps[index - 1] if strap.up] if index else []
        ups += [Strap(block.tie, shapes.snap(block.outer[0] + shapes.TAP_WIDTH / 2), 0.0, True)
                for block in plan.blocks if block.last == index - 1]
        span = strip(plan, index) if index < len(plan.rows) else None
        downs = [strap for strap in straps[index] if not strap.up] if index < len(plan.rows) else []
        downs += [Strap(ground, shapes.snap(span[0] + shapes.TAP_WIDTH / 2), 0.0, False)] if span else []
        found.append((ups, downs))
    return found


def route(plan: Plan, ground: str, order: list[str]) -> None:
    """Zones in every channel, the risers between each net's zones, and the levels of the tracks."""
    reaching = sides(plan, ground)
    plan.channels = [channel(ups, downs, order) for ups, downs in reaching]
    for zones, (ups, downs) in zip(plan.channels, reaching):
        for strap in ups:
            zones[0].reach(strap.net, strap.x)
        for strap in downs:
            zones[-1].reach(strap.net, strap.x)
    plan.risers = risers(plan.channels, reaching, order)
    for riser in plan.risers:
        riser.low.reach(riser.net, riser.x)
        riser.high.reach(riser.net, riser.x)
    for zone in (zone for zones in plan.channels for zone in zones):
        levels(zone)


def stack(plan: Plan, ground: str, order: list[str]) -> None:
    """Route, then place channels, ring edges, strips and rows upwards.

    Ring edges lie under a channel's tracks. A strip lies at the top of them, as Metal1 under Metal3, and
    costs no height of its own.
    """
    route(plan, ground, order)
    for index, zones in enumerate(plan.channels):
        base = plan.cursor
        edge = ring_edges(plan, index)
        for zone in zones:
            plan.zone(zone)
        if index == len(plan.rows):
            break

        # Strip under the row, over the top tracks
        row = plan.rows[index]
        span, well = strip(plan, index), well_strip(plan, index)
        if span or well:
            low = max(plan.cursor - shapes.TAP_WIDTH, base + TIE_SPACE if edge is None else edge + STRIP_EDGE_SPACE)
            if span:
                plan.ties.append((db.DBox(span[0], low, span[1], low + shapes.TAP_WIDTH), index))
            if well:
                plan.well_strips.append(db.DBox(well[0], low, well[1], low + shapes.TAP_WIDTH))
            plan.strip_levels[index] = low + shapes.TAP_WIDTH / 2
            plan.cursor, plan.after_zone = low + shapes.TAP_WIDTH, False
        plan.lift(row, TIE_SPACE if span or well else METAL_SPACE)


def levels(zone: Zone) -> None:
    """Give each net of a zone, in the zone's order, the lowest level above the nets under it where its span
    meets no other.

    Two inner nets do not run on neighbouring levels where their spans overlap, since they would couple, and a
    net of DELAY_WEIGHTS has no track of any net on a neighbouring level beside it. A track 0.22 um from
    another carries about three times the capacitance of a track on its own.
    """
    taken: dict[int, list[tuple[float, float, bool, bool]]] = {}

    def clashes(level: int, left: float, right: float, inner: bool, signal: bool) -> bool:
        near = [(start, end) for start, end, _, _ in taken.get(level, [])]
        near += [(start, end) for other in (level - 1, level + 1) for start, end, also, weighty in taken.get(other, [])
                 if (inner and also) or signal or weighty]
        return any(left < end + METAL_GAP and start < right + METAL_GAP for start, end in near)

    for net in zone.nets:
        left, right = zone.extents[net] = zone.extent(net)
        inner, signal = net not in slicer.PORTS, net in slicer.DELAY_WEIGHTS
        level = max((zone.levels[lower] + 1 for lower in zone.under.get(net, ())), default=0)
        while clashes(level, left, right, inner, signal):
            level += 1
        zone.levels[net] = level
        taken.setdefault(level, []).append((left, right, inner, signal))


def risers(channels: list[list[Zone]], reaching: list[tuple[list[Strap], list[Strap]]],
           order: list[str]) -> list[Riser]:
    """A riser between each two zones of a net that follow each other upwards, inner nets first.

    A riser keeps clear of every strap of another net in the channels that it spans, wherever that strap
    ends, and further from the risers of other inner nets, which it would otherwise run beside.
    """
    nodes = [(index, zone) for index, zones in enumerate(channels) for zone in zones]
    found: list[tuple[Riser, int, int]] = []
    near = shapes.STRAP_WIDTH + METAL_GAP
    for net in sorted(order, key=lambda net: (net in slicer.PORTS, order.index(net))):
        held = [(index, zone) for index, zone in nodes if net in zone.nets]
        for (low, bottom), (high, top) in zip(held, held[1:]):
            straps = [strap for ups, downs in reaching[low:high + 1] for strap in ups + downs]
            blocked = [(strap.x, near) for strap in straps if strap.net != net]
            blocked += [(riser.x, near if net in slicer.PORTS or riser.net in slicer.PORTS else RISER_SPACE)
                        for riser, first, last in found if first <= high and low <= last]
            own = [strap.x for strap in straps if strap.net == net]
            x = riser_x(blocked, (bottom.spans[net], top.spans[net]), own=own)
            found.append((Riser(net, x, bottom, top), low, high))
    return [riser for riser, _, _ in found]


def ring_edges(plan: Plan, index: int) -> float | None:
    """Lay the top edges of rings that end under row index and the bottom edges of those that start at it.

    Returns the height that the edges reach, or None where there are none.
    """
    starting = [block for block in plan.blocks if block.first == index]
    ending = [block for block in plan.blocks if block.last == index - 1]
    for block in ending:
        top = plan.tie(TIE_SPACE) + shapes.TAP_WIDTH
        block.ring = db.DBox(block.ring.left, block.ring.bottom, block.ring.right, top)
    if starting:
        space = WELL_TIE_SPACE if any(block.well for block in starting) else TIE_SPACE
        level = plan.tie(space if index else METAL_SPACE)
        for block in starting:
            block.ring = db.DBox(block.outer[0], level, block.outer[1], level)
    return plan.cursor if starting or ending else None


def draw_ties(canvas: shapes.Canvas, plan: Plan, ground: str) -> list[tuple[Strap, Zone]]:
    """Strips and rings, each with a Via1 at its upper left: strips to the channel they lie in, rings to the one above."""
    for box, _ in plan.ties:
        shapes.tap_segment(canvas, box, implant=True, trimmed=RING_SPACE)
    for box in plan.well_strips:
        shapes.tap_segment(canvas, box, implant=False, trimmed=RING_SPACE)
    for block in plan.blocks:
        shapes.ring(canvas, block.ring, implant=not block.well)
        if block.well:
            grown = block.ring.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
            canvas.box("nwell", grown.left, grown.bottom, grown.right, grown.top)

    # Tie each at its upper left, where no strap of its own rows passes
    found = []
    ties = [(box, plan.channels[index][-1], ground) for box, index in plan.ties]
    ties += [(block.ring, plan.channels[block.last + 1][0], block.tie) for block in plan.blocks]
    for box, zone, net in ties:
        x, y = shapes.snap(box.left + shapes.TAP_WIDTH / 2), box.top - shapes.TAP_WIDTH / 2
        shapes.via1(canvas, x, y)
        found.append((Strap(net, x, y, False), zone))
    return found


def draw_straps(canvas: shapes.Canvas, found: list[tuple[Strap, Zone]], wiring: Counter) -> None:
    """Each strap up or down to its net's track, with a Via2 there.

    Straps of one net that meet a track close together are bridged on Metal2 and share one Via2.
    """
    reach: dict[tuple[int, str], list[float]] = {}
    for strap, zone in found:
        y = zone.track(strap.net)
        shapes.strap(canvas, strap.x, strap.y, y)
        wiring[strap.net] += abs(y - strap.y)
        others = reach.setdefault((id(zone), strap.net), [])
        near = [x for x in others if abs(x - strap.x) < CLOSE]
        for x in near:
            left, right = sorted((x, strap.x))
            half = shapes.STRAP_WIDTH / 2
            canvas.box("metal2", left - half, y - shapes.STRAP_END, right + half, y + shapes.STRAP_END)
        if not any(abs(x - strap.x) < VIA_CLEAR for x in near):
            shapes.via2(canvas, strap.x, y)
        others.append(strap.x)


def free_intervals(blocked: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Where the centre of a riser may lie, as sorted intervals, apart from Metal2 columns given by x and clearance."""
    found, x = [], -RISER_REACH
    for left, right in sorted((round(column - reach, 4), round(column + reach, 4)) for column, reach in blocked):
        if left >= x:
            found.append((x, left))
        x = max(x, right)
    return found + [(x, RISER_REACH)]


def clear(x: float, blocked: list[tuple[float, float]]) -> bool:
    return all(abs(column - x) >= reach - 1e-6 for column, reach in blocked)


def riser_x(blocked: list[tuple[float, float]], spans: tuple[list[float], list[float]],
            window: tuple[float, float] = (-RISER_REACH, RISER_REACH), own: list[float] = ()) -> float:
    """The x of a free Metal2 column inside the window between two tracks of a net that lengthens their spans the least.

    The riser may also run down a strap of its own net at own, merging with it, where nothing else is near.
    Both the added length and the distance from the middle of the spans' overlap, or of the gap between
    them, grow away from that middle, so the best point of a free interval is the middle clamped into it.
    """
    (low_left, low_right), (high_left, high_right) = spans
    aim = shapes.snap((max(low_left, high_left) + min(low_right, high_right)) / 2)

    def cost(x: float) -> tuple[float, float]:
        return sum(max(0.0, start - x, x - end) for start, end in spans), abs(x - aim)

    near = shapes.STRAP_WIDTH + METAL_GAP
    columns = blocked + [(x, near) for x in own]
    free = [(shapes.snap_up(max(start, window[0])), shapes.snap_down(min(end, window[1])))
            for start, end in free_intervals(columns)]
    found = [min(max(aim, start), end) for start, end in free if start <= end]
    own = [shapes.snap(x) for x in own]
    found += [x for x in own if window[0] - 1e-6 <= x <= window[1] + 1e-6 and clear(x, blocked)
              and all(abs(other - x) < 1e-6 or abs(other - x) >= near - 1e-6 for other in own)]
    return min(found, key=cost)


def pins(found: list[tuple[Strap, Zone]], zone: Zone, net: str) -> list[float]:
    return [strap.x for strap, reached in found if reached is zone and strap.net == net]


def settle(plan: Plan, found: list[tuple[Strap, Zone]]) -> None:
    """Move each riser, now that every strap has its length, to the free column nearest its net's pins inside
    the spans that its tracks already have, and shrink the spans to the pins and risers.

    The risers were placed clear of whole channels before the tracks had levels; inside the spans their
    tracks keep the levels they were given.
    """
    boxes = [(strap.net, shapes.strap_box(strap.x, strap.y, zone.track(strap.net))) for strap, zone in found]
    for riser in plan.risers:
        low, high = riser.low.spans[riser.net], riser.high.spans[riser.net]
        window = (max(low[0], high[0]), min(low[1], high[1]))
        spans = tuple([min(xs), max(xs)] for xs in (pins(found, zone, riser.net) for zone in (riser.low, riser.high)))
        blocked, own = columns(plan, riser, boxes)
        riser.x = riser_x(blocked, spans, window, own)

    # Shrink the spans and the tracks inside the room they had
    for zone in (zone for zones in plan.channels for zone in zones):
        zone.spans = {}
        for net in zone.nets:
            ends = [riser.x for riser in plan.risers if riser.net == net and zone in (riser.low, riser.high)]
            for x in pins(found, zone, net) + ends:
                zone.reach(net, x)
            (left, right), (room_left, room_right) = zone.extent(net), zone.extents[net]
            shift = max(0.0, room_left - left) - max(0.0, right - room_right)
            zone.extents[net] = (shapes.snap(left + shift), shapes.snap(right + shift))


def columns(plan: Plan, riser: Riser, boxes: list[tuple[str, db.DBox]]) -> tuple[list[tuple[float, float]], list[float]]:
    """The x and clearance of the straps and other risers beside which a riser's Metal2 would run, and the x of
    the straps of its own net there."""
    probe = riser_box(riser).enlarged(0.0, METAL_GAP)
    near = shapes.STRAP_WIDTH + METAL_GAP
    beside = [(net, box) for net, box in boxes if box.bottom < probe.top and probe.bottom < box.top]
    found = [(box.center().x, near) for net, box in beside if net != riser.net]
    for other in (other for other in plan.risers if other is not riser):
        box = riser_box(other)
        if box.bottom < probe.top and probe.bottom < box.top:
            inner = riser.net not in slicer.PORTS and other.net not in slicer.PORTS
            found.append((other.x, RISER_SPACE if inner else near))
    return found, [shapes.snap(box.center().x) for net, box in beside if net == riser.net]


def riser_box(riser: Riser) -> db.DBox:
    return shapes.strap_box(riser.x, riser.low.track(riser.net), riser.high.track(riser.net))


def draw_tracks(canvas: shapes.Canvas, plan: Plan, wiring: Counter) -> dict[str, tuple[float, float]]:
    """Risers and the tracks over their spans; returns each net's first track end."""
    for riser in plan.risers:
        bottom, top = riser.low.track(riser.net), riser.high.track(riser.net)
        shapes.strap(canvas, riser.x, bottom, top)
        shapes.via2(canvas, riser.x, bottom)
        shapes.via2(canvas, riser.x, top)
        wiring[riser.net] += top - bottom

    # Draw tracks from end to end
    ends = {}
    for zone in (zone for zones in plan.channels for zone in zones):
        for net in zone.nets:
            left, right = zone.extents[net]
            shapes.track(canvas, zone.track(net), left, right)
            ends.setdefault(net, (left, zone.track(net)))
            start, end = zone.spans[net]
            wiring[net] += end - start
    return ends


def label_ports(canvas: shapes.Canvas, ends: dict[str, tuple[float, float]]) -> None:
    for port in slicer.PORTS:
        if port not in ends:
            raise slicer.SizesError(f"port {port} reaches no track; the slicer's topology leaves it unconnected")
        x, y = ends[port]
        half = shapes.TRACK_WIDTH / 2
        canvas.box("metal3_pin", x, y - half, x + LABEL_LENGTH, y + half)
        canvas.text("metal3_label", port, x + LABEL_LENGTH / 2, y)


@dataclass
class Drawn:
    """A layout in a new KLayout database, top cell TOP, with its plan and the length of each net's routing in um."""

    layout: db.Layout
    plan: Plan
    wiring: Counter


def build(devices: list[slicer.Device]) -> Drawn:
    """The slicer's layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = shapes.Canvas(layout, layout.create_cell(TOP))
    order = net_order(devices)
    ground = next(device.bulk for device in devices if device.kind == "nmos")

    # Place, order and stack rows
    placed = plan(layout, devices)
    arrange(placed, ground)
    stack(placed, ground, order)

    # Draw devices and ties
    found = []
    for index, row in enumerate(placed.rows):
        below, above = placed.channels[index][-1], placed.channels[index + 1][0]
        found += [(strap, above if strap.up else below) for strap in rows.draw(canvas, row)]
    found += draw_ties(canvas, placed, ground)
    draw_grounds(canvas, placed, ground)

    # Route and label
    settle(placed, found)
    wiring = Counter()
    draw_straps(canvas, found, wiring)
    label_ports(canvas, draw_tracks(canvas, placed, wiring))
    return Drawn(layout, placed, wiring)


def weighted_wiring(wiring: Counter) -> float:
    """The routing with each net weighted by what its capacitance costs in delay, in um."""
    return sum(weight(net) * length for net, length in wiring.items())


def shortest(devices: list[slicer.Device]) -> Drawn:
    """The layout whose rows are ordered and oriented for the shortest weighted routing."""
    return build(devices)


def write(folder: Path) -> Path:
    """Lay out the slicer from FOLDER/sizes.toml into FOLDER/slicer.gds."""
    folder = Path(folder)
    layout = shortest(slicer.devices(folder / "sizes.toml")).layout
    target = folder / "slicer.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(target), options)
    return target
