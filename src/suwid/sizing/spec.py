# Spec files and their limits tables

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Spec:
    """A spec file's design inputs with the rows and corners of the limits table that it names."""

    path: Path
    limits_path: Path
    inputs: dict
    rows: dict[str, dict]
    corners: tuple[Corner, ...]

    def section(self, name: str) -> dict:
        found = self.inputs.get(name)
        if not isinstance(found, dict):
            raise SpecError(f"spec {self.path} has no [{name}] table")
        return found

    def number(self, section: str, key: str) -> float:
        value = self.section(section).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"spec {self.path}: [{section}] {key} must be a number, not {value!r}")
        return float(value)

    def pair(self, section: str, key: str) -> tuple[float, float]:
        value = self.section(section).get(key)
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)
                or value[0] > value[1]):
            raise SpecError(f"spec {self.path}: [{section}] {key} must be a range [low, high], not {value!r}")
        return float(value[0]), float(value[1])

    def limit(self, row: str, bound: str) -> float:
        """A row's min or max from the limits table; a row or bound that the table lacks fails."""
        entry = self.rows.get(row)
        if entry is None:
            raise SpecError(f"limits table {self.limits_path} has no row {row!r}")
        if bound not in entry:
            raise SpecError(f"limits table {self.limits_path}: row {row!r} has no {bound}")
        return float(entry[bound])

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"limits table {self.limits_path} has no corner {name!r}; it has "
                        f"{', '.join(corner.name for corner in self.corners)}")


def read_toml(path: Path, what: str) -> dict:
    if not path.is_file():
        raise SpecError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{what} {path} is not valid TOML: {error}") from None
    except UnicodeDecodeError:
        raise SpecError(f"{what} {path} is not text") from None


def read(path: Path, topology: str) -> Spec:
    """Read a spec file; its limits path is relative to the spec file's folder."""
    path = Path(path)
    inputs = read_toml(path, "spec file")

    # Kit and topology
    name = inputs.get("kit")
    if name is None:
        raise SpecError(f"spec {path} names no kit")
    try:
        kit.root(name)
    except kit.KitError as error:
        raise SpecError(f"spec {path}: {error}") from None
    if inputs.get("topology") != topology:
        raise SpecError(f"spec {path} is for topology {inputs.get('topology')!r}, not {topology!r}")

    # Limits table
    limits = inputs.get("limits")
    if not isinstance(limits, str) or not limits:
        raise SpecError(f"spec {path} names no limits table (limits = \"PATH\")")
    limits_path = Path(os.path.normpath(path.parent / limits))
    table = read_toml(limits_path, "limits table")
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    if not rows:
        raise SpecError(f"limits table {limits_path} has no [[spec]] rows")
    return Spec(path, limits_path, inputs, rows, corners_of(table, limits_path))


def corners_of(table: dict, path: Path) -> tuple[Corner, ...]:
    """The [[corner]] entries of a limits table read from path."""
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                                  str(entry.get("res", "typ")), str(entry.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"limits table {path}: corner {entry!r} needs name, process, vdd and temp") from None
    if not corners:
        raise SpecError(f"limits table {path} has no [[corner]] entries")
    return tuple(corners)
