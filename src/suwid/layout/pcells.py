# SG13_dev PCells

import functools
import shutil
import sys
import tempfile
from dataclasses import dataclass

import klayout.db as db
import klayout.tl as tl

from .. import kit
from ..slicer import SizesError

LIBRARY = "SG13_dev"
CELLS = {"nmos": "nmos", "pmos": "pmos"}

# Fingers narrower than this get no contacts unless they sit on the 10 nm grid
NARROW_FINGER = 0.3


@dataclass(frozen=True)
class Transistor:
    """A PCell variant and where its S/D strips and gate fingers lie, in its own um.

    A finger narrower than a contact gets 0.3 um diffusion pads at its strips. Its diffusion then reaches up
    to height rather than to the finger width, and the strips' Metal1 runs from strip_bottom to strip_top
    inside the pads. The kit draws every variant symmetric about half its height.
    """

    cell: int
    kind: str
    strips: tuple[float, ...]
    gates: tuple[float, ...]
    length: float
    finger_width: float
    right: float
    height: float
    strip_bottom: float
    strip_top: float
    poly_bottom: float


@functools.cache
def library() -> db.Library:
    """The kit's device library, loaded once."""
    for path in kit.pcell_paths():
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # Silence the import, which warns a dozen times that psutil is missing; the kit only uses it to name the host program
    verbosity = tl.Logger.verbosity
    tl.Logger.set_verbosity(-1)

    # The import writes and deletes preprocessed modules under fixed names in the temporary folder, so layout
    # runs that start together race on them. Give this process a folder of its own for the import.
    private = tempfile.mkdtemp(prefix="suwid-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tl.Logger.set_verbosity(verbosity)
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise kit.KitError(f"the kit's PCell library {LIBRARY} did not load from {kit.pcell_paths()[0]}")
    return found


def microns(value: float) -> str:
    return f"{value:.4f}u"


def check_finger(name: str, finger_width: float) -> None:
    on_grid = abs(finger_width * 100 - round(finger_width * 100)) < 1e-6
    if finger_width < NARROW_FINGER and not on_grid:
        raise SizesError(f"device {name}: finger width {finger_width:g} um under {NARROW_FINGER} um must be a "
                         "multiple of 0.01 um, or the kit's PCell draws it without contacts")


def boxes(layout: db.Layout, cell: db.Cell, layer: int, datatype: int = 0) -> list[db.DBox]:
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return sorted({shape.dbox for shape in cell.shapes(index).each(db.Shapes.SBoxes)}, key=lambda box: box.left)


def transistor(layout: db.Layout, name: str, kind: str, width: float, length: float, fingers: int) -> Transistor:
    """One MOS PCell variant with its S/D strip and gate finger centres read back from its shapes."""
    check_finger(name, width / fingers)
    library()
    parameters = {"w": microns(width), "l": microns(length), "ng": fingers}
    cell = layout.create_cell(CELLS[kind], LIBRARY, parameters)
    if cell is None:
        raise kit.KitError(f"the kit's {CELLS[kind]} PCell gave no cell for {parameters}")

    # Read strips, fingers and diffusion
    activ, poly, metal = (boxes(layout, cell, layer) for layer in (1, 5, 8))
    strips = tuple(round(box.center().x, 4) for box in metal)
    gates = tuple(round(box.center().x, 4) for box in poly)
    diffusion = max(activ, key=lambda box: box.area())
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise kit.KitError(f"the kit's {kind} PCell for {name} drew {len(strips)} strips and {len(gates)} fingers "
                           f"for ng = {fingers}")
    return Transistor(cell.cell_index(), kind, strips, gates, length, diffusion.height(), diffusion.right,
                      height=round(max(box.top for box in activ), 4),
                      strip_bottom=round(min(box.bottom for box in metal), 4),
                      strip_top=round(max(box.top for box in metal), 4),
                      poly_bottom=round(min(box.bottom for box in poly), 4))
