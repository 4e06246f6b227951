# SG13G2 kit access

import os
from pathlib import Path

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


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


def models_folder() -> Path:
    return root() / "libs.tech" / "ngspice" / "models"


def osdi_files() -> list[Path]:
    files = sorted((root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not files:
        raise KitError(f"no compiled models (*.osdi) in {root() / 'libs.tech/ngspice/osdi'}")
    return files


def spiceinit() -> str:
    """The .spiceinit that loads the kit's compiled PSP models into ngspice, one thread a run."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in osdi_files()]
    return "\n".join(lines) + "\n"


def model_lines(process: str, mismatch: bool = False) -> list[str]:
    """The .lib lines that load the low-voltage MOS models of one process section."""
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    section = f"mos_{process}" + ("_mismatch" if mismatch else "")
    return [f".lib {models_folder() / 'cornerMOSlv.lib'} {section}"]


def pcell_paths() -> list[Path]:
    """The folders that make the SG13_dev PCell library importable in a plain Python process."""
    python = root() / "libs.tech" / "klayout" / "python"
    return [python, python / "pycell4klayout-api" / "source" / "python"]
