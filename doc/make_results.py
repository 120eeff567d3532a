"""Writes doc/results.md from the two runs of `make results`.

Usage: python3 doc/make_results.py RUNS [CONFIG] > doc/results.md, where RUNS
holds the sign-off output folders schematic/ and extracted/. Each row of
signoff's own table is shown once, under its name, with its worst value from
each run.
"""

import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "satreg.toml"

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


def row_specs(config=CONFIG):
    """Every [[spec]] row, in the order signoff lists them: the included limits first."""
    config = Path(config)
    try:
        own = tomllib.loads(config.read_text())
        included = [tomllib.loads((config.parent.parent / own["include"]).read_text())] if "include" in own else []
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"make_results: {config}: {error}") from None
    return [spec for part in included + [own] for spec in part.get("spec", [])]


def row_names(config=CONFIG):
    """Name and text of every row."""
    return [(spec["name"], spec.get("about", "")) for spec in row_specs(config)]


def named(rows, names):
    """The table's rows with their names, which must follow the configuration row for row."""
    if len(rows) != len(names):
        raise SystemExit(f"make_results: the table holds {len(rows)} rows and the configuration {len(names)}")
    for row, (name, about) in zip(rows, names):
        if row["Row"] != about:
            raise SystemExit(f"make_results: row '{row['Row']}' is not {name}, '{about}'")
        row["Name"] = name
    return rows


def worst(row):
    if not row["Worst"]:
        return row["Status"]
    return f"{row['Worst']} {row['Unit']} at {row['Where']}"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 doc/make_results.py RUNS [CONFIG]", file=sys.stderr)
        return 2
    runs = Path(argv[1])
    names = row_names(argv[2] if len(argv) == 3 else CONFIG)
    tables = {name: named(read_table(runs / name / "spec" / "table.md"), names) for name in RUNS}
    if len(tables["schematic"]) != len(tables["extracted"]):
        raise SystemExit("make_results: the two runs hold different rows")

    out = ["# Results", "",
           "This file is written by `doc/make_results.py` from the two runs of `make results`, "
           "which simulate every bench at the corners, samples and points of its rows:", ""]
    out += [f"- {name}: `{command}`" for name, command in RUNS.items()]
    out += ["", "The worst value of each row is given with where it occurred. "
            "The status is that of the extracted run.", "",
            "| Row | Figure | Limit | Schematic | Extracted | Status |", "|---|---|---|---|---|---|"]
    for schematic, extracted in zip(tables["schematic"], tables["extracted"]):
        if schematic["Row"] != extracted["Row"]:
            raise SystemExit(f"make_results: rows differ: '{schematic['Row']}' and '{extracted['Row']}'")
        out.append(f"| `{extracted['Name']}` | {extracted['Row']} | {extracted['Limit']} | {worst(schematic)} | {worst(extracted)} "
                   f"| {extracted['Status']} |")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
