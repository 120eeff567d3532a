"""Writes the committed known-answer cases of the post script, one folder a bench.

Run from anywhere: python3 tests/cases/make_cases.py. Each folder holds the
tables a bench would write and expected.txt with the figures post must print.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from conftest import format_table, loop_probe, two_pole_answer  # noqa: E402

MS = 1e-3
STATE = {"vref": 0.6, "iddh": 45e-9}


def transient(points_ms, **columns):
    time = np.array(points_ms) * MS
    table = {"time": time}
    for name, values in columns.items():
        table[name] = np.broadcast_to(np.asarray(values, dtype=float), time.shape).copy()
    return format_table(table)


def droop():
    # 0.6 V before the step, a dip to 0.53 V at 2.05 ms and a peak of 0.69 V after the release
    points = [0, 1.95, 2.0, 2.05, 2.3, 2.95, 3.0, 3.1, 3.3, 3.5]
    vout = [0.6, 0.6, 0.6, 0.53, 0.6, 0.6, 0.6, 0.69, 0.6, 0.6]
    return {"droop.txt": transient(points, vout=vout, **STATE)}, [("droop_mv", 70.0), ("release_mv", 90.0)]


def line():
    # settled levels 0.600, 0.601, 0.598, 0.6005 and 0.602 V, with a spike after each change
    points = [0, 1.9, 2.0, 2.05, 2.1, 2.4, 2.5, 2.55, 2.6, 2.9, 3.0, 3.05, 3.1, 3.4, 3.5, 3.55, 3.6, 3.9, 4.0]
    vout = [0.6, 0.6, 0.6, 0.7, 0.601, 0.601, 0.601, 0.5, 0.598, 0.598, 0.598, 0.65, 0.6005, 0.6005,
            0.6005, 0.55, 0.602, 0.602, 0.602]
    vddh = [2.5, 2.5, 2.5, 2.0, 1.8, 1.8, 1.8, 2.0, 2.3, 2.3, 2.3, 2.5, 2.8, 2.8, 2.8, 3.0, 3.3, 3.3, 3.3]
    return {"line.txt": transient(points, vout=vout, vddh=vddh, **STATE)}, [("dvout_mv", 4.0)]


def stability():
    # two real poles at 1 kHz and 1 MHz, DC loop gain 60 dB
    frequency = np.logspace(0, 9, 91)
    tables, expected = {}, []
    for load in ("light", "heavy"):
        tables[f"stability_{load}.txt"] = format_table({"frequency": frequency, **loop_probe(1e3, 1e3, 1e6, frequency)})
        tables[f"stability_op_{load}.txt"] = format_table({"a": [1.0], "vref": [0.6], "iddh": [45e-9]})
        unity, margin = two_pole_answer(1e3, 1e3, 1e6)
        expected += [("phase_margin_deg", margin), ("dc_gain_db", 60.0), ("ugf_hz", unity)]
    return tables, expected


CASES = {"droop": droop, "line": line, "stability": stability}


def write(root):
    for bench, build in CASES.items():
        folder = root / bench
        folder.mkdir(parents=True, exist_ok=True)
        tables, expected = build()
        for name, text in tables.items():
            (folder / name).write_text(text)
        (folder / "expected.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in expected))


if __name__ == "__main__":
    write(HERE)
