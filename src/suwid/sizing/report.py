# Sizing outputs and the sizing audit

import math
from pathlib import Path

from scipy.stats import chi2

from .. import emit, slicer
from .ctcomp import OFFSET_VCM, Result, Size, slowest, total
from .spec import Spec, SpecError, read_toml

# Samples of the sign-off offset row whose miss chance sizing.md gives
SAMPLES = 40

HEAD = "# Written by suwid size from {spec}; do not edit, size again instead\n"


class AuditError(RuntimeError):
    pass


def sizes_text(sizes: dict[str, Size], spec: Path) -> str:
    lines = [HEAD.format(spec=spec).rstrip(), "# S2 slicer sizes in um", ""]
    for name, *_ in slicer.TOPOLOGY:
        size = sizes[name]
        lines += [f"[device.{name}]", f"w = {size.w:g}", f"l = {size.l:g}", f"ng = {size.ng}", ""]
    return "\n".join(lines)


def miss_chance(sigma: float, limit: float, samples: int = SAMPLES) -> float:
    """The chance that the sigma of this many samples reads at or below the limit when the true sigma is sigma."""
    return float(chi2.cdf((samples - 1) * (limit / sigma) ** 2, samples - 1))


def prediction_text(result: Result, spec: Spec) -> str:
    nominal = result.nominal
    pair = nominal.devices["M1A"]
    limit = spec.limit("offset_sigma", "max")
    lines = [HEAD.format(spec=spec.path).rstrip(), f'spec = "{spec.path}"', f'limits = "{spec.limits_path}"', "",
             "[pair]", 'corner = "tt"', f"vcm_v = {OFFSET_VCM}", f"gm_us = {1e6 * pair.gm:.2f}", f"gm_id = {pair.gm_id:.3f}",
             f"dvt_dl_v_um = {result.pair_slope:.5f}", "",
             "[current]", 'corner = "tt"', f"supply_ua = {1e6 * nominal.supply:.2f}",
             f"confirmed_ua = {result.current.worst:.2f}", f'confirmed_at = "{result.current.where}"', "",
             "[offset]", 'corner = "tt"', f"sigma_mv = {1e3 * total(result.terms):.3f}",
             f"later_mv = {1e3 * math.sqrt(sum(term.sigma ** 2 for term in result.terms[1:])):.4f}",
             f"limit_mv = {limit:g}", f"shrunk_sigma_mv = {1e3 * total(result.shrunk):.3f}", ""]
    where, estimate = slowest(result.estimates)
    lines += ["[delay]", f'corner = "{where}"', f"estimate_ns = {1e9 * estimate:.3f}",
              f"confirmed_ns = {result.delay.worst:.3f}", f'confirmed_at = "{result.delay.where}"', "",
              "[gain]", 'corner = "tt"', f"db = {20 * math.log10(math.prod(result.gains.values())):.1f}", ""]
    for term in result.terms:
        lines += ["[[offset.term]]", f'name = "{term.label}"', f'devices = ["{term.devices[0]}", "{term.devices[1]}"]',
                  f"area_um2 = {term.area:.3f}", f"sigma_mv = {1e3 * term.sigma:.4f}", ""]
    return "\n".join(lines)


def report_text(result: Result, spec: Spec) -> str:
    """sizing.md: the steps with their numbers."""
    sizes, nominal, gains = result.sizes, result.nominal, result.gains
    limit = spec.limit("offset_sigma", "max")
    sigma, shrunk = 1e3 * total(result.terms), 1e3 * total(result.shrunk)
    target = limit * (1 - spec.number("margins", "offset"))
    lines = ["# S2 slicer sizing", "", f"Written by `suwid size ctcomp` from {spec.path}, with the limits of {spec.limits_path}. "
             "Every figure below comes from the gm/ID tables and the fitted mismatch coefficients, except the two confirming "
             "runs, which are ngspice runs of the sized schematic.", "",
             "## Offset", "",
             f"The offset target is {target:.3f} mV, the limit of {limit:g} mV less the spec's margin. Each pair's threshold and "
             "current-factor mismatch is referred to the input through the gain ahead of it, at tt, "
             f"vcm = {OFFSET_VCM} V and the nominal reference, and the A1 pair takes the area that the rest leaves.", "",
             "| pair | devices | W L (um2) | own sigma (mV) | at the input (mV) |", "|---|---|---|---|---|"]
    for term in result.terms:
        lines.append(f"| {term.label} | {term.devices[0]}, {term.devices[1]} | {term.area:.2f} | "
                     f"{1e3 * term.device_sigma:.2f} | {1e3 * term.sigma:.3f} |")
    chance = miss_chance(shrunk * 1e-3, limit * 1e-3)
    lines += ["", f"The total is {sigma:.3f} mV. With the A1 pair's width and length halved (the planted fault pair_shrunk) "
              f"it becomes {shrunk:.3f} mV, and a {SAMPLES}-sample sigma of that slicer reads {limit:g} mV or less with a "
              f"chance of {100 * chance:.1f}% (chi-square with {SAMPLES - 1} degrees of freedom), which is the chance "
              "that the sign-off run misses the fault.", "",
              "## Bias and sizes", "",
              f"A1 carries {result.units['a1']} unit fingers, A2 {result.units['a2']}, the single-ended stage "
              f"{result.units['se']} and the common-source load {result.units['cs']}. At tt with the nominal reference the "
              f"mirror copies give {1e6 * nominal.currents['a1']:.1f}, {1e6 * nominal.currents['a2']:.1f}, "
              f"{1e6 * nominal.currents['se']:.1f} and {1e6 * nominal.currents['cs']:.1f} uA, with "
              f"{1e6 * nominal.currents['sinks']:.1f} uA in the sinks, {1e6 * nominal.supply:.1f} uA from the supply in all.", "",
              "| device | W (um) | L (um) | fingers | gm/ID (1/V) |", "|---|---|---|---|---|"]
    for name in ("M1A", "M1LA", "M2A", "M2LA", "M2XA", "M3A", "M3PA", "M4P"):
        size, bias = sizes[name], nominal.devices.get(name)
        ratio = f"{bias.gm_id:.1f}" if bias else ""
        lines.append(f"| {name} | {size.w:g} | {size.l:g} | {size.ng} | {ratio} |")
    lines += ["", f"The cross-coupling ratio is {result.ratio:.3f}, from A2's gain target.", "",
              "## Gain", "", "| stage | gain at tt |", "|---|---|"]
    lines += [f"| {stage} | {value:.2f} |" for stage, value in gains.items()]
    lines += ["", f"The least estimated gain over the corners and range ends is {result.gain[0]:.1f} dB, at {result.gain[1]}.", "",
              "## Levels", "",
              f"{len(result.levels)} checks at every corner, both supply ends, both reference ends and both common-mode ends. "
              "The least room of each check:", "", "| check | least room (mV) | margin (mV) | where |", "|---|---|---|---|"]
    for name in dict.fromkeys(level.name for level in result.levels):
        least = min((level for level in result.levels if level.name == name), key=lambda level: level.room - level.margin)
        lines.append(f"| {name} | {1e3 * least.room:.0f} | {1e3 * least.margin:.0f} | {least.condition} |")
    lines += ["", "## Delay", "", "| condition | rise estimate (ns) | fall estimate (ns) |", "|---|---|---|"]
    for where, parts in result.estimates.items():
        lines.append(f"| {where} | {1e9 * parts['rise']:.2f} | {1e9 * parts['fall']:.2f} |")
    lines += ["", f"The confirming transient of the sized schematic, with the spec's wiring on each net, reads "
              f"{result.delay.worst:.3f} ns at {result.delay.where}, against {result.delay.bound:.3f} ns. "
              f"The confirming operating point reads {result.current.worst:.2f} uA at {result.current.where}, against "
              f"{result.current.bound:.2f} uA.", "", "## Attempts", ""]
    lines += [f"{index}. {text}" for index, text in enumerate(result.attempts, 1)]
    return "\n".join(lines) + "\n"


def write(result: Result, spec: Spec, folder: Path) -> list[Path]:
    """Write sizes.toml, slicer.spice, slicer_hdl21.py, prediction.toml and sizing.md into the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = folder / "sizes.toml"
    sizes.write_text(sizes_text(result.sizes, spec.path))
    written = [sizes, slicer.write_netlist(sizes, folder)]
    written.append(emit.write_hdl21(slicer.devices(sizes), folder, sizes.name))
    for name, text in (("prediction.toml", prediction_text(result, spec)), ("sizing.md", report_text(result, spec))):
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


# Audit of a written slicer
def pair_sigma(width: float, length: float, gm_id: float, slope: float, fitted: dict) -> float:
    """The A1 pair's own offset sigma in V from its drawn area and the fitted coefficients."""
    a_vt, a_beta = 1e-3 * fitted["a_vt_mv_um"], 1e-2 * fitted["a_beta_pct_um"]
    sigma_l, sigma_w = 1e-3 * fitted["sigma_l_nm"], 1e-3 * fitted["sigma_w_nm"]
    area = width * length
    threshold = a_vt ** 2 / area + 2 * (sigma_l * slope) ** 2
    factor = a_beta ** 2 / area + 2 * (sigma_l / length) ** 2 + 2 * (sigma_w / width) ** 2
    return math.sqrt(threshold + factor / gm_id ** 2)


def audit(folder: Path, lut_folder: Path) -> tuple[float, float]:
    """Offset sigma in mV recomputed from the netlist's A1 pair and the fitted coefficients, with the limit in mV."""
    folder = Path(folder)
    try:
        prediction = read_toml(folder / "prediction.toml", "prediction")
        coefficients = read_toml(Path(lut_folder) / "mismatch.toml", "mismatch fit")
        limits = read_toml(Path(prediction["limits"]), "limits table")
        pair, offset = prediction["pair"], prediction["offset"]
        gm_id, slope, later = float(pair["gm_id"]), float(pair["dvt_dl_v_um"]), 1e-3 * float(offset["later_mv"])
        fitted = coefficients["sg13_lv_nmos"]
    except (SpecError, KeyError, TypeError, ValueError) as error:
        raise AuditError(f"audit of {folder}: {error}") from None
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    if "max" not in rows.get("offset_sigma", {}):
        raise AuditError(f"audit of {folder}: the limits table {prediction['limits']} has no offset_sigma max")

    # Read the pair back from the netlist
    netlist = folder / "slicer.spice"
    if not netlist.is_file():
        raise AuditError(f"audit of {folder}: {netlist} does not exist")
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XM1A", "XM1B"):
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                found[words[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
            except (KeyError, ValueError):
                raise AuditError(f"audit of {folder}: cannot read the size of {words[0]} in {line!r}") from None
    if set(found) != {"XM1A", "XM1B"}:
        raise AuditError(f"audit of {folder}: {netlist} does not hold both A1 pair devices XM1A and XM1B")
    widths = {size[0] for size in found.values()}
    lengths = {size[1] for size in found.values()}
    if len(widths) != 1 or len(lengths) != 1:
        raise AuditError(f"audit of {folder}: XM1A and XM1B differ: {found}")
    sigma = math.hypot(pair_sigma(widths.pop(), lengths.pop(), gm_id, slope, fitted), later)
    return 1e3 * sigma, float(rows["offset_sigma"]["max"])
