# Verify tests

import shutil
from pathlib import Path

import pytest

from suwid import cli, verify
from suwid.sizing.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "slicer"
CONFIG = ROOT / "signoff" / "slicer.toml"


def built() -> Path:
    if not (BUILD / "slicer.spice").is_file():
        pytest.fail(f"{BUILD} holds no sized slicer; run make views first")
    return BUILD


def row(name: str = "delay_rise", maximum: float | None = 6.0, minimum: float | None = None, samples: int = 0,
        corners: tuple[str, ...] = (), at: dict | None = None) -> verify.Row:
    return verify.Row(name, "delay", "tpd_rise_ns", minimum, maximum, "ns", verify.frozen(at or {}), corners, samples,
                      "sigma" if samples else "", False)


CORNERS = [Corner("tt", "tt", 1.2, 27), Corner("ss_hot", "ss", 1.2, 125), Corner("ss_cold", "ss", 1.2, -40),
           Corner("ff_hot", "ff", 1.2, 125), Corner("sf", "sf", 1.2, 27)]


# Corners and plans
def test_corner_words_and_names():
    print("typ, slow, fast and a corner's own name")
    assert [c.name for c in verify.select(CORNERS, "typ,slow")] == ["tt", "ss_hot", "ss_cold"]
    assert [c.name for c in verify.select(CORNERS, "fast,sf,tt")] == ["ff_hot", "sf", "tt"]
    with pytest.raises(verify.VerifyError, match="corner 'ss_warm' is not in the table"):
        verify.select(CORNERS, "typ,ss_warm")


def test_plan_holds_a_sampled_row_at_its_corners():
    print("a sampled row without corners runs at tt; one with corners at those that are chosen")
    plain = verify.plan([row(samples=3)], CORNERS, verify.select(CORNERS, "typ,slow"), 3, 11)
    groups = next(iter(plain.values()))
    assert len(groups) == 1 and [run.seed for run in groups[0]] == [11, 12, 13] and groups[0][0].corner.name == "tt"
    placed = verify.plan([row(samples=3, corners=("ss_cold", "ff_hot"))], CORNERS, verify.select(CORNERS, "slow"), 3, 11)
    assert [group[0].corner.name for group in next(iter(placed.values()))] == ["ss_cold"]
    swept = verify.plan([row(at={"vcm": [0.5, 0.7], "vdd": 1.14})], CORNERS, verify.select(CORNERS, "typ"), 3, 11)
    assert [group[0].parameters for group in next(iter(swept.values()))] == [(("vcm", 0.5), ("vdd", 1.14)),
                                                                          (("vcm", 0.7), ("vdd", 1.14))]


# Worst values and bounds
def outcome(run: verify.Run, **figures) -> verify.Outcome:
    return verify.Outcome(run, {key: list(value) for key, value in figures.items()})


def test_worst_corner_and_sample_in_either_order():
    slow, typical = CORNERS[1], CORNERS[0]
    upper = row()
    runs = [verify.Run("delay", typical, (), None), verify.Run("delay", slow, (), None)]
    for order in (runs, runs[::-1]):
        outcomes = {run: outcome(run, tpd_rise_ns=[5.2 if run.corner is slow else 4.2, 4.0]) for run in order}
        table = verify.entries({upper: [[run] for run in order]}, outcomes)
        worst = verify.worst_entry(table, upper)
        print(f"worst {worst.value} at {worst.where}")
        assert worst.value == 5.2 and worst.where == "ss_hot"
    lower = row("out_high", maximum=None, minimum=1.08)
    for values in ([1.2, 1.1], [1.1, 1.2]):
        outcomes = {runs[0]: outcome(runs[0], tpd_rise_ns=values)}
        assert verify.entries({lower: [[runs[0]]]}, outcomes)[0].value == 1.1


def test_row_just_past_its_limit_fails():
    print("6.0 ns limit against 6.0001 ns and 5.9999 ns, 1.08 V limit against 1.0799 V and 1.0801 V")
    upper, lower = row(), row("out_high", maximum=None, minimum=1.08)
    assert not verify.Entry(upper, "tt", 6.0001).passed and verify.Entry(upper, "tt", 5.9999).passed
    assert not verify.Entry(lower, "tt", 1.0799).passed and verify.Entry(lower, "tt", 1.0801).passed


def test_sigma_of_the_samples():
    sampled = row("offset_sigma", maximum=2.0, samples=4)
    runs = [verify.Run("offset", CORNERS[0], (), 11 + index) for index in range(4)]
    outcomes = {run: outcome(run, tpd_rise_ns=[value]) for run, value in zip(runs, (1.0, -1.0, 2.0, -2.0))}
    entry = verify.entries({sampled: [runs]}, outcomes)[0]
    print(f"sigma of 1, -1, 2, -2: {entry.value:.4f}")
    assert entry.value == pytest.approx((10 / 3) ** 0.5) and entry.samples == 4


def test_missing_figure_and_failed_run_fail():
    print("a run that printed no figure, and one whose ngspice failed")
    upper = row()
    runs = [verify.Run("delay", CORNERS[0], (), None), verify.Run("delay", CORNERS[1], (), None)]
    outcomes = {runs[0]: outcome(runs[0], tpd_fall_ns=[5.0]), runs[1]: verify.Outcome(runs[1], error="ngspice failed")}
    table = verify.entries({upper: [[run] for run in runs]}, outcomes)
    assert "printed no tpd_rise_ns" in table[0].error and not table[0].passed
    assert table[1].error == "ngspice failed" and not table[1].passed
    assert verify.worst_entry(table, upper).value is None


# Runs that cannot be made
def config_with(tmp_path: Path, deck: str) -> Path:
    """A configuration whose only bench is the given deck, with one delay row at the typical corner."""
    (tmp_path / "bench.sp").write_text(deck)
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n'
                      'temp = 27\n[[spec]]\nname = "delay_rise"\nfigure = "delay.tpd_rise_ns"\nmax = 6.0\nunit = "ns"\n')
    config = tmp_path / "slicer.toml"
    config.write_text(f'include = "{limits}"\n[[bench]]\nname = "delay"\ndeck = "{tmp_path / "bench.sp"}"\n')
    return config


@pytest.mark.parametrize("case, message", [
    ("silent", "printed no tpd_rise_ns"),
    ("error", "ngspice failed"),
    ("garbled", "tpd_rise_ns printed as"),
])
def test_bench_that_fails_is_reported(tmp_path, case, message):
    decks = {"silent": "* silent bench\n.control\nop\nquit\n.endc\n.end\n",
             "error": "* broken bench\nXdut a b c slicer_missing\n.control\nop\nquit\n.endc\n.end\n",
             "garbled": "* garbled bench\n.control\necho tpd_rise_ns = fast\nquit\n.endc\n.end\n"}
    print(f"bench case {case}")
    config = config_with(tmp_path, decks[case])
    result = verify.verify(built(), "typ", 2, 11, configuration=config, out=tmp_path / "out", root=Path("/"))
    assert not result.passed
    assert message in result.table[0].error


def test_missing_bench_and_netlist_fail(tmp_path):
    print("a row whose bench the configuration lacks, and a netlist that does not exist")
    config = config_with(tmp_path, "* bench\n.end\n")
    config.write_text(config.read_text().replace('name = "delay"', 'name = "timing"'))
    with pytest.raises(verify.VerifyError, match="needs the bench 'delay'"):
        verify.verify(built(), "typ", 2, 11, configuration=config, out=tmp_path / "out", root=Path("/"))
    with pytest.raises(verify.VerifyError, match="does not exist"):
        verify.verify(built(), "typ", 2, 11, netlist=tmp_path / "absent.spice", out=tmp_path / "out", root=ROOT)
    assert cli.main(["verify", str(built()), "--corners", "ss_warm", "--out", str(tmp_path / "cli")]) == 1


# Short runs of the design's own benches
def offset_config(tmp_path: Path) -> Path:
    """The project's offset bench with the binding offset row alone."""
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n'
                      'temp = 27\n[[spec]]\nname = "offset_sigma"\nfigure = "offset.vos_mv"\nsamples = 40\n'
                      'statistic = "sigma"\nmax = 2.0\nunit = "mV"\n')
    config = tmp_path / "slicer.toml"
    config.write_text(f'include = "{limits}"\n[[bench]]\nname = "offset"\ndeck = "{ROOT / "benches" / "slicer" / "offset.sp"}"\n')
    return config


def test_same_seed_gives_the_same_table(tmp_path):
    print("the offset row at tt with 3 samples, twice with seed 11, once with seed 12")
    config = offset_config(tmp_path)
    tables = []
    for turn, seed in ((1, 11), (2, 11), (3, 12)):
        result = verify.verify(built(), "typ", 3, seed, configuration=config, jobs=3, out=tmp_path / f"run{turn}",
                               root=Path("/"))
        assert not result.problems, result.problems
        tables.append((tmp_path / f"run{turn}" / "values.csv").read_text())
    assert tables[0] == tables[1] != tables[2]
    assert "3 samples" in tables[0]


def test_short_run_of_every_bench(tmp_path):
    print("every bench of signoff/slicer.toml at tt and ss_hot, 3 offset samples")
    result = verify.verify(built(), "typ,ss_hot", 3, 11, configuration=CONFIG, jobs=4, out=tmp_path / "short", root=ROOT)
    assert not result.problems, result.problems
    assert (tmp_path / "short" / "table.md").is_file() and (tmp_path / "short" / "offset_histogram.png").is_file()
    assert (tmp_path / "short" / "delay_waveforms.png").is_file()
    failed = [f"{entry.row.name} at {entry.where}: {entry.error or entry.value}" for entry in result.table
              if not entry.passed and not entry.row.stretch]
    print(f"{len(result.table)} entries, {len(result.rechecks)} figures measured again; failed: {failed}")
    assert result.rechecks
