# Tool proof: predicted gm, current and offset sigma against ngspice

import fnmatch
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from . import spice
from .sizing import confirm
from .sizing.spec import Corner, SpecError, corners_of, read_toml

SAMPLES = 1000
TOLERANCE = 0.15
LOOP_CHECKS = 20
LOOP_CHECK_UV = 20.0
SIGNOFF_SAMPLES = 40
SIGNOFF_TOLERANCE = 0.02
ROOT = Path(__file__).resolve().parents[2]


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Block:
    """What the proof measures on one block: its netlist, the prediction's keys and the benches."""

    name: str
    config: str
    gm_section: str
    gm_key: str
    gm_bench: str
    supply_bench: str
    supply_figure: str
    offset_bench: str
    passives: bool
    loop: bool
    signoff_at: tuple[str, ...] = ()


BLOCKS = {
    "slicer": Block("slicer", "signoff/slicer.toml", "pair", "gm_us", "benches/slicer/pair_gm.sp",
                    "benches/slicer/supply.sp", "idd_ua", "benches/slicer/offset_loop.sp", passives=False, loop=True,
                    signoff_at=("vcm=0.6",)),
    "rf_gm": Block("rf_gm", "signoff/rf_gm.toml", "gm", "gm_ms", "benches/rf_gm/half_gm.sp",
                   "benches/rf_gm/supply.sp", "idd_half_ua", "benches/rf_gm/offset.sp", passives=True, loop=False),
}

# A sample counts only inside these windows: its input within half of the loop's 0.1 V drive, and, where the bench
# closes a loop, its output within 10 mV of mid-rail (a 50 mV input needs 5.5 mV there)
INPUT_WINDOW_MV = 50.0
OUTPUT_WINDOW_MV = 10.0


@dataclass(frozen=True)
class Figure:
    """One predicted figure against its simulated value."""

    name: str
    unit: str
    predicted: float
    simulated: float
    interval: tuple[float, float] | None
    note: str = ""

    @property
    def error(self) -> float:
        return (self.predicted - self.simulated) / self.simulated

    @property
    def met(self) -> bool:
        return not self.note and abs(self.error) <= TOLERANCE


def judged(predicted: float, simulated: float) -> bool:
    """Within the tolerance of the simulated value, either way."""
    return abs(predicted - simulated) <= TOLERANCE * abs(simulated)


def sigma_interval(sigma: float, samples: int, level: float = 0.95) -> tuple[float, float]:
    """The two-sided interval of a normal population's sigma from a sample sigma, by the chi-square distribution."""
    if samples < 2:
        raise ProofError("a sigma needs two samples or more")
    degrees = samples - 1
    return (sigma * math.sqrt(degrees / chi2.ppf(0.5 + level / 2, degrees)),
            sigma * math.sqrt(degrees / chi2.ppf(0.5 - level / 2, degrees)))


# Inputs
def block_of(folder: Path) -> Block:
    found = [block for name, block in BLOCKS.items() if (Path(folder) / f"{name}.spice").is_file()]
    if len(found) != 1:
        raise ProofError(f"{folder} must hold exactly one of {', '.join(f'{name}.spice' for name in BLOCKS)}")
    return found[0]


def read_prediction(folder: Path, block: Block) -> dict:
    """prediction.toml with the gm, current and offset sections that the proof needs, each with its corner."""
    path = Path(folder) / "prediction.toml"
    if not path.is_file():
        raise ProofError(f"{path} does not exist; run suwid size first")
    try:
        prediction = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProofError(f"{path} is not valid TOML: {error}") from None
    for section, key in ((block.gm_section, block.gm_key), ("current", "supply_ua"), ("offset", "sigma_mv")):
        entry = prediction.get(section)
        if not isinstance(entry, dict):
            raise ProofError(f"{path} has no [{section}]")
        if not isinstance(entry.get("corner"), str):
            raise ProofError(f"{path}: [{section}] names no corner")
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ProofError(f"{path}: [{section}] {key} = {value!r} is not a positive number")
    if not isinstance(prediction.get("limits"), str):
        raise ProofError(f"{path} names no limits table")
    return prediction


def corner_named(prediction: dict, name: str) -> Corner:
    """The corner of the prediction's limits table with this name."""
    path = ROOT / prediction["limits"]
    try:
        corners = corners_of(read_toml(path, "limits table"), path)
    except SpecError as error:
        raise ProofError(str(error)) from None
    for corner in corners:
        if corner.name == name:
            return corner
    raise ProofError(f"limits table {path} has no corner {name!r}")


# Decks
def deck(bench: str, corner: Corner, block: Block, seed: int | None = None, control: str | None = None,
         nodesets: list[str] = ()) -> str:
    """A bench with the models, the sized netlist and the corner's supply, with each device's mismatch drawn from
    the seed when there is one; control replaces its .control block, and nodesets go ahead of it."""
    try:
        text = confirm.bench_deck(ROOT / bench, corner, {"vdd": corner.vdd}, mismatch=seed is not None,
                                  cell=block.name, passives=block.passives, seed=seed)
    except confirm.ConfirmError as error:
        raise ProofError(str(error)) from None
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if start is None:
        raise ProofError(f"{bench} has no .control block")
    tail = control.strip().splitlines() + [".end"] if control is not None else lines[start:]
    return "\n".join(lines[:start] + list(nodesets) + tail) + "\n"


NODE = re.compile(r"^\s*([\w.]+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I)
NODES = """
.control
op
print all
quit
.endc
"""


def nominal_nodes(block: Block, corner: Corner, netlist: str, folder: Path) -> list[str]:
    """.nodeset lines of every node voltage of the offset bench without mismatch. They start each sample's operating
    point near its solution, which takes about a third off a sample's run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{block.name}.spice").write_text(netlist)
    try:
        output = spice.run(deck(block.offset_bench, corner, block, control=NODES), folder)
    except spice.SpiceError as error:
        raise ProofError(str(error)) from None
    lines = [f".nodeset v({match.group(1)})={float(match.group(2)):.9g}" for match in map(NODE.match, output.splitlines())
             if match and "#" not in match.group(1)]
    if not lines:
        raise ProofError(f"the nominal operating point in {folder} printed no node voltages")
    return lines


def simulate(text: str, folder: Path, block: Block, netlist: str, names: list[str]) -> dict[str, float]:
    """Run one deck beside the block's netlist in its own folder and return the named figures; a failed run or a
    missing figure fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{block.name}.spice").write_text(netlist)
    try:
        output = spice.run(text, folder)
    except spice.SpiceError as error:
        raise ProofError(str(error)) from None
    try:
        return confirm.figures(output, names, str(folder / "run.sp"))
    except confirm.ConfirmError as error:
        raise ProofError(str(error)) from None


# Offset samples
@dataclass(frozen=True)
class Sample:
    seed: int
    vos_mv: float | None
    reason: str = ""


def judge_sample(seed: int, figures: dict[str, float] | None, reason: str, loop: bool) -> Sample:
    """A sample with its offset, or failed with the reason: no figures, or an input or output outside its window."""
    if figures is None:
        return Sample(seed, None, reason or "no figures")
    vos = figures.get("vos_mv")
    if vos is None or not math.isfinite(vos):
        return Sample(seed, None, "no vos_mv")
    if abs(vos) >= INPUT_WINDOW_MV:
        return Sample(seed, None, f"input {vos:.3f} mV outside +-{INPUT_WINDOW_MV:g} mV")
    if loop:
        error = figures.get("out_error_mv")
        if error is None or not math.isfinite(error):
            return Sample(seed, None, "no out_error_mv")
        if abs(error) >= OUTPUT_WINDOW_MV:
            return Sample(seed, None, f"output {error:.3f} mV from mid-rail, outside +-{OUTPUT_WINDOW_MV:g} mV")
    return Sample(seed, vos)


def run_sample(block: Block, corner: Corner, seed: int, netlist: str, folder: Path, nodesets: list[str] = ()) -> Sample:
    names = ["vos_mv", "out_error_mv"] if block.loop else ["vos_mv"]
    place = folder / f"seed_{seed}"
    try:
        figures = simulate(deck(block.offset_bench, corner, block, seed, nodesets=nodesets), place, block, netlist, names)
    except ProofError as error:
        return judge_sample(seed, None, str(error), block.loop)
    sample = judge_sample(seed, figures, "", block.loop)

    # Keep only a failed sample's folder
    if sample.vos_mv is not None:
        shutil.rmtree(place, ignore_errors=True)
    return sample


def offset_samples(block: Block, corner: Corner, samples: int, netlist: str, folder: Path, jobs: int) -> list[Sample]:
    """One ngspice process a sample, seeds 1 to samples, at most jobs at once; failed samples are kept."""
    if samples < SAMPLES:
        raise ProofError(f"the proof needs {SAMPLES} samples or more, not {samples}")
    nodesets = nominal_nodes(block, corner, netlist, folder / "nominal")
    done = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for index, sample in enumerate(pool.map(lambda seed: run_sample(block, corner, seed, netlist, folder, nodesets),
                                                range(1, samples + 1)), 1):
            done.append(sample)
            if index % 100 == 0:
                print(f"suwid proof: {block.name}: {index} of {samples} offset samples", flush=True)
    return done


def sample_sigma(samples: list[Sample]) -> float:
    values = [sample.vos_mv for sample in samples if sample.vos_mv is not None]
    if len(values) < 2:
        raise ProofError("fewer than two offset samples succeeded")
    return float(np.std(values, ddof=1))


# Method checks
LOOP_CHECK = """
.control
* closed loop first, then the loop opened without a new parse, swept on a fixed 20 uV grid up and down
op
let closed = v(vid)
set closed = "$&closed"
alter @Eloop[gain] = 0
let low = 20u*floor(($closed - 1m)/20u)
let high = 20u*floor(($closed + 1m)/20u) + 20u
set low = "$&low"
set high = "$&high"
dc Vsweep $low $high 20u
meas dc trip_up when v(out)=v(half) rise=1
set up = "$&trip_up"
dc Vsweep $high $low -20u
meas dc trip_down when v(out)=v(half) fall=1
let up = $up
let closed_mv = 1e3*$closed
let open_mv = 0.5e3*(up+trip_down)
print closed_mv open_mv
quit
.endc
"""


@dataclass(frozen=True)
class LoopCheck:
    seed: int
    closed_mv: float
    open_mv: float

    @property
    def difference_uv(self) -> float:
        return 1e3 * (self.closed_mv - self.open_mv)

    @property
    def met(self) -> bool:
        return abs(self.difference_uv) <= LOOP_CHECK_UV


def loop_checks(block: Block, corner: Corner, netlist: str, folder: Path, jobs: int) -> list[LoopCheck]:
    """The first samples' closed-loop points against open-loop sweeps of the same samples."""
    def one(seed: int) -> LoopCheck:
        figures = simulate(deck(block.offset_bench, corner, block, seed, LOOP_CHECK), folder / f"check_{seed}",
                           block, netlist, ["closed_mv", "open_mv"])
        return LoopCheck(seed, figures["closed_mv"], figures["open_mv"])

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, range(1, LOOP_CHECKS + 1)))


SIGNOFF_SIGMA = re.compile(r"^row offset_sigma[:,] .*?(-?[\d.]+(?:e-?\d+)?) mV .* at (\S+)(?: \S+=\S+)*, sigma of (\d+) samples")


def signoff_sigma(output: str, corner: str) -> tuple[float, int]:
    """The offset_sigma row's figure and sample count that `signoff sim` printed for the corner."""
    for line in output.splitlines():
        match = SIGNOFF_SIGMA.match(line)
        if match and match.group(2) == corner:
            return float(match.group(1)), int(match.group(3))
    raise ProofError(f"signoff sim printed no offset_sigma row at {corner}")


def signoff_offset(block: Block, corner: Corner, folder: Path, jobs: int) -> tuple[float, int]:
    """The 40-sample offset sigma of `signoff sim ... offset --schematic` at the corner, at the common mode of the
    prediction where the bench's rows hold more than one."""
    command = ["signoff", "sim", block.config, "offset", "--corner", corner.name, "--schematic", "-j", str(jobs),
               "--out", str(folder)] + [word for setting in block.signoff_at for word in ("--at", setting)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise ProofError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ProofError(f"{' '.join(command)} ran past 1800 s") from None
    if done.returncode > 1:
        raise ProofError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return signoff_sigma(done.stdout, corner.name)


# The proof
@dataclass
class Proof:
    block: Block
    figures: list[Figure]
    samples: list[Sample]
    checks: list[LoopCheck]
    reference: tuple[float, int]
    first_sigma: float
    seconds: float = 0.0
    jobs: int = 1

    @property
    def failed(self) -> list[Sample]:
        return [sample for sample in self.samples if sample.vos_mv is None]

    @property
    def reference_met(self) -> bool:
        return abs(self.first_sigma / self.reference[0] - 1) <= SIGNOFF_TOLERANCE


def prove(folder: Path, samples: int, jobs: int) -> Proof:
    folder = Path(folder)
    block = block_of(folder)
    prediction = read_prediction(folder, block)
    if samples < SAMPLES:
        raise ProofError(f"the proof needs {SAMPLES} samples or more, not {samples}")
    netlist = (folder / f"{block.name}.spice").read_text()
    runs = folder / "proof"

    # gm and current at the prediction's corners
    gm_corner = corner_named(prediction, prediction[block.gm_section]["corner"])
    gm = simulate(deck(block.gm_bench, gm_corner, block), runs / "gm", block, netlist, [block.gm_key])[block.gm_key]
    current_corner = corner_named(prediction, prediction["current"]["corner"])
    current = simulate(deck(block.supply_bench, current_corner, block), runs / "supply", block,
                       netlist, [block.supply_figure])[block.supply_figure]
    unit = "uS" if block.gm_key.endswith("_us") else "mS"
    figures = [Figure("gm", unit, prediction[block.gm_section][block.gm_key], gm, None),
               Figure("current", "uA", prediction["current"]["supply_ua"], current, None)]
    print(f"suwid proof: {block.name}: gm {gm:.4g} {unit} at {gm_corner.name}, current {current:.4g} uA at "
          f"{current_corner.name}", flush=True)

    # Offset over the samples, then the method checks
    offset_corner = corner_named(prediction, prediction["offset"]["corner"])
    start = time.monotonic()
    found = offset_samples(block, offset_corner, samples, netlist, runs / "offset", jobs)
    seconds = time.monotonic() - start
    succeeded = [sample for sample in found if sample.vos_mv is not None]
    sigma = sample_sigma(found)
    failed = len(found) - len(succeeded)
    note = f"{failed} of {len(found)} samples failed" if failed else ""
    figures.append(Figure("offset_sigma", "mV", prediction["offset"]["sigma_mv"], sigma,
                          sigma_interval(sigma, len(succeeded)), note))
    checks = loop_checks(block, offset_corner, netlist, runs / "checks", jobs) if block.loop else []
    first = [sample for sample in found[:SIGNOFF_SAMPLES] if sample.vos_mv is not None]
    reference = signoff_offset(block, offset_corner, runs / "signoff", jobs)
    return Proof(block, figures, found, checks, reference, sample_sigma(first), seconds, jobs)


# Pending rows and the report
def pending_rows(path: Path) -> list[str]:
    if not Path(path).is_file():
        raise ProofError(f"{path} does not exist")
    return [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]


def misses(proof: Proof) -> list[str]:
    """The keys of what the proof misses: figures, and the method checks."""
    found = [f"suwid:proof:{proof.block.name}:{figure.name}" for figure in proof.figures if not figure.met]
    if not all(check.met for check in proof.checks):
        found.append(f"suwid:proof:{proof.block.name}:loop_check")
    if not proof.reference_met:
        found.append(f"suwid:proof:{proof.block.name}:signoff_check")
    return found


def verdicts(proof: Proof, rows: list[str]) -> tuple[list[str], list[str]]:
    """Misses that no pending row lists, and this block's proof rows under which nothing misses."""
    missed = misses(proof)
    unlisted = [key for key in missed if not any(fnmatch.fnmatch(key, row) for row in rows)]
    prefix = f"suwid:proof:{proof.block.name}:"
    idle = [row for row in rows if row.startswith(prefix) and not any(fnmatch.fnmatch(key, row) for key in missed)]
    return unlisted, idle


def table(proof: Proof) -> list[str]:
    lines = ["| figure | predicted | simulated | error | 95% interval of the simulated figure | verdict |",
             "|---|---|---|---|---|---|"]
    for figure in proof.figures:
        interval = (f"{figure.interval[0]:.4g} to {figure.interval[1]:.4g} {figure.unit}" if figure.interval
                    else "one operating point")
        verdict = ("met" if figure.met else "missed") + (f" ({figure.note})" if figure.note else "")
        lines.append(f"| {figure.name} | {figure.predicted:.4g} {figure.unit} | {figure.simulated:.4g} {figure.unit} | "
                     f"{100 * figure.error:+.1f}% | {interval} | {verdict} |")
    return lines


def report_text(proof: Proof, samples: int) -> str:
    block = proof.block
    lines = [f"# Tool proof of {block.name}", "",
             f"Written by suwid proof. Each prediction of prediction.toml against ngspice on the sized schematic at "
             f"the prediction's corner; a figure is met within {100 * TOLERANCE:g}% of the simulated value.", ""]
    lines += table(proof)
    failed = proof.failed
    lines += ["", "## Offset samples", "",
              f"{samples} samples of {block.offset_bench}, one ngspice process each, seeds 1 to {samples}, took "
              f"{proof.seconds:.0f} s with {proof.jobs} at once on a machine of {os.cpu_count()} cores. "
              f"{len(failed)} failed." + (" They are counted, not dropped:" if failed else "")]
    lines += [f"- seed {sample.seed}: {sample.reason}" for sample in failed[:20]]
    if len(failed) > 20:
        lines.append(f"- and {len(failed) - 20} more")
    lines += ["", "## Method checks", ""]
    if block.loop:
        worst = max(proof.checks, key=lambda check: abs(check.difference_uv))
        met = sum(check.met for check in proof.checks)
        lines += [f"Closed loop against the open-loop sweep of the same sample (the loop opened by alter, no new parse), "
                  f"on the first {LOOP_CHECKS} samples, tolerance {LOOP_CHECK_UV:g} uV: {met} of {len(proof.checks)} "
                  f"within it, worst {worst.difference_uv:+.2f} uV at seed {worst.seed}.", "",
                  "| seed | closed loop (mV) | open sweep (mV) | difference (uV) |", "|---|---|---|---|"]
        lines += [f"| {check.seed} | {check.closed_mv:.5f} | {check.open_mv:.5f} | {check.difference_uv:+.2f} |"
                  for check in proof.checks]
        lines.append("")
    else:
        lines += ["The inputs are AC coupled, so the offset bench has no DC loop to open; its offset is the DC output "
                  "current difference over the 100 MHz transconductance, one operating point and one AC point a sample.",
                  ""]
    reference, count = proof.reference
    lines += [f"Sigma of the first {SIGNOFF_SAMPLES} samples, {proof.first_sigma:.4f} mV, against the "
              f"{count}-sample figure of signoff sim {block.config} offset --schematic at the same corner, "
              f"{reference:.4f} mV: ratio {proof.first_sigma / reference:.4f}, "
              f"{'within' if proof.reference_met else 'outside'} the tolerance of {100 * SIGNOFF_TOLERANCE:g}%. Both "
              "draw each sample's mismatch from the same seed and netlist, so they measure the same samples, and any "
              "difference between them comes from their methods."]
    return "\n".join(lines) + "\n"


def run(folder: Path, samples: int, jobs: int, pending: Path) -> tuple[Proof, list[str], list[str]]:
    """Prove the block in the folder, write folder/proof.md, and judge the misses against the pending rows."""
    proof = prove(folder, samples, jobs)
    (Path(folder) / "proof.md").write_text(report_text(proof, samples))
    unlisted, idle = verdicts(proof, pending_rows(pending))
    return proof, unlisted, idle
