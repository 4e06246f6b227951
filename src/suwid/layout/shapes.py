# Layers and repeated shapes

import math

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "metal3_label": (30, 25),
}

# Cuts and their enclosures, in um
CONTACT = 0.16
CONTACT_SPACE = 0.2
ACTIV_ENCLOSURE = 0.07
VIA = 0.19
IMPLANT_ENCLOSURE = 0.1

# Wires, in um
PAD_WIDTH = 0.3
PAD_HEIGHT = 0.32
STRAP_WIDTH = 0.29
STRAP_END = 0.105
MINIMUM_STRAP = 0.52
TRACK_WIDTH = 0.2
TAP_WIDTH = 0.3
TIE_WIDTH = 0.16

GRID = 0.005


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def snap_up(value: float) -> float:
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def snap_down(value: float) -> float:
    return round(math.floor(round(value / GRID, 6)) * GRID, 4)


class Canvas:
    """Draws boxes in um on the layers above, into one cell."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.indexes = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer: str, left: float, bottom: float, right: float, top: float) -> None:
        self.cell.shapes(self.indexes[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer: str, x: float, y: float, size: float) -> None:
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer: str, name: str, x: float, y: float) -> None:
        self.cell.shapes(self.indexes[layer]).insert(db.DText(name, x, y))

    def place(self, cell: int, x: float, y: float) -> None:
        self.cell.insert(db.DCellInstArray(cell, db.DTrans(x, y)))


def contact_row(canvas: Canvas, start: float, end: float, across: float, vertical: bool) -> None:
    """Contacts at their pitch, centred between start and end, along a line at across."""
    pitch = CONTACT + CONTACT_SPACE
    start, end = start + ACTIV_ENCLOSURE, end - ACTIV_ENCLOSURE
    count = max(1, math.floor((end - start - CONTACT) / pitch) + 1)
    first = snap((start + end) / 2 - (count - 1) * pitch / 2)
    for index in range(count):
        along = first + index * pitch
        x, y = (across, along) if vertical else (along, across)
        canvas.square("contact", x, y, CONTACT)


def via1(canvas: Canvas, x: float, y: float) -> None:
    canvas.box("metal1", x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
    canvas.square("via1", x, y, VIA)


def via2(canvas: Canvas, x: float, y: float) -> None:
    canvas.square("via2", x, y, VIA)


def strap(canvas: Canvas, x: float, start: float, end: float) -> None:
    """Vertical Metal2 from one via centre to another.

    The strap encloses its cuts by 0.05 um at the sides and only 0.01 um at its ends, which the kit
    allows on two opposite sides, so that straps from above and below can meet on neighbouring tracks.
    """
    box = strap_box(x, start, end)
    canvas.box("metal2", box.left, box.bottom, box.right, box.top)


def strap_box(x: float, start: float, end: float) -> db.DBox:
    """The Metal2 of a strap from one via centre to another."""
    low, high = sorted((start, end))
    high = max(high, low + MINIMUM_STRAP - 2 * STRAP_END)
    return db.DBox(x - STRAP_WIDTH / 2, low - STRAP_END, x + STRAP_WIDTH / 2, high + STRAP_END)


def track(canvas: Canvas, y: float, left: float, right: float) -> None:
    canvas.box("metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)


def gate_contact(canvas: Canvas, x: float, y: float, head: float, length: float, via: bool = True) -> None:
    """A poly head from the finger's end at head to a contact at y, wide enough for it, and a Metal1 pad on the
    contact with a Via1, or without one where the pad joins Metal1 beside it."""
    half = max(length, CONTACT + 2 * ACTIV_ENCLOSURE) / 2
    far = y + math.copysign(CONTACT / 2 + ACTIV_ENCLOSURE, y - head)
    canvas.box("poly", snap(x - half), min(head, far), snap(x + half), max(head, far))
    canvas.square("contact", x, y, CONTACT)
    if via:
        via1(canvas, x, y)
    else:
        canvas.box("metal1", x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)


def tap_segment(canvas: Canvas, box: db.DBox, implant: bool, trimmed: float = 0.0) -> None:
    """A straight substrate or well tie: diffusion, contacts, Metal1 and, for a substrate tie, pSD.

    trimmed keeps contacts that far from the segment's ends, so that segments can meet at a corner.
    """
    canvas.box("activ", box.left, box.bottom, box.right, box.top)
    canvas.box("metal1", box.left, box.bottom, box.right, box.top)
    if implant:
        grown = box.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)
        canvas.box("psd", grown.left, grown.bottom, grown.right, grown.top)
    vertical = box.height() > box.width()
    if vertical:
        contact_row(canvas, box.bottom + trimmed, box.top - trimmed, box.center().x, True)
    else:
        contact_row(canvas, box.left + trimmed, box.right - trimmed, box.center().y, False)


def ring(canvas: Canvas, outer: db.DBox, implant: bool) -> None:
    """A closed tie ring of TAP_WIDTH inside outer: full-width top and bottom, sides between them."""
    inner = outer.enlarged(-TAP_WIDTH, -TAP_WIDTH)
    tap_segment(canvas, db.DBox(outer.left, outer.bottom, outer.right, inner.bottom), implant)
    tap_segment(canvas, db.DBox(outer.left, inner.top, outer.right, outer.top), implant)
    tap_segment(canvas, db.DBox(outer.left, inner.bottom, inner.left, inner.top), implant, trimmed=0.2)
    tap_segment(canvas, db.DBox(inner.right, inner.bottom, outer.right, inner.top), implant, trimmed=0.2)
