"""Writes doc/results.md from the two runs of `make results`.

Usage: python3 doc/make_results.py RUNS > doc/results.md, where RUNS holds the
sign-off output folders schematic/ and extracted/. Each row of signoff's own
table is shown once, with its worst value from each run.
"""

import sys
from pathlib import Path

RUNS = {
    "schematic": "signoff sim signoff/satreg.toml BENCHES --schematic",
    "extracted": "signoff sim signoff/satreg.toml BENCHES",
}


def read_table(path):
    """Rows of signoff's table.md as dictionaries keyed by its header."""
    if not path.exists():
        raise SystemExit(f"make_results: {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"make_results: {path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"make_results: {path}: cannot read '{line}'")
        rows.append(dict(zip(header, cells)))
    return rows


def worst(row):
    if not row["Worst"]:
        return row["Status"]
    return f"{row['Worst']} {row['Unit']} at {row['Where']}"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/make_results.py RUNS", file=sys.stderr)
        return 2
    runs = Path(argv[1])
    tables = {name: read_table(runs / name / "spec" / "table.md") for name in RUNS}
    if len(tables["schematic"]) != len(tables["extracted"]):
        raise SystemExit("make_results: the two runs hold different rows")

    out = ["# Results", "",
           "This file is written by `doc/make_results.py` from the two runs of `make results`, "
           "which simulate every bench at the corners, samples and points of its rows:", ""]
    out += [f"- {name}: `{command}`" for name, command in RUNS.items()]
    out += ["", "The worst value of each row is given with where it occurred. "
            "The status is that of the extracted run.", "",
            "| Row | Limit | Schematic | Extracted | Status |", "|---|---|---|---|---|"]
    for schematic, extracted in zip(tables["schematic"], tables["extracted"]):
        if schematic["Row"] != extracted["Row"]:
            raise SystemExit(f"make_results: rows differ: '{schematic['Row']}' and '{extracted['Row']}'")
        out.append(f"| {extracted['Row']} | {extracted['Limit']} | {worst(schematic)} | {worst(extracted)} "
                   f"| {extracted['Status']} |")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
