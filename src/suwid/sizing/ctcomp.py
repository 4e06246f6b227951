# Clockless comparator sizing

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import lut, slicer
from . import confirm
from .devices import Bias, OperatingError, Tables
from .spec import Corner, Spec, SpecError

# Offset bench conditions of the binding offset row
OFFSET_VCM = 0.6

# Matched halves, by the device whose operating point stands for both
PARTNERS = {"M1A": "M1B", "M1LA": "M1LB", "M2A": "M2B", "M2LA": "M2LB", "M2XA": "M2XB", "M2KA": "M2KB",
            "M3A": "M3B", "M3PA": "M3PB"}

# Passes of the sizing and of its searches
ITERATIONS = 60

# Remedies of an A1 tail that misses its margin, tried in order: the pair's length as a multiple of the length
# that its offset needs, at the same width, then a rise of its gm/ID in 1/V. In the kit's tables at ss and -40 C a
# longer pair has the lower threshold (5 mV more tail for 1.3 times the length at 12 uA and 1.14 V), and a wider
# pair at one current runs deeper in weak inversion; a shorter pair of the same area gains under 1 mV there.
PAIR_REMEDIES = ((1.0, 0.0), (1.3, 0.0), (1.6, 0.0), (1.6, 3.0), (1.6, 6.0))


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    ng: int = 1


@dataclass(frozen=True)
class Condition:
    """A corner with the supply, reference and input common mode that it runs at."""

    corner: Corner
    vdd: float
    iref: float
    vcm: float

    @property
    def label(self) -> str:
        return (f"{self.corner.name}, {self.vdd:g} V, {1e6 * self.iref:g} uA, vcm {self.vcm:g} V")


def preferred(value: float) -> float:
    """Round a width or length to the design grid: 0.1 um at 1 um and above, 0.01 um below."""
    grid = 0.1 if value >= 0.995 else 0.01
    return round(round(value / grid) * grid, 2)


@dataclass
class Balance:
    """Node voltages, branch currents and device operating points of the slicer with zero input."""

    condition: Condition
    nodes: dict[str, float] = field(default_factory=dict)
    currents: dict[str, float] = field(default_factory=dict)
    devices: dict[str, Bias] = field(default_factory=dict)

    @property
    def supply(self) -> float:
        """Current from the supply with the reference, both output states alike."""
        return sum(self.currents[name] for name in ("ref", "a1", "a2", "sinks", "se", "cs"))


class Slicer:
    """One sizing of the slicer with the tables it was taken from."""

    def __init__(self, spec: Spec, tables: Tables, sizes: dict[str, Size]):
        self.spec = spec
        self.tables = tables
        self.sizes = sizes

    # Device access
    def bias(self, name: str, condition: Condition, vgs: float, vds: float, vsb: float = 0.0) -> Bias:
        size = self.sizes[name]
        kind = self.kind(name)
        corner = condition.corner
        return self.tables.bias(kind, corner.process, corner.temp, size.w, size.l, size.ng, vgs, max(vds, 0.0), vsb)

    def value(self, name: str, condition: Condition, quantity: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
        size = self.sizes[name]
        corner = condition.corner
        return self.tables.value(self.kind(name), corner.process, corner.temp, size.w, size.l, quantity, vgs, vds, vsb)

    def vgs(self, name: str, condition: Condition, current: float, vds: float | None = None, vsb: float = 0.0,
            width: float | None = None) -> float:
        """Gate voltage for a current; vds None is a diode."""
        size = self.sizes[name]
        corner = condition.corner
        width = width or size.w
        return self.tables.vgs_for(self.kind(name), corner.process, corner.temp, width, size.l, current,
                                   None if vds is None else max(vds, 0.0), vsb)

    @staticmethod
    def kind(name: str) -> str:
        return next(row[1] for row in slicer.TOPOLOGY if row[0] == name)

    def drop(self, name: str, condition: Condition, current: float, source: float) -> float:
        """Voltage across an enabled switch at this current, from its channel conductance at VDS = 0."""
        # The tables stop at 1.2 V of gate drive, which understates a switch's conductance at a 1.26 V supply
        gate = min(condition.vdd - source, self.tables.table(self.kind(name), condition.corner.process).axes["vgs"][-1])
        conductance = self.value(name, condition, "gds", gate, 0.0, source)
        if conductance <= 0:
            raise SizingError(f"switch {name} does not conduct at {condition.label}")
        return current / conductance

    def copy(self, name: str, condition: Condition, gate: float, vds: float) -> float:
        """Current of a mirror device at the bias gate voltage and its drain voltage."""
        if vds <= 0:
            raise SizingError(f"mirror device {name} has no drain voltage at {condition.label}")
        return self.value(name, condition, "ids", gate, vds)

    # Balance with zero input
    def stage(self, condition: Condition, gate: float, names: tuple[str, str, str, str], vin: float,
              extra: float = 0.0, width: float | None = None) -> tuple[float, float, float, float]:
        """Tail voltage, inner tail node, tail current and output of one diode-loaded pair with zero input.

        The tail is found by bisection where the current that the pair passes at its gate drive equals the
        current that the mirror device copies at its drain voltage, so a stage whose tail runs short of
        headroom is solved with the reduced current it really has.
        """
        pair, load, source, switch = names
        vdd = condition.vdd

        def copied(tail: float) -> tuple[float, float]:
            current, inner = 0.0, tail
            for _ in range(4):
                inner = tail - (self.drop(switch, condition, current, 0.0) if current > 0 else 0.0)
                if inner <= 0:
                    return 0.0, 0.0
                current = self.copy(source, condition, gate, inner)
            return current, inner

        def output(current: float) -> float:
            return vdd - self.vgs(load, condition, current / 2 + extra, width=width)

        def excess(tail: float) -> float:
            current, _ = copied(tail)
            if current <= 0:
                return 1.0
            passed = 2 * self.value(pair, condition, "ids", vin - tail, max(output(current) - tail, 0.0), tail)
            return passed - current

        low, high = 1e-3, vin - 0.02
        if excess(high) > 0:
            raise SizingError(f"{pair}'s pair passes more than its tail copies even at a tail of {high:.3f} V "
                              f"at {condition.label}")
        if excess(low) < 0:
            raise SizingError(f"{pair}'s tail has no headroom at {condition.label}")
        for _ in range(26):
            middle = (low + high) / 2
            low, high = (middle, high) if excess(middle) > 0 else (low, middle)
        tail = (low + high) / 2
        current, inner = copied(tail)
        return tail, inner, current, output(current)

    def balance(self, condition: Condition) -> Balance:
        result = Balance(condition)
        vdd, vcm = condition.vdd, condition.vcm
        nodes, currents, devices = result.nodes, result.currents, result.devices
        try:
            gate = self.vgs("MB", condition, condition.iref)
            nodes["ibias"] = gate
            currents["ref"] = condition.iref
            devices["MB"] = self.bias("MB", condition, gate, gate)

            # A1: tail, pair and diode loads
            tail, inner, current, output = self.stage(condition, gate, ("M1A", "M1LA", "M1T", "M1S"), vcm)
            nodes.update(tail1=tail, t1=inner, o1=output)
            currents["a1"] = current
            devices["M1A"] = self.bias("M1A", condition, vcm - tail, output - tail, tail)
            devices["M1LA"] = self.bias("M1LA", condition, vdd - output, vdd - output)
            devices["M1T"] = self.bias("M1T", condition, gate, inner)

            # A2: tail, pair, diode with cross pair, keep-alive sinks at the output they settle to
            sink = condition.iref * self.ratio("M2KA")
            loads = self.sizes["M2LA"].w + self.sizes["M2XA"].w
            for _ in range(3):
                tail, inner, current, output = self.stage(condition, gate, ("M2A", "M2LA", "M2T", "M2S"), nodes["o1"],
                                                          sink, loads)
                sink_node = self.drop("M2KS", condition, 2 * sink, 0.0)
                sink = self.copy("M2KA", condition, gate, output - sink_node)
            nodes.update(tail2=tail, t2=inner, o2=output, tk=sink_node)
            currents.update(a2=current, sinks=2 * sink)
            load = vdd - output
            devices["M2A"] = self.bias("M2A", condition, nodes["o1"] - tail, output - tail, tail)
            devices["M2LA"] = self.bias("M2LA", condition, load, load)
            devices["M2XA"] = self.bias("M2XA", condition, load, load)
            devices["M2KA"] = self.bias("M2KA", condition, gate, output - sink_node, 0.0)
            devices["M2T"] = self.bias("M2T", condition, gate, inner)

            # Single-ended stage: tail, pair, mirror
            tail, inner, current, output = self.stage(condition, gate, ("M3A", "M3PA", "M3T", "M3S"), nodes["o2"])
            nodes.update(tail3=tail, t3=inner, m3=output, x3=output)
            currents["se"] = current
            devices["M3A"] = self.bias("M3A", condition, nodes["o2"] - tail, output - tail, tail)
            devices["M3PA"] = self.bias("M3PA", condition, vdd - output, vdd - output)
            devices["M3T"] = self.bias("M3T", condition, gate, inner)

            # Common-source stage at its trip point, x4 at mid-rail
            middle = vdd / 2
            current = condition.iref * self.ratio("M4N")
            for _ in range(4):
                inner = self.drop("M4S", condition, current, 0.0)
                current = self.copy("M4N", condition, gate, middle - inner)
            currents["cs"] = current
            trip = self.vgs("M4P", condition, current, middle)
            nodes.update(x4=middle, t4=inner, x3_trip=vdd - trip)
            devices["M4P"] = self.bias("M4P", condition, trip, middle)
            devices["M4N"] = self.bias("M4N", condition, gate, middle - inner)
        except (OperatingError, lut.LutError) as error:
            raise SizingError(f"{condition.label}: {error}") from None
        return result

    def ratio(self, name: str) -> float:
        """A mirror device's copy ratio of the reference, by width at the diode's length."""
        device, diode = self.sizes[name], self.sizes["MB"]
        if abs(device.l - diode.l) > 1e-9:
            raise SizingError(f"mirror device {name} has L = {device.l:g} um, not the diode's {diode.l:g} um")
        return device.w / diode.w

    # Small-signal gain at balance
    def gains(self, found: Balance) -> dict[str, float]:
        """Each stage's gain at the trip point; the NOR gate is taken as an inverter of its input pair."""
        devices = found.devices
        pair, load = devices["M1A"], devices["M1LA"]
        a1 = pair.gm / (load.gm + pair.gds + load.gds)
        pair, diode, cross, sink = devices["M2A"], devices["M2LA"], devices["M2XA"], devices["M2KA"]
        a2 = pair.gm / (diode.gm - cross.gm + pair.gds + diode.gds + cross.gds + sink.gds)
        pair, mirror = devices["M3A"], devices["M3PA"]
        se = pair.gm / (pair.gds + mirror.gds)
        upper, lower = devices["M4P"], devices["M4N"]
        cs = upper.gm / (upper.gds + lower.gds)
        condition = found.condition
        inverter = self.inverter_gain("MIN", "MIP", condition)
        nor = self.inverter_gain("MRN1", "MRP2", condition)
        return {"a1": a1, "a2": a2, "se": se, "cs": cs, "inverter": inverter, "nor": nor}

    def switching(self, lower: str, upper: str, condition: Condition, output: float | None = None) -> float:
        """An inverter's switching level: the input at which both devices carry the same current."""
        vdd = condition.vdd
        output = vdd / 2 if output is None else output
        corner = condition.corner
        inputs = np.linspace(0.05, min(vdd, 1.2) - 0.05, 241)
        down = [self.sizes[lower], self.kind(lower)]
        up = [self.sizes[upper], self.kind(upper)]
        sinking = self.tables.currents(down[1], corner.process, corner.temp, down[0].w, down[0].l, inputs, output)
        sourcing = self.tables.currents(up[1], corner.process, corner.temp, up[0].w, up[0].l,
                                        np.minimum(vdd - inputs, 1.2), vdd - output)
        gap = np.log(np.maximum(sinking, 1e-30)) - np.log(np.maximum(sourcing, 1e-30))
        change = np.flatnonzero(np.diff(np.sign(gap)))
        if not len(change):
            raise SizingError(f"{lower} and {upper} have no switching level at {condition.label}")
        index = int(change[0])
        return float(inputs[index] - gap[index] * (inputs[index + 1] - inputs[index]) / (gap[index + 1] - gap[index]))

    def inverter_gain(self, lower: str, upper: str, condition: Condition) -> float:
        vdd = condition.vdd
        level = self.switching(lower, upper, condition)
        down = self.bias(lower, condition, level, vdd / 2)
        up = self.bias(upper, condition, vdd - level, vdd / 2)
        return (down.gm + up.gm) / (down.gds + up.gds)

    # Offset referred to the input
    def length_slope(self, name: str, found: Balance) -> float:
        """dVT/dL of a device at its bias, in V/um, from the tables' threshold over length."""
        size, bias, corner = self.sizes[name], found.devices[name], found.condition.corner
        return threshold_slope(self.tables, self.kind(name), corner.process, corner.temp, size.w, size.l,
                               bias.vgs, bias.vds, bias.vsb)

    def offset_terms(self, found: Balance, coefficients: dict) -> list["Term"]:
        """Each matched pair's share of the input offset sigma, from the fitted coefficients."""
        gains = self.gains(found)
        devices = found.devices
        a1, a2, se = gains["a1"], gains["a2"], gains["se"]
        first, second, third = devices["M1A"].gm, devices["M2A"].gm, devices["M3A"].gm
        entries = (("A1 pair", "M1A", first, 1.0), ("A1 loads", "M1LA", first, 1.0),
                   ("A2 pair", "M2A", second, a1), ("A2 diodes", "M2LA", second, a1),
                   ("A2 cross pair", "M2XA", second, a1), ("A2 sinks", "M2KA", second, a1),
                   ("single-ended pair", "M3A", third, a1 * a2), ("single-ended mirror", "M3PA", third, a1 * a2))
        terms = [self.term(label, name, found, coefficients, reference, ahead) for label, name, reference, ahead in entries]

        # M4P against M3PB sets where x3 trips the common-source stage; they are not drawn as a pair
        single = [self.term("", name, found, coefficients, 1.0, 1.0).device_sigma / math.sqrt(2) for name in ("M4P", "M3PA")]
        sigma = math.hypot(*single) / (a1 * a2 * se)
        terms.append(Term("common-source against mirror", ("M4P", "M3PB"), self.sizes["M4P"].w * self.sizes["M4P"].l,
                          math.hypot(*single), sigma))
        return terms

    def term(self, label: str, name: str, found: Balance, coefficients: dict, reference: float, ahead: float) -> "Term":
        size, bias = self.sizes[name], found.devices[name]
        kind = slicer.MODELS[self.kind(name)]
        if kind not in coefficients:
            raise SizingError(f"the mismatch fit has no coefficients for {kind}")
        area = size.w * size.l
        threshold, factor = pair_variances(coefficients[kind], size.w, size.l, self.length_slope(name, found))
        device_sigma = math.sqrt(threshold + factor / bias.gm_id ** 2)
        sigma = math.sqrt(threshold * bias.gm ** 2 + factor * bias.ids ** 2) / reference / ahead
        return Term(label, (name, PARTNERS.get(name, name)), area, device_sigma, sigma)


    # Levels of each stage against the next stage's switching level
    def vds_for(self, name: str, condition: Condition, vgs: float, current: float, vsb: float = 0.0) -> float:
        """Drain voltage at which a device with this gate voltage carries the current; past its saturated
        current it never does, and the result is the table's last drain voltage."""
        table = self.tables.table(self.kind(name), condition.corner.process)
        drains = table.axes["vds"]
        currents = np.array([self.value(name, condition, "ids", min(vgs, 1.2), float(drain), vsb) for drain in drains])
        if current >= currents.max():
            return float(drains[-1])
        index = int(np.flatnonzero(currents >= current)[0])
        if index == 0:
            return 0.0
        share = (current - currents[index - 1]) / (currents[index] - currents[index - 1])
        return float(drains[index - 1] + share * (drains[index] - drains[index - 1]))

    def split(self, name: str, condition: Condition, tail: float, drive: float, vds: float, vsb: float) -> float:
        """The share of a pair's tail current that moves to one side for a differential input."""
        low, high = 0.0, 1.0
        for _ in range(40):
            share = (low + high) / 2
            more = self.vgs(name, condition, tail * (1 + share) / 2, vds, vsb)
            try:
                less = self.vgs(name, condition, tail * (1 - share) / 2, vds, vsb)
            except OperatingError:
                # Below the table's least current the off side needs more drive than any step gives
                less = -math.inf
            low, high = (share, high) if more - less < drive else (low, share)
        return (low + high) / 2

    def levels(self, found: Balance, margins: dict[str, float]) -> list["Level"]:
        """Each stage's output range against the level that the next stage needs, at one condition."""
        condition, nodes, currents = found.condition, found.nodes, found.currents
        vdd, rows = condition.vdd, []
        rows.append(Level("A1 tail", condition.label, nodes["tail1"], margins["tail"]))
        rows.append(Level("A2 tail, from A1's output", condition.label, nodes["tail2"], margins["level"]))
        rows.append(Level("single-ended tail, from A2's output", condition.label, nodes["tail3"], margins["level"]))

        # A2 fully switched: the high side keeps only its sink current, the low side the tail as well
        sink = currents["sinks"] / 2
        high = vdd - self.vgs("M2LA", condition, sink)
        tail = high - self.vgs("M3B", condition, currents["se"], 0.05, max(high - 0.6, 0.0))
        for _ in range(4):
            tail = high - self.vgs("M3B", condition, currents["se"], 0.05, max(tail, 0.0))
        trip = nodes["x3_trip"]
        rows.append(Level("x3 low against M4P's switching level", condition.label, trip - tail, margins["level"]))
        rows.append(Level("x3 high against M4P's switching level", condition.label, vdd - trip, margins["level"]))

        # Common-source stage: x4 high with x3 at its low level, against the inverter's switching level
        drop = self.vds_for("M4P", condition, vdd - tail, currents["cs"])
        inverter = self.switching("MIN", "MIP", condition)
        rows.append(Level("x4 high against the inverter's switching level", condition.label,
                          vdd - drop - inverter, margins["level"]))
        rows.append(Level("x4 low against the inverter's switching level", condition.label, inverter, margins["level"]))
        return rows

    # Delay estimate from the saturated state
    def capacitances(self, found: Balance, wiring: dict[str, float], load: float) -> dict[str, float]:
        devices, gains = found.devices, self.gains(found)
        condition = found.condition
        vdd = condition.vdd

        def logic(name: str, vgs: float, vds: float) -> Bias:
            return self.bias(name, condition, min(vgs, 1.2), vds)

        inverter_n, inverter_p = logic("MIN", vdd / 2, vdd / 2), logic("MIP", vdd / 2, vdd / 2)
        nor_n, nor_p = logic("MRN1", vdd / 2, vdd / 2), logic("MRP2", vdd / 2, vdd / 2)
        pull_down = logic("M4D", 0.0, vdd / 2)
        pull_up = logic("M3UB", 0.0, vdd / 2)
        dummy = self.bias("M1DA", condition, 0.0, devices["M1A"].vds, devices["M1A"].vsb)
        first, load1, second = devices["M1A"], devices["M1LA"], devices["M2A"]
        diode, cross, sink = devices["M2LA"], devices["M2XA"], devices["M2KA"]
        third, mirror, upper, lower = devices["M3A"], devices["M3PA"], devices["M4P"], devices["M4N"]
        return {
            "o1": first.cdd + load1.cgg + load1.cdd + second.cgg + gains["a2"] * second.cgd + dummy.cdd + wiring["o1"],
            "o2": second.cdd + diode.cgg + diode.cdd + cross.cgg + cross.cdd + sink.cdd + third.cgg
                  + gains["se"] * third.cgd + wiring["o2"],
            "m3": third.cdd + 2 * mirror.cgg + mirror.cdd + pull_up.cdd + wiring["m3"],
            "x3": third.cdd + mirror.cdd + upper.cgg + gains["cs"] * upper.cgd + pull_up.cdd + wiring["x3"],
            "x4": upper.cdd + lower.cdd + pull_down.cdd + inverter_n.cgg + inverter_p.cgg + wiring["x4"],
            "x5": inverter_n.cdd + inverter_p.cdd + nor_n.cgg + nor_p.cgg + wiring["x5"],
            "out": load + nor_n.cdd + 2 * nor_p.cdd + wiring["out"]}

    def delay(self, found: Balance, wiring: dict[str, float], load: float, step: float = 0.1,
              overdrive: float = 0.01) -> dict[str, float]:
        """Rising and falling delay from a step of 'step' beyond the trip point to 'overdrive' past it.

        The two preamplifiers recover from their saturated outputs with their own time constants toward
        their small-signal outputs; the later stages slew their nodes with the current that the stage
        before leaves them; the logic slews its nodes with its devices' currents at half the supply.
        """
        condition, devices, nodes, currents = found.condition, found.devices, found.nodes, found.currents
        vdd = condition.vdd
        gains, caps = self.gains(found), self.capacitances(found, wiring, load)
        parts = {}

        # A1: saturated by the step, recovering toward its small-signal output
        first, load1 = devices["M1A"], devices["M1LA"]
        share = self.split("M1A", condition, currents["a1"], step, first.vds, first.vsb)
        half = currents["a1"] / 2
        saturated = (self.vgs("M1LA", condition, half * (1 + share)) - self.vgs("M1LA", condition, half * (1 - share)))
        final = gains["a1"] * overdrive
        parts["a1"] = caps["o1"] / (load1.gm + first.gds + load1.gds) * math.log((saturated + final) / final)

        # A2: saturated by A1, recovering the same way
        second, diode, cross = devices["M2A"], devices["M2LA"], devices["M2XA"]
        share = self.split("M2A", condition, currents["a2"], saturated, second.vds, second.vsb)
        half, sink = currents["a2"] / 2, currents["sinks"] / 2
        loads = self.sizes["M2LA"].w + self.sizes["M2XA"].w
        switched = (self.vgs("M2LA", condition, half * (1 + share) + sink, width=loads)
                    - self.vgs("M2LA", condition, half * (1 - share) + sink, width=loads))
        final = min(gains["a2"] * final, switched)
        conductance = diode.gm - cross.gm + second.gds + diode.gds + cross.gds + devices["M2KA"].gds
        parts["a2"] = caps["o2"] / conductance * math.log((switched + final) / final)

        # Single-ended stage: x3 slews with the share of its tail that A2's output moves, after its mirror
        third, mirror = devices["M3A"], devices["M3PA"]
        share = self.split("M3A", condition, currents["se"], final, third.vds, third.vsb)
        moved = currents["se"] * share
        trip = nodes["x3_trip"]
        low = nodes["tail3"]
        parts["mirror"] = caps["m3"] / mirror.gm
        parts["se_rise"] = caps["x3"] * (vdd - trip) / moved
        parts["se_fall"] = caps["x3"] * (trip - low) / moved

        # Common-source stage: x4 slews to the inverter's level with M4P's excess over its load, or the load's
        inverter = self.switching("MIN", "MIP", condition)
        upper = self.value("M4P", condition, "ids", min(vdd - (trip + low) / 2, 1.2), vdd / 2)
        parts["cs_rise"] = caps["x4"] * inverter / max(upper - currents["cs"], 1e-9)
        parts["cs_fall"] = caps["x4"] * (vdd - inverter) / currents["cs"]

        # Logic: each node slews half the supply with its device's current
        def drive(name: str) -> float:
            return self.value(name, condition, "ids", min(vdd, 1.2), vdd / 2)

        parts["logic_rise"] = caps["x5"] * vdd / 2 / drive("MIN") + caps["out"] * vdd / 2 / (drive("MRP2") / 2)
        parts["logic_fall"] = caps["x5"] * vdd / 2 / drive("MIP") + caps["out"] * vdd / 2 / drive("MRN1")
        common = parts["a1"] + parts["a2"] + parts["mirror"]
        rise = common + parts["se_rise"] + parts["cs_rise"] + parts["logic_rise"]
        fall = common + parts["se_fall"] + parts["cs_fall"] + parts["logic_fall"]
        return {"rise": rise, "fall": fall, **parts}


def threshold_slope(tables: Tables, kind: str, process: str, temp: float, width: float, length: float, vgs: float,
                    vds: float, vsb: float = 0.0) -> float:
    """dVT/dL of a device at one bias, in V/um, from the tables' threshold at 5% either side of its length."""
    lengths = tables.table(kind, process).axes["l"]
    shorter, longer = max(length / 1.05, lengths[0]), min(length * 1.05, lengths[-1])
    values = [tables.value(kind, process, temp, width, each, "vth", vgs, vds, vsb) for each in (shorter, longer)]
    return (values[1] - values[0]) / (longer - shorter)


def pair_variances(fitted: dict, width: float, length: float, slope: float) -> tuple[float, float]:
    """The variances of a matched pair's threshold difference (V^2) and relative current-factor difference from
    the fitted coefficients: A_VT and the length's spread through the threshold's slope with length (V/um), then
    A_beta and the length's and width's spreads. Sizes in um."""
    area = width * length
    a_vt, a_beta = 1e-3 * fitted["a_vt_mv_um"], 1e-2 * fitted["a_beta_pct_um"]
    sigma_l, sigma_w = 1e-3 * fitted["sigma_l_nm"], 1e-3 * fitted["sigma_w_nm"]
    threshold = a_vt ** 2 / area + 2 * (sigma_l * slope) ** 2
    factor = a_beta ** 2 / area + 2 * (sigma_l / length) ** 2 + 2 * (sigma_w / width) ** 2
    return threshold, factor


@dataclass(frozen=True)
class Level:
    """One level check: the room that a node leaves, against the margin it must keep."""

    name: str
    condition: str
    room: float
    margin: float

    @property
    def met(self) -> bool:
        return self.room >= self.margin


@dataclass(frozen=True)
class Term:
    """One pair's offset: its own gate-referred sigma and its share at the slicer's input, in V."""

    label: str
    devices: tuple[str, str]
    area: float
    device_sigma: float
    sigma: float


def total(terms: list[Term]) -> float:
    return math.sqrt(sum(term.sigma ** 2 for term in terms))


def up(value: float, grid: float = 0.01) -> float:
    """Round up to the grid, so that an area or a width is never less than asked for."""
    return round(math.ceil(value / grid - 1e-9) * grid, 2)


class Sizer:
    """The sizing steps of the ctcomp topology for one spec file."""

    def __init__(self, spec: Spec, tables: Tables, coefficients: dict):
        self.spec = spec
        self.tables = tables
        self.coefficients = coefficients
        vdd = spec.corner("tt").vdd
        self.nominal = Condition(spec.corner("tt"), vdd, 1e-6 * spec.number("bias", "reference_ua"), OFFSET_VCM)
        self.offset_target = spec.limit("offset_sigma", "max") * 1e-3 * (1 - spec.number("margins", "offset"))
        self.remedy = 0

    @property
    def pair_gm_id(self) -> float:
        return self.spec.number("a1", "pair_gm_id") + PAIR_REMEDIES[self.remedy][1]

    @property
    def length_share(self) -> float:
        return PAIR_REMEDIES[self.remedy][0]

    def remedy_text(self) -> str:
        return f"A1 pair at {self.length_share:g} times its length and gm/ID {self.pair_gm_id:g} /V"

    def note(self, text: str) -> None:
        print(f"suwid size: {text}", flush=True)

    # Fixed parts: mirror, switches, pull-ups and logic
    def fixed(self, units: dict[str, int]) -> dict[str, Size]:
        spec = self.spec
        unit_w, unit_l = spec.number("bias", "unit_width"), spec.number("bias", "unit_length")
        unit_current = spec.number("bias", "unit_ua")
        reference = spec.number("bias", "reference_ua")
        sizes = {}
        for name, count in (("MB", reference / unit_current), ("M1T", units["a1"]), ("M2T", units["a2"]),
                            ("M3T", units["se"]), ("M4N", units["cs"])):
            if abs(count - round(count)) > 1e-9 or round(count) < 1:
                raise SizingError(f"{name} must be a whole number of unit fingers, not {count:g}")
            sizes[name] = Size(round(unit_w * round(count), 2), unit_l, int(round(count)))
        sink = spec.number("bias", "sink_ua") / unit_current * unit_w
        sizes["M2KA"] = sizes["M2KB"] = Size(up(sink), unit_l)

        # Switches sized for their drop at full current, at the slow cold corner and the low supply
        low_supply, high_reference = spec.pair("ranges", "supply_v")[0], spec.pair("ranges", "reference_ua")[1]
        corner = min((c for c in spec.corners if c.process == "ss"), key=lambda c: c.temp, default=None)
        if corner is None:
            raise SizingError(f"limits table {spec.limits_path} has no ss corner to size the switches at")
        length, drop, grid = (spec.number("switches", key) for key in ("length", "drop_v", "grid"))
        per_unit = high_reference / reference * unit_current * 1e-6
        gate = min(low_supply, 1.2)
        for name, count in (("M1S", units["a1"]), ("M2S", units["a2"]), ("M3S", units["se"]), ("M4S", units["cs"]),
                            ("M2KS", 2 * sink / unit_w / unit_current)):
            conductance = self.tables.value("nmos", corner.process, corner.temp, 1.0, length, "gds", gate, 0.0)
            width = max(grid, up(count * per_unit / (drop * conductance), grid))
            sizes[name] = Size(width, length)

        # Fixed sizes of the pull-ups, the pull-down and the logic
        for name, entry in spec.section("fixed").items():
            if name not in {row[0] for row in slicer.TOPOLOGY}:
                raise SpecError(f"spec {spec.path}: [fixed] names {name!r}, which the slicer does not have")
            if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(v, (int, float)) for v in entry)):
                raise SpecError(f"spec {spec.path}: [fixed] {name} must be [w, l] in um, not {entry!r}")
            sizes[name] = Size(float(entry[0]), float(entry[1]))
        return sizes

    def units(self) -> dict[str, int]:
        found = {}
        for stage in ("a1", "a2", "se", "cs"):
            value = self.spec.number("bias", f"{stage}_units")
            if value != int(value) or value < 1:
                raise SpecError(f"spec {self.spec.path}: [bias] {stage}_units must be a whole number of unit fingers")
            found[stage] = int(value)
        return found

    def width_at(self, kind: str, gm_id: float, length: float, current: float, vds: float, vsb: float) -> float:
        """Width that carries the current at this gm/ID, from the typical table at 27 C."""
        corner = self.nominal.corner
        try:
            density = self.tables.density_at_gm_id(kind, corner.process, corner.temp, gm_id, length,
                                                   min(max(vds, 0.05), 1.2), min(vsb, 0.9))
        except (ValueError, OperatingError) as error:
            raise SizingError(str(error)) from None
        return current / density

    def derive(self, units: dict[str, int], cross_cap: float = 1.0) -> dict[str, Size]:
        """Sizes from the design inputs, repeated on the balance that they give until they settle.

        The passes run off the grid, because rounding makes them cycle; the settled sizes are then rounded
        once, and the pair's length is taken up until the rounded slicer meets the offset target.
        """
        spec = self.spec
        condition = self.nominal
        scale = condition.iref / (1e-6 * spec.number("bias", "reference_ua"))
        unit_current = 1e-6 * spec.number("bias", "unit_ua") * scale
        state = {"branch": {stage: units[stage] * unit_current / 2 for stage in ("a1", "a2", "se")},
                 "sink": 1e-6 * spec.number("bias", "sink_ua") * scale, "ratio": 0.0, "found": None,
                 "voltages": {"M1A": (0.25, 0.3), "M1LA": (0.6, 0.0), "M2A": (0.35, 0.25), "M2LA": (0.6, 0.0),
                              "M3A": (0.35, 0.2), "M3PA": (0.6, 0.0)},
                 "area": spec.number("a1", "pair_area_start")}

        # Settle off the grid, then again with the pair's finger count frozen to a whole even number
        sizes = self.settled(units, state, cross_cap)
        state["fingers"] = max(2, 2 * round(sizes["M1A"].w / (2 * spec.number("a1", "pair_finger"))))
        self.settled(units, state, cross_cap)

        # Round once
        sizes = self.pass_sizes(units, state, cross_cap, snap=True)

        # Lengthen the pair until the rounded slicer meets the offset target
        for _ in range(ITERATIONS):
            sizer = Slicer(spec, self.tables, sizes)
            terms = sizer.offset_terms(sizer.balance(condition), self.coefficients)
            if total(terms) <= self.offset_target:
                self.ratio = min(state["ratio"], cross_cap)
                return sizes
            longer = replace(sizes["M1A"], l=round(sizes["M1A"].l + 0.01, 2))
            dummy = replace(sizes["M1DA"], l=longer.l)
            sizes.update(M1A=longer, M1B=longer, M1DA=dummy, M1DB=dummy)
        later = math.sqrt(sum(term.sigma ** 2 for term in terms[1:]))
        raise SizingError(f"the rounded pair, lengthened to {sizes['M1A'].w:g}/{sizes['M1A'].l:g} um, gives "
                          f"{1e3 * total(terms):.3f} mV against the offset target of {1e3 * self.offset_target:.3f} mV; "
                          f"the later stages give {1e3 * later:.3f} mV of it after rounding, so more gain ahead of them "
                          "is needed")

    def settled(self, units: dict[str, int], state: dict, cross_cap: float) -> dict[str, Size]:
        """Repeat the sizing rules off the grid until no size moves by more than 0.1%."""
        sizes = None
        for _ in range(ITERATIONS):
            previous = sizes
            sizes = self.pass_sizes(units, state, cross_cap, snap=False)
            self.settle(sizes, state)
            if previous and all(abs(sizes[name].w - previous[name].w) <= 1e-3 * sizes[name].w
                                and abs(sizes[name].l - previous[name].l) <= 1e-3 * sizes[name].l for name in sizes):
                break
        else:
            raise SizingError(f"the sizes did not settle in {ITERATIONS} passes")
        if state["missed"]:
            raise state["missed"]
        return sizes

    def pass_sizes(self, units: dict[str, int], state: dict, cross_cap: float, snap: bool) -> dict[str, Size]:
        """One pass of the sizing rules on the currents and voltages of the last balance."""
        spec = self.spec
        grid = preferred if snap else (lambda value: value)
        sizes = self.fixed(units)
        branch, voltages, found = state["branch"], state["voltages"], state["found"]

        # A1 pair: the shape whose width gives the gm/ID and whose area meets the offset budget
        sizes.update(self.pair(state["area"], branch["a1"], voltages["M1A"], state.get("fingers"), snap))

        # A1 loads from the gain target
        length = spec.number("a1", "load_length")
        if found is None:
            load_gm = self.pair_gm_id * branch["a1"] / spec.number("a1", "gain")
        else:
            pair, load = found.devices["M1A"], found.devices["M1LA"]
            load_gm = pair.gm / spec.number("a1", "gain") - pair.gds - load.gds
        width = self.width_at("pmos", load_gm / branch["a1"], length, branch["a1"], *voltages["M1LA"])
        sizes["M1LA"] = sizes["M1LB"] = Size(grid(width), length)

        # A2 pair from gm/ID, diodes from their gm/ID, cross pair from the gain target
        length = spec.number("a2", "pair_length")
        width = self.width_at("nmos", spec.number("a2", "pair_gm_id"), length, branch["a2"], *voltages["M2A"])
        fingers = self.fingers(spec.number("a2", "pair_fingers"), width)
        sizes["M2A"] = sizes["M2B"] = Size(round(grid(width / fingers) * fingers, 6), length, fingers)
        length = spec.number("a2", "load_length")
        loads = branch["a2"] + state["sink"]
        ratio = state["ratio"]
        width = self.width_at("pmos", spec.number("a2", "load_gm_id"), length, loads / (1 + ratio), *voltages["M2LA"])
        sizes["M2LA"] = sizes["M2LB"] = Size(grid(width), length)
        sizes["M2XA"] = sizes["M2XB"] = Size(max(0.15, grid(min(ratio, cross_cap) * width)), length)

        # Single-ended pair from gm/ID, mirror from its gm/ID, M4P at the mirror's density of the copies
        length = spec.number("se", "pair_length")
        width = self.width_at("nmos", spec.number("se", "pair_gm_id"), length, branch["se"], *voltages["M3A"])
        fingers = self.fingers(spec.number("se", "pair_fingers"), width)
        sizes["M3A"] = sizes["M3B"] = Size(round(grid(width / fingers) * fingers, 6), length, fingers)
        length = spec.number("se", "mirror_length")
        width = self.width_at("pmos", spec.number("se", "mirror_gm_id"), length, branch["se"], *voltages["M3PA"])
        sizes["M3PA"] = sizes["M3PB"] = Size(grid(width), length)
        sizes["M4P"] = Size(grid(sizes["M3PA"].w * units["cs"] / (units["se"] / 2)), length)
        return sizes

    @staticmethod
    def fingers(least: float, width: float) -> int:
        """The spec's finger count, or more where a finger would pass the kit's widest."""
        return max(int(least), math.ceil(width / slicer.FINGER_WIDTH_RANGE[1] - 1e-9))

    def settle(self, sizes: dict[str, Size], state: dict) -> None:
        """Balance a pass's sizes and carry its voltages, currents, cross ratio and pair area to the next."""
        spec = self.spec
        found = Slicer(spec, self.tables, sizes).balance(self.nominal)
        state["found"] = found
        state["voltages"] = {name: (found.devices[name].vds, found.devices[name].vsb) for name in state["voltages"]}
        state["branch"] = {stage: found.currents[stage] / 2 for stage in ("a1", "a2", "se")}
        state["sink"] = found.currents["sinks"] / 2

        # Cross-coupling ratio that gives A2 its gain target
        pair, diode, cross, keep = (found.devices[name] for name in ("M2A", "M2LA", "M2XA", "M2KA"))
        conductance = pair.gds + diode.gds + cross.gds + keep.gds
        ratio = 1 - (pair.gm / spec.number("a2", "gain") - conductance) / diode.gm
        if ratio > spec.number("a2", "cross_ratio_max"):
            raise SizingError(f"A2's gain target needs a cross-coupling ratio of {ratio:.2f}, above the "
                              f"{spec.number('a2', 'cross_ratio_max'):g} at which the stage could latch")
        # Half steps on the ratio and the pair area keep the passes from swinging about the fixed point
        first = "settling" not in state
        state["ratio"] = max(ratio, 0.0) if first else 0.5 * (state["ratio"] + max(ratio, 0.0))
        state["settling"] = True

        # A pass on first guesses may miss the budget; only a settled one counts
        area = sizes["M1A"].w * sizes["M1A"].l / self.length_share
        try:
            state["area"], state["missed"] = 0.5 * (area + min(self.pair_area(sizes, found), 4 * area)), None
        except SizingError as error:
            state["area"], state["missed"] = area, error

    def pair(self, area: float, current: float, voltages: tuple[float, float], fingers: int | None,
             snap: bool = True) -> dict[str, Size]:
        """The A1 pair and its dummies: width from gm/ID at the length that gives the area, or a whole number
        of fingers once that is frozen, with the length taken up to the area."""
        spec = self.spec
        finger = spec.number("a1", "pair_finger")
        if fingers:
            width = finger * fingers
            length = self.length_share * area / width
            length = max(slicer.LENGTH_RANGE[0], up(length) if snap else length)
            pair, dummy = Size(width, length, fingers), Size(round(2 * finger, 6), length, 2)
            return {"M1A": pair, "M1B": pair, "M1DA": dummy, "M1DB": dummy}
        gm_id = self.pair_gm_id

        # Width grows with length at a fixed gm/ID, so search the length whose area is the target
        low, high = slicer.LENGTH_RANGE
        if self.width_at("nmos", gm_id, high, current, *voltages) * high < area:
            raise SizingError(f"the A1 pair cannot reach {area:.1f} um2 at gm/ID = {gm_id:g} /V within L = {high:g} um")
        for _ in range(24):
            middle = math.sqrt(low * high)
            if self.width_at("nmos", gm_id, middle, current, *voltages) * middle < area:
                low = middle
            else:
                high = middle
        width = self.width_at("nmos", gm_id, high, current, *voltages)

        # A remedy lengthens the pair at the same width
        length = self.length_share * area / width
        if length > slicer.LENGTH_RANGE[1]:
            raise SizingError(f"the A1 pair at {self.length_share:g} times its length would be {length:.2f} um long, "
                              f"past the models' longest {slicer.LENGTH_RANGE[1]:g} um")
        pair = Size(width, length, width / finger)
        dummy = Size(2 * finger, length, 2)
        return {"M1A": pair, "M1B": pair, "M1DA": dummy, "M1DB": dummy}

    def pair_area(self, sizes: dict[str, Size], found: Balance) -> float:
        """The A1 pair area whose offset, with every other pair's share, meets the offset target."""
        terms = Slicer(self.spec, self.tables, sizes).offset_terms(found, self.coefficients)
        others = sum(term.sigma ** 2 for term in terms[1:])
        left = self.offset_target ** 2 - others
        if left <= 0:
            raise SizingError(f"the later stages alone give {1e3 * math.sqrt(others):.2f} mV against the offset "
                              f"target of {1e3 * self.offset_target:.2f} mV; more gain ahead of them is needed")

        # The pair's own variance falls as 1/area; the length and width errors stay
        size, bias = sizes["M1A"], found.devices["M1A"]
        scaled = self.area_part(bias)
        fixed = terms[0].device_sigma ** 2 - scaled / (size.w * size.l)
        if left <= fixed:
            raise SizingError("the A1 pair's length and width errors alone exceed the offset target")
        return scaled / (left - fixed)

    def area_part(self, bias: Bias) -> float:
        fitted = self.coefficients["sg13_lv_nmos"]
        a_vt, a_beta = 1e-3 * fitted["a_vt_mv_um"], 1e-2 * fitted["a_beta_pct_um"]
        return a_vt ** 2 + (a_beta / bias.gm_id) ** 2


# Conditions of the level check: every corner at both supply ends, both reference ends and both common-mode ends
def level_conditions(spec: Spec) -> list[Condition]:
    supplies, references = spec.pair("ranges", "supply_v"), spec.pair("ranges", "reference_ua")
    modes = spec.pair("ranges", "common_mode_v")
    return [Condition(corner, vdd, 1e-6 * iref, vcm) for corner in spec.corners for vdd in supplies
            for iref in references for vcm in modes]


WORKER: dict = {}


def check_one(arguments: tuple) -> tuple[list[Level], float, str]:
    """Levels and gain at one condition, in a worker process that loads the tables once."""
    spec, folder, sizes, condition, margins = arguments
    if WORKER.get("folder") != folder:
        WORKER.update(folder=folder, tables=Tables(folder))
    sizer = Slicer(spec, WORKER["tables"], sizes)
    found = sizer.balance(condition)
    gains = sizer.gains(found)
    return sizer.levels(found, margins), 20 * math.log10(math.prod(gains.values())), condition.label


def check_keep_alive(sink: float, tail: float, ratio: float) -> None:
    """A2's sinks keep the off-side diode on only above the tail current times r / (1 - r)."""
    bound = tail * ratio / (1 - ratio)
    if sink <= bound:
        raise SizingError(f"A2's sinks carry {1e6 * sink:.2f} uA, not more than the {1e6 * bound:.2f} uA "
                          f"that keeps the off-side diode on at a cross-coupling ratio of {ratio:.2f}")


def worst_first(levels: list[Level]) -> list[Level]:
    """The missed levels, the one furthest under its margin first."""
    return sorted((level for level in levels if not level.met),
                  key=lambda level: (level.room - level.margin, level.name, level.condition))


def check_levels(levels: list[Level], spent: str | None = None) -> None:
    """Fail on any missed level, worst first; spent names the last pair remedy where the A1 tail still misses."""
    missed = worst_first(levels)
    if missed:
        bar = (f"; the A1 tail's remedies are spent, the last being the {spent}"
               if spent and any(level.name == "A1 tail" for level in missed) else "")
        raise SizingError(f"{len(missed)} level checks missed: " + "; ".join(
            f"{level.name} at {level.condition}: {1e3 * level.room:.0f} mV against {1e3 * level.margin:.0f} mV"
            for level in missed[:5]) + bar)


def next_remedy(levels: list[Level], tried: int) -> int | None:
    """The next pair remedy for these levels: only an A1 tail miss has one, and each is tried once, in order."""
    if not any(level.name == "A1 tail" for level in worst_first(levels)):
        return None
    return tried + 1 if tried + 1 < len(PAIR_REMEDIES) else None


def check_gain(gain: tuple[float, str], bound: float) -> None:
    if gain[0] < bound:
        raise SizingError(f"the estimated gain is {gain[0]:.1f} dB at {gain[1]}, below {bound:g} dB; "
                          "ctcomp draws one A2 stage and cannot add another")


def slowest(estimates: dict[str, dict[str, float]]) -> tuple[str, float]:
    """The condition with the longest estimated delay, either edge, and that delay."""
    if not estimates:
        raise SizingError("no delay estimate to judge")
    where = max(estimates, key=lambda key: max(estimates[key]["rise"], estimates[key]["fall"]))
    return where, max(estimates[where]["rise"], estimates[where]["fall"])


def worst_gain(results: list[tuple[float, str]]) -> tuple[float, str]:
    """The least gain in dB over the conditions, with where it falls."""
    if not results:
        raise SizingError("no gain to judge")
    return min(results, key=lambda item: item[0])


@dataclass
class Result:
    sizes: dict[str, Size]
    units: dict[str, int]
    ratio: float
    nominal: Balance
    gains: dict[str, float]
    terms: list[Term]
    shrunk: list[Term]
    levels: list[Level]
    gain: tuple[float, str]
    estimates: dict[str, dict[str, float]]
    delay: confirm.Verdict
    current: confirm.Verdict
    attempts: list[str]
    pair_slope: float


def size(spec: Spec, lut_folder, coefficients: dict, folder, jobs: int, benches=Path("benches/slicer")) -> Result:
    """Size the slicer, check its levels and gain from the tables, and confirm its delay and current in ngspice.

    A missed delay raises A1's current by one unit finger while the current has room for it, and then lowers
    the cross-coupling ratio; the offset target is never traded.
    """
    tables = Tables(lut_folder)
    sizer = Sizer(spec, tables, coefficients)
    units, cross_cap, attempts = sizer.units(), 1.0, []
    margins = {"tail": spec.number("margins", "tail_v"), "level": spec.number("margins", "level_v")}
    delay_bound = min(spec.limit(row, "max") for row in ("delay_rise", "delay_fall")) * (1 - spec.number("margins", "delay"))
    current_bound = spec.limit("supply_current", "max") * (1 - spec.number("margins", "current"))
    gain_bound = spec.limit("dc_gain", "min") + spec.number("margins", "gain_db")
    low_supply, high_supply = spec.pair("ranges", "supply_v")
    low_reference, high_reference = (1e-6 * value for value in spec.pair("ranges", "reference_ua"))
    wiring = {net: 1e-15 * float(value) for net, value in spec.section("wiring").items()}
    load = 1e-15 * spec.number("bias", "load_ff")
    slow = [corner for corner in spec.corners if corner.process == "ss"]
    fast = [corner for corner in spec.corners if corner.process in ("tt", "ff")]
    if not slow or not fast:
        raise SizingError(f"limits table {spec.limits_path} needs ss corners for the delay and tt or ff ones for the current")
    delay_modes = tuple(sorted({float(v) for row in ("delay_rise", "delay_fall")
                                for v in spec.rows[row].get("at", {}).get("vcm", [OFFSET_VCM])}))
    current_modes = tuple(sorted({float(v) for v in spec.rows["supply_current"].get("at", {}).get("vcm", [OFFSET_VCM])}))

    for attempt in range(1, 13):
        sizer.note(f"attempt {attempt}: A1 {units['a1']} unit fingers, cross-coupling ratio at most {cross_cap:.2f}, "
                   f"{sizer.remedy_text()}")
        try:
            sizes = sizer.derive(units, cross_cap)
        except SizingError as error:
            if not sizer.remedy:
                raise
            raise SizingError(f"the A1 tail missed its margin, and the next remedy, the {sizer.remedy_text()}, is "
                              f"barred: {error}") from None
        sized = Slicer(spec, tables, sizes)
        nominal = sized.balance(sizer.nominal)
        gains, terms = sized.gains(nominal), sized.offset_terms(nominal, coefficients)
        sizer.note(f"offset sigma {1e3 * total(terms):.3f} mV against the target {1e3 * sizer.offset_target:.3f} mV, "
                   f"A1 pair {sizes['M1A'].w:g}/{sizes['M1A'].l:g} um")

        check_keep_alive(nominal.currents["sinks"] / 2, nominal.currents["a2"], sizer.ratio)

        # Levels and gain at every corner and range end
        conditions = level_conditions(spec)
        with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
            checked = list(pool.map(check_one, [(spec, str(lut_folder), sizes, condition, margins)
                                                 for condition in conditions]))
        levels = [level for rows, _, _ in checked for level in rows]
        gain = worst_gain([(decibels, where) for _, decibels, where in checked])

        # Remedies of an A1 tail miss: a shorter and wider pair, then a higher gm/ID, each sized again
        step = next_remedy(levels, sizer.remedy)
        if step is not None:
            worst = next(level for level in worst_first(levels) if level.name == "A1 tail")
            attempts.append(f"{sizer.remedy_text()}: A1 tail {1e3 * worst.room:.0f} mV against "
                            f"{1e3 * worst.margin:.0f} mV at {worst.condition}")
            sizer.note(attempts[-1])
            sizer.remedy = step
            continue
        check_levels(levels, sizer.remedy_text() if sizer.remedy else None)
        check_gain(gain, gain_bound)
        sizer.note(f"levels met at {len(conditions)} conditions; least gain {gain[0]:.1f} dB at {gain[1]}")

        # Delay estimate at the slow corners and the low ends of supply and reference
        estimates = {}
        for corner in slow:
            for vcm in delay_modes:
                condition = Condition(corner, low_supply, low_reference, vcm)
                estimates[condition.label] = sized.delay(sized.balance(condition), node_wiring(wiring), load)
        where, worst = slowest(estimates)
        sizer.note(f"estimated delay {1e9 * worst:.2f} ns at {where}")

        # Confirming runs of the sized schematic
        netlist = netlist_text(sizes)
        runs = Path(folder) / "sizing" / f"attempt{attempt}"
        current = confirm.worst(confirm.currents(benches, fast, high_supply, high_reference, current_modes, netlist,
                                                 runs, jobs), current_bound, "supply current")
        delay = confirm.worst(confirm.delays(benches, slow, low_supply, low_reference, delay_modes,
                                             confirm.wired(netlist, wiring), runs, jobs), delay_bound, "delay")
        remedy = f"{sizer.remedy_text()}, " if sizer.remedy else ""
        attempts.append(f"{remedy}A1 {units['a1']} unit fingers, cross ratio {sizer.ratio:.3f}: delay {delay.worst:.3f} ns at "
                        f"{delay.where}, current {current.worst:.2f} uA at {current.where}")
        sizer.note(attempts[-1])
        if not current.met:
            raise SizingError(f"the supply current reads {current.worst:.2f} uA at {current.where}, above "
                              f"{current.bound:.2f} uA; less current would trade the offset or the delay")
        if delay.met:
            shrunk = shrunk_terms(spec, tables, sizes, coefficients)
            return Result(sizes, dict(units), sizer.ratio, nominal, gains, terms, shrunk, levels, gain, estimates,
                          delay, current, attempts, sized.length_slope("M1A", nominal))

        # Remedies: more A1 current while the current has room for it, then less cross-coupling
        per_unit = spec.number("bias", "unit_ua") * current.worst / (1e6 * nominal.supply)
        if current.worst + per_unit <= current_bound:
            units["a1"] += 1
        elif sizer.ratio > 0.02:
            cross_cap = max(0.0, sizer.ratio - 0.05)
        else:
            break
    raise SizingError(f"the delay reads {delay.worst:.3f} ns at {delay.where}, above {delay.bound:.3f} ns, and "
                      "neither more A1 current nor less cross-coupling is left")


def node_wiring(wiring: dict[str, float]) -> dict[str, float]:
    """Wiring of each node of the delay estimate, the larger of a differential pair's two nets."""
    nets = {"o1": ("o1n", "o1p"), "o2": ("o2n", "o2p"), "m3": ("m3",), "x3": ("x3",), "x4": ("x4",), "x5": ("x5",),
            "out": ("out",)}
    missing = sorted(net for names in nets.values() for net in names if net not in wiring)
    if missing:
        raise SpecError(f"the spec's [wiring] gives no capacitance for {', '.join(missing)}")
    return {node: max(wiring[net] for net in names) for node, names in nets.items()}


def shrunk_terms(spec: Spec, tables: Tables, sizes: dict[str, Size], coefficients: dict) -> list[Term]:
    """Offset terms with the A1 pair's width and length halved, the planted fault's case."""
    shrunk = dict(sizes)
    for name in ("M1A", "M1B", "M1DA", "M1DB"):
        shrunk[name] = Size(sizes[name].w / 2, sizes[name].l / 2, sizes[name].ng)
    sized = Slicer(spec, tables, shrunk)
    condition = Condition(spec.corner("tt"), spec.corner("tt").vdd, 1e-6 * spec.number("bias", "reference_ua"), OFFSET_VCM)
    return sized.offset_terms(sized.balance(condition), coefficients)


def netlist_text(sizes: dict[str, Size]) -> str:
    """The flat slicer subcircuit of these sizes, as slicer.py writes it."""
    devices = [slicer.Device(name, kind, drain, gate, source, bulk, group, sizes[name].w, sizes[name].l, sizes[name].ng)
               for name, kind, drain, gate, source, bulk, group in slicer.TOPOLOGY]
    return slicer.cards(devices, "suwid size")
