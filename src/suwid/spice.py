# ngspice batch runs and raw files

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

TIMEOUT = 600


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Raw:
    """One plot of an ngspice raw file: the vector names in file order and a points-by-vectors array."""

    title: str
    names: tuple[str, ...]
    data: np.ndarray

    def vector(self, name: str) -> np.ndarray:
        try:
            return self.data[:, self.names.index(name)]
        except ValueError:
            raise SpiceError(f"raw file of {self.title!r} has no vector {name!r}") from None


def init_file(folder: Path) -> Path:
    """A .spiceinit in the run folder that loads the kit's compiled PSP and resistor models and keeps ngspice to
    one thread."""
    models = [kit.root() / "libs.tech" / "ngspice" / "osdi" / name for name in ("psp103.osdi", "r3_cmc.osdi")]
    for osdi in models:
        if not osdi.is_file():
            raise kit.KitError(f"{osdi} does not exist; the kit's models are not compiled for ngspice")
    target = folder / ".spiceinit"
    target.write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi '{osdi}'\n" for osdi in models))
    return target


def run(deck: str, folder: Path, name: str = "run") -> str:
    """Write a deck into its own folder, run ngspice in batch there, and return what it printed.

    A non-zero exit, a time-out or an 'Error' line in its output fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init_file(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {TIMEOUT} s on {folder / name}.sp") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*Error", line)]
    if done.returncode or errors:
        raise SpiceError(f"ngspice failed on {folder / name}.sp (exit {done.returncode}): "
                         f"{errors[0] if errors else output.strip().splitlines()[-1:]}")
    return output


PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed(output: str) -> tuple[dict[str, list[float]], list[str]]:
    """The figures that a deck printed as 'name = number', every value of each in order, and the lines of
    that form whose value is not a number."""
    found, garbled = {}, []
    for line in output.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
        except ValueError:
            garbled.append(f"{match.group(1)} printed as {match.group(2)!r}")
    return found, garbled


def read_raw(path: Path) -> Raw:
    """The first plot of a binary ngspice raw file with real data. A short, garbled or complex file fails."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file {path} does not exist")
    content = path.read_bytes()
    head, marker, body = content.partition(b"Binary:\n")
    if not marker:
        raise SpiceError(f"raw file {path} has no binary section")
    fields = {}
    lines = head.decode(errors="replace").splitlines()
    for line in lines:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"raw file {path} has no readable variable and point counts") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise SpiceError(f"raw file {path} holds {fields.get('Flags')!r} data, not real")
    if "Variables:" not in lines:
        raise SpiceError(f"raw file {path} has no variable list")
    start = lines.index("Variables:") + 1
    listed = [line.split() for line in lines[start:start + count]]
    if any(len(words) < 2 for words in listed):
        raise SpiceError(f"raw file {path} has a variable line without a name")
    names = tuple(words[1] for words in listed)
    if len(names) != count:
        raise SpiceError(f"raw file {path} lists {len(names)} of its {count} variables")
    if len(body) < 8 * count * points:
        raise SpiceError(f"raw file {path} is cut short: {len(body)} bytes of {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"raw file {path} holds values that are not finite")
    return Raw(fields.get("Title", ""), names, data)


def version() -> str:
    """The ngspice version line, recorded beside each table."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\S+", done.stdout)
    if not found:
        raise SpiceError(f"ngspice -v printed no version: {done.stdout.strip()[:80]!r}")
    return found.group(0)
