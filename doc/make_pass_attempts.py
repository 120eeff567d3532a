"""Writes doc/pass_attempts.md: VDDL rejection and start-up for the pass device and Cc tried.

Usage: python3 doc/make_pass_attempts.py WORK > doc/pass_attempts.md. Each case is a copy of
the tracked files under WORK with the pass device or Cc changed, run with signoff sim on the
schematic at every corner.
"""

import csv
import subprocess
import sys
from pathlib import Path

from project_copy import copy_tree


PASS = "XMP VDDL vg VOUT VSS sg13_hv_nmos w=150u l=1.5u ng=15"
CC = "XCC vg VSS cap_cmim w=52u l=52u"
CASES = [
    ("as drawn: pass 150u by 1.5u, Cc 4 pF", None),
    ("pass 600u by 1.5u, Cc 4 pF", (PASS, "XMP VDDL vg VOUT VSS sg13_hv_nmos w=600u l=1.5u ng=60")),
    ("pass 150u by 1.5u, Cc 5.5 pF", (CC, "XCC vg VSS cap_cmim w=61u l=61u")),
    ("pass 150u by 1.5u, Cc 8 pF", (CC, "XCC vg VSS cap_cmim w=74u l=74u")),
]
ROWS = [("vddl_rejection", "dB", max), ("vddl_rejection_low", "dB", max), ("startup", "%", max),
        ("takeover_stability", "deg", min)]
BENCHES = ["vddl_rejection", "startup", "takeover_stability"]


def run_case(work, index, edit):
    tree = work / f"case{index}"
    copy_tree(tree)
    if edit:
        old, new = edit
        path = tree / "ip" / "satreg.spice"
        text = path.read_text()
        if text.count(old) != 1:
            sys.exit(f"make_pass_attempts: '{old}' is not in ip/satreg.spice exactly once")
        path.write_text(text.replace(old, new))
    subprocess.run(["signoff", "sim", "signoff/satreg.toml", *BENCHES, "--schematic", "--samples", "0",
                    "-j", "4", "--out", str(tree / "run")], cwd=tree, capture_output=True, text=True)
    table = tree / "run" / "spec" / "values.csv"
    if not table.exists():
        sys.exit(f"make_pass_attempts: case {index} wrote no values; see {tree / 'run'}")
    values = {}
    with open(table, newline="") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append((float(line["value"]), line["where"]))
    worst = {}
    for row, _, pick in ROWS:
        if row not in values:
            sys.exit(f"make_pass_attempts: case {index} gave no value for {row}; see {tree / 'run'}")
        worst[row] = pick(values[row], key=lambda pair: pair[0])
    return worst


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/make_pass_attempts.py WORK", file=sys.stderr)
        return 2
    work = Path(argv[1]).resolve()
    results = [run_case(work, index, edit) for index, (_, edit) in enumerate(CASES)]
    lines = ["# Pass device and Cc against VDDL rejection", "",
             "This file is written by `doc/make_pass_attempts.py` (`make pass-attempts`). Each case is a copy of the "
             "project with the pass device or Cc changed in `ip/satreg.spice`, run with "
             f"`signoff sim signoff/satreg.toml {' '.join(BENCHES)} --schematic --samples 0` at every corner. "
             "Each figure is the worst over the corners and points of the row, with where it occurred. "
             "The limits are at most -40 dB, at most -30 dB, at most 1% and at least 45 degrees.", "",
             "| Case | " + " | ".join(f"`{row}`" for row, _, _ in ROWS) + " |",
             "|---|" + "---|" * len(ROWS)]
    for (name, _), worst in zip(CASES, results):
        cells = [f"{worst[row][0]:.4g} {unit} at {worst[row][1]}" for row, unit, _ in ROWS]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
