# Slicer layout tests

import re
from pathlib import Path

import klayout.db as db
import pytest

from suwid import slicer
from suwid.layout import floorplan, pair

SIZES = Path(__file__).resolve().parents[1] / "designs" / "slicer" / "sizes.toml"
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30}
LABEL = 25
ACTIV, POLY, PSD = (1, 0), (5, 0), (14, 0)
AREA_LIMIT = 5000.0
OTHERS = tuple(row[0] for row in slicer.TOPOLOGY if row[0] not in pair.PAIR + pair.DUMMIES)

# Sizes as (w, l, ng) that replace the design's for some devices
CASES = {
    "smallest": {name: (0.5, 0.13, 1) for name in OTHERS},
    "longest": {name: (10.0, 5.0, 2) for name in OTHERS},
    "long_pair": {"M1A": (4.0, 5.0, 2), "M1B": (4.0, 5.0, 2), "M1DA": (4.0, 5.0, 2), "M1DB": (4.0, 5.0, 2)},
    "wide_pair": {"M1A": (40.0, 0.5, 4), "M1B": (40.0, 0.5, 4), "M1DA": (20.0, 0.5, 2), "M1DB": (20.0, 0.5, 2)},
    "eight_fingers": {"M1A": (16.0, 1.0, 8), "M1B": (16.0, 1.0, 8), "M1DA": (4.0, 1.0, 2), "M1DB": (4.0, 1.0, 2)},
}


def resize(text: str, sizes: dict[str, tuple[float, float, int]]) -> str:
    """The sizes file's text with new w, l and ng for some devices."""
    for name, (width, length, fingers) in sizes.items():
        table = re.search(rf"\[device\.{name}\]\n(?:[^\[\n].*\n|\n)*", text).group(0)
        text = text.replace(table, f"[device.{name}]\nw = {width}\nl = {length}\nng = {fingers}\n")
    return text


def lay_out(folder: Path, text: str) -> db.Layout:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.toml").write_text(text)
    print(f"laying out {folder.name}")
    target = floorplan.write(folder)
    layout = db.Layout()
    layout.read(str(target))
    print(f"  wrote {target.name}: {layout.top_cell().dbbox().area():.0f} um2")
    return layout


def region(layout: db.Layout, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def pair_rows(layout: db.Layout, sizes: Path) -> list[db.Instance]:
    """Instances of the cell that holds a row of the pair: its finger count, length and finger width, from the bottom up."""
    devices = {device.name: device for device in slicer.devices(sizes)}
    first = devices[pair.PAIR[0]]
    poly, activ = layout.find_layer(*POLY), layout.find_layer(*ACTIV)

    def matches(cell: db.Cell) -> bool:
        fingers = [shape.dbox for shape in cell.shapes(poly).each()]
        diffusion = max((shape.dbox for shape in cell.shapes(activ).each()), key=lambda box: box.area())
        return (len(fingers) == first.fingers + pair.DUMMY_FINGERS and abs(fingers[0].width() - first.length) < 0.005
                and abs(diffusion.height() - first.finger_width) < 0.005)

    found = [instance for instance in layout.top_cell().each_inst() if instance.cell.name.startswith("nmos") and matches(instance.cell)]
    return sorted(found, key=lambda instance: instance.dbbox().bottom)


def ringed(layout: db.Layout, instances: list[db.Instance]) -> bool:
    """Whether one closed substrate tie holds all the instances in its hole."""
    ties = (region(layout, ACTIV) & region(layout, PSD)).merged()
    inside = db.Region()
    for instance in instances:
        inside.insert(instance.bbox())
    for polygon in ties.each():
        for hole in range(polygon.holes()):
            if (inside - db.Region(db.Polygon(list(polygon.each_point_hole(hole))))).is_empty():
                return True
    return False


@pytest.fixture(scope="module")
def design(tmp_path_factory) -> db.Layout:
    return lay_out(tmp_path_factory.mktemp("design") / "slicer", SIZES.read_text())


def test_top_cell(design):
    print("checking the top cell")
    assert design.top_cell().name == floorplan.TOP
    assert len(design.top_cells()) == 1


def test_port_labels_on_metal(design):
    print("checking a label on metal for every port")
    found = {}
    for name, number in METALS.items():
        texts = design.find_layer(number, LABEL)
        if texts is None:
            continue
        metal = region(design, (number, 0))
        for shape in design.top_cell().shapes(texts).each(db.Shapes.STexts):
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            if not metal.interacting(spot).is_empty():
                found[shape.text.string] = name
    print(f"  labels: {found}")
    assert set(slicer.PORTS) <= set(found)


def test_area(design):
    area = design.top_cell().dbbox().area()
    print(f"checking the area: {area:.0f} um2")
    assert area < AREA_LIMIT


def test_pair_finger_order():
    print("checking the pair's finger order and diffusion nets")
    devices = {device.name: device for device in slicer.devices(SIZES)}
    first, second = (devices[name] for name in pair.PAIR)
    assert pair.order(4, False) == [0, 1, 1, 0]
    assert pair.order(4, True) == [1, 0, 0, 1]
    assert pair.order(8, False) == [0, 1, 1, 0, 0, 1, 1, 0]
    strips, gates = pair.row_nets(first, second, 4, False)
    assert strips == ("vss", "o1n", "tail1", "o1p", "tail1", "o1n", "vss")
    assert gates == ("vss", "inp", "inn", "inn", "inp", "vss")
    strips, gates = pair.row_nets(first, second, 4, True)
    assert strips == ("vss", "o1p", "tail1", "o1n", "tail1", "o1p", "vss")
    assert gates == ("vss", "inn", "inp", "inp", "inn", "vss")


def test_pair_rows_drawn(design):
    print("checking the pair's two rows, one over the other")
    rows = pair_rows(design, SIZES)
    assert len(rows) == 2
    assert rows[0].dbbox().left == rows[1].dbbox().left
    assert rows[0].dbbox().top < rows[1].dbbox().bottom


def test_guard_ring(design):
    print("checking a closed substrate ring round the pair")
    assert ringed(design, pair_rows(design, SIZES))


@pytest.mark.parametrize("case", CASES)
def test_other_sizes(tmp_path, case):
    layout = lay_out(tmp_path / case, resize(SIZES.read_text(), CASES[case]))
    rows = pair_rows(layout, tmp_path / case / "sizes.toml")
    print(f"  checking {case}: top cell, pair rows and ring")
    assert layout.top_cell().name == floorplan.TOP
    assert len(rows) == 2
    assert ringed(layout, rows)


def test_odd_pair_refused(tmp_path):
    print("checking that an odd pair finger count is refused")
    sizes = {name: (6.0, 1.0, 3) for name in pair.PAIR}
    with pytest.raises(slicer.SizesError, match="ng = 3 must be even"):
        lay_out(tmp_path / "odd", resize(SIZES.read_text(), sizes))
