# Device operating points from the gm/ID tables

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import lut

KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class OperatingError(ValueError):
    pass


@dataclass(frozen=True)
class Bias:
    """One device's operating point: current and small-signal values for its whole width, magnitudes."""

    vgs: float
    vds: float
    vsb: float
    ids: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdd: float

    @property
    def gm_id(self) -> float:
        return self.gm / self.ids


class Tables:
    """The tables of both devices at the process corners asked for, loaded once each."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.loaded: dict[tuple[str, str], lut.Table] = {}
        self.diodes: dict[tuple, tuple] = {}

    def table(self, kind: str, process: str) -> lut.Table:
        key = (kind, process)
        if key not in self.loaded:
            self.loaded[key] = lut.load(KINDS[kind], process, self.folder)
        return self.loaded[key]

    def bias(self, kind: str, process: str, temp: float, width: float, length: float, fingers: int,
             vgs: float, vds: float, vsb: float = 0.0) -> Bias:
        """The device's values at one bias, scaled from the swept width, junctions by finger count."""
        table = self.table(kind, process)
        values = {quantity: float(table.raw(quantity, length, vgs, vds, vsb, temp)[0]) for quantity in lut.QUANTITIES}
        scale = width / table.width
        drain, _ = table.junction_scale(fingers)
        return Bias(vgs=vgs, vds=vds, vsb=vsb, ids=values["ids"] * scale, gm=values["gm"] * scale,
                    gds=values["gds"] * scale, cgg=(values["cgg"] + values["cgsol"] + values["cgdol"]) * scale,
                    cgd=(abs(values["cgd"]) + values["cgdol"]) * scale,
                    cdd=(values["cdd"] + values["cgdol"] + drain * values["cjd"]) * scale)

    def value(self, kind: str, process: str, temp: float, width: float, length: float, quantity: str,
              vgs: float, vds: float, vsb: float = 0.0) -> float:
        """One value of the whole device at one bias; the threshold voltage is not scaled."""
        table = self.table(kind, process)
        found = float(table.raw(quantity, length, vgs, vds, vsb, temp)[0])
        return found if quantity == "vth" else found * width / table.width

    def currents(self, kind: str, process: str, temp: float, width: float, length: float,
                 vgs: np.ndarray, vds: float, vsb: float = 0.0) -> np.ndarray:
        table = self.table(kind, process)
        return table.raw("ids", length, vgs, vds, vsb, temp) * width / table.width

    def density_at_gm_id(self, kind: str, process: str, temp: float, gm_id: float, length: float, vds: float,
                         vsb: float = 0.0) -> float:
        """Drain current per um of width where gm/ID takes this value, above its weak-inversion peak."""
        table = self.table(kind, process)
        gate = table.gate_at_gm_id(gm_id, length, vds, vsb, temp)
        return float(table.raw("ids", length, gate, vds, vsb, temp)[0]) / table.width

    def vgs_for(self, kind: str, process: str, temp: float, width: float, length: float, current: float,
                vds: float | None = None, vsb: float = 0.0) -> float:
        """The gate voltage at which the device carries this current; vds None means a diode (VDS = VGS)."""
        if current <= 0:
            raise OperatingError(f"{kind} {width:g}/{length:g}: no gate voltage for a current of {current:g} A")
        if vds is None:
            # A diode: its current per width along VDS = VGS on a 5 mV grid, kept for the next call
            key = (kind, process, temp, length, vsb)
            if key not in self.diodes:
                table = self.table(kind, process)
                volts = np.linspace(0.0, 1.2, 241)
                density = table.diagonal("ids", length, volts, vsb, temp) / table.width
                usable = density > 0
                if not usable.any():
                    raise OperatingError(f"{kind} L = {length:g} um carries no current as a diode")
                self.diodes[key] = (volts, np.maximum.accumulate(np.log(np.where(usable, density, np.finfo(float).tiny))),
                                    density[usable].min(), density[usable].max())
            volts, order, least, most = self.diodes[key]
            if not least * width <= current <= most * width:
                raise OperatingError(f"{kind} {width:g}/{length:g} um: no diode voltage carries {current:g} A")
            return float(np.interp(math.log(current / width), order, volts))
        # The look-up is piecewise linear in log(ID) between the table's VGS points, so those points suffice
        search = self.table(kind, process).axes["vgs"]
        currents = self.currents(kind, process, temp, width, length, search, vds, vsb)
        usable = currents > 0
        if not usable.any() or current > currents[usable].max() or current < currents[usable].min():
            raise OperatingError(f"{kind} {width:g}/{length:g} um at VDS = {vds:.3f} V, VSB = {vsb:.3f} V: "
                                 f"{current:g} A lies outside {currents[usable].min():.3g} to {currents[usable].max():.3g} A")
        order = np.maximum.accumulate(np.log(np.where(usable, currents, np.finfo(float).tiny)))
        return float(np.interp(math.log(current), order, search))
