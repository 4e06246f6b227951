# SG13G2 kit access

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def root(kit: str = KIT) -> Path:
    """The kit's folder under $PDK_ROOT; fails when the kit is not installed here."""
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; suwid works on {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    folder = Path(pdk_root, kit)
    if not folder.is_dir():
        raise KitError(f"{folder} does not exist; is {kit} installed under PDK_ROOT={pdk_root}?")
    return folder


def pcell_paths() -> list[Path]:
    """The folders that make the SG13_dev PCell library importable in a plain Python process."""
    python = root() / "libs.tech" / "klayout" / "python"
    return [python, python / "pycell4klayout-api" / "source" / "python"]
