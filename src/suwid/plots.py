# Plots of the gm/ID tables and of verify's runs

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure

LENGTHS = (0.13, 0.5, 2.0, 10.0)


def write(table, temp: float = 27, vds: float = 0.6) -> Path:
    """gm/ID against ID/W, and gm/gds and fT against gm/ID, for a few lengths, beside the table."""
    figure, axes = plt.subplots(1, 3, figsize=(13, 4))
    vgs = table.axes["vgs"][table.axes["vgs"] >= 0.1]
    for length in LENGTHS:
        ids = table.raw("ids", length, vgs, vds, 0.0, temp)
        gm = table.raw("gm", length, vgs, vds, 0.0, temp)
        gds = table.raw("gds", length, vgs, vds, 0.0, temp)
        cgg = sum(table.raw(name, length, vgs, vds, 0.0, temp) for name in ("cgg", "cgsol", "cgdol"))
        gm_id = gm / ids
        label = f"L = {length:g} um"
        axes[0].semilogx(ids / table.width, gm_id, label=label)
        axes[1].plot(gm_id, gm / gds, label=label)
        axes[2].semilogy(gm_id, gm / (2 * np.pi * cgg), label=label)

    # Label axes
    for axis, (x, y) in zip(axes, (("ID/W (A/um)", "gm/ID (1/V)"), ("gm/ID (1/V)", "gm/gds"), ("gm/ID (1/V)", "fT (Hz)"))):
        axis.set_xlabel(x)
        axis.set_ylabel(y)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend()
    figure.suptitle(f"{table.device} at {table.corner}, {temp:g} C, VDS = {vds:g} V, VSB = 0")
    figure.tight_layout()
    target = Path(table.path).with_suffix(".png")
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return target


def verify(outcomes: dict, folder: Path) -> list[Path]:
    """The offset histogram of each sampled corner, and the delay waveforms of the slowest delay run."""
    folder = Path(folder)
    written = []

    # Offset histogram
    groups = {}
    for outcome in outcomes.values():
        if outcome.run.bench == "offset" and outcome.run.seed is not None and outcome.figures.get("vos_mv"):
            groups.setdefault(outcome.run.where, []).append(outcome.figures["vos_mv"][-1])
    if groups:
        figure, axis = plt.subplots(figsize=(6, 4))
        for where, values in sorted(groups.items()):
            axis.hist(values, bins=max(5, len(values) // 4), alpha=0.5, label=f"{where}, {len(values)} samples")
        axis.set_xlabel("input offset (mV)")
        axis.set_ylabel("samples")
        axis.legend(fontsize=7)
        written.append(save(figure, axis, folder / "offset_histogram.png"))

    # Delay waveforms at the slowest run
    delays = [outcome for outcome in outcomes.values() if outcome.run.bench == "delay" and not outcome.error
              and outcome.figures.get("tpd_rise_ns") and outcome.figures.get("tpd_fall_ns")]
    if delays:
        slowest = max(delays, key=lambda outcome: max(outcome.figures["tpd_rise_ns"][-1], outcome.figures["tpd_fall_ns"][-1]))
        waves = measure.waves(slowest.folder / "delay.raw")
        time = waves["time"] * 1e9
        figure, axis = plt.subplots(figsize=(8, 4))
        for name in ("v(vid)", "v(out)"):
            values = measure.vector(waves, name, slowest.folder / "delay.raw")
            axis.plot(time, values * (10 if name == "v(vid)" else 1) + (0.6 if name == "v(vid)" else 0),
                      label="10 x v(vid) + 0.6 V" if name == "v(vid)" else name)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("V")
        axis.set_title(f"delay at {slowest.run.where}")
        axis.legend()
        written.append(save(figure, axis, folder / "delay_waveforms.png"))
    return written


def save(figure, axis, target: Path) -> Path:
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return target
