# SG13G2 kit access

import os
from pathlib import Path

KIT = "ihp-sg13g2"

# Corners and devices of the kit's ngspice models
CORNERS = {"typ": ("tt",), "slow": ("ss",), "fast": ("ff",)}
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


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


def models() -> Path:
    """The kit's ngspice model folder."""
    folder = root() / "libs.tech" / "ngspice" / "models"
    if not (folder / "cornerMOSlv.lib").is_file():
        raise KitError(f"{folder} holds no cornerMOSlv.lib; the kit's ngspice models are not installed")
    return folder


def sections(words: str) -> list[str]:
    """Process sections from comma-separated corner words: typ, slow and fast stand for tt, ss and ff."""
    found = []
    for word in (word.strip() for word in words.split(",") if word.strip()):
        if word in CORNERS:
            found += [section for section in CORNERS[word] if section not in found]
        elif word in SECTIONS:
            found += [word] if word not in found else []
        else:
            raise KitError(f"corner {word!r} is not one of {', '.join((*CORNERS, *SECTIONS))}")
    if not found:
        raise KitError("no corner given")
    return found


def section(corner: str) -> str:
    """The library section of one process corner, such as mos_tt for tt or typ."""
    return f"mos_{sections(corner)[0]}"


def device(name: str) -> str:
    if name not in DEVICES:
        raise KitError(f"device {name!r} is not one of {', '.join(DEVICES)}")
    return name
