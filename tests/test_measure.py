# Crossing finder tests

from pathlib import Path

import numpy as np
import pytest

from suwid import measure, slicer, spice
from suwid.sizing import confirm
from suwid.sizing.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "slicer"
HAND = Path(__file__).resolve().parent / "cases" / "slicer_sizes.toml"
TT = Corner("tt", "tt", 1.2, 27)
VDD = 1.2


def bench(name: str, folder: Path, wanted: list[str]) -> dict[str, float]:
    """Run a bench deck at tt on the hand-sized slicer and return the figures that it printed."""
    (folder / "slicer.spice").write_text(slicer.netlist(HAND))
    deck = confirm.bench_deck(BENCHES / f"{name}.sp", TT, {"vdd": VDD, "iref": 10e-6, "vcm": 0.6})
    output = spice.run(deck, folder, name)
    return confirm.figures(output, wanted, f"{folder / name}.sp")


@pytest.fixture(scope="module")
def delay_run(tmp_path_factory) -> tuple[Path, dict[str, float]]:
    folder = tmp_path_factory.mktemp("delay")
    print(f"running the delay bench at tt in {folder}")
    return folder, bench("delay", folder, ["trip_mv", "tpd_rise_ns", "tpd_fall_ns"])


@pytest.fixture(scope="module")
def offset_run(tmp_path_factory) -> tuple[Path, dict[str, float]]:
    folder = tmp_path_factory.mktemp("offset")
    print(f"running the offset bench at tt in {folder}")
    return folder, bench("offset", folder, ["vos_mv", "hyst_mv"])


# Synthetic waveforms
def test_rise_and_fall_are_told_apart():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    print("a triangle through 1.5: rising at 1.5, falling at 2.5")
    assert measure.crossings(x, y, 1.5, "rise").tolist() == [1.5]
    assert measure.crossings(x, y, 1.5, "fall").tolist() == [2.5]
    assert measure.crossings(x, y, 1.5, "either").tolist() == [1.5, 2.5]
    print("a quarter of the way between two samples")
    assert measure.crossings([0.0, 2.0], [0.0, 4.0], 1.0, "rise").tolist() == [0.5]
    with pytest.raises(measure.MeasureError, match="'up' is not rise, fall or either"):
        measure.crossings(x, y, 1.5, "up")


def test_a_sample_on_the_level_counts_once():
    x = np.arange(6.0)
    print("a rise through a sample on the level is one rise there")
    assert measure.crossings(x[:3], [0.0, 1.0, 2.0], 1.0, "either").tolist() == [1.0]
    assert measure.crossings(x[:3], [0.0, 1.0, 2.0], 1.0, "fall").tolist() == []
    print("a fall through a sample on the level is one fall there")
    assert measure.crossings(x[:3], [2.0, 1.0, 0.0], 1.0, "fall").tolist() == [1.0]
    assert measure.crossings(x[:3], [2.0, 1.0, 0.0], 1.0, "rise").tolist() == []
    print("a run on the level is one crossing at its first sample")
    assert measure.crossings(x, [0.0, 1.0, 1.0, 1.0, 2.0, 2.0], 1.0, "either").tolist() == [1.0]
    print("touching the level and turning back is no crossing")
    assert measure.crossings(x[:3], [0.0, 1.0, 0.0], 1.0, "either").tolist() == []
    assert measure.crossings(x[:4], [2.0, 1.0, 1.0, 2.0], 1.0, "either").tolist() == []


def test_no_crossing_raises():
    x = np.linspace(0.0, 1.0, 11)
    print("a flat line never reaches the level")
    assert measure.crossings(x, np.zeros(11), 0.5, "either").size == 0
    with pytest.raises(measure.MeasureError, match="no rise crossing of 0.5 at or after 0"):
        measure.first_crossing(x, np.zeros(11), 0.5, "rise", 0.0)
    print("a rise before the stimulus only")
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        measure.first_crossing(x, x, 0.5, "rise", 0.6)
    print("a rise where a fall is asked for")
    with pytest.raises(measure.MeasureError, match="no fall crossing"):
        measure.first_crossing(x, x, 0.5, "fall", 0.0)


def test_several_crossings_take_the_first_after_the_stimulus():
    x = np.arange(10.0)
    y = np.array([0.0, 2.0, 0.0, 0.0, 2.0, 2.0, 0.0, 2.0, 2.0, 2.0])
    print("rises at 0.5, 3.5 and 6.5; the first from 2 on is 3.5")
    assert measure.crossings(x, y, 1.0, "rise").tolist() == [0.5, 3.5, 6.5]
    assert measure.first_crossing(x, y, 1.0, "rise", 2.0) == 3.5
    print("one exactly at the stimulus counts")
    assert measure.first_crossing(x, y, 1.0, "rise", 3.5) == 3.5
    print("a downward sweep takes its crossings from the stimulus down")
    down = x[::-1]
    assert measure.crossings(down, y, 1.0, "rise").tolist() == [8.5, 5.5, 2.5]
    assert measure.first_crossing(down, y, 1.0, "rise", 6.0) == 5.5


# Raw files
def test_spicelib_reads_what_the_project_reader_reads(delay_run):
    folder, _ = delay_run
    ours = spice.read_raw(folder / "delay.raw")
    found = measure.waves(folder / "delay.raw")
    print(f"{len(ours.data)} points of {', '.join(ours.names)} from both readers")
    assert tuple(found) == ours.names == ("time", "v(vid)", "v(out)", "v(half)")
    for name, values in found.items():
        print(f"  {name}: {values[0]:.6g} .. {values[-1]:.6g}")
        assert values.dtype == np.float64
        assert np.array_equal(values, ours.vector(name)), name


def garble(content: bytes, case: str) -> bytes:
    head, marker, body = content.partition(b"Binary:\n")
    if case == "cut in the data":
        return content[:-5]
    if case == "cut by whole points":
        return content[:-32 * 10]
    if case == "cut in the header":
        return content[:len(head) // 2]
    if case == "point count garbled":
        return content.replace(b"No. Points:", b"No. Points: x", 1)
    if case == "point count too high":
        points = int(head.split(b"No. Points:")[1].split()[0])
        return content.replace(f"No. Points: {points}".encode(), f"No. Points: {points + 1}".encode(), 1)
    if case == "variable line garbled":
        return content.replace(b"\tv(out)\tvoltage", b"\tv(out)", 1)
    if case == "no binary section":
        return head
    if case == "value not finite":
        return head + marker + np.float64(np.nan).tobytes() + body[8:]
    if case == "empty":
        return b""
    return bytes(range(256)) * 20


@pytest.mark.parametrize("case, message", [
    ("cut in the data", "is unreadable: .*Not enough data"),
    ("cut by whole points", "is unreadable: .*Not enough data"),
    ("cut in the header", "holds no plot"),
    ("point count garbled", "is unreadable"),
    ("point count too high", "is unreadable: .*Not enough data"),
    ("variable line garbled", "is unreadable: .*Variables section"),
    ("no binary section", "holds no plot"),
    ("value not finite", "values of time that are not finite"),
    ("empty", "holds no plot"),
    ("noise", "is unreadable"),
])
def test_a_truncated_or_garbled_raw_file_raises(delay_run, tmp_path, case, message):
    folder, _ = delay_run
    target = tmp_path / "delay.raw"
    target.write_bytes(garble((folder / "delay.raw").read_bytes(), case))
    print(f"{case}: {target.stat().st_size} bytes")
    with pytest.raises(measure.MeasureError, match=message):
        measure.waves(target)
    with pytest.raises(measure.MeasureError):
        measure.delays(target, 0.0, VDD)


def test_a_missing_vector_or_file_raises(delay_run, offset_run, tmp_path):
    folder, figures = delay_run
    print("an absent file, and the delay deck's raw file read as a sweep and with the wrong supply")
    with pytest.raises(measure.MeasureError, match="does not exist"):
        measure.waves(tmp_path / "absent.raw")
    with pytest.raises(measure.MeasureError, match="is a transient, not a DC sweep"):
        measure.trip_points(folder / "delay.raw", folder / "delay.raw", VDD)
    with pytest.raises(measure.MeasureError, match="v\\(half\\) = 0.6 V, not half of vdd = 1.14 V"):
        measure.delays(folder / "delay.raw", 1e-3 * figures["trip_mv"], 1.14)
    print("an offset sweep read as a transient")
    with pytest.raises(measure.MeasureError, match="has no vector 'time'"):
        measure.delays(offset_run[0] / "offset_up.raw", 0.0, VDD)


# Against ngspice's own measures
def test_delays_agree_with_the_delay_bench(delay_run):
    folder, figures = delay_run
    found = measure.delays(folder / "delay.raw", 1e-3 * figures["trip_mv"], VDD)
    for name in ("tpd_rise_ns", "tpd_fall_ns"):
        print(f"{name}: printed {figures[name]:.6g}, re-measured {found[name]:.6g}")
        measure.check(name, figures[name], found[name], "ns")
    print("a doubled delay and a rise measured from the falling input fail")
    with pytest.raises(measure.MeasureError, match="tpd_rise_ns"):
        measure.check("tpd_rise_ns", figures["tpd_rise_ns"], 2 * found["tpd_rise_ns"], "ns")
    traces = measure.waves(folder / "delay.raw")
    time, vid, out = traces["time"], traces["v(vid)"], traces["v(out)"]
    trigger = measure.first_crossing(time, vid, 1e-3 * figures["trip_mv"] + measure.STEP_MIDDLE, "fall", 0.0)
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        measure.first_crossing(time, out, VDD / 2, "rise", trigger)


def test_trip_points_agree_with_the_offset_bench(offset_run):
    folder, figures = offset_run
    found = measure.trip_points(folder / "offset_up.raw", folder / "offset_down.raw", VDD)
    for name in ("vos_mv", "hyst_mv"):
        print(f"{name}: printed {figures[name]:.6g}, re-measured {found[name]:.6g}")
        measure.check(name, figures[name], found[name], "mV")
    print("the sweeps read the other way round fail")
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        measure.trip_points(folder / "offset_down.raw", folder / "offset_up.raw", VDD)


# Agreement bound
@pytest.mark.parametrize("printed, inside, outside, unit", [
    (3.0, (3.0599, 2.9401), (3.0601, 2.9399), "ns"),
    (0.5, (0.5199, 0.4801), (0.5201, 0.4799), "ns"),
    (5.0, (5.0999, 4.9001), (5.1001, 4.8999), "mV"),
    (0.18, (0.1999, 0.1601), (0.2001, 0.1599), "mV"),
])
def test_check_bound_both_sides(printed, inside, outside, unit):
    bound = max(0.02 * printed, 0.020)
    print(f"{printed} {unit}: within {bound:.3g} {unit} passes, past it fails")
    for value in inside:
        measure.check("figure", printed, value, unit)
        assert measure.agree(printed, value, 0.02, 0.020)
    for value in outside:
        with pytest.raises(measure.MeasureError, match=f"figure: printed {printed:g} {unit} but re-measured {value:g} {unit}"):
            measure.check("figure", printed, value, unit)
        assert not measure.agree(printed, value, 0.02, 0.020)


def test_check_refuses_an_unknown_unit_and_a_value_not_finite():
    print("a figure in V, and a re-measurement that is not a number")
    with pytest.raises(measure.MeasureError, match="no bound for unit 'V'"):
        measure.check("voh_v", 1.2, 1.2, "V")
    with pytest.raises(measure.MeasureError, match="re-measured nan"):
        measure.check("tpd_rise_ns", 3.0, float("nan"), "ns")
