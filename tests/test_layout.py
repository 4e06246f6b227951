# Slicer layout tests

import dataclasses
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from suwid import slicer
from suwid.layout import checks, floorplan, pair, pcells, rows, shapes

SIZES = Path(__file__).resolve().parent / "cases" / "slicer_sizes.toml"
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30}
LABEL = 25
ACTIV, POLY = (1, 0), (5, 0)
METAL1 = (8, 0)
METAL1_SPACE, METAL1_AREA, POLY_SPACE = 180, 90000, 180  # nm and nm2, as M1.b, M1.d and Gat.b
AREA_LIMIT = 5000.0
SIGNAL_NETS = ("o1n", "o1p", "o2p", "o2n", "m3", "x3", "x4", "x5")
DIFFERENTIAL = (("o1n", "o1p"), ("o2p", "o2n"))
ROUTING_LIMIT = 60.0
MISMATCH_LIMIT = 0.15
OTHERS = tuple(row[0] for row in slicer.TOPOLOGY if row[0] not in pair.PAIR + pair.DUMMIES)

# Sizes as (w, l, ng) that replace the design's for some devices
CASES = {
    "smallest": {name: (0.5, 0.13, 1) for name in OTHERS},
    "longest": {name: (10.0, 5.0, 2) for name in OTHERS},
    "long_pair": {"M1A": (4.0, 5.0, 2), "M1B": (4.0, 5.0, 2), "M1DA": (4.0, 5.0, 2), "M1DB": (4.0, 5.0, 2)},
    "wide_pair": {"M1A": (40.0, 0.5, 4), "M1B": (40.0, 0.5, 4), "M1DA": (20.0, 0.5, 2), "M1DB": (20.0, 0.5, 2)},
    "eight_fingers": {"M1A": (16.0, 1.0, 8), "M1B": (16.0, 1.0, 8), "M1DA": (4.0, 1.0, 2), "M1DB": (4.0, 1.0, 2)},
    "six_fingers": {"M1A": (24.0, 0.75, 6), "M1B": (24.0, 0.75, 6), "M1DA": (8.0, 0.75, 2), "M1DB": (8.0, 0.75, 2)},
    "short_pair": {"M1A": (8.0, 0.13, 4), "M1B": (8.0, 0.13, 4), "M1DA": (4.0, 0.13, 2), "M1DB": (4.0, 0.13, 2)},
    "many_fingers": {name: (8.0, 0.5, 8) for name in OTHERS},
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
    assert strips == ("tail1", "o1n", "tail1", "o1p", "tail1", "o1n", "tail1")
    assert gates == ("vss", "inp", "inn", "inn", "inp", "vss")
    strips, gates = pair.row_nets(first, second, 4, True)
    assert strips == ("tail1", "o1p", "tail1", "o1n", "tail1", "o1p", "tail1")
    assert gates == ("vss", "inn", "inp", "inp", "inn", "vss")


def test_pair_rows_drawn(design):
    print("checking the pair's two rows, one over the other")
    rows = pair_rows(design, SIZES)
    assert len(rows) == 2
    assert rows[0].dbbox().left == rows[1].dbbox().left
    assert rows[0].dbbox().top < rows[1].dbbox().bottom


@pytest.mark.parametrize("case", CASES)
def test_other_sizes(tmp_path, case):
    layout = lay_out(tmp_path / case, resize(SIZES.read_text(), CASES[case]))
    rows = pair_rows(layout, tmp_path / case / "sizes.toml")
    print(f"  checking {case}: top cell, pair rows, guard ring and dummies")
    assert layout.top_cell().name == floorplan.TOP
    assert len(rows) == 2
    assert checks.check(tmp_path / case / "slicer.gds").passed


def test_odd_pair_refused(tmp_path):
    print("checking that an odd pair finger count is refused")
    sizes = {name: (6.0, 1.0, 3) for name in pair.PAIR}
    with pytest.raises(slicer.SizesError, match="ng = 3 must be even"):
        lay_out(tmp_path / "odd", resize(SIZES.read_text(), sizes))


@pytest.fixture(scope="module")
def routing() -> dict[str, float]:
    return floorplan.shortest(slicer.devices(SIZES)).wiring


def test_signal_routing_short(routing):
    print("checking that each signal net's routing stays short")
    for net in SIGNAL_NETS:
        print(f"  {net}: {routing[net]:.1f} um")
        assert routing[net] < ROUTING_LIMIT


def test_differential_routing_balanced(routing):
    print("checking that the halves of each differential net are routed alike")
    for first, second in DIFFERENTIAL:
        mismatch = abs(routing[first] - routing[second]) / max(routing[first], routing[second])
        print(f"  {first}/{second}: {mismatch:.0%}")
        assert mismatch < MISMATCH_LIMIT


def device(name: str, drain: str, gate: str, source: str, fingers: int) -> slicer.Device:
    return slicer.Device(name, "pmos", drain, gate, source, "vdd", "test", 2.0 * fingers, 0.35, fingers)


def drawn(unit: slicer.Device) -> pcells.Transistor:
    """The kit's PCell of one device, in a layout of its own."""
    layout = db.Layout()
    layout.dbu = 0.001
    return pcells.transistor(layout, unit.name, unit.kind, unit.width, unit.length, unit.fingers)


def test_flipped_terminals():
    print("checking that a flipped device takes its strips down and its gate up")
    unit = device("MX", "x", "g", "vdd", 2)
    transistor = drawn(unit)
    upright = rows.device_placed(unit, transistor, 0.0)
    flipped = dataclasses.replace(upright, flipped=True)
    for item, strips_up in ((upright, True), (flipped, False)):
        straps = rows.terminals(item)
        assert all(strap.up == strips_up for strap in straps if not strap.gate)
        assert all(strap.up != strips_up for strap in straps if strap.gate)
    assert max(strap.y for strap in rows.terminals(flipped) if strap.gate) > transistor.finger_width


def test_tied_device_drops_drain_straps():
    print("checking that a diode-connected device reaches its net through its gate only")
    unit = device("MD", "d", "d", "vdd", 2)
    transistor = drawn(unit)
    straps = rows.terminals(rows.device_placed(unit, transistor, 0.0))
    assert [strap.net for strap in straps if strap.net == "d"] == ["d"]
    assert all(strap.gate for strap in straps if strap.net == "d")


def flat(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("width", [0.15, 0.19, 0.27])
@pytest.mark.parametrize("flipped", [False, True])
def test_narrow_devices_join_and_keep_their_spaces(width, flipped):
    print(f"checking a {width} um diode-connected PMOS and a 0.15 x 4 um NMOS, flipped = {flipped}")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("narrow")
    canvas = shapes.Canvas(layout, cell)
    diode = slicer.Device("MD", "pmos", "d", "d", "vdd", "vdd", "test", width, 0.5, 1)
    switch = slicer.Device("MS", "nmos", "x", "en", "vss", "vss", "test", 0.15, 4.0, 1)

    # Draw each device in a row of its own
    placed = []
    for index, unit in enumerate((diode, switch)):
        row = rows.Row(unit.kind, [dataclasses.replace(item, flipped=flipped) for item in
                                   rows.pack(layout, [unit], unit.kind, [50.0], floorplan.DEVICE_SPACE)[0].placed])
        row.y = 5.0 * index
        rows.draw(canvas, row)
        placed.append((row.placed[0], row.y))

    # Check Metal1 space and area, and poly space
    metal, poly = flat(layout, cell, METAL1), flat(layout, cell, POLY)
    print(f"  {metal.count()} Metal1 and {poly.count()} poly shapes")
    assert metal.space_check(METAL1_SPACE).is_empty()
    assert metal.with_area(0, METAL1_AREA, False).is_empty()
    assert poly.space_check(POLY_SPACE).is_empty()

    # Check that each head joins its finger, and the diode's drain its gate
    assert poly.count() == 2
    item, y = placed[0]
    gate = next(strap for strap in rows.terminals(item) if strap.gate)
    drain = db.DPoint(item.x + item.transistor.strips[1], y + item.transistor.height / 2)
    joined = [polygon for polygon in metal.each() if polygon.inside(drain.to_itype(layout.dbu))]
    assert joined and joined[0].inside(db.DPoint(gate.x, y + gate.y).to_itype(layout.dbu))


def test_levels_shared_and_spaced():
    print("checking that tracks share a level apart and that inner nets keep a level between them")
    spans = {"vdd": [0.0, 2.0], "a": [5.0, 8.0], "b": [6.0, 9.0], "c": [20.0, 22.0]}
    zone = floorplan.Zone(list(spans), spans=spans)
    floorplan.levels(zone)
    print(f"  levels: {zone.levels}")
    assert zone.levels["vdd"] == zone.levels["a"] == zone.levels["c"] == 0
    assert zone.levels["b"] == 2


def test_riser_in_free_column():
    print("checking that a riser takes the free column nearest the overlap of its tracks")
    blocked = [(4.0, 0.51), (4.6, 0.51), (5.2, 0.51)]
    x = floorplan.riser_x(blocked, ([3.0, 6.0], [4.0, 8.0]))
    print(f"  riser at {x} um")
    assert x == pytest.approx(5.71)
    assert all(abs(x - column) >= reach - 1e-9 for column, reach in blocked)


def test_matched_halves_face_with_their_sources():
    print("checking that the A half of a single-finger matched pair is mirrored, so the two sources face")
    first, second = device("MKA", "a", "a", "vdd", 1), device("MKB", "b", "b", "vdd", 1)
    placed = rows.pack(db.Layout(), [first, second], "pmos", [50.0], floorplan.DEVICE_SPACE)[0].placed
    print(f"  strips: {placed[0].strips} {placed[1].strips}")
    assert placed[0].strips == ("a", "vdd") and placed[1].strips == ("vdd", "b")
    assert rows.source_pairs(rows.Row("pmos", placed)) == [(placed[0], placed[1])]


def test_even_halves_keep_their_order():
    print("checking that two-finger halves, whose ends are both sources, are not mirrored")
    first, second = device("MKA", "a", "g", "vdd", 2), device("MKB", "b", "h", "vdd", 2)
    placed = rows.pack(db.Layout(), [first, second], "pmos", [50.0], floorplan.DEVICE_SPACE)[0].placed
    assert placed[0].strips == ("vdd", "a", "vdd") and placed[1].strips == ("vdd", "b", "vdd")
    assert len(rows.source_pairs(rows.Row("pmos", placed))) == 1


def test_unmatched_neighbours_get_no_source_bar():
    print("checking that devices of different pairs, or with other sources, are not joined")
    others = [device("MKA", "a", "a", "vdd", 1), device("MZB", "b", "b", "vdd", 1)]
    placed = rows.pack(db.Layout(), others, "pmos", [50.0], floorplan.DEVICE_SPACE)[0].placed
    assert rows.source_pairs(rows.Row("pmos", placed)) == []
    tails = [device("MKA", "a", "g", "s1", 2), device("MKB", "b", "h", "s2", 2)]
    placed = rows.pack(db.Layout(), tails, "pmos", [50.0], floorplan.DEVICE_SPACE)[0].placed
    assert rows.source_pairs(rows.Row("pmos", placed)) == []


def test_late_nets_weigh_more_in_the_placement():
    print("checking that routing on the slow nets counts more than the same length elsewhere")
    late, early, output, port = (floorplan.weighted_wiring(Counter({net: 10.0})) for net in ("x4", "tail1", "out", "vdd"))
    print(f"  10 um on x4: {late}, on tail1: {early}, on out: {output}, on vdd: {port}")
    assert late == pytest.approx(69.0) and early == pytest.approx(0.5) and output == pytest.approx(5.0) and port == 0.0
    assert floorplan.weighted_wiring(Counter(x4=10.0, tail1=30.0)) > floorplan.weighted_wiring(Counter(x4=5.0, tail1=50.0))


def test_stages_in_their_bands():
    print("checking that each stage has its own row above the pair, and the mirror tails sit beside the pair")
    placed = floorplan.plan(db.Layout(), slicer.devices(SIZES))
    found = {item.name: index for index, row in enumerate(placed.rows) for item in row.placed if item.name}
    print(f"  rows: {found}")
    assert found["M1T"] <= 1 and found["M2T"] <= 1 and found["M3T"] <= 1 and found["M2S"] <= 1
    assert found["M1LA"] == found["M2A"] == found["M2LA"] == found["M2KA"] == 2
    assert found["M3A"] == 3 and found["M3PA"] == found["M4P"] == found["M4N"] == 4 and found["MIN"] == found["MRP2"] == 5


@pytest.fixture(scope="module")
def channels() -> list[floorplan.Zone]:
    return [zone for zones in floorplan.shortest(slicer.devices(SIZES)).plan.channels for zone in zones]


def test_late_nets_keep_out_of_the_channels_of_A2s_outputs(channels):
    print("checking that no late net has a track where A2's outputs have one")
    for zone in (zone for zone in channels if {"o2p", "o2n"} & set(zone.nets)):
        print(f"  channel at {zone.y:.2f} um: {', '.join(zone.nets)}")
        assert not {"m3", "x3", "x4", "x5", "out"} & set(zone.nets)


def test_signal_tracks_have_no_neighbour(channels):
    print("checking that no track runs on a level beside a track of a weighted net where their spans overlap")
    for zone in channels:
        for net in (net for net in zone.nets if net in slicer.DELAY_WEIGHTS):
            left, right = zone.extents[net]
            for other in zone.nets:
                start, end = zone.extents[other]
                if other != net and abs(zone.levels[other] - zone.levels[net]) == 1:
                    assert end + floorplan.METAL_GAP <= left or right + floorplan.METAL_GAP <= start, (net, other)
