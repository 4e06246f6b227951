# RF transconductor sizing: suwid size gmin

import math
from dataclasses import dataclass
from pathlib import Path

from .. import lut, rf_gm
from . import confirm
from .ctcomp import Size, SizingError, pair_variances, up
from .devices import OperatingError, Tables
from .spec import Corner, Spec, SpecError

# The stack's four devices of a half, with their kind and the gm/ID key of the spec's [stack]
STACK = {"M1": "nmos", "M2": "nmos", "M3": "pmos", "M4": "pmos"}

# Frequencies of the gm bench: the transconductance at the first, its flatness and phase at the second
LOW_HZ, HIGH_HZ = 100e6, 4.85e9

# Lengths that the cascodes may step through when the output resistance falls short
LENGTHS = lut.LENGTHS


@dataclass(frozen=True)
class Half:
    """One half's stack at one corner and supply: each device's bias, the coupling ratios and the node
    capacitances, for the planned drops."""

    corner: Corner
    vdd: float
    current: float
    gm: dict[str, float]
    gm_id: dict[str, float]
    gds: dict[str, float]
    gmb: dict[str, float]
    gate_cap: dict[str, float]
    node_cap: dict[str, float]
    ratio: dict[str, float]

    @property
    def label(self) -> str:
        return f"{self.corner.name}, {self.vdd:g} V"

    @property
    def gm_total(self) -> float:
        """gm1 + gm4: the half's transconductance from gate to output with the coupling left out."""
        return self.gm["M1"] + self.gm["M4"]

    def response(self, frequency: float) -> complex:
        """The half's transconductance from its input, with the coupling ratios and the cascode-node poles."""
        nmos = self.ratio["M1"] * self.gm["M1"] / (1 + 2j * math.pi * frequency * self.node_cap["x1"] / self.source_g("M2"))
        pmos = self.ratio["M4"] * self.gm["M4"] / (1 + 2j * math.pi * frequency * self.node_cap["x4"] / self.source_g("M3"))
        return nmos + pmos

    def source_g(self, name: str) -> float:
        return self.gm[name] + self.gmb[name] + self.gds[name]

    @property
    def coupled(self) -> float:
        """The transconductance at 100 MHz, as the gm bench reads it."""
        return abs(self.response(LOW_HZ))

    @property
    def flatness(self) -> float:
        return abs(self.response(HIGH_HZ)) / abs(self.response(LOW_HZ))

    @property
    def phase(self) -> float:
        """Excess phase lag at 4.85 GHz against 100 MHz, in degrees."""
        ratio = self.response(HIGH_HZ) / self.response(LOW_HZ)
        return -math.degrees(math.atan2(ratio.imag, ratio.real))

    @property
    def rout(self) -> float:
        """Resistance into the output: the cascoded NMOS side in parallel with the cascoded PMOS side."""
        nmos = (1 + self.source_g("M2") / self.gds["M1"]) / self.gds["M2"]
        pmos = (1 + self.source_g("M3") / self.gds["M4"]) / self.gds["M3"]
        return nmos * pmos / (nmos + pmos)


@dataclass(frozen=True)
class Side:
    """One side of the stack at one corner and supply: the voltage it has and what its devices need."""

    name: str
    where: str
    available: float
    drops: dict[str, float]
    margin: float

    @property
    def spare(self) -> float:
        return self.available - sum(self.drops.values())

    @property
    def fits(self) -> bool:
        return self.spare >= self.margin

    def text(self) -> str:
        parts = " + ".join(f"{name} {drop:.3f}" for name, drop in self.drops.items())
        return (f"{self.name} side at {self.where}: {self.available:.3f} V against 2/(gm/ID) of {parts} V, "
                f"{self.spare:.3f} V spare, {self.margin:g} V needed")


def least(values: list[tuple[float, str]]) -> tuple[float, str]:
    """The smallest figure with where it was found; the first of equal ones."""
    if not values:
        raise SizingError("no figure to pick the least of")
    return min(values, key=lambda item: item[0])


def greatest(values: list[tuple[float, str]]) -> tuple[float, str]:
    """The largest figure with where it was found; the first of equal ones."""
    if not values:
        raise SizingError("no figure to pick the greatest of")
    return max(values, key=lambda item: item[0])


def check_sides(sides: list[Side]) -> None:
    """Fail with the figures of every side that does not keep its margin."""
    short = [side.text() for side in sides if not side.fits]
    if short:
        raise SizingError("the stack does not fit: " + "; ".join(short))


class Gmin:
    """The sizing steps of one transconductor unit, from the spec's design inputs and the tables."""

    def __init__(self, spec: Spec, tables: Tables):
        self.spec, self.tables = spec, tables
        self.low_supply, self.high_supply = spec.pair("ranges", "supply_v")
        self.out = spec.number("stack", "output_v")
        self.header_v = spec.number("stack", "header_v")
        self.m1_v = spec.number("stack", "m1_v")
        self.m4_v = spec.number("stack", "m4_v")
        self.reference = 1e-6 * spec.number("bias", "reference_ua")
        self.reference_fingers = int(spec.number("bias", "reference_fingers"))
        if self.reference_fingers < 1:
            raise SpecError(f"spec {spec.path}: [bias] reference_fingers must be 1 or more")
        self.nominal = spec.corner("tt")
        for key in ("m1_v", "m4_v", "header_v"):
            if not 0 < spec.number("stack", key) < self.out:
                raise SpecError(f"spec {spec.path}: [stack] {key} must lie between 0 and the output's {self.out:g} V")

    @property
    def finger_current(self) -> float:
        """Each stack finger carries the reference's share of one mirror finger."""
        return self.reference / self.reference_fingers

    def voltages(self, name: str, vdd: float) -> tuple[float, float]:
        """The planned VDS and VSB of a stack device, magnitudes."""
        plan = {"M1": (self.m1_v, 0.0), "M2": (self.out - self.m1_v, self.m1_v),
                "M4": (self.m4_v, self.header_v),
                "M3": (max(vdd - self.out - self.header_v - self.m4_v, 0.05), self.header_v + self.m4_v)}
        return plan[name]

    # Widths and lengths
    def finger_width(self, name: str, length: float) -> float:
        """A stack finger's width at the spec's gm/ID at tt with the planned drops, on the finger grid."""
        vds, vsb = self.voltages(name, self.nominal.vdd)
        gm_id = self.spec.number("stack", f"{name.lower()}_gm_id")
        try:
            density = self.tables.density_at_gm_id(STACK[name], "tt", self.nominal.temp, gm_id, length, vds, vsb)
        except lut.LutError as error:
            raise SizingError(f"{name}: {error}") from None
        return up(self.finger_current / density, self.spec.number("stack", "finger_grid"))

    def half(self, sizes: dict[str, Size], corner: Corner, vdd: float) -> Half:
        """The stack of a half at the corner and supply, from the tables."""
        current = self.finger_current * sizes["M1P"].ng
        values: dict[str, dict[str, float]] = {key: {} for key in ("gm", "gm_id", "gds", "gmb", "gate", "miller", "drain",
                                                                    "source")}
        for name, kind in STACK.items():
            size = sizes[f"{name}P"]
            vds, vsb = self.voltages(name, vdd)
            try:
                vgs = self.tables.vgs_for(kind, corner.process, corner.temp, size.w, size.l, current, vds, vsb)
            except (OperatingError, lut.LutError) as error:
                raise SizingError(f"{name} at {corner.name}, {vdd:g} V: {error}") from None
            bias = self.tables.bias(kind, corner.process, corner.temp, size.w, size.l, size.ng, vgs, vds, vsb)
            table = self.tables.table(kind, corner.process)
            scale = size.w / table.width
            _, source_scale = table.junction_scale(size.ng)
            raw = {quantity: float(table.raw(quantity, size.l, vgs, vds, vsb, corner.temp)[0])
                   for quantity in ("gmb", "cgs", "cgsol", "cjs")}
            values["gm"][name], values["gds"][name], values["gmb"][name] = bias.gm, bias.gds, raw["gmb"] * scale
            values["gm_id"][name] = bias.gm_id
            values["gate"][name], values["miller"][name] = bias.cgg, bias.cgd
            values["drain"][name] = bias.cdd
            values["source"][name] = (abs(raw["cgs"]) + raw["cgsol"] + source_scale * raw["cjs"]) * scale
        # Gate capacitance with the drain side counted again at the gain to the cascode node
        ratio = {}
        for name, cascode, capacitor in (("M1", "M2", "C1P"), ("M4", "M3", "C4P")):
            gain = values["gm"][name] / (values["gm"][cascode] + values["gmb"][cascode] + values["gds"][cascode])
            values["gate"][name] += gain * values["miller"][name]
            coupling = self.mim(sizes[capacitor])
            ratio[name] = coupling / (coupling + values["gate"][name])
        node_cap = {"x1": values["drain"]["M1"] + values["source"]["M2"],
                    "x4": values["drain"]["M4"] + values["source"]["M3"]}
        return Half(corner, vdd, current, values["gm"], values["gm_id"], values["gds"], values["gmb"],
                    values["gate"], node_cap, ratio)

    def mim(self, size: Size) -> float:
        return 1e-15 * self.spec.number("coupling", "mim_ff_um2") * size.w * size.l

    def sides(self, sizes: dict[str, Size]) -> list[Side]:
        """Both sides of the stack at ss and the coldest ss corner's temperature with the low supply, and at ff
        and the hottest ff corner's temperature with the high supply."""
        slow = [corner for corner in self.spec.corners if corner.process == "ss"]
        fast = [corner for corner in self.spec.corners if corner.process == "ff"]
        if not slow or not fast:
            raise SizingError(f"limits table {self.spec.limits_path} needs ss and ff corners for the headroom checks")
        margin = self.spec.number("margins", "side_v")
        found = []
        for corner, vdd in ((min(slow, key=lambda c: c.temp), self.low_supply), (max(fast, key=lambda c: c.temp), self.high_supply)):
            half = self.half(sizes, corner, vdd)
            where = f"{corner.process}, {corner.temp:g} C, {vdd:g} V"
            drops = {name: 2 / half.gm_id[name] for name in STACK}
            found.append(Side("PMOS", where, vdd - self.out, {"M4": drops["M4"], "M3": drops["M3"]}, margin))
            found.append(Side("NMOS", where, self.out, {"M1": drops["M1"], "M2": drops["M2"]}, margin))
        return found

    # The whole unit
    def sizes(self, fingers: int, lengths: dict[str, float]) -> dict[str, Size]:
        """Every device of the unit for this many stack fingers a half and these stack lengths."""
        widths = {name: self.finger_width(name, lengths[name]) for name in STACK}
        sizes: dict[str, Size] = {}
        for name in STACK:
            for half in "PN":
                sizes[f"{name}{half}"] = Size(round(widths[name] * fingers, 4), lengths[name], fingers)
            sizes[f"{name}R"] = Size(widths[name], lengths[name], 1)
        current = self.finger_current * fingers
        bias = self.spec.section("bias")
        ua = {key: 1e-6 * self.spec.number("bias", key) for key in bias if key.endswith("_ua")}

        # Reference mirror: fingers of M1 and M2, and the NMOS sinks of the gate biases as its copies
        mirror = widths["M1"] * self.reference_fingers
        sizes["MB1"] = Size(round(mirror, 4), lengths["M1"], self.reference_fingers)
        sizes["MBC"] = Size(round(widths["M2"] * self.reference_fingers, 4), lengths["M2"], self.reference_fingers)
        for name, key in (("MN4", "vb4_ua"), ("MN3", "vc3_ua"), ("MAT", "ota_ua")):
            sizes[name] = Size(max(0.15, up(mirror * ua[key] / self.reference)), lengths["M1"], 1)

        # Gate biases: diodes of the stack's finger density, and resistors that add the planned drops
        nominal = self.nominal
        m4 = sizes["M4P"]
        vds4, vsb4 = self.voltages("M4", nominal.vdd)
        vsg4 = self.tables.vgs_for("pmos", "tt", nominal.temp, m4.w, m4.l, current, vds4, vsb4)
        sizes["MB4"] = Size(self.diode_width("pmos", vsg4 + self.header_v, ua["vb4_ua"], lengths["M4"]), lengths["M4"], 1)
        sizes["MP2"] = Size(max(0.15, up(sizes["MB4"].w * ua["vc2_ua"] / ua["vb4_ua"])), lengths["M4"], 1)
        m2, m3 = sizes["M2P"], sizes["M3P"]
        sizes["MB2"] = Size(max(0.15, up(m2.w / m2.ng * ua["vc2_ua"] / self.finger_current)), m2.l, 1)
        sizes["MB3"] = Size(max(0.15, up(m3.w / m3.ng * ua["vc3_ua"] / self.finger_current)), m3.l, 1)
        sizes["RB2"] = self.resistor(self.m1_v / ua["vc2_ua"])
        sizes["RB3"] = self.resistor(self.m4_v / ua["vc3_ua"])

        # The coupling capacitors at the kit's least side until their own step, which the gate capacitance sets
        for capacitor in ("C1P", "C1N", "C4P", "C4N"):
            sizes[capacitor] = Size(rf_gm.CMIM_SIDE_RANGE[0], rf_gm.CMIM_SIDE_RANGE[0], 1)

        # Reference divider at the output level, and the header: M0R carries the replica's current, M0 two halves'
        total = nominal.vdd / ua["divider_ua"]
        sizes["RR1"] = self.resistor(total * (1 - self.out / nominal.vdd))
        sizes["RR2"] = self.resistor(total * self.out / nominal.vdd)
        header_length = self.spec.number("stack", "header_length")
        header = self.header_finger(header_length, current / fingers)
        sizes["M0R"] = Size(header, header_length, 1)
        sizes["M0"] = Size(round(header * 2 * fingers, 4), header_length, 2 * fingers)

        # Coupling capacitors and bias resistors of each gate
        gates = self.half(sizes, nominal, nominal.vdd).gate_cap
        for name, capacitor, resistor in (("M1", "C1", "R1"), ("M4", "C4", "R4")):
            cap, res = self.coupling(gates[name], name)
            for half in "PN":
                sizes[f"{capacitor}{half}"], sizes[f"{resistor}{half}"] = cap, res

        # Devices that the spec fixes
        for name, value in self.spec.section("fixed").items():
            if name not in {row[0] for row in rf_gm.TOPOLOGY}:
                raise SpecError(f"spec {self.spec.path}: [fixed] names {name}, which rf_gm does not have")
            if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, (int, float)) for v in value)):
                raise SpecError(f"spec {self.spec.path}: [fixed] {name} must be [w, l] in um, not {value!r}")
            sizes[name] = Size(float(value[0]), float(value[1]), 1)
        missing = [row[0] for row in rf_gm.TOPOLOGY if row[0] not in sizes]
        if missing:
            raise SpecError(f"spec {self.spec.path}: [fixed] gives no sizes for {', '.join(missing)}")
        return sizes

    def diode_width(self, kind: str, volts: float, current: float, length: float) -> float:
        """The width of a diode that carries this current at this gate voltage at tt."""
        table = self.tables.table(kind, "tt")
        density = float(table.diagonal("ids", length, volts, 0.0, self.nominal.temp)[0]) / table.width
        if density <= 0:
            raise SizingError(f"a {kind} diode at {volts:.3f} V carries no current")
        return max(0.15, up(current / density))

    def resistor(self, ohms: float) -> Size:
        """An rhigh resistor of the spec's width with this resistance at tt, its length rounded up to 1 um."""
        width = self.spec.number("rhigh", "width")
        length = ohms * (width - self.spec.number("rhigh", "width_loss")) / self.spec.number("rhigh", "sheet_ohm")
        length = max(rf_gm.RHIGH_LENGTH_RANGE[0], math.ceil(length - 1e-9))
        if length > rf_gm.RHIGH_LENGTH_RANGE[1]:
            raise SizingError(f"a resistor of {ohms / 1e3:.0f} kOhm needs rhigh {length:g} um long, beyond the kit's "
                              f"{rf_gm.RHIGH_LENGTH_RANGE[1]:g} um")
        return Size(width, float(length), 1)

    def header_finger(self, length: float, current: float) -> float:
        """M0R's width: one finger that passes the replica's current at the slow, cold corner and the low supply
        with the planned header drop across it and its gate at the least level that the amplifier reaches."""
        slow = min((c for c in self.spec.corners if c.process == "ss"), key=lambda c: c.temp)
        vsg = self.low_supply - self.spec.number("bias", "header_gate_v")
        table = self.tables.table("pmos", "ss")
        density = float(table.raw("ids", length, vsg, self.header_v, 0.0, slow.temp)[0]) / table.width
        if density <= 0:
            raise SizingError(f"the header passes no current at VSG = {vsg:.3f} V, VSD = {self.header_v:g} V")
        return up(current / density, self.spec.number("stack", "finger_grid"))

    def coupling(self, gate: float, name: str) -> tuple[Size, Size]:
        """The capacitor that keeps the spec's share of the input on a gate of this capacitance, and the resistor
        that puts the coupling corner at the spec's frequency."""
        ratio = self.spec.number("coupling", "ratio")
        if not 0 < ratio < 1:
            raise SpecError(f"spec {self.spec.path}: [coupling] ratio must lie between 0 and 1")
        needed = gate * ratio / (1 - ratio)
        side = up(math.sqrt(needed / (1e-15 * self.spec.number("coupling", "mim_ff_um2"))),
                  self.spec.number("coupling", "side_grid"))
        side = max(side, rf_gm.CMIM_SIDE_RANGE[0])
        if side > rf_gm.CMIM_SIDE_RANGE[1]:
            raise SizingError(f"{name}'s coupling capacitor needs a {side:g} um side, beyond the kit's "
                              f"{rf_gm.CMIM_SIDE_RANGE[1]:g} um")
        capacitor = Size(side, side, 1)
        corner = 1e6 * self.spec.number("coupling", "corner_mhz")
        resistance = 1 / (2 * math.pi * corner * (self.mim(capacitor) + gate))
        return capacitor, self.resistor(resistance)

    def halves(self, sizes: dict[str, Size]) -> list[Half]:
        """The stack at every corner of the table and both ends of the supply range."""
        return [self.half(sizes, corner, vdd) for corner in self.spec.corners for vdd in (self.low_supply, self.high_supply)]


# Offset of the unit from the fitted mismatch
@dataclass(frozen=True)
class Term:
    """One matched pair's share of the input offset sigma."""

    devices: tuple[str, str]
    area: float
    current_sigma: float


def offset_terms(sizing: Gmin, sizes: dict[str, Size], half: Half, coefficients: dict) -> list[Term]:
    """The halves' M1 and M4 pairs as sigmas of their output current difference, in A. Each pair's threshold
    difference takes A_VT and the length's spread through the threshold's slope with length; its current factor
    takes A_beta and the length's and width's spreads, as the slicer's offset terms do."""
    terms = []
    for name in ("M1", "M4"):
        size, kind = sizes[f"{name}P"], STACK[name]
        model = rf_gm.KINDS[kind].model
        if model not in coefficients:
            raise SizingError(f"the mismatch fit has no coefficients for {model}")
        threshold, factor = pair_variances(coefficients[model], size.w, size.l, threshold_slope(sizing, half, name, size))
        terms.append(Term((f"{name}P", f"{name}N"), size.w * size.l,
                          math.sqrt(threshold * half.gm[name] ** 2 + factor * half.current ** 2)))
    return terms


def threshold_slope(sizing: Gmin, half: Half, name: str, size: Size) -> float:
    """The threshold's change with length at the device's bias, in V/um, from the table's next length up."""
    kind, corner = STACK[name], half.corner
    vds, vsb = sizing.voltages(name, half.vdd)
    vgs = sizing.tables.vgs_for(kind, corner.process, corner.temp, size.w, size.l, half.current, vds, vsb)
    longer = next((length for length in LENGTHS if length > size.l + 1e-9), None)
    if longer is None:
        return 0.0
    values = [sizing.tables.value(kind, corner.process, corner.temp, size.w, length, "vth", vgs, vds, vsb)
              for length in (size.l, longer)]
    return abs(values[1] - values[0]) / (longer - size.l)


def offset_sigma(terms: list[Term], half: Half) -> float:
    """Input offset sigma in V: the output current difference over the coupled transconductance at 100 MHz."""
    return math.sqrt(sum(term.current_sigma ** 2 for term in terms)) / half.coupled


# Confirming runs
def confirm_runs(netlist: str, corners: list[Corner], supplies: tuple[float, ...], benches: Path, folder: Path,
                 jobs: int, iref: float) -> list[confirm.Run]:
    """The gm and supply benches and the stack's headroom at each corner and supply."""
    cases = []
    for bench, wanted in (("gm", ["gm_ms", "gm_hf_ratio", "gm_phase_deg", "rout_kohm"]),
                          ("supply", ["idd_half_ua", "iout_dc_ua", "ipd_na"]),
                          ("headroom", ["m1_mv", "m2_mv", "m3_mv", "m4_mv", "header_mv", "stack_ua"])):
        for corner in corners:
            for vdd in supplies:
                deck = confirm.bench_deck(Path(benches) / f"{bench}.sp", corner, {"vdd": vdd, "iref": iref},
                                          cell="rf_gm", passives=True)
                cases.append((f"{bench}_{corner.name}_{vdd:g}", deck, wanted, corner, vdd, iref, 0.6))
    return confirm.run_all(cases, netlist, folder, jobs, cell="rf_gm")


@dataclass(frozen=True)
class Gate:
    """A confirmed figure's worst value over the runs against its bound."""

    name: str
    worst: float
    where: str
    bound: float
    upper: bool

    @property
    def met(self) -> bool:
        return self.worst <= self.bound if self.upper else self.worst >= self.bound

    def text(self) -> str:
        sense = "at most" if self.upper else "at least"
        verdict = "met" if self.met else "missed"
        return f"{self.name} {self.worst:.4g} at {self.where}, {sense} {self.bound:.4g}: {verdict}"


def gate(runs: list[confirm.Run], figure: str, bound: float, upper: bool) -> Gate:
    """The worst of one printed figure over the runs that printed it: the greatest against an upper bound, the
    least against a lower one."""
    values = [(run.figures[figure], run.label.split(",")[0] + f", {run.vdd:g} V") for run in runs if figure in run.figures]
    value, where = (greatest if upper else least)(values)
    return Gate(figure, value, where, bound, upper)


@dataclass
class Result:
    sizes: dict[str, Size]
    fingers: int
    lengths: dict[str, float]
    halves: list[Half]
    sides: list[Side]
    nominal: Half
    terms: list[Term]
    sigma: float
    supply: float
    gates: list[Gate]
    attempts: list[str]


def supply_estimate(sizing: Gmin, fingers: int) -> float:
    """vdd current of a half at tt: the stack, and half of the replica, the reference and the bias branches."""
    current = sizing.finger_current * fingers
    branches = sum(1e-6 * sizing.spec.number("bias", key) for key in sizing.spec.section("bias") if key.endswith("_ua"))
    return current + (sizing.finger_current + branches) / 2


def size(spec: Spec, lut_folder, coefficients: dict, folder, jobs: int, benches=Path("benches/rf_gm")) -> Result:
    """Size the transconductor: lengths from the output resistance, stack fingers from the transconductance at the
    worst corner, both sides of the stack checked, then the gm and supply benches confirm it in ngspice.

    A confirmed gm below its target adds a stack finger while the confirmed current has room for it.
    """
    sizing = Gmin(spec, Tables(lut_folder))
    gm_target = 1e-3 * spec.limit("gm", "min") * (1 + spec.number("margins", "gm"))
    current_bound = spec.limit("supply_current", "max") * (1 - spec.number("margins", "current"))
    rout_target = 1e3 * spec.limit("output_resistance", "min") * (1 + spec.number("margins", "rout"))
    attempts: list[str] = []

    # Lengths: the stack's length, cascodes longer while the output resistance falls short anywhere
    base = spec.number("stack", "length")
    lengths = {name: base for name in STACK}
    trial = sizing.reference_fingers * 5
    while True:
        rout, where = least([(half.rout, half.label) for half in sizing.halves(sizing.sizes(trial, lengths))])
        attempts.append(f"cascodes L = {lengths['M2']:g} um: least output resistance {rout / 1e3:.1f} kOhm at {where}, "
                        f"target {rout_target / 1e3:g} kOhm")
        print(f"suwid size: {attempts[-1]}", flush=True)
        if rout >= rout_target:
            break
        longer = next((length for length in LENGTHS if length > lengths["M2"] + 1e-9), None)
        if longer is None:
            raise SizingError(f"the output resistance reads {rout / 1e3:.1f} kOhm at {where} with the longest cascodes")
        lengths["M2"] = lengths["M3"] = longer

    # Stack fingers from the least coupled gm of one finger over the corners and supplies
    per_finger, where = least([(half.coupled / trial, half.label) for half in sizing.halves(sizing.sizes(trial, lengths))])
    fingers = max(sizing.reference_fingers, math.ceil(gm_target / per_finger - 1e-9))
    attempts.append(f"{1e6 * per_finger:.1f} uS a stack finger at {where}: {fingers} fingers for {1e3 * gm_target:.3f} mS")
    print(f"suwid size: {attempts[-1]}", flush=True)

    for attempt in range(1, 9):
        sizes = sizing.sizes(fingers, lengths)
        sides = sizing.sides(sizes)
        for side in sides:
            print(f"suwid size: {side.text()}", flush=True)
        check_sides(sides)
        netlist = rf_gm.cards(rf_gm.checked(entries(sizes)), "suwid size")
        runs = confirm_runs(netlist, list(spec.corners), (sizing.low_supply, sizing.high_supply), benches,
                            Path(folder) / "sizing" / f"attempt{attempt}", jobs, sizing.reference)
        gates = [gate(runs, "gm_ms", 1e3 * gm_target, upper=False),
                 gate(runs, "idd_half_ua", current_bound, upper=True),
                 gate(runs, "gm_hf_ratio", spec.limit("gm_flatness", "min"), upper=False),
                 gate(runs, "rout_kohm", spec.limit("output_resistance", "min"), upper=False),
                 gate(runs, "iout_dc_ua", spec.limit("output_balance", "max"), upper=True)]
        saturation = 1e3 * spec.number("margins", "saturation_v")
        gates += [gate(runs, f"{name.lower()}_mv", saturation, upper=False) for name in STACK]
        attempts.append(f"{fingers} stack fingers, {1e6 * sizing.finger_current * fingers:g} uA: "
                        + "; ".join(item.text() for item in gates))
        print(f"suwid size: {attempts[-1]}", flush=True)
        missed = [item for item in gates[1:] if not item.met]
        if missed:
            raise SizingError("the confirming runs miss: " + "; ".join(item.text() for item in missed))
        if gates[0].met:
            halves = sizing.halves(sizes)
            nominal = sizing.half(sizes, spec.corner("tt"), spec.corner("tt").vdd)
            terms = offset_terms(sizing, sizes, nominal, coefficients)
            return Result(sizes, fingers, lengths, halves, sides, nominal, terms, offset_sigma(terms, nominal),
                          supply_estimate(sizing, fingers), gates, attempts)

        # Remedy: one more stack finger while the current has room for it
        step = gates[1].worst * sizing.finger_current / supply_estimate(sizing, fingers)
        if gates[1].worst + step > current_bound:
            break
        fingers += 1
    raise SizingError(f"the gm reads {gates[0].worst:.4g} mS at {gates[0].where}, below {gates[0].bound:.4g} mS, and "
                      f"another stack finger would take the current past {current_bound:g} uA")


def entries(sizes: dict[str, Size]) -> dict[str, dict]:
    """The sizes as the [device.NAME] tables of a sizes file: w, l and ng of a transistor, w and l of a passive."""
    found = {}
    for name, kind, _, _ in rf_gm.TOPOLOGY:
        size = sizes[name]
        found[name] = {"w": size.w, "l": size.l} | ({"ng": size.ng} if kind in ("nmos", "pmos") else {})
    return found


# Outputs
HEAD = "# Written by suwid size gmin from {spec}; do not edit, size again instead\n"


def sizes_text(sizes: dict[str, Size], spec: Path) -> str:
    lines = [HEAD.format(spec=spec).rstrip(), "# RF transconductor sizes in um", ""]
    for name, values in entries(sizes).items():
        lines.append(f"[device.{name}]")
        lines += [f"{key} = {value:g}" for key, value in values.items()]
        lines.append("")
    return "\n".join(lines)


def prediction_text(result: Result, spec: Spec) -> str:
    """prediction.toml: gm and current of a half and the offset sigma, each with its corner."""
    nominal = result.nominal
    lines = [HEAD.format(spec=spec.path).rstrip(), f'spec = "{spec.path}"', f'limits = "{spec.limits_path}"', "",
             "[gm]", f'corner = "{nominal.corner.name}"', f"vdd_v = {nominal.vdd:g}",
             f"gm1_ms = {1e3 * nominal.gm['M1']:.4f}", f"gm4_ms = {1e3 * nominal.gm['M4']:.4f}",
             f"gm_ms = {1e3 * nominal.gm_total:.4f}", f"coupled_ms = {1e3 * nominal.coupled:.4f}",
             f"flatness = {nominal.flatness:.4f}", f"phase_deg = {nominal.phase:.2f}",
             f"rout_kohm = {nominal.rout / 1e3:.2f}", "",
             "[current]", f'corner = "{nominal.corner.name}"', f"vdd_v = {nominal.vdd:g}",
             f"stack_ua = {1e6 * nominal.current:.2f}", f"supply_ua = {1e6 * result.supply:.2f}", "",
             "[offset]", f'corner = "{nominal.corner.name}"', f"sigma_mv = {1e3 * result.sigma:.4f}",
             f"limit_mv = {spec.limit('offset_sigma', 'max'):g}", ""]
    for term in result.terms:
        lines += ["[[offset.term]]", f'devices = ["{term.devices[0]}", "{term.devices[1]}"]',
                  f"area_um2 = {term.area:.3f}", f"current_sigma_ua = {1e6 * term.current_sigma:.4f}", ""]
    return "\n".join(lines)


def report_text(result: Result, spec: Spec) -> str:
    """sizing.md: the steps with their numbers."""
    sizes = result.sizes
    lines = [f"# RF transconductor sizing", "",
             f"Written by suwid size gmin from {spec.path}, against the limits table {spec.limits_path}. Every "
             "figure below comes from the gm/ID tables, except the confirming runs, which are ngspice runs of the "
             "gm, supply and headroom benches on the sized schematic.", "",
             "## Steps", ""]
    lines += [f"{number}. {text}" for number, text in enumerate(result.attempts, 1)]
    lines += ["", "## Stack of a half", "",
              f"{result.fingers} fingers a device, {1e6 * result.nominal.current:g} uA.", "",
              "| device | w (um) | l (um) | fingers | gm/ID at tt (1/V) | gm at tt (mS) |", "|---|---|---|---|---|---|"]
    for name in STACK:
        size = sizes[f"{name}P"]
        lines.append(f"| {name} | {size.w:g} | {size.l:g} | {size.ng} | {result.nominal.gm_id[name]:.1f} | "
                     f"{1e3 * result.nominal.gm[name]:.3f} |")
    lines += ["", "## Both sides of the stack", ""] + [f"- {side.text()}" for side in result.sides]
    lines += ["", "## Estimates at every corner and supply end", "",
              "| corner | gm1 + gm4 (mS) | coupled gm at 100 MHz (mS) | flatness | excess phase (deg) | rout (kOhm) |",
              "|---|---|---|---|---|---|"]
    for half in result.halves:
        lines.append(f"| {half.label} | {1e3 * half.gm_total:.3f} | {1e3 * half.coupled:.3f} | {half.flatness:.3f} | "
                     f"{half.phase:.1f} | {half.rout / 1e3:.1f} |")
    lines += ["", "The flatness and phase estimates count the two cascode-node poles and the coupling ratios only; the "
              "confirming runs judge the flatness.", "",
              "## Confirming runs", ""] + [f"- {item.text()}" for item in result.gates]
    lines += ["", "## Offset", "",
              f"Input offset sigma at tt: {1e3 * result.sigma:.3f} mV (limit {spec.limit('offset_sigma', 'max'):g} mV, a "
              "stretch row): the sigma of the two halves' output current difference over the coupled gm at 100 MHz.", "",
              "| pair | area (um2) | current difference sigma (uA) |", "|---|---|---|"]
    lines += [f"| {term.devices[0]}, {term.devices[1]} | {term.area:.2f} | {1e6 * term.current_sigma:.3f} |"
              for term in result.terms]
    return "\n".join(lines) + "\n"


def write(result: Result, spec: Spec, folder: Path) -> list[Path]:
    """Write sizes.toml, rf_gm.spice, rf_gm_hdl21.py, prediction.toml and sizing.md into the folder."""
    from .. import emit
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = folder / "sizes.toml"
    sizes.write_text(sizes_text(result.sizes, spec.path))
    devices = rf_gm.devices(sizes)
    written = [sizes, rf_gm.write_netlist(sizes, folder), emit.write_hdl21(devices, folder, sizes.name, emit.RF_GM)]
    for name, text in (("prediction.toml", prediction_text(result, spec)), ("sizing.md", report_text(result, spec))):
        (folder / name).write_text(text)
        written.append(folder / name)
    return written
