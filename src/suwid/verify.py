# Benches over corners and Monte Carlo

import csv
import itertools
import math
import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, spice
from .sizing import confirm
from .sizing.spec import Corner, SpecError, read_toml

# Corner words and the processes they stand for
WORDS = {"typ": ("tt",), "slow": ("ss",), "fast": ("ff",)}


class VerifyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """One row of the specification: a bench figure with its bound and where it is held."""

    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    at: tuple[tuple[str, tuple[float, ...]], ...]
    corners: tuple[str, ...]
    samples: int
    statistic: str
    stretch: bool

    def worst(self, values: list[float]) -> float:
        return max(values) if self.maximum is not None else min(values)

    def margin(self, value: float) -> float:
        """Room to the bound, positive where the row holds; with two bounds, the smaller room."""
        rooms = []
        if self.maximum is not None:
            rooms.append(self.maximum - value)
        if self.minimum is not None:
            rooms.append(value - self.minimum)
        return min(rooms)


@dataclass(frozen=True)
class Run:
    """One ngspice run of a bench: a corner, its parameters and, for a mismatch sample, its seed."""

    bench: str
    corner: Corner
    parameters: tuple[tuple[str, float], ...]
    seed: int | None

    @property
    def name(self) -> str:
        words = [self.corner.name] + [f"{key}_{value:g}" for key, value in self.parameters]
        if self.seed is not None:
            words.append(f"seed_{self.seed}")
        return "_".join(words)

    @property
    def where(self) -> str:
        words = [self.corner.name] + [f"{key}={value:g}" for key, value in self.parameters]
        return " ".join(words)


@dataclass
class Outcome:
    run: Run
    figures: dict[str, list[float]] = field(default_factory=dict)
    error: str = ""
    folder: Path | None = None


@dataclass
class Entry:
    """One line of the result table: a row at one corner and one set of parameters."""

    row: Row
    where: str
    value: float | None
    sigma: float | None = None
    samples: int = 0
    error: str = ""

    @property
    def passed(self) -> bool:
        return not self.error and self.value is not None and self.row.margin(self.value) >= 0


def config(path: Path, root: Path = Path(".")) -> tuple[list[Corner], list[Row], dict[str, dict]]:
    """Corners, rows and benches of a sign-off configuration and the limits file that it includes; paths
    inside it are relative to the project's root."""
    own = read(Path(path))
    if not own.get("include"):
        raise VerifyError(f"configuration {path} includes no limits file")
    limits = read(Path(root) / own["include"])
    corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
               for entry in limits.get("corner", [])]
    benches = {entry["name"]: entry for entry in own.get("bench", [])}
    rows = []
    for entry in limits.get("spec", []) + own.get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        rows.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        frozen(entry.get("at", {})), tuple(entry.get("corners", [])), int(entry.get("samples", 0)),
                        entry.get("statistic", ""), bool(entry.get("stretch", False))))
    return corners, rows, benches


def read(path: Path) -> dict:
    try:
        return read_toml(path, "configuration")
    except SpecError as error:
        raise VerifyError(str(error)) from None


def select(corners: list[Corner], words: str) -> list[Corner]:
    """The table's corners that the words name: typ, slow and fast, or a corner's own name."""
    chosen = []
    for word in (word.strip() for word in words.split(",") if word.strip()):
        if word in WORDS:
            found = [corner for corner in corners if corner.process in WORDS[word]]
        else:
            found = [corner for corner in corners if corner.name == word]
        if not found:
            raise VerifyError(f"corner {word!r} is not in the table, whose corners are "
                              f"{', '.join(corner.name for corner in corners)} (and typ, slow, fast)")
        chosen += [corner for corner in found if corner not in chosen]
    if not chosen:
        raise VerifyError("no corner given")
    return chosen


def frozen(at: dict) -> tuple[tuple[str, tuple[float, ...]], ...]:
    """A row's parameters as sorted (name, values) pairs, each value list a tuple."""
    return tuple((name, tuple(float(value) for value in (at[name] if isinstance(at[name], list) else [at[name]])))
                 for name in sorted(at))


def combinations(at: tuple[tuple[str, tuple[float, ...]], ...]) -> list[tuple[tuple[str, float], ...]]:
    """Every combination of a row's parameters, each a sorted tuple of (name, value)."""
    names = [name for name, _ in at]
    return [tuple(zip(names, values)) for values in itertools.product(*(values for _, values in at))]


def plan(rows: list[Row], corners: list[Corner], chosen: list[Corner], samples: int, seed: int) -> dict[Row, list[list[Run]]]:
    """The runs of each row, grouped by corner and parameters; a sampled row's group holds its samples."""
    by_name = {corner.name: corner for corner in corners}
    planned = {}
    for row in rows:
        if not row.bench or row.bench == "slicer":
            continue
        held = [by_name[name] for name in row.corners] if row.corners else (
            [by_name["tt"]] if row.samples else corners)
        groups = []
        for corner in (corner for corner in held if corner in chosen):
            for parameters in combinations(row.at):
                if row.samples:
                    groups.append([Run(row.bench, corner, parameters, seed + index) for index in range(samples)])
                else:
                    groups.append([Run(row.bench, corner, parameters, None)])
        planned[row] = groups
    return planned


def deck(run: Run, benches: dict[str, dict], root: Path) -> str:
    """A bench deck made runnable alone at the run's corner, with the mismatch models for a sample."""
    if run.bench not in benches:
        raise VerifyError(f"no [[bench]] named {run.bench!r} in the configuration")
    parameters = {"vdd": run.corner.vdd, **dict(run.parameters)}
    return confirm.bench_deck(root / benches[run.bench]["deck"], run.corner, parameters, mismatch=run.seed is not None)


def execute(run: Run, benches: dict[str, dict], netlist: str, folder: Path, root: Path) -> Outcome:
    """One run in its own folder; a sample sources its deck after setseed, so its draw follows the seed."""
    place = folder / run.bench / run.name
    outcome = Outcome(run, folder=place)
    try:
        text = deck(run, benches, root)
        place.mkdir(parents=True, exist_ok=True)
        (place / "slicer.spice").write_text(netlist)
        if run.seed is None:
            output = spice.run(text, place, "bench")
        else:
            (place / "bench.cir").write_text(text)
            output = spice.run(f"* {run.bench} sample {run.seed}\n.control\nsetseed {run.seed}\nsource bench.cir\n"
                               ".endc\n.end\n", place, "sample")
    except (VerifyError, confirm.ConfirmError, spice.SpiceError, kit.KitError) as error:
        outcome.error = str(error)
        return outcome
    outcome.figures, garbled = spice.printed(output)
    if garbled:
        outcome.error = f"{run.bench} at {run.where}: {garbled[0]}"
    return outcome


def entries(planned: dict[Row, list[list[Run]]], outcomes: dict[Run, Outcome]) -> list[Entry]:
    """The result table's lines, with the worst over the printed values, or the sigma over the samples."""
    table = []
    for row, groups in planned.items():
        if not groups:
            table.append(Entry(row, "no selected corner", None, error="not run: none of its corners is selected"))
            continue
        for group in groups:
            where = group[0].where
            values, errors = [], []
            for run in group:
                outcome = outcomes[run]
                if outcome.error:
                    errors.append(outcome.error)
                elif not outcome.figures.get(row.figure):
                    errors.append(f"{run.bench} at {run.where} printed no {row.figure}")
                else:
                    values.append(row.worst(outcome.figures[row.figure]) if not row.samples else outcome.figures[row.figure][-1])
            if errors:
                table.append(Entry(row, where, None, error=errors[0]))
            elif row.samples:
                table.append(Entry(row, where, statistic(values, row.statistic), sigma=statistic(values, "sigma"),
                                   samples=len(values)))
            else:
                table.append(Entry(row, where, row.worst(values)))
    return table


def statistic(values: list[float], kind: str) -> float:
    """Sigma (with N - 1), mean or 3 sigma of the samples."""
    if len(values) < 2:
        raise VerifyError(f"a statistic needs two samples or more, not {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"sigma": sigma, "mean": mean, "3sigma": 3 * sigma, "": sigma}.get(kind, sigma)


def worst_entry(table: list[Entry], row: Row) -> Entry | None:
    """The entry of a row with the least room to its bound; an entry that failed to run comes first."""
    mine = [entry for entry in table if entry.row == row]
    broken = [entry for entry in mine if entry.value is None]
    if broken:
        return broken[0]
    return min(mine, key=lambda entry: row.margin(entry.value), default=None)


def area(folder: Path) -> float:
    """The layout's bounding-box area in um2."""
    import klayout.db as db
    gds = Path(folder) / "slicer.gds"
    if not gds.is_file():
        raise VerifyError(f"{gds} does not exist, so the area row cannot be measured")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def write(table: list[Entry], folder: Path) -> tuple[Path, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["| row | where | value | sigma | limit | margin | verdict |", "|---|---|---|---|---|---|---|"]
    rows = [["row", "where", "value", "sigma", "unit", "limit", "margin", "verdict"]]
    for entry in table:
        row = entry.row
        limit = " and ".join(f"{'>=' if key == 'min' else '<='} {bound:g}" for key, bound in
                             (("min", row.minimum), ("max", row.maximum)) if bound is not None)
        value = "" if entry.value is None else f"{entry.value:.4g}"
        sigma = "" if entry.sigma is None else f"{entry.sigma:.4g}"
        margin = "" if entry.value is None else f"{row.margin(entry.value):.4g}"
        verdict = ("pass" if entry.passed else "fail") + (" (stretch)" if row.stretch else "")
        if entry.error:
            verdict += f": {entry.error}"
        where = entry.where + (f", {entry.samples} samples" if entry.samples else "")
        lines.append(f"| {row.name} | {where} | {value} {row.unit} | {sigma} | {limit} {row.unit} | {margin} | {verdict} |")
        rows.append([row.name, where, value, sigma, row.unit, limit, margin, verdict])
    markdown, values = folder / "table.md", folder / "values.csv"
    markdown.write_text("\n".join(lines) + "\n")
    with values.open("w", newline="") as file:
        csv.writer(file).writerows(rows)
    return markdown, values


@dataclass
class Result:
    table: list[Entry]
    outcomes: dict[Run, Outcome]
    rechecks: list[str]
    problems: list[str]
    written: list[Path]

    @property
    def passed(self) -> bool:
        return not self.problems and all(entry.passed or entry.row.stretch for entry in self.table)


def verify(folder: Path, words: str, samples: int, seed: int, netlist: Path | None = None,
           configuration: Path = Path("signoff/slicer.toml"), jobs: int = 1, out: Path | None = None,
           root: Path = Path(".")) -> Result:
    """Run every bench row of the configuration at the chosen corners on a netlist of the slicer."""
    from . import measure, plots
    folder, root = Path(folder), Path(root)
    out = Path(out) if out else folder / "verify"
    if samples < 2:
        raise VerifyError(f"--mc {samples}: the offset rows need two samples or more")
    netlist = Path(netlist) if netlist else folder / "slicer.spice"
    if not netlist.is_file():
        raise VerifyError(f"netlist {netlist} does not exist")
    text = netlist.read_text()
    if not re.search(r"^\.subckt\s+slicer\b", text, re.I | re.M):
        raise VerifyError(f"netlist {netlist} holds no subcircuit slicer")
    corners, rows, benches = config(root / configuration, root)
    chosen = select(corners, words)
    planned = plan(rows, corners, chosen, samples, seed)
    for row in planned:
        if row.bench not in benches:
            raise VerifyError(f"row {row.name} needs the bench {row.bench!r}, which the configuration does not list")

    # Run each distinct run once, at most jobs at once, printing each as it ends
    runs = list(dict.fromkeys(run for groups in planned.values() for group in groups for run in group))
    print(f"suwid verify: {len(runs)} ngspice runs of {netlist} at {', '.join(c.name for c in chosen)}, "
          f"{jobs} at once", flush=True)
    outcomes = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(execute, run, benches, text, out / "runs", root): run for run in runs}
        for count, future in enumerate(as_completed(futures), 1):
            outcome = future.result()
            outcomes[outcome.run] = outcome
            state = outcome.error or ", ".join(f"{key} {values[-1]:.4g}" for key, values in outcome.figures.items()
                                               if key in {row.figure for row in rows})
            print(f"suwid verify: [{count}/{len(runs)}] {outcome.run.bench} {outcome.run.where}"
                  f"{'' if outcome.run.seed is None else f' seed {outcome.run.seed}'}: {state}", flush=True)

    # Result table, the area from the layout, and the crossing finder's second measurement
    table = entries(planned, outcomes)
    for row in rows:
        if row.bench == "slicer":
            try:
                table.append(Entry(row, "layout", area(folder)))
            except VerifyError as error:
                table.append(Entry(row, "layout", None, error=str(error)))
    rechecks, problems = [], []
    for outcome in outcomes.values():
        if outcome.error:
            continue
        try:
            rechecks += measure.recheck(outcome.run.bench, outcome.folder, outcome.figures, outcome.run.corner.vdd
                                        if "vdd" not in dict(outcome.run.parameters) else dict(outcome.run.parameters)["vdd"])
        except measure.MeasureError as error:
            problems.append(f"{outcome.run.bench} at {outcome.run.where}: {error}")
    written = list(write(table, out))
    written += plots.verify(outcomes, out)
    for entry in table:
        mark = "pass" if entry.passed else ("FAIL (stretch)" if entry.row.stretch else "FAIL")
        value = "not measured" if entry.value is None else f"{entry.value:.4g} {entry.row.unit}"
        print(f"suwid verify: {entry.row.name:26s} {entry.where:34s} {value:16s} {mark} {entry.error}")
    for problem in problems:
        print(f"suwid verify: crossing finder: {problem}")
    print(f"suwid verify: {len(rechecks)} figures measured again by the crossing finder, "
          f"{len(problems)} disagreements")
    return Result(table, outcomes, rechecks, problems, written)
