# Slicer bench tests

import math
from pathlib import Path

import pytest

from suwid import spice
from suwid.sizing import confirm
from suwid.sizing.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "slicer"
CASES = Path(__file__).resolve().parent / "cases"
BUILD = ROOT / "build" / "slicer"
TT = Corner("tt", "tt", 1.2, 27)

# Stand-in that passes the cmr bench everywhere: 70 dB of gain, levels 10 mV inside the rails
PASSING = {"adc_in": 70.0, "adc_out": 70.0, "cm_low": -1.0, "cm_high": 2.0, "voh": 1.19, "vol": 0.01, "offset": 0.0,
           "hyst": 0.0, "pulse_v": 0.0, "pulse_from": 1e-9, "pulse_to": 2e-9, "step_fall": 0.0, "step_rise": 0.0}


def run_bench(tmp_path: Path, bench: str, netlist: str, **parameters: float) -> dict[str, list[float]]:
    """Run a slicer bench at tt on the given netlist and return what it printed; a failed run raises SpiceError."""
    deck = confirm.bench_deck(BENCHES / bench, TT, {"vdd": 1.2, **parameters})
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "slicer.spice").write_text(netlist)
    output = spice.run(deck, tmp_path, "bench")
    figures, garbled = spice.printed(output)
    assert not garbled, garbled
    return figures


def stand_in(tmp_path: Path, bench: str, **changes: float) -> dict[str, list[float]]:
    return run_bench(tmp_path, bench, (CASES / "slicer_stand_in.spice").read_text(), **{**PASSING, **changes})


def schematic() -> str:
    if not (BUILD / "slicer.spice").is_file():
        pytest.fail(f"{BUILD} holds no sized slicer; run make views first")
    return (BUILD / "slicer.spice").read_text()


# Common-mode search
@pytest.mark.parametrize("changes", [{"adc_in": 59.9, "adc_out": 59.9}, {"voh": 1.079}, {"vol": 0.121}],
                         ids=["gain 0.1 dB under", "high level 1 mV under", "low level 1 mV over"])
def test_cmr_step_just_past_a_limit_fails(tmp_path, changes):
    print(f"stand-in with {changes}: the nominal step must fail and no edge be printed")
    with pytest.raises(spice.SpiceError):
        stand_in(tmp_path, "cmr.sp", **changes)
    log = (tmp_path / "bench.log").read_text()
    assert "fails at its nominal common mode" in log
    assert "vcm_low_v" not in log and "vcm_high_v" not in log


@pytest.mark.parametrize("changes", [{"adc_in": 60.1, "adc_out": 60.1}, {"voh": 1.081}, {"vol": 0.119}],
                         ids=["gain 0.1 dB over", "high level 1 mV over", "low level 1 mV under"])
def test_cmr_step_just_inside_a_limit_reaches_both_rails(tmp_path, changes):
    print(f"stand-in with {changes}: every step passes, so both edges are the rails with a note each")
    figures = stand_in(tmp_path, "cmr.sp", **changes)
    assert figures["vcm_low_v"] == [0.0] and figures["vcm_high_v"] == [pytest.approx(1.2)]
    notes = [line for line in (tmp_path / "bench.log").read_text().splitlines() if line.startswith("note: every step")]
    assert len(notes) == 2


def test_cmr_search_whose_every_step_fails_prints_no_edge(tmp_path):
    print("stand-in with 50 dB of gain at every common mode")
    with pytest.raises(spice.SpiceError):
        stand_in(tmp_path, "cmr.sp", adc_in=50.0, adc_out=50.0)
    assert "vcm_" not in (tmp_path / "bench.log").read_text()


@pytest.mark.parametrize("low, high", [(0.35, 0.85), (0.05, 1.17)])
def test_cmr_edges_within_5_mV_inside_the_window(tmp_path, low, high):
    print(f"stand-in whose gain holds from {low} V to {high} V and is 50 dB outside")
    figures = stand_in(tmp_path, "cmr.sp", cm_low=low, cm_high=high, adc_out=50.0)
    found_low, found_high = figures["vcm_low_v"][-1], figures["vcm_high_v"][-1]
    print(f"edges found at {found_low:.5f} V and {found_high:.5f} V")
    assert low <= found_low < low + 0.005
    assert high - 0.005 < found_high <= high
    assert "note:" not in (tmp_path / "bench.log").read_text()


def test_cmr_edge_against_a_scan_in_5_mV_steps(tmp_path):
    print("upper common-mode edge of the sized schematic at tt: bisection against a 5 mV scan with nested sweeps")
    netlist = schematic()
    edge = run_bench(tmp_path / "search", "cmr.sp", netlist)["vcm_high_v"][-1]
    deck = confirm.bench_deck(CASES / "cmr_scan.sp", TT, {"vdd": 1.2, "scan_from": round(edge - 0.03, 3),
                                                          "scan_to": 1.2})
    (tmp_path / "scan").mkdir()
    (tmp_path / "scan" / "slicer.spice").write_text(netlist)
    scanned = spice.printed(spice.run(deck, tmp_path / "scan", "scan"))[0]["scan_edge_v"][-1]
    print(f"bisection {edge:.5f} V, scan {scanned:.5f} V")
    assert abs(edge - scanned) < 0.005


# Trip point from the bounded loop
LOOP_BENCHES = ["chatter.sp", "delay.sp", "gain.sp", "noise.sp", "offset.sp", "wakeup.sp"]


@pytest.mark.parametrize("bench", LOOP_BENCHES)
def test_loop_finds_a_trip_point_just_inside_its_window(tmp_path, bench):
    print(f"{bench}: stand-in whose trip point lies at 49 mV")
    figures = stand_in(tmp_path, bench, offset=0.049)
    trip = figures["vos_mv" if bench == "offset.sp" else "trip_mv"][-1]
    assert trip == pytest.approx(49.0, abs=0.02)


@pytest.mark.parametrize("bench", LOOP_BENCHES)
@pytest.mark.parametrize("changes", [{"offset": 0.051}, {"voh": 0.3, "vol": 0.29}],
                         ids=["trip point at 51 mV", "output held off mid-rail"])
def test_loop_outside_its_window_fails_the_run(tmp_path, bench, changes):
    print(f"{bench}: stand-in with {changes}")
    with pytest.raises(spice.SpiceError):
        stand_in(tmp_path, bench, **changes)
    assert "loop: no trip point" in (tmp_path / "bench.log").read_text()


def without_loop_point(tmp_path: Path, bench: str) -> Path:
    """A copy of a bench whose loop operating point is taken out, as a loop that does not converge leaves it."""
    lines = (BENCHES / bench).read_text().split("\n")
    index = next(i for i, line in enumerate(lines) if line.strip() == "op" and "v(" in lines[i + 1])
    lines[index] = lines[index].replace("op", "* no operating point")
    copy = tmp_path / "deck" / bench
    copy.parent.mkdir(parents=True)
    copy.write_text("\n".join(lines))
    return copy


@pytest.mark.parametrize("bench", LOOP_BENCHES)
def test_loop_point_that_does_not_converge_fails_the_run(tmp_path, bench):
    print(f"{bench} without its loop operating point, on the passing stand-in")
    deck = confirm.bench_deck(without_loop_point(tmp_path, bench), TT, {"vdd": 1.2, **PASSING})
    (tmp_path / "slicer.spice").write_text((CASES / "slicer_stand_in.spice").read_text())
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "bench")
    assert "loop: no trip point, the drive stands at 1e+09 mv" in (tmp_path / "bench.log").read_text().lower()


def test_cmr_step_that_does_not_converge_fails(tmp_path):
    print("cmr.sp without its loop operating point: no step may keep the last step's trip point")
    deck = confirm.bench_deck(without_loop_point(tmp_path, "cmr.sp"), TT, {"vdd": 1.2, **PASSING})
    (tmp_path / "slicer.spice").write_text((CASES / "slicer_stand_in.spice").read_text())
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "bench")
    log = (tmp_path / "bench.log").read_text()
    assert "fails at its nominal common mode" in log and "vcm_low_v" not in log


def test_loop_trip_point_against_nested_sweeps(tmp_path):
    print("sized schematic at tt: the closed loop's trip point against the sweeps of the same netlist")
    figures = run_bench(tmp_path, "trip_check.sp", schematic())
    difference = figures["difference_uv"][-1]
    print(f"loop {figures['trip_loop_mv'][-1]:.5f} mV, sweeps {figures['trip_sweep_mv'][-1]:.5f} mV, "
          f"apart by {difference:.3f} uV")
    assert math.isfinite(difference) and abs(difference) <= 20.0


def test_offset_bench_hysteresis_sweeps_about_the_loop_point(tmp_path):
    print("sized schematic at tt: the offset bench's sweeps against its loop point")
    figures = run_bench(tmp_path, "offset.sp", schematic())
    print(f"loop {figures['trip_mv'][-1]:.5f} mV, sweeps {figures['vos_mv'][-1]:.5f} mV, "
          f"hysteresis {figures['hyst_mv'][-1]:.5f} mV")
    assert abs(figures["vos_mv"][-1] - figures["trip_mv"][-1]) <= 0.02
    assert abs(figures["hyst_mv"][-1]) <= 0.02


@pytest.mark.parametrize("hysteresis, inside", [(0.00035, True), (0.00045, False)])
def test_offset_bench_hysteresis_window(tmp_path, hysteresis, inside):
    print(f"stand-in with {1e3 * hysteresis:g} mV of hysteresis against the offset bench's sweeps of 0.2 mV either side")
    if not inside:
        with pytest.raises(spice.SpiceError):
            stand_in(tmp_path, "offset.sp", offset=0.002, hyst=hysteresis, adc_in=110.0)
        return
    figures = stand_in(tmp_path, "offset.sp", offset=0.002, hyst=hysteresis, adc_in=110.0)
    print(f"offset {figures['vos_mv'][-1]:.4f} mV, hysteresis {figures['hyst_mv'][-1]:.4f} mV")
    assert figures["vos_mv"][-1] == pytest.approx(2.0, abs=0.02)
    assert figures["hyst_mv"][-1] == pytest.approx(1e3 * hysteresis, abs=0.04)


# Wake-up glitch: en crosses mid-rail at 20.05 ns, and the window ends 20 ns later
@pytest.mark.parametrize("peak", [0.115, 0.125], ids=["1 ns pulse 5 mV under", "1 ns pulse 5 mV over"])
def test_glitch_reads_the_peak_after_en_rises(tmp_path, peak):
    print(f"stand-in, input below the trip point, whose out pulses to {peak} V from 21 ns to 22 ns")
    figures = stand_in(tmp_path, "wakeup.sp", pulse_v=peak - PASSING["vol"], pulse_from=21e-9, pulse_to=22e-9)
    glitch = figures["glitch_v"][-1]
    print(f"glitch_v = {glitch:.4f} V against 0.12 V")
    assert glitch == pytest.approx(peak, abs=0.001)
    assert (glitch <= 0.12) == (peak < 0.12)


@pytest.mark.parametrize("start, end", [(15e-9, 19.5e-9), (40.3e-9, 40.8e-9)],
                         ids=["while en is low", "after the window"])
def test_glitch_outside_the_window_is_not_read(tmp_path, start, end):
    print(f"stand-in whose out pulses to 0.5 V from {start * 1e9:g} ns to {end * 1e9:g} ns")
    figures = stand_in(tmp_path, "wakeup.sp", pulse_v=0.5, pulse_from=start, pulse_to=end)
    assert figures["glitch_v"][-1] == pytest.approx(PASSING["vol"], abs=0.001)


# Ramp through the trip point: the stand-in trips at 250 ns going up and at 750 ns coming back
def test_ramp_counts_two_crossings_of_a_clean_output(tmp_path):
    print("stand-in with no hysteresis on the ramp")
    figures = stand_in(tmp_path, "chatter.sp")
    print(f"crossings = {figures['crossings'][-1]:g}")
    assert figures["crossings"] == [2.0]


def test_ramp_counts_a_dip_while_high_as_two_more(tmp_path):
    print("stand-in whose out dips 1.2 V from 600 ns to 610 ns, while the input is above the trip point")
    figures = stand_in(tmp_path, "chatter.sp", pulse_v=-1.2, pulse_from=600e-9, pulse_to=610e-9)
    print(f"crossings = {figures['crossings'][-1]:g}")
    assert figures["crossings"] == [4.0]


@pytest.mark.parametrize("changes", [{"pulse_v": 1.2, "pulse_from": 900e-9, "pulse_to": 2e-6}, {"adc_in": 20.0}],
                         ids=["three crossings, out ends high", "20 dB, out stays near mid-rail"])
def test_ramp_with_an_undecided_count_fails(tmp_path, changes):
    print(f"stand-in with {changes}: the count is undecided, so the run must fail")
    with pytest.raises(spice.SpiceError):
        stand_in(tmp_path, "chatter.sp", **changes)
    log = (tmp_path / "bench.log").read_text()
    assert "ramp: out does not settle" in log
    assert "crossings" not in spice.printed(log)[0]


# Input step at the enable edges
@pytest.mark.parametrize("fall, rise", [(1.05e-3, 0.0), (0.0, 1.05e-3), (0.95e-3, 0.95e-3)],
                         ids=["falling edge 1.05 mV", "rising edge 1.05 mV", "both edges 0.95 mV"])
def test_input_step_reads_each_edge(tmp_path, fall, rise):
    print(f"stand-in that steps inn by {1e3 * fall:g} mV as en falls and {1e3 * rise:g} mV as it rises")
    figures = stand_in(tmp_path, "pd_step.sp", step_fall=fall, step_rise=rise)
    print(f"step_fall_mv = {figures['step_fall_mv'][-1]:.4f}, step_rise_mv = {figures['step_rise_mv'][-1]:.4f}")
    assert figures["step_fall_mv"][-1] == pytest.approx(1e3 * fall, abs=0.01)
    assert figures["step_rise_mv"][-1] == pytest.approx(1e3 * rise, abs=0.01)
    assert figures["step_mv"][-1] == pytest.approx(1e3 * max(fall, rise), abs=0.01)
    assert (figures["step_mv"][-1] <= 1.0) == (max(fall, rise) < 1e-3)


# Missing or garbled netlist
@pytest.mark.parametrize("bench, figure", [("wakeup.sp", "glitch_v"), ("chatter.sp", "crossings"),
                                           ("pd_step.sp", "step_mv")])
@pytest.mark.parametrize("damage", ["empty", "cut in half"])
def test_bench_on_a_missing_or_garbled_netlist_fails(tmp_path, bench, figure, damage):
    print(f"{bench} on a stand-in netlist that is {damage}")
    text = (CASES / "slicer_stand_in.spice").read_text()
    netlist = "" if damage == "empty" else text[:len(text) // 2]
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, bench, netlist, **PASSING)
    assert figure not in spice.printed((tmp_path / "bench.log").read_text())[0]
