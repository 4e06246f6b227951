# Slicer floorplan

import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import slicer
from . import pair, rows, shapes
from .rows import Placed, Row, Strap

TOP = "slicer"

# Placement, in um
DEVICE_SPACE = 0.7
RING_SPACE = 0.5
WELL_SPACE = 1.2
WELL_ENCLOSURE = 0.35
STRIP_WELL_SPACE = 1.0
MINIMUM_STRIP = 2.0
FINGER_OVERHEAD = 0.4

# Vertical clearances, in um
ZONE_SPACE = 0.25
METAL_SPACE = 0.25
TIE_SPACE = 0.4
WELL_TIE_SPACE = 1.0
STRIP_EDGE_SPACE = 1.0

# Routing, in um
TRACK_PITCH = 0.42
SPINE_PITCH = 0.52
SPINE_SPACE = 0.45
TRACK_END = 0.2
CLOSE = 0.52
VIA_CLEAR = 0.45
LABEL_LENGTH = 0.5

# Shapes tried for the smallest area: row widths in um, and PMOS row counts
ROW_WIDTHS = tuple(range(14, 50, 3))
PMOS_ROWS = (1, 2, 3)


@dataclass
class Zone:
    """Metal3 tracks, one a net, in a channel between two rows."""

    nets: list[str]
    y: float = 0.0

    def track(self, net: str) -> float:
        return shapes.snap(self.y + self.nets.index(net) * TRACK_PITCH)

    @property
    def top(self) -> float:
        return self.track(self.nets[-1]) + shapes.STRAP_END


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
    channels: list[list[Zone]] = field(default_factory=list)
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


def by_height(devices: list[slicer.Device], kind: str) -> list[slicer.Device]:
    """Devices of one kind, tallest fingers first; equal neighbours such as matched halves stay together."""
    return sorted((device for device in devices if device.kind == kind), key=lambda device: -device.finger_width)


def blocks(layout: db.Layout, devices: list[slicer.Device], pmos_rows: int) -> list[Block]:
    """The pair's two rows in a substrate ring, then the PMOS rows in a well ring."""
    named = {device.name: device for device in devices}
    found = [Block([[half] for half in pair.rows(layout, named)], 0, named[pair.PAIR[0]].bulk, well=False)]
    pmos = by_height(devices, "pmos")
    if pmos:
        footprints = [device.fingers * (device.length + FINGER_OVERHEAD) + DEVICE_SPACE for device in pmos]
        budget = max(sum(footprints) / pmos_rows, max(footprints))
        packed = rows.pack(layout, pmos, "pmos", [budget], DEVICE_SPACE)
        found.append(Block([row.placed for row in packed], 2, pmos[0].bulk, well=True))
    return found


def plan(layout: db.Layout, devices: list[slicer.Device], width: float, pmos_rows: int) -> Plan:
    """NMOS rows on the left of width um, with the blocks closing them on the right."""
    held = set(pair.PAIR + pair.DUMMIES)
    found = blocks(layout, devices, pmos_rows)
    budgets = [width - block.width - block.space - 2 * (RING_SPACE + shapes.TAP_WIDTH)
               for block in found for _ in block.items]
    nmos = [device for device in by_height(devices, "nmos") if device.name not in held]
    packed = rows.pack(layout, nmos, "nmos", budgets + [width], DEVICE_SPACE)
    packed += [Row("nmos", []) for _ in range(len(budgets) - len(packed))]

    # Close rows with their blocks
    for block in found:
        used = max(packed[index].width for index in range(block.first, block.last + 1))
        block.x = shapes.snap(used + block.space + shapes.TAP_WIDTH + RING_SPACE) if used else 0.0
        for index, items in enumerate(block.items, block.first):
            packed[index].placed += [dataclasses.replace(item, x=block.x + item.x) for item in items]
    return Plan(packed, found)


def strip(plan: Plan, index: int) -> tuple[float, float] | None:
    """The x span of the substrate strip under a row's NMOS devices on the left, if it has room for one."""
    block = plan.block(index)
    left = -RING_SPACE - shapes.TAP_WIDTH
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

    # Rising nets low, falling nets high
    def rank(net: str) -> tuple[int, int]:
        return (net in falling) + (net not in rising), order.index(net)

    shared = topological(above, rank)
    if shared is None:
        return [Zone(ordered(nets, order)) for nets in (rising, falling) if nets]
    return [Zone(shared)]


def stack(plan: Plan, ground: str, order: list[str]) -> None:
    """Place channels, ring edges, strips and rows upwards.

    Ring edges lie under a channel's tracks. A strip lies at the top of them, as Metal1 under Metal3, and
    costs no height of its own.
    """
    straps = [[strap for item in row.placed for strap in rows.terminals(item)] for row in plan.rows]
    for index, row in enumerate(plan.rows + [None]):
        base = plan.cursor
        edge = ring_edges(plan, index)
        ups = [strap for strap in straps[index - 1] if strap.up] if index else []
        ups += [Strap(block.tie, block.outer[0] + shapes.TAP_WIDTH / 2, 0.0, True) for block in plan.blocks if block.last == index - 1]
        span = strip(plan, index) if row else None
        downs = [strap for strap in straps[index] if not strap.up] if row else []
        downs += [Strap(ground, span[0] + shapes.TAP_WIDTH / 2, 0.0, False)] if span else []
        plan.channels.append(channel(ups, downs, order))
        for zone in plan.channels[-1]:
            plan.zone(zone)
        if row is None:
            break

        # Strip under the row, over the top tracks
        well = well_strip(plan, index)
        if span or well:
            low = max(plan.cursor - shapes.TAP_WIDTH, base + TIE_SPACE if edge is None else edge + STRIP_EDGE_SPACE)
            if span:
                plan.ties.append((db.DBox(span[0], low, span[1], low + shapes.TAP_WIDTH), index))
            if well:
                plan.well_strips.append(db.DBox(well[0], low, well[1], low + shapes.TAP_WIDTH))
            plan.cursor, plan.after_zone = low + shapes.TAP_WIDTH, False
        plan.lift(row, TIE_SPACE if span or well else METAL_SPACE)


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
        x, y = box.left + shapes.TAP_WIDTH / 2, box.top - shapes.TAP_WIDTH / 2
        shapes.via1(canvas, x, y)
        found.append((Strap(net, x, y, False), zone))
    return found


def draw_straps(canvas: shapes.Canvas, found: list[tuple[Strap, Zone]]) -> dict[tuple[int, str], list[float]]:
    """Each strap up or down to its net's track, with a Via2 there; returns the x of the straps on each track.

    Straps of one net that meet a track close together are bridged on Metal2 and share one Via2.
    """
    reach: dict[tuple[int, str], list[float]] = {}
    for strap, zone in found:
        y = zone.track(strap.net)
        shapes.strap(canvas, strap.x, strap.y, y)
        others = reach.setdefault((id(zone), strap.net), [])
        near = [x for x in others if abs(x - strap.x) < CLOSE]
        for x in near:
            left, right = sorted((x, strap.x))
            half = shapes.STRAP_WIDTH / 2
            canvas.box("metal2", left - half, y - shapes.STRAP_END, right + half, y + shapes.STRAP_END)
        if not any(abs(x - strap.x) < VIA_CLEAR for x in near):
            shapes.via2(canvas, strap.x, y)
        others.append(strap.x)
    return reach


def spine_columns(spans: dict[str, tuple[float, float]], left: float) -> dict[str, float]:
    """The x of each net's spine; nets whose spans do not meet share a column."""
    columns: list[float] = []
    found = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        free = [index for index, end in enumerate(columns) if end + 2 * shapes.STRAP_END + ZONE_SPACE <= low]
        index = free[0] if free else len(columns)
        columns[index:index + 1] = [high]
        found[net] = shapes.snap(left - SPINE_SPACE - index * SPINE_PITCH)
    return found


def draw_tracks(canvas: shapes.Canvas, zones: list[Zone], reach: dict, left: float, order: list[str]) -> dict:
    """Tracks, and a Metal2 spine at the left for every net on more than one track; returns each net's first track end."""
    heights = {net: [zone.track(net) for zone in zones if (id(zone), net) in reach] for net in order}
    spines = spine_columns({net: (min(ys), max(ys)) for net, ys in heights.items() if len(ys) > 1}, left)
    ends = {}
    for zone in zones:
        for net in zone.nets:
            xs = reach[(id(zone), net)]
            start = spines[net] - TRACK_END if net in spines else min(xs) - TRACK_END
            shapes.track(canvas, zone.track(net), start, max(xs) + TRACK_END)
            ends.setdefault(net, (start, zone.track(net)))

    # Join each net's tracks on its spine
    for net, x in spines.items():
        shapes.strap(canvas, x, min(heights[net]), max(heights[net]))
        for y in heights[net]:
            shapes.via2(canvas, x, y)
    return ends


def label_ports(canvas: shapes.Canvas, ends: dict[str, tuple[float, float]]) -> None:
    for port in slicer.PORTS:
        if port not in ends:
            raise slicer.SizesError(f"port {port} reaches no track; the slicer's topology leaves it unconnected")
        x, y = ends[port]
        half = shapes.TRACK_WIDTH / 2
        canvas.box("metal3_pin", x, y - half, x + LABEL_LENGTH, y + half)
        canvas.text("metal3_label", port, x + LABEL_LENGTH / 2, y)


def build(devices: list[slicer.Device], width: float, pmos_rows: int) -> db.Layout:
    """The slicer's layout in a new KLayout database, top cell TOP."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = shapes.Canvas(layout, layout.create_cell(TOP))
    order = net_order(devices)
    ground = next(device.bulk for device in devices if device.kind == "nmos")

    # Stack rows and channels
    placed = plan(layout, devices, width, pmos_rows)
    stack(placed, ground, order)

    # Draw devices and ties
    found = []
    for index, row in enumerate(placed.rows):
        below, above = placed.channels[index][-1], placed.channels[index + 1][0]
        found += [(strap, above if strap.up else below) for strap in rows.draw(canvas, row)]
    found += draw_ties(canvas, placed, ground)

    # Route and label
    reach = draw_straps(canvas, found)
    zones = [zone for zones in placed.channels for zone in zones]
    left = min([box.left for box, _ in placed.ties] + [block.ring.left for block in placed.blocks])
    label_ports(canvas, draw_tracks(canvas, zones, reach, left, order))
    return layout


def area(layout: db.Layout) -> float:
    return layout.cell(TOP).dbbox().area()


def smallest(devices: list[slicer.Device]) -> db.Layout:
    """The layout of least area over the row widths and PMOS row counts tried."""
    layouts = (build(devices, width, count) for width in ROW_WIDTHS for count in PMOS_ROWS)
    return min(layouts, key=area)


def write(folder: Path) -> Path:
    """Lay out the slicer from FOLDER/sizes.toml into FOLDER/slicer.gds."""
    folder = Path(folder)
    layout = smallest(slicer.devices(folder / "sizes.toml"))
    target = folder / "slicer.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(target), options)
    return target
