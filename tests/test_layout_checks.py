# Guard-ring and dummy check tests

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from suwid import slicer
from suwid.layout import checks, floorplan, shapes

SIZES = Path(__file__).resolve().parent / "cases" / "slicer_sizes.toml"

# A small pair row drawn by hand, in nm: ABBA between two dummies, in a ring
WIDTH, LENGTH, PITCH = 2000, 500, 1000
HEAD, PAD = 300, 300
RING_SPACE, RING = 500, 300
GRID = 5


@dataclass
class Row:
    """The hand-drawn row's fingers as (gate net, W) from left to right; None leaves a finger out."""

    fingers: list[tuple[str, int] | None] = field(
        default_factory=lambda: [("vss", WIDTH), ("inp", WIDTH), ("inn", WIDTH), ("inn", WIDTH), ("inp", WIDTH),
                                 ("vss", WIDTH)])

    @property
    def right(self) -> int:
        return len(self.fingers) * PITCH

    def centre(self, index: int) -> int:
        return index * PITCH + PITCH // 2


def box(cell: db.Cell, layout: db.Layout, layer: tuple[int, int], left, bottom, right, top) -> None:
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def draw_row(layout: db.Layout, cell: db.Cell, row: Row) -> None:
    """Diffusion under all fingers, stepped down where a finger is narrower, and a labelled pad on each gate."""
    for index, finger in enumerate(row.fingers):
        width = finger[1] if finger else WIDTH
        box(cell, layout, checks.ACTIV, index * PITCH, 0, (index + 1) * PITCH, width)
    for index, finger in enumerate(row.fingers):
        if finger is None:
            continue
        net, _ = finger
        x = row.centre(index)
        box(cell, layout, checks.POLY, x - LENGTH // 2, -HEAD, x + LENGTH // 2, WIDTH + HEAD + PAD)
        top = WIDTH + HEAD + PAD
        box(cell, layout, checks.CONTACT, x - 80, top - 230, x + 80, top - 70)
        box(cell, layout, checks.METALS[0], x - 150, top - 300, x + 150, top)
        cell.shapes(layout.layer(*checks.LABELS[0])).insert(db.Text(net, x, top - 150))


def draw_ring(layout: db.Layout, cell: db.Cell, outer: db.Box, gap: bool = False, sides=("left", "right", "bottom", "top"),
              contacts: bool = True) -> None:
    """A ptap ring of RING width inside outer, its top split by one database unit where gap is set."""
    inner = outer.enlarged(-RING, -RING)
    pieces = {"bottom": [db.Box(outer.left, outer.bottom, outer.right, inner.bottom)],
              "top": [db.Box(outer.left, inner.top, outer.right, outer.top)],
              "left": [db.Box(outer.left, inner.bottom, inner.left, inner.top)],
              "right": [db.Box(inner.right, inner.bottom, outer.right, inner.top)]}
    if gap:
        middle = outer.center().x
        pieces["top"] = [db.Box(outer.left, inner.top, middle, outer.top), db.Box(middle + 1, inner.top, outer.right, outer.top)]
    for side in sides:
        for piece in pieces[side]:
            for layer in (checks.ACTIV, checks.PSD, checks.METALS[0]):
                cell.shapes(layout.layer(*layer)).insert(piece)
            if contacts:
                centre = piece.center()
                cell.shapes(layout.layer(*checks.CONTACT)).insert(db.Box(centre.x - 80, centre.y - 80, centre.x + 80, centre.y + 80))


def ring_box(row: Row) -> db.Box:
    """The outer box of a ring RING_SPACE from the row's diffusion and gate pads."""
    margin = RING_SPACE + RING
    return db.Box(-margin, -HEAD - margin, row.right + margin, WIDTH + HEAD + PAD + margin)


def write(folder: Path, row: Row, outer: db.Box | None = None, top: str = "slicer", **ring) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    draw_row(layout, cell, row)
    draw_ring(layout, cell, outer or ring_box(row), **ring)
    target = folder / "slicer.gds"
    layout.write(str(target))
    return target


# Guard ring

def test_closed_ring_passes(tmp_path):
    print("checking a closed ring round the hand-drawn row")
    row = Row()
    report = checks.check(write(tmp_path, row))
    print("\n".join(report.lines))
    assert report.passed
    assert "holds 6 fingers: 2 on inn (2 x 0.5 um), 2 on inp (2 x 0.5 um), 2 on vss (2 x 0.5 um)" in report.lines[0]


def test_ring_inner_box_is_the_drawn_one(tmp_path):
    print("checking the reported inner box against the ring drawn")
    row = Row()
    found = checks.read(write(tmp_path, row))
    assert checks.guard_ring(found).inner == ring_box(row).enlarged(-RING, -RING)


def test_ring_with_a_gap_of_one_unit_fails(tmp_path):
    print("checking that a gap of one database unit opens the ring")
    report = checks.check(write(tmp_path, Row(), gap=True))
    print(report.lines[0])
    assert not report.passed
    assert "no closed ring" in report.lines[0]


@pytest.mark.parametrize("missing", ["left", "right", "bottom", "top"])
def test_ring_without_a_side_fails(tmp_path, missing):
    print(f"checking a ring without its {missing} side")
    sides = [side for side in ("left", "right", "bottom", "top") if side != missing]
    report = checks.check(write(tmp_path, Row(), sides=sides))
    assert not report.passed
    assert "no closed ring" in report.lines[0]


@pytest.mark.parametrize("side", ["left", "right"])
def test_ring_that_leaves_out_a_dummy_fails(tmp_path, side):
    print(f"checking a ring that crosses the row inside its {side} dummy")
    row = Row()
    outer = ring_box(row)
    if side == "left":
        outer = db.Box(PITCH - RING, outer.bottom, outer.right, outer.top)
    else:
        outer = db.Box(outer.left, outer.bottom, row.right - PITCH + RING, outer.top)
    report = checks.check(write(tmp_path, row, outer))
    print(report.lines[0])
    assert not report.passed
    x = row.centre(0 if side == "left" else len(row.fingers) - 1) / 1000
    assert f"leaves out the finger on vss at x = {x:g} um" in report.lines[0]


def test_ring_without_contacts_fails(tmp_path):
    print("checking a closed ring with no contacts")
    report = checks.check(write(tmp_path, Row(), contacts=False))
    assert not report.passed
    assert "has no contact on its left and right and bottom and top side" in report.lines[0]


@pytest.mark.parametrize("side", ["left", "right"])
def test_smaller_inner_ring_is_not_taken(tmp_path, side):
    print(f"checking that a second ring round the {side} half does not hide the ring round the whole row")
    row = Row()
    target = write(tmp_path, row)
    layout = db.Layout()
    layout.read(str(target))
    outer = ring_box(row)
    half = row.right // 2
    small = db.Box(-RING - 100, -HEAD - 100 - RING, half, WIDTH + HEAD + PAD + 100 + RING) if side == "left" else \
        db.Box(half, -HEAD - 100 - RING, row.right + RING + 100, WIDTH + HEAD + PAD + 100 + RING)
    draw_ring(layout, layout.cell("slicer"), small)
    layout.write(str(target))
    found = checks.read(target)
    assert checks.guard_ring(found).inner == outer.enlarged(-RING, -RING)


# Dummies

@pytest.mark.parametrize("end", [0, -1])
def test_missing_dummy_fails(tmp_path, end):
    side = "left" if end == 0 else "right"
    print(f"checking a row without its {side} dummy")
    row = Row()
    row.fingers[end] = None
    report = checks.check(write(tmp_path, row))
    failing = [line for line in report.lines if "fails" in line]
    print("\n".join(failing))
    assert not report.passed
    assert failing == [f"dummies: pair row 1, {side} end: nothing, fails, no dummy finger"]


def test_narrower_dummy_fails(tmp_path):
    print("checking a dummy one grid step narrower than the pair's finger")
    row = Row()
    row.fingers[-1] = ("vss", WIDTH - GRID)
    report = checks.check(write(tmp_path, row))
    failing = [line for line in report.lines if "fails" in line]
    print("\n".join(failing))
    assert failing == ["dummies: pair row 1, right end: 1.995 x 0.5 um on vss at x = 5.5 um, fails, dummy 1.995 x 0.5 um, "
                       "not the pair's finger 2 x 0.5 um"]


def test_dummy_gate_on_another_net_fails(tmp_path):
    print("checking a dummy gate on the tail")
    row = Row()
    row.fingers[0] = ("tail1", WIDTH)
    report = checks.check(write(tmp_path, row))
    failing = [line for line in report.lines if "fails" in line]
    assert failing == ["dummies: pair row 1, left end: 2 x 0.5 um on tail1 at x = 0.5 um, fails, dummy gate on tail1, not on vss"]


@pytest.mark.parametrize("index", [1, 4])
def test_one_odd_pair_finger_leaves_the_dummies_alone(tmp_path, index):
    print(f"checking that pair finger {index}, cut narrower, does not set the dummies' size")
    row = Row()
    net, _ = row.fingers[index]
    row.fingers[index] = (net, WIDTH - 500)
    report = checks.check(write(tmp_path, row))
    print("\n".join(report.lines))
    assert report.passed


def test_pair_without_a_common_finger_size_fails(tmp_path):
    print("checking a pair whose two fingers differ in size")
    row = Row()
    row.fingers = [("vss", WIDTH), ("inp", WIDTH), ("inn", WIDTH - GRID), ("vss", WIDTH)]
    with pytest.raises(checks.LayoutCheckError, match="no size in common: 1 of 1.995 x 0.5 um, 1 of 2 x 0.5 um"):
        checks.check(write(tmp_path, row))


# Unreadable layouts

def test_missing_layout_fails(tmp_path):
    print("checking a folder without slicer.gds")
    with pytest.raises(checks.LayoutCheckError, match="no layout at"):
        checks.check(tmp_path / "slicer.gds")


def test_garbled_layout_fails(tmp_path):
    print("checking a GDS cut short")
    target = write(tmp_path, Row())
    target.write_bytes(target.read_bytes()[:200])
    with pytest.raises(checks.LayoutCheckError, match="can't be read as a layout"):
        checks.check(target)


def test_layout_without_the_cell_fails(tmp_path):
    print("checking a GDS whose cell is not slicer")
    with pytest.raises(checks.LayoutCheckError, match="has no cell slicer"):
        checks.check(write(tmp_path, Row(), top="comparator"))


def test_layout_without_pair_labels_fails(tmp_path):
    print("checking a row with no gate on inn")
    row = Row()
    row.fingers = [("vss", WIDTH), ("inp", WIDTH), ("inp", WIDTH), ("vss", WIDTH)]
    with pytest.raises(checks.LayoutCheckError, match="no gate finger on the input net inn"):
        checks.check(write(tmp_path, row))


# The slicer's own layout

@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> tuple[Path, floorplan.Drawn]:
    folder = tmp_path_factory.mktemp("slicer")
    (folder / "sizes.toml").write_text(SIZES.read_text())
    return floorplan.write(folder), floorplan.shortest(slicer.devices(SIZES))


def test_slicer_layout_passes(drawn):
    print("checking the hand-sized slicer's layout")
    report = checks.check(drawn[0])
    print("\n".join(report.lines))
    assert report.passed
    assert len(report.lines) == 5


def test_slicer_ring_box_is_the_floorplan_one(drawn):
    print("checking the ring's inner box against the floorplan's placement")
    target, plan = drawn[0], drawn[1].plan
    found = checks.read(target)
    ring = next(block.ring for block in plan.blocks if not block.well)
    expected = ring.enlarged(-shapes.TAP_WIDTH, -shapes.TAP_WIDTH)
    inner = checks.guard_ring(found).inner
    print(f"  reported {inner}, placed {expected}")
    assert inner == db.CplxTrans(found.dbu).inverted() * expected
