# suwid command line

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import slicer
from .kit import DEVICES, KitError


def netlist_command(arguments) -> None:
    target = slicer.write_netlist(Path(arguments.sizes), Path(arguments.out))
    print(f"suwid netlist: wrote {target}")


def layout_command(arguments) -> None:
    from .layout import checks, floorplan
    folder = Path(arguments.folder)
    if arguments.check:
        target = folder / "slicer.gds"
    else:
        target = floorplan.write(folder)
        print(f"suwid layout: wrote {target}")

    # Check the written file, never the writer's data
    report = checks.check(target)
    for line in report.lines:
        print(f"suwid layout: {line}")
    if not report.passed:
        raise checks.LayoutCheckError(f"{target} fails the guard-ring or dummy check; see the lines above")


def signoff_command(arguments) -> int:
    from . import verify
    folder = Path(arguments.folder)
    configuration = Path(arguments.config)

    # Extract the layout and verify the extracted netlist
    print(f"suwid signoff: signoff extract {configuration} slicer", flush=True)
    extracted = subprocess.run(["signoff", "extract", str(configuration), "slicer"])
    if extracted.returncode:
        print(f"suwid signoff: signoff extract exited with {extracted.returncode}, so suwid verify does not run "
              "on the extracted netlist", flush=True)
    else:
        netlist = Path("build/extracted/slicer.spice")
        result = verify.verify(folder, arguments.corners, arguments.mc, arguments.seed, netlist, configuration,
                               arguments.jobs, folder / "verify_extracted")
        for target in result.written:
            print(f"suwid signoff: wrote {target}")
        outcome = "every row passed" if result.passed else "a row or a run failed, see the table above"
        print(f"suwid signoff: suwid verify on {netlist}: {outcome}", flush=True)

    # Sign off; its last line and exit status are the verdict
    print(f"suwid signoff: signoff run {configuration}", flush=True)
    return subprocess.run(["signoff", "run", str(configuration)]).returncode


def lut_command(arguments) -> int | None:
    from . import kit, lut, mismatch, plots
    devices = list(DEVICES) if "all" in arguments.device else [kit.device(name) for name in arguments.device]
    folder = Path(arguments.out)
    if arguments.fit_check:
        return fit_check(folder, arguments.jobs)
    if arguments.mismatch:
        target = mismatch.write(devices, folder, arguments.jobs)
        print(f"suwid lut: wrote {target}")
        return
    corners = kit.sections(arguments.corners)
    print(f"suwid lut: {len(devices)} device(s) at {', '.join(corners)}, {arguments.jobs} ngspice runs at once")
    for table in lut.build(devices, corners, folder, arguments.jobs):
        if table.stem == "tt":
            print(f"suwid lut: wrote {plots.write(lut.Table(table))}")


def fit_check(folder: Path, jobs: int) -> int:
    from . import fitcheck
    rows, target = fitcheck.write(folder, jobs)
    for line in fitcheck.table(rows):
        print(f"suwid lut: {line}")
    print(f"suwid lut: wrote {target}")
    high = [row for row in rows if row.over]
    for row in high:
        print(f"suwid lut: fit check: {row.geometry.label} um at {1e6 * row.current:g} uA predicts "
              f"{1e3 * row.predicted:.3f} mV against {1e3 * row.simulated:.3f} mV simulated, a gap of "
              f"{100 * row.gap:+.1f}%, over {100 * fitcheck.LIMIT:g}%")
    return 1 if high else 0


def size_command(arguments) -> None:
    from .sizing import ctcomp, report, spec
    if arguments.audit:
        sigma, limit = report.audit(Path(arguments.audit), Path(arguments.lut))
        verdict = "met" if sigma <= limit else "over the limit"
        print(f"suwid size: audit of {arguments.audit}: offset sigma {sigma:.3f} mV from the drawn A1 pair, "
              f"limit {limit:g} mV, {verdict}")
        if sigma > limit:
            raise ValueError(f"audit of {arguments.audit}: offset sigma {sigma:.3f} mV is over the limit of {limit:g} mV")
        return
    if arguments.topology not in ("ctcomp", "gmin"):
        raise ValueError(f"topology {arguments.topology!r} is not built; suwid size knows ctcomp and gmin")
    if not arguments.spec:
        raise ValueError("give the spec file with --spec")
    design = spec.read(Path(arguments.spec), arguments.topology)
    coefficients = spec.read_toml(Path(arguments.lut) / "mismatch.toml", "mismatch fit")
    out = Path(arguments.out or ("build/rf_gm" if arguments.topology == "gmin" else "build/slicer"))
    if arguments.topology == "gmin":
        from .sizing import gmin
        result = gmin.size(design, Path(arguments.lut), coefficients, out, arguments.jobs)
        for target in gmin.write(result, design, out):
            print(f"suwid size: wrote {target}")
        return
    result = ctcomp.size(design, Path(arguments.lut), coefficients, out, arguments.jobs)
    for target in report.write(result, design, out):
        print(f"suwid size: wrote {target}")


def verify_command(arguments) -> None:
    from . import verify
    result = verify.verify(Path(arguments.folder), arguments.corners, arguments.mc, arguments.seed,
                           Path(arguments.netlist) if arguments.netlist else None, Path(arguments.config),
                           arguments.jobs, Path(arguments.out) if arguments.out else None)
    for target in result.written:
        print(f"suwid verify: wrote {target}")
    if not result.passed:
        raise RuntimeError("a row failed, a run failed or a figure disagreed with its second measurement; "
                           "see the table above")


def proof_command(arguments) -> None:
    from . import proof
    folder = Path(arguments.folder)
    found, unlisted, idle = proof.run(folder, arguments.samples, arguments.jobs, Path(arguments.pending))
    for line in proof.table(found):
        print(f"suwid proof: {line}")
    print(f"suwid proof: wrote {folder / 'proof.md'}")
    for key in proof.misses(found):
        print(f"suwid proof: missed {key}" + ("" if key not in unlisted else f", and {arguments.pending} does not list it"))
    if idle:
        print(f"suwid proof: {arguments.pending} lists {', '.join(idle)}, under which nothing misses; drop the row")
    if unlisted or idle:
        raise RuntimeError("the proof missed a figure or a check that is not pending, or a pending row covers nothing")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="suwid", description="slicers of an OOK impulse receiver on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    # netlist from a sizes file
    command = commands.add_parser("netlist", help="write slicer.spice from a sizes file")
    command.add_argument("sizes", help="sizes file, for example build/slicer/sizes.toml")
    command.add_argument("--out", default="build/slicer", help="build folder (default build/slicer)")
    command.set_defaults(run=netlist_command)

    # layout of a built slicer
    command = commands.add_parser("layout", help="write slicer.gds from the sizes in a build folder and check it")
    command.add_argument("folder", help="build folder that holds sizes.toml, for example build/slicer")
    command.add_argument("--check", action="store_true", help="check the folder's slicer.gds without writing it")
    command.set_defaults(run=layout_command)

    # extraction, verify on the extracted netlist, then sign-off
    command = commands.add_parser("signoff", help="extract the layout, verify the extracted netlist, then run signoff")
    command.add_argument("folder", help="build folder of a laid-out slicer, for example build/slicer")
    command.add_argument("--corners", default="typ,slow,fast", help="corners of suwid verify (default typ,slow,fast)")
    command.add_argument("--mc", type=int, default=40, help="mismatch samples of each offset row (default 40)")
    command.add_argument("--seed", type=int, default=11, help="seed of the first sample; the others follow it")
    command.add_argument("--config", default="signoff/slicer.toml", help="sign-off configuration")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once (default nproc)")
    command.set_defaults(run=signoff_command)

    # sizing from a spec file, or the audit of a sized slicer
    command = commands.add_parser("size", help="size a block from its spec file, or audit a sized slicer")
    command.add_argument("topology", nargs="?", help="ctcomp, the clockless comparator, or gmin, the RF transconductor")
    command.add_argument("--spec", help="spec file, for example specs/slicer.toml")
    command.add_argument("--out", help="build folder (default build/slicer, or build/rf_gm for gmin)")
    command.add_argument("--audit", metavar="FOLDER", help="recompute the offset from FOLDER's netlist and fail over the limit")
    command.add_argument("--lut", default="build/lut", help="table folder with mismatch.toml (default build/lut)")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once (default nproc)")
    command.set_defaults(run=size_command)

    # predictions against ngspice
    command = commands.add_parser("proof", help="hold a sized block's predictions against ngspice")
    command.add_argument("folder", help="build folder of a sized block, build/slicer or build/rf_gm")
    command.add_argument("--samples", type=int, default=1000, help="offset samples, 1000 or more (default 1000)")
    command.add_argument("--pending", default="signoff/pending", help="pending list (default signoff/pending)")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once (default nproc)")
    command.set_defaults(run=proof_command)

    # benches over corners and mismatch samples
    command = commands.add_parser("verify", help="run the benches over corners and mismatch samples")
    command.add_argument("folder", help="build folder of a sized slicer, for example build/slicer")
    command.add_argument("--corners", default="typ,slow,fast", help="typ, slow, fast or the table's corner names")
    command.add_argument("--mc", type=int, default=40, help="mismatch samples of each offset row (default 40)")
    command.add_argument("--seed", type=int, default=11, help="seed of the first sample; the others follow it")
    command.add_argument("--netlist", help="another netlist of the cell, such as build/extracted/slicer.spice")
    command.add_argument("--config", default="signoff/slicer.toml", help="sign-off configuration with the rows and benches")
    command.add_argument("--out", help="result folder (default FOLDER/verify)")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once (default nproc)")
    command.set_defaults(run=verify_command)

    # gm/ID tables and the mismatch fit
    command = commands.add_parser("lut", help="build gm/ID tables, or fit the mismatch coefficients")
    command.add_argument("--device", action="append", default=None,
                         help=f"{' or '.join(DEVICES)}, or all; may be given more than once (default all)")
    command.add_argument("--corners", default="typ,slow,fast", help="typ, slow, fast or tt, ss, ff, sf, fs (default typ,slow,fast)")
    choice = command.add_mutually_exclusive_group()
    choice.add_argument("--mismatch", action="store_true", help="fit A_VT and A_beta from pair Monte Carlo instead")
    choice.add_argument("--fit-check", action="store_true",
                        help="hold the fit in OUT/mismatch.toml against diode pairs of three other geometries")
    command.add_argument("--out", default="build/lut", help="table folder (default build/lut)")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once (default nproc)")
    command.set_defaults(run=lut_command, device=None)

    arguments = parser.parse_args(argv)
    if arguments.command == "lut" and not arguments.device:
        arguments.device = ["all"]
    from .layout.checks import LayoutCheckError
    try:
        status = arguments.run(arguments)
    except (slicer.SizesError, KitError, LayoutCheckError, RuntimeError, ValueError, OSError) as error:
        print(f"suwid {arguments.command}: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
