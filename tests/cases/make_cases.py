"""Writes the committed cases of the post script, one folder a case.

Run from anywhere: python3 tests/cases/make_cases.py. Each folder holds the
tables a bench would write and expected.txt, with the figures post must print
or the words of the error it must fail with.
"""

import math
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


def vddl_line(vref=0.6, end_ms=7.0):
    # settled levels 0.6000, 0.6001, 0.6003, 0.6002 and 0.6004 V at VDDL 0.75, 0.85, 1.2, 2.0 and 3.3 V,
    # with a kick after each step
    points = [0, 2.9, 3.0, 3.05, 3.3, 3.9, 4.0, 4.05, 4.3, 4.9, 5.0, 5.05, 5.3, 5.9, 6.0, 6.05, 6.3, 6.9, 7.0]
    vout = [0.6, 0.6, 0.6, 0.603, 0.6001, 0.6001, 0.6001, 0.606, 0.6003, 0.6003, 0.6003, 0.61, 0.6002, 0.6002,
            0.6002, 0.615, 0.6004, 0.6004, 0.6004]
    vddl = [0.75, 0.75, 0.75, 0.85, 0.85, 0.85, 0.85, 1.2, 1.2, 1.2, 1.2, 2.0, 2.0, 2.0, 2.0, 3.3, 3.3, 3.3, 3.3]
    keep = [index for index, point in enumerate(points) if point <= end_ms]
    table = transient([points[index] for index in keep], vout=[vout[index] for index in keep],
                      vddl=[vddl[index] for index in keep], vref=vref, iddh=45e-9)
    return {"vddl_line.txt": table}, [("dvout_mv", 0.4)]


def vddl_line_dead():
    # the reference has fallen to 0.3 V by the last level
    tables, _ = vddl_line(vref=[0.6] * 15 + [0.3] * 4)
    return tables, [("dvout_mv", math.nan)]


def vddl_line_short():
    tables, _ = vddl_line(end_ms=6.9)
    return tables, "window 0.0069 to 0.007 s lies outside the data"


def vddl_carrier():
    # 1.2 mV down by 200 us of ripple and 1.5 mV by 300 us
    points = [0, 0.005, 0.010, 0.100, 0.200, 0.210, 0.300, 0.310]
    vout = [0.6, 0.6, 0.6, 0.5995, 0.5988, 0.5988, 0.5985, 0.5985]
    return ({"vddl_carrier.txt": transient(points, vout=vout, **STATE)},
            [("shift_mv", 1.5), ("vref_shift_mv", 0.0), ("last_rise_mv", -0.3)])


def rejection_tables(op=True):
    # one point a decade from 10 Hz to 10 GHz, worst -26 dB at 10 kHz
    frequency = np.logspace(1, 10, 10)
    vout = np.array([0.001, 0.004, 0.02, 0.05, 0.03, 0.01, 0.005, 0.002, 0.001, 0.001]) * np.exp(-0.5j)
    tables = {"vddl_rejection.txt": format_table({"frequency": frequency, "vout": vout, "vddl": np.ones(10, complex)})}
    if op:
        tables["vddl_rejection_op.txt"] = format_table({"a": [1.0], "vref": [0.6], "iddh": [45e-9]})
    return tables


def vddl_rejection():
    return rejection_tables(), [("rejection_db", 20 * np.log10(0.05)), ("worst_hz", 1e4)]


def vddl_rejection_no_op():
    return rejection_tables(op=False), "vddl_rejection_op.txt: missing file"


def takeover_stability(gap_vref=0.6):
    # each case's gap run settles at VDDL 70 or 45 mV over the output, its loop two poles at 1 kHz and 1 MHz
    frequency = np.logspace(0, 9, 91)
    tables, expected = {}, []
    for case, gap in [("light_70mv", 0.070), ("light_45mv", 0.045), ("heavy_70mv", 0.070), ("heavy_45mv", 0.045)]:
        tables[f"takeover_gap_{case}.txt"] = transient(
            [0, 2.0, 3.0, 3.9, 4.0], vout=[0, 0.56, 0.56, 0.56, 0.56], vref=[0, 0.6, 0.6, gap_vref, gap_vref],
            iddh=45e-9, vddl=[0.57, 1.06, 0.56 + gap, 0.56 + gap, 0.56 + gap], iddl=1e-7)
        tables[f"takeover_stability_op_{case}.txt"] = format_table(
            {"a": [1.0], "vref": [0.6], "iddh": [45e-9], "vout": [0.56], "vddl": [0.56 + gap]})
        tables[f"takeover_stability_{case}.txt"] = format_table({"frequency": frequency, **loop_probe(1e3, 1e3, 1e6, frequency)})
        unity, margin = two_pole_answer(1e3, 1e3, 1e6)
        expected += [("phase_margin_deg", margin), ("dc_gain_db", 60.0), ("ugf_hz", unity), ("gap_mv", 1e3 * gap)]
    return tables, expected


def takeover_stability_dead():
    # every gap run ends with the reference at 0.2 V
    tables, expected = takeover_stability(gap_vref=0.2)
    return tables, [(name, math.nan) for name, _ in expected]


# Folder, and the bench whose post step reads it
CASES = {
    "droop": ("droop", droop),
    "line": ("line", line),
    "stability": ("stability", stability),
    "vddl_line": ("vddl_line", vddl_line),
    "vddl_line_dead": ("vddl_line", vddl_line_dead),
    "vddl_line_short": ("vddl_line", vddl_line_short),
    "vddl_carrier": ("vddl_carrier", vddl_carrier),
    "vddl_rejection": ("vddl_rejection", vddl_rejection),
    "vddl_rejection_no_op": ("vddl_rejection", vddl_rejection_no_op),
    "takeover_stability": ("takeover_stability", takeover_stability),
    "takeover_stability_dead": ("takeover_stability", takeover_stability_dead),
}


GENERATED = "generated by tests/cases/make_cases.py, do not edit"


def expected_text(expected):
    if isinstance(expected, str):
        return f"fails: {expected}\n"
    return "".join(f"{name} = {value:.9g}\n" for name, value in expected)


def write(root):
    for case, (_, build) in CASES.items():
        folder = root / case
        folder.mkdir(parents=True, exist_ok=True)
        tables, expected = build()
        for name, text in tables.items():
            (folder / name).write_text(text)
        # the tables keep ngspice's wrdata form, which has no comments, so the folder says it
        (folder / "README").write_text(f"Every file in this folder is {GENERATED}.\n")
        (folder / "expected.txt").write_text(f"# {GENERATED}\n" + expected_text(expected))


if __name__ == "__main__":
    write(HERE)
