"""Writes doc/crossings.md from the run folders of `make crossings`.

Usage: python3 doc/make_crossings.py RUNS DETECTOR_RUNS > doc/crossings.md, where each holds
one sign-off output folder a corner (build/crossings/CORNER and build/crossings_detector/CORNER).
Every run that the crossing grid asks for is listed, with its figures from the bench's post
script, or with the simulator's error when it gave none.
"""

import csv
import itertools
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "signoff/satreg.limits.toml", ROOT / "signoff/satreg.toml"]

BENCHES = ["function", "line", "startup", "bias_start", "vddh_dip", "stability", "sequence", "brownout", "dropout", "droop",
           "vddh_step"]
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_bcs", "ff_wcs"]
TEMPS = ["0.0", "70.0"]
VDDH = ["1.8", "3.3"]
VDDL = ["0.75", "3.3"]

# The VDDL detector's benches set VDDL themselves and cross temperature and VDDH only
DETECTOR_BENCHES = ["vddl_line", "takeover_stability"]
SET_BY_BENCH = "set by the bench"

CORNER_NOTES = {
    "tt": "typical transistors and passives",
    "ss_cold": "slow transistors, slow passives",
    "ff_hot": "fast transistors, fast passives",
    "ss_bcs": "slow transistors, fast passives",
    "ff_wcs": "fast transistors, slow passives",
}

ERROR = re.compile(r"Timestep too small.*|[Ee]rror.*|.*aborted.*")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def limits():
    """Bounds of every binding figure, the strictest where several rows share one."""
    bounds = {}
    for path in CONFIGS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("stretch"):
                continue
            low, high = bounds.get(row["figure"], (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            bounds[row["figure"]] = (low, high)
    return bounds


def run_folder(runs, corner, bench, temp, vddh, vddl):
    return runs / corner / "spec" / bench / f"{corner}_temp_{temp}_vdd_{vddh}_vddl_{vddl}"


def detector_runs(runs, corner, bench, temp, vddh):
    """Figures of every run at one point, one a load where the bench's rows sweep it, light first."""
    bench_folder = runs / corner / "spec" / bench
    folders = sorted(bench_folder.glob(f"{corner}_temp_{temp}_vdd_{vddh}"))
    folders += sorted(bench_folder.glob(f"{corner}_iload_*_temp_{temp}_vdd_{vddh}"),
                      key=lambda folder: float(folder.name.split("_iload_")[1].split("u_")[0]))
    if not folders:
        return [], "not run"
    figures = []
    for folder in folders:
        found, error = read_run(folder)
        if error:
            return [], error
        figures += found
    return figures, None


def read_run(folder):
    """Figures printed by the post script or a command bench, or the first error line of the run."""
    figures = []
    for name in ("post.log", "command.log"):
        if (folder / name).exists():
            for line in (folder / name).read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    figures.append((match.group(1), float(match.group(2))))
    if figures:
        return figures, None
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).exists()]
    if not logs:
        return [], "not run"
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = ERROR.search(line)
            if match:
                return [], match.group(0).strip()[:120]
    return [], "no figure printed"


def netlists(runs, corner):
    """Netlists that the corner's runs simulated, as signoff's table of values names them."""
    path = runs / corner / "spec" / "values.csv"
    if not path.exists():
        return "none"
    with path.open() as table:
        kinds = sorted({row["netlist"] for row in csv.DictReader(table)})
    return ", ".join(kinds) or "none"


def verdict(bench, figures, bounds):
    misses = []
    for name, value in figures:
        low, high = bounds.get(f"{bench}.{name}", (None, None))
        if value != value or (low is not None and value < low) or (high is not None and value > high):
            misses.append(f"{name} {value:.4g}")
    return misses


def main(argv):
    if len(argv) != 3:
        print("usage: python3 doc/make_crossings.py RUNS DETECTOR_RUNS", file=sys.stderr)
        return 2
    runs, detector_folder = Path(argv[1]), Path(argv[2])
    for folder in (runs, detector_folder):
        if not folder.is_dir():
            print(f"make_crossings: {folder} is not a folder", file=sys.stderr)
            return 1

    bounds = limits()
    tables, problems, total = [], [], 0
    for bench in BENCHES + DETECTOR_BENCHES:
        lines = [f"### {bench}", "", "| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |",
                 "|---|---|---|---|---|---|"]
        source, levels = (detector_folder, [SET_BY_BENCH]) if bench in DETECTOR_BENCHES else (runs, VDDL)
        for corner, temp, vddh, vddl in itertools.product(CORNERS, TEMPS, VDDH, levels):
            total += 1
            if vddl == SET_BY_BENCH:
                figures, error = detector_runs(source, corner, bench, temp, vddh)
            else:
                figures, error = read_run(run_folder(source, corner, bench, temp, vddh, vddl))
            if error:
                result = f"no value: {error}"
            else:
                misses = verdict(bench, figures, bounds)
                result = "missed: " + ", ".join(misses) if misses else "met"
            if result != "met":
                where = f"VDDL {vddl} V" if vddl != SET_BY_BENCH else "VDDL set by the bench"
                problems.append(f"- `{bench}` at {corner}, {temp} C, VDDH {vddh} V, {where}: {result}")
            shown = ", ".join(f"{name} {value:.4g}" for name, value in figures) or "none"
            lines.append(f"| {corner} | {temp} | {vddh} | {vddl} | {shown} | {result} |")
        tables.append("\n".join(lines))

    out = ["# Crossing runs", "",
           "This file is written by `doc/make_crossings.py` from the runs of `make crossings`. "
           "Each block's shortest bench, with `droop` and `vddh_step` beside them, ran at every combination of the corners below, "
           "0 and 70 C, VDDH 1.8 and 3.3 V and VDDL 0.75 and 3.3 V, without mismatch. "
           "The VDDL detector's benches, `vddl_line` and `takeover_stability`, set VDDL themselves, so they ran at every "
           "combination of the corners, temperatures and VDDH levels only. "
           "A figure is judged against the bound of the binding or own row that uses it. "
           "The netlist column gives what signoff simulated: the schematic, or the extracted layout (configured). "
           "Where a light and a heavy load both print a figure, both are shown in that order. "
           "The `vddh_step` bench steps VDDH between 1.8 and 3.3 V itself, so its VDDH column gives only the level "
           "that it powers up at.", "",
           "| Corner | Transistors and passives | Netlist |", "|---|---|---|"]
    out += [f"| {corner} | {CORNER_NOTES[corner]} | {netlists(runs, corner)} |" for corner in CORNERS]
    out += ["", "## Summary", "",
            f"{total - len(problems)} of {total} runs met every bound."]
    out += ["The runs that did not:", ""] + problems if problems else ["No run missed a bound or failed."]
    out += ["", "## Runs", ""] + ["\n\n".join(tables)]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
