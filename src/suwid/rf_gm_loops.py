# RF transconductor replica loop checks

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rf_gm.limits.toml"
BENCHES = ROOT / "benches" / "rf_gm"
NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
SUPPLIES = (1.14, 1.26)
TIMEOUT = 600

# Pass rules. A loop out of regulation leaves vr hundreds of mV from vref, and 10 uA is the spec's output balance.
MIN_PHASE_MARGIN = 45.0
MAX_DC_PHASE = 10.0
MAX_OFFSET_MV = 20.0
MAX_DRIFT_MV = 1.0
MAX_IOUT_UA = 10.0

FIGURES = {
    "loop": ("dc_gain_db", "dc_phase_deg", "ugf_first_hz", "ugf_hz", "pm_deg"),
    "start": ("vr_v", "offset_mv", "drift_mv", "iout_ua", "settle_us", "stop_us"),
}
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def corners() -> list[dict]:
    found = tomllib.loads(LIMITS.read_text())["corner"]
    return [dict(corner, res=corner.get("res", "typ"), cap=corner.get("cap", "typ")) for corner in found]


def cut(cell: str) -> str:
    """Copy of rf_gm named rf_gm_loop, with the MOS drains on vg0 moved to a new port vg0o ahead of port vg0."""
    lines, moved, kept = [], 0, 0
    for line in cell.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "rf_gm"]:
            line = " ".join([".subckt", "rf_gm_loop", *words[2:], "vg0o", "vg0"])
        elif words[:2] == [".ends", "rf_gm"]:
            line = ".ends rf_gm_loop"
        elif len(words) > 5 and words[5].startswith("sg13_lv_") and "vg0" in words[1:5]:
            if words[1] == "vg0":
                words[1] = "vg0o"
                moved += 1
            kept += "vg0" in words[1:5]
            line = " ".join(words)
        lines.append(line)
    if not moved or not kept or not any(line.startswith(".subckt rf_gm_loop ") for line in lines):
        raise RuntimeError(f"cannot cut vg0: {moved} OTA drains and {kept} header gates found on it")
    return "\n".join(lines) + "\n"


def corner_file(corner: dict, vdd: float) -> str:
    models = NGSPICE / "models"
    return (f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}\n"
            f".lib {models / 'cornerCAP.lib'} cap_{corner['cap']}\n"
            f".lib {models / 'cornerRES.lib'} res_{corner['res']}\n"
            f".temp {corner['temp']}\n.param vdd={vdd}\n")


def simulate(bench: str, corner: dict, vdd: float, cell: str, runs: Path) -> dict[str, float]:
    """Run one bench at one corner and supply in its own folder and return the figures it printed."""
    folder = runs / f"{corner['name']}_{vdd:g}_{bench}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Write the deck, the corner, the cell and the ngspice setup
    osdi = NGSPICE / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       f"osdi '{osdi / 'psp103.osdi'}'\nosdi '{osdi / 'r3_cmc.osdi'}'\n")
    (folder / "corner.inc").write_text(corner_file(corner, vdd))
    if bench == "loop":
        (folder / "rf_gm_loop.spice").write_text(cut(cell))
    else:
        (folder / "rf_gm.spice").write_text(cell)
    shutil.copy(BENCHES / f"{bench}.sp", folder)

    # Run ngspice on one thread
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {TIMEOUT} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*Error", line)]
    if done.returncode or errors:
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode}): {errors[:1]}")

    # Read the figures, the last print of each
    figures = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in FIGURES[bench]:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"{match.group(1)} printed as {match.group(2)!r} in {folder}") from None
    missing = [name for name in FIGURES[bench] if name not in figures]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} printed in {folder}")
    return figures


def faults(loop: dict, start: dict) -> list[str]:
    found = []
    if loop["pm_deg"] < MIN_PHASE_MARGIN:
        found.append(f"phase margin {loop['pm_deg']:.1f} deg")
    if loop["dc_gain_db"] <= 0 or abs(loop["dc_phase_deg"]) > MAX_DC_PHASE:
        found.append("loop is not negative feedback at DC")
    if abs(loop["ugf_first_hz"] / loop["ugf_hz"] - 1) > 1e-6:
        found.append("several unity-gain crossings")
    if abs(start["offset_mv"]) > MAX_OFFSET_MV or abs(start["drift_mv"]) > MAX_DRIFT_MV:
        found.append(f"vr off by {start['offset_mv']:.1f} mV, {start['drift_mv']:.2f} mV from its operating point")
    if start["iout_ua"] > MAX_IOUT_UA:
        found.append(f"output current {start['iout_ua']:.1f} uA")
    if start["settle_us"] > start["stop_us"] / 2:
        found.append(f"not settled by {start['stop_us'] / 2:g} us")
    return found


def main() -> int:
    parser = argparse.ArgumentParser(description="Loop gain and start-up of rf_gm's replica loop at every corner")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "rf_gm" / "rf_gm.spice")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "rf_gm" / "loops")
    parser.add_argument("--table", type=Path, default=ROOT / "build" / "rf_gm" / "loops.md")
    options = parser.parse_args()

    # Read the cell once, so that every run sees the same sizes
    try:
        cell = options.netlist.read_text()
        cut(cell)
    except (OSError, RuntimeError) as error:
        print(f"rf_gm loops: {error}")
        return 1
    digest = hashlib.sha256(cell.encode()).hexdigest()[:12]
    cases = [(corner, vdd) for corner in corners() for vdd in SUPPLIES]
    print(f"rf_gm loops: {options.netlist} ({digest}), {len(cases)} cases, runs in {options.runs}", flush=True)

    # Run both benches of every case, two ngspice runs at a time
    def job(bench, corner, vdd):
        try:
            figures = simulate(bench, corner, vdd, cell, options.runs)
        except (OSError, RuntimeError) as error:
            print(f"  {corner['name']} {vdd:g} V {bench}: failed, {error}", flush=True)
            return error
        print(f"  {corner['name']} {vdd:g} V {bench}: done", flush=True)
        return figures

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {(corner["name"], vdd, bench): pool.submit(job, bench, corner, vdd)
                   for corner, vdd in cases for bench in FIGURES}
        results = {key: future.result() for key, future in futures.items()}

    # Judge every case and write the table
    rows, failed, margins = [], [], []
    for corner, vdd in cases:
        loop, start = (results[corner["name"], vdd, bench] for bench in FIGURES)
        label = f"{corner['name']} at {vdd:g} V"
        broken = [f"{label}: {bench} {result}" for bench, result in zip(FIGURES, (loop, start))
                  if isinstance(result, Exception)]
        if broken:
            failed += broken
            rows.append(" | ".join(["", corner["name"], f"{vdd:g}", *[""] * 7, "failed", ""]).strip())
            continue
        found = faults(loop, start)
        failed += [f"{label}: {fault}" for fault in found]
        margins.append((loop["pm_deg"], label))
        rows.append(f"| {corner['name']} | {vdd:g} | {loop['pm_deg']:.1f} | {loop['ugf_hz'] / 1e6:.2f} | "
                    f"{loop['dc_gain_db']:.1f} | {start['vr_v']:.4f} | {start['offset_mv']:.2f} | "
                    f"{start['settle_us']:.2f} | {start['iout_ua']:.2f} | {'fail' if found else 'pass'} |")
    lines = [
        "# rf_gm replica loop",
        "",
        f"The loop gain is taken at the OTA output by double injection (benches/rf_gm/loop.sp), and start-up "
        f"from a supply ramp with every node at 0 V (benches/rf_gm/start.sp), on {options.netlist} "
        f"(sha256 {digest}). The curves and logs of each run are in {options.runs}.",
        "",
        "| corner | vdd (V) | phase margin (deg) | UGF (MHz) | DC gain (dB) | vr (V) | vr - vref (mV) | "
        "settled (us) | output current (uA) | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    if margins:
        lines.append("The worst phase margin is {:.1f} deg, at {}.".format(*min(margins)))
    lines += ["", *(f"- {fault}" for fault in failed)] if failed else ["", "Every case passes."]
    options.table.parent.mkdir(parents=True, exist_ok=True)
    options.table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[4:]))
    print(f"rf_gm loops: {len(cases) - len({fault.split(':')[0] for fault in failed})} of {len(cases)} cases "
          f"pass, table in {options.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
