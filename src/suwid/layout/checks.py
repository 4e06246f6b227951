# Guard-ring and dummy checks of a written layout

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

TOP = "slicer"
PAIR_NETS = ("inp", "inn")
DUMMY_NET = "vss"

# The kit's layer numbers. The checks take them from this table and read nothing of the layout writer's, so a
# broken writer can't vouch for its own layout.
ACTIV, POLY, CONTACT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = ((8, 0), (10, 0), (30, 0))
VIAS = ((19, 0), (29, 0))
PINS = ((8, 2), (10, 2), (30, 2))
LABELS = ((8, 25), (10, 25), (30, 25))


class LayoutCheckError(Exception):
    """A layout that fails a check, or that can't be read."""


@dataclass(frozen=True)
class Finger:
    """One gate finger: where poly crosses diffusion, in database units, and the net of its poly."""

    box: db.Box
    net: str

    @property
    def width(self) -> int:
        return self.box.height()

    @property
    def length(self) -> int:
        return self.box.width()


@dataclass
class Layout:
    """The top cell, flattened, with the nets of its labelled shapes and its gate fingers."""

    layout: db.Layout
    netlist: db.LayoutToNetlist
    regions: dict[str, db.Region]
    fingers: list[Finger]

    @property
    def dbu(self) -> float:
        return self.layout.dbu

    def microns(self, value: int) -> str:
        return f"{value * self.dbu:g}"

    def pair(self) -> list[Finger]:
        found = [finger for finger in self.fingers if finger.net in PAIR_NETS]
        missing = [net for net in PAIR_NETS if not any(finger.net == net for finger in found)]
        if missing:
            raise LayoutCheckError(f"no gate finger on the input net {' or '.join(missing)}: the top cell {TOP} needs "
                                   f"labels {' and '.join(PAIR_NETS)} on the metal of the input pair's gates")
        return found


def read(target: Path) -> Layout:
    """Read a GDS, flatten its cell TOP and find the net of every gate finger."""
    target = Path(target)
    if not target.is_file():
        raise LayoutCheckError(f"no layout at {target}; write it with suwid layout {target.parent}")
    layout = db.Layout()
    try:
        layout.read(str(target))
    except RuntimeError as error:
        raise LayoutCheckError(f"{target} can't be read as a layout: {error}") from error
    if not layout.has_cell(TOP):
        names = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise LayoutCheckError(f"{target} has no cell {TOP} (cells: {names})")
    top = layout.cell(TOP)
    top.flatten(True)

    # Connect diffusion, poly and metals up to their labels
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {name: netlist.make_layer(layout.layer(*number), name)
              for name, number in (("activ", ACTIV), ("poly", POLY), ("contact", CONTACT), ("psd", PSD), ("nwell", NWELL))}
    diffusion = shapes["activ"] - shapes["poly"]
    netlist.register(diffusion, "diffusion")
    netlist.connect(shapes["poly"])
    netlist.connect(diffusion)
    netlist.connect(shapes["contact"])
    netlist.connect(shapes["poly"], shapes["contact"])
    netlist.connect(diffusion, shapes["contact"])
    metals = [netlist.make_layer(layout.layer(*number), f"metal{index}") for index, number in enumerate(METALS, 1)]
    vias = [netlist.make_layer(layout.layer(*number), f"via{index}") for index, number in enumerate(VIAS, 1)]
    netlist.connect(shapes["contact"], metals[0])
    for metal, via, above in zip(metals, vias, metals[1:]):
        netlist.connect(metal)
        netlist.connect(via)
        netlist.connect(metal, via)
        netlist.connect(via, above)
    netlist.connect(metals[-1])
    for index, (metal, pin, label) in enumerate(zip(metals, PINS, LABELS), 1):
        pins = netlist.make_layer(layout.layer(*pin), f"pin{index}")
        labels = netlist.make_text_layer(layout.layer(*label), f"label{index}")
        netlist.connect(pins)
        netlist.connect(metal, pins)
        netlist.connect(metal, labels)
        netlist.connect(pins, labels)
    netlist.extract_netlist()

    # Find each finger and the net of its poly
    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*number))).merged()
            for name, number in (("activ", ACTIV), ("poly", POLY), ("contact", CONTACT), ("psd", PSD), ("nwell", NWELL),
                                 ("metal1", METALS[0]))}
    fingers = []
    for polygon in (flat["poly"] & flat["activ"]).merged().each():
        box = polygon.bbox()
        net = netlist.probe_net(shapes["poly"], box.center())
        fingers.append(Finger(box, net_name(net)))
    return Layout(layout, netlist, flat, fingers)


def net_name(net: db.Net | None) -> str:
    """A net's label, or '' for a net that carries none."""
    return net.name if net is not None and net.name else ""


@dataclass
class Ring:
    inner: db.Box
    inside: list[Finger]


def guard_ring(found: Layout) -> Ring:
    """The closed ring of contacted p+ diffusion on Metal1 that holds every pair finger and its dummies.

    The dummies here are each pair row's neighbours of its outer pair fingers, whatever their net.
    """
    held = found.pair() + [finger for row in pair_rows(found) for finger in row.ends() if finger is not None]
    regions = found.regions
    ring = (regions["activ"] & regions["psd"] & regions["metal1"]) - regions["nwell"] - regions["poly"]
    contacts = regions["contact"] & ring

    # Take the hole that holds most of the fingers
    best, best_inside = None, []
    for polygon in ring.merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            inside = [finger for finger in held if (db.Region(finger.box) - db.Region(hole)).is_empty()]
            if len(inside) > len(best_inside):
                best, best_inside = (polygon, hole), inside
    if best is None:
        raise LayoutCheckError(f"guard ring: no closed ring of contacted p+ diffusion on Metal1 holds the input pair; "
                               f"{len(held)} fingers of the pair and its dummies stand outside any ring")
    polygon, hole = best
    outside = [finger for finger in held if finger not in best_inside]
    inner = hole.bbox()
    if outside:
        raise LayoutCheckError(f"guard ring: the ring with inner box {box_text(found, inner)} leaves out "
                               f"{describe(found, outside)}")

    # Every side of the ring needs a contact
    frame = polygon.bbox()
    sides = {"left": db.Box(frame.left, frame.bottom, inner.left, frame.top),
             "right": db.Box(inner.right, frame.bottom, frame.right, frame.top),
             "bottom": db.Box(frame.left, frame.bottom, frame.right, inner.bottom),
             "top": db.Box(frame.left, inner.top, frame.right, frame.top)}
    bare = [side for side, box in sides.items() if (contacts & db.Region(box)).is_empty()]
    if bare:
        raise LayoutCheckError(f"guard ring: the ring with inner box {box_text(found, inner)} has no contact on its "
                               f"{' and '.join(bare)} side")
    return Ring(inner, best_inside)


@dataclass
class PairRow:
    """The fingers on one diffusion that carries pair fingers, left to right, and the outer pair fingers' indices."""

    diffusion: db.Box
    fingers: list[Finger]
    first: int
    last: int

    def ends(self) -> tuple[Finger | None, Finger | None]:
        """The finger left of the first pair finger and the one right of the last, where there are such."""
        left = self.fingers[self.first - 1] if self.first > 0 else None
        right = self.fingers[self.last + 1] if self.last + 1 < len(self.fingers) else None
        return left, right


def pair_rows(found: Layout) -> list[PairRow]:
    """Each diffusion that carries fingers of the input pair, from the bottom up."""
    pair = found.pair()
    rows = []
    for polygon in found.regions["activ"].merged().each():
        on = [finger for finger in found.fingers if polygon.inside(finger.box.center())]
        if not any(finger in pair for finger in on):
            continue
        on.sort(key=lambda finger: finger.box.left)
        indices = [index for index, finger in enumerate(on) if finger in pair]
        rows.append(PairRow(polygon.bbox(), on, indices[0], indices[-1]))
    return sorted(rows, key=lambda row: (row.diffusion.bottom, row.diffusion.left))


@dataclass
class End:
    row: int
    side: str
    dummy: Finger | None
    model: Finger
    problem: str


def pair_finger(found: Layout) -> Finger:
    """A finger of the size that most of the pair's fingers have.

    A single pair finger of another size is LVS's to find, so it does not set the size that the dummies must have.
    """
    pair = found.pair()
    counts = Counter((finger.width, finger.length) for finger in pair)
    (size, count), = counts.most_common(1)
    if 2 * count <= len(pair):
        raise LayoutCheckError(f"the pair's {len(pair)} fingers have no size in common: "
                               f"{', '.join(f'{n} of {found.microns(w)} x {found.microns(l)} um' for (w, l), n in sorted(counts.items()))}")
    return next(finger for finger in pair if (finger.width, finger.length) == size)


def dummies(found: Layout) -> list[End]:
    """What stands at both ends of every pair row, with the problem of each end ('' where the dummy is right)."""
    ends = []
    model = pair_finger(found)
    for number, row in enumerate(pair_rows(found), 1):
        for side, dummy in zip(("left", "right"), row.ends()):
            ends.append(End(number, side, dummy, model, end_problem(found, dummy, model)))
    return ends


def end_problem(found: Layout, dummy: Finger | None, model: Finger) -> str:
    if dummy is None:
        return "no dummy finger"
    if (dummy.width, dummy.length) != (model.width, model.length):
        return (f"dummy {finger_text(found, dummy)}, not the pair's finger {finger_text(found, model)}")
    if dummy.net != DUMMY_NET:
        return f"dummy gate on {dummy.net or 'an unlabelled net'}, not on {DUMMY_NET}"
    return ""


def finger_text(found: Layout, finger: Finger) -> str:
    return f"{found.microns(finger.width)} x {found.microns(finger.length)} um"


def box_text(found: Layout, box: db.Box) -> str:
    return (f"({found.microns(box.left)}, {found.microns(box.bottom)}) to "
            f"({found.microns(box.right)}, {found.microns(box.top)}) um")


def describe(found: Layout, fingers: list[Finger]) -> str:
    """Fingers by their gate net, with each one's place."""
    return "; ".join(f"the finger on {finger.net or 'an unlabelled net'} at x = {found.microns(finger.box.center().x)} um, "
                     f"y = {found.microns(finger.box.center().y)} um" for finger in fingers)


def tally(found: Layout, fingers: list[Finger]) -> str:
    """Fingers counted by gate net and size, such as '6 on inp (10 x 0.62 um)'."""
    counts: dict[tuple[str, str], int] = {}
    for finger in fingers:
        key = (finger.net or "an unlabelled net", finger_text(found, finger))
        counts[key] = counts.get(key, 0) + 1
    return ", ".join(f"{count} on {net} ({size})" for (net, size), count in sorted(counts.items()))


@dataclass
class Report:
    lines: list[str]
    passed: bool


def check(target: Path) -> Report:
    """Run both checks on a GDS; raises LayoutCheckError where the file can't be read or has no input pair."""
    found = read(target)
    found.pair()
    lines, passed = [], True
    try:
        ring = guard_ring(found)
        lines.append(f"guard ring: closed and contacted on every side, inner box {box_text(found, ring.inner)}, "
                     f"holds {len(ring.inside)} fingers: {tally(found, ring.inside)}")
    except LayoutCheckError as error:
        lines.append(str(error))
        passed = False

    # Report every row end, right or wrong
    for end in dummies(found):
        what = f"{finger_text(found, end.dummy)} on {end.dummy.net or 'an unlabelled net'}" if end.dummy else "nothing"
        at = f" at x = {found.microns(end.dummy.box.center().x)} um" if end.dummy else ""
        verdict = f"fails, {end.problem}" if end.problem else "a dummy of the pair's finger"
        lines.append(f"dummies: pair row {end.row}, {end.side} end: {what}{at}, {verdict}")
        passed &= not end.problem
    return Report(lines, passed)
