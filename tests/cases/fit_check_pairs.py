# Writer of the fit check's raw-file fixture

"""Writes tests/cases/fit_check_pairs.raw: three NMOS diode pairs of 30/0.62 um at 12.5 uA, drawn with seed 31 by
the fit check's own deck, as ngspice wrote them. Run it from the repository with the project's environment:

    .venv/bin/python tests/cases/fit_check_pairs.py
"""

import shutil
import tempfile
from pathlib import Path

from suwid import fitcheck, spice

HERE = Path(__file__).resolve().parent
PAIRS = 3
SEED = 31


def main() -> None:
    geometry = fitcheck.GEOMETRIES[0]
    circuit, control = fitcheck.deck(geometry, PAIRS, SEED)

    # Name the writer in the title, which ngspice copies into the raw file
    lines = circuit.splitlines()
    lines[0] = f"* fit check fixture written by tests/cases/fit_check_pairs.py, {lines[0][2:]}"
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        (work / "pairs.cir").write_text("\n".join(lines) + "\n")
        spice.run(control, work, "draw")
        shutil.copy(work / "diodes_0.raw", HERE / "fit_check_pairs.raw")
    print(f"wrote {HERE / 'fit_check_pairs.raw'}")


if __name__ == "__main__":
    main()
