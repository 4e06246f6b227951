# Design plots of a gm/ID table

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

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
