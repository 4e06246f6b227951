# ngspice batch runs

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                        r"Unable to open|Undefined parameter|could not find a valid modelname|"
                        r"Too (few|many) parameters|measure .* failed|failed!", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def header(corner: Corner, netlists: list[Path], seed: int | None = None, parameters: dict | None = None) -> str:
    """Models, seed, temperature, supply and cells: what a bench deck leaves out."""
    lines = kit.model_lines(corner.process, mismatch=seed is not None)
    lines.append(f".option seed={seed or 1}")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    return "\n".join(lines) + "\n"


def deck_body(deck: Path) -> str:
    """A bench deck without its title line and .end."""
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"bench deck {deck} does not exist")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"bench deck {deck} has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(body) + "\n"


def run(text: str, folder: Path, name: str = "run", timeout: int = 1800) -> str:
    """Run one deck in its own folder with one thread; returns the log, raises on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(text if text.rstrip().endswith(".end") else text + ".end\n")
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder.resolve()),
                   "PDK_ROOT": str(kit.root().parent), "PDK": kit.KIT, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    return log


def values(log: str) -> dict[str, float]:
    """The figures that a deck printed as 'name = number'; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    for name, value in found.items():
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is {value}")
    return found
