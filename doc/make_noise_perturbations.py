"""Writes doc/noise_perturbations.md: the model bench's output noise at tt with XCFF or reltol nudged.

Usage: python3 doc/make_noise_perturbations.py WORK > doc/noise_perturbations.md. Each case is a
copy of the tracked files under WORK with one edit, run with signoff sim on the schematic.
"""

import json
import subprocess
import sys
from pathlib import Path

from project_copy import copy_tree


XCFF = "XCFF cff rtop cap_cmim w=7u l=7u"
CASES = [
    ("as drawn", None),
    ("XCFF 7.07u by 7u", ("ip/satreg_bias.spice", XCFF, "XCFF cff rtop cap_cmim w=7.07u l=7u")),
    ("XCFF 7.07u by 7.07u", ("ip/satreg_bias.spice", XCFF, "XCFF cff rtop cap_cmim w=7.07u l=7.07u")),
    ("XCFF 6.93u by 7u", ("ip/satreg_bias.spice", XCFF, "XCFF cff rtop cap_cmim w=6.93u l=7u")),
    ("reltol 1e-5", ("signoff/satreg.toml", "reltol=1e-4", "reltol=1e-5")),
]


def run_case(work, index, edit):
    tree = work / f"case{index}"
    copy_tree(tree)
    if edit:
        path, old, new = edit
        text = (tree / path).read_text()
        if text.count(old) != 1:
            sys.exit(f"make_noise_perturbations: '{old}' is not in {path} exactly once")
        (tree / path).write_text(text.replace(old, new))
    subprocess.run(["signoff", "sim", "signoff/satreg.toml", "model", "--corner", "tt", "--schematic",
                    "-j", "1", "--out", str(tree / "run")], cwd=tree, capture_output=True, text=True)
    record = tree / "run" / "spec" / "model" / "tt" / "model.json"
    if not record.exists():
        sys.exit(f"make_noise_perturbations: case {index} gave no model record; see {tree / 'run'}")
    return 1e6 * float(json.loads(record.read_text())["noise_rms_v"])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/make_noise_perturbations.py WORK", file=sys.stderr)
        return 2
    work = Path(argv[1]).resolve()
    figures = [run_case(work, index, edit) for index, (_, edit) in enumerate(CASES)]
    base = figures[0]
    lines = ["# Noise under small perturbations", "",
             "This file is written by `doc/make_noise_perturbations.py` (`make noise-perturbations`). Each case is the "
             "model bench (`signoff sim signoff/satreg.toml model --corner tt --schematic`) on a copy of the project with one "
             "edit, and the figure is its output noise from 10 Hz to 100 kHz at 1 uA.", "",
             "| Case | Noise rms (uV) | Change from as drawn |", "|---|---|---|"]
    for (name, _), value in zip(CASES, figures):
        lines.append(f"| {name} | {value:.4f} | {100 * (value - base) / base:+.4f}% |")
    spread = 100 * (max(figures) - min(figures)) / base
    lines += ["", f"The cases span {spread:.4f}% of the figure as drawn."]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
