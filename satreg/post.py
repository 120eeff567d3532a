"""Figures of one satreg testbench, printed as `name = value` lines."""

import math
import os
import re
import sys
from functools import partial
from pathlib import Path

from satreg import measure
from satreg.measure import MeasureError

# Generator state
VREF_RANGE_V = (0.45, 0.75)
IDDH_MIN_A = 20e-9

LIGHT_HEAVY = ("light", "heavy")

# Settled ends of the five supply or load levels of the line and load benches
LEVELS = [(1.9, 2.0), (2.4, 2.5), (2.9, 3.0), (3.4, 3.5), (3.9, 4.0)]

# VDDH steps of the vddh_step bench in ms, up and down in 10 us, then up and down in 1 us
VDDH_STEPS_MS = (2.0, 3.0, 4.0, 5.0)

# Settled ends of the vddl_line bench's five VDDL levels, 0.75 V until 3 ms, then 0.85, 1.2, 2.0 and 3.3 V, each held 1 ms
VDDL_LEVELS = [(2.9, 3.0), (3.9, 4.0), (4.9, 5.0), (5.9, 6.0), (6.9, 7.0)]

# Cases of the takeover_stability bench, each load with VDDL 70 and 45 mV above the output
TAKEOVER_GAPS_MV = (70, 45)
TAKEOVER_CASES = [f"{load}_{gap}mv" for load in LIGHT_HEAVY for gap in TAKEOVER_GAPS_MV]

# Load levels of the trip bench, 5 uA until 2 ms and then one every 250 us,
# each taken over its last 50 us
TRIP_LEVELS = [(1.95, 2.0)] + [(2.2 + 0.25 * step, 2.25 + 0.25 * step) for step in range(14)]
TRIP_DEVIATION_V = 10e-3

# Load edges of the droop bench, in ms, from the deck's own include
DROOP_EDGES_FILE = Path(__file__).resolve().parent.parent / "benches" / "droop_edges.inc"


def droop_edges(path=DROOP_EDGES_FILE):
    """The droop bench's step and release times and edge length, in ms."""
    text = Path(path).read_text()
    found = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(line for line in text.splitlines() if line.startswith(".param"))))
    edges = {}
    for name in ("step_at", "release_at", "edge"):
        try:
            edges[name] = float(found[name]) * 1e3
        except (KeyError, ValueError):
            edges[name] = math.nan
        if not math.isfinite(edges[name]):
            raise MeasureError(f"{path}: no value in seconds for {name}")
    return edges


DROOP = droop_edges()

# Windows are in ms. A "state" list names the windows in which the generator
# must run, and every other entry is a window (a pair) or a time (a number).
BENCHES = {
    "output": {
        "files": [f"output_{load}.txt" for load in LIGHT_HEAVY],
        "columns": ["vout", "vref", "iddh"],
        "figures": ["vout_v"],
        "windows": {"mean": (1.9, 2.0), "state": [(1.9, 2.0)]},
    },
    "function": {
        "files": [f"function_{load}.txt" for load in LIGHT_HEAVY],
        "columns": ["vout", "vref", "iddh"],
        "figures": ["error_mv"],
        "windows": {"mean": (1.9, 2.0), "state": [(1.9, 2.0)]},
    },
    "quiescent": {
        "files": ["quiescent.txt"],
        "columns": ["vout", "vref", "iddh"],
        "figures": ["iq_na"],
        "windows": {"mean": (1.8, 2.0), "state": [(1.8, 2.0)]},
    },
    "line": {
        "files": ["line.txt"],
        "columns": ["vout", "vref", "iddh", "vddh"],
        "figures": ["dvout_mv"],
        "windows": {"levels": LEVELS, "state": [LEVELS[0], LEVELS[-1]]},
    },
    "load": {
        "files": ["load.txt"],
        "columns": ["vout", "vref", "iddh", "iload"],
        "figures": ["dvout_mv"],
        "windows": {"levels": LEVELS, "state": [LEVELS[0], LEVELS[-1]]},
    },
    "droop": {
        "files": ["droop.txt"],
        "columns": ["vout", "vref", "iddh"],
        "figures": ["droop_mv", "release_mv"],
        "windows": {"before": (DROOP["step_at"] - 0.05, DROOP["step_at"]),
                    "after": (DROOP["step_at"], DROOP["step_at"] + 0.5),
                    "before_release": (DROOP["release_at"] - 0.05, DROOP["release_at"]),
                    "after_release": (DROOP["release_at"], DROOP["release_at"] + 0.5),
                    "state": [(DROOP["step_at"] - 0.05, DROOP["step_at"]),
                              (DROOP["release_at"] - 0.05, DROOP["release_at"]),
                              (DROOP["release_at"] + 0.45, DROOP["release_at"] + 0.5)]},
    },
    "brownout": {
        "files": [f"brownout_{load}.txt" for load in LIGHT_HEAVY],
        "columns": ["vout", "vref", "iddh", "vddl"],
        "figures": ["overshoot_mv"],
        "windows": {"before": (1.9, 1.99), "after": (3.0, 4.0), "state": [(1.9, 1.99), (3.9, 4.0)]},
    },
    "dropout": {
        "files": ["dropout.txt"],
        "columns": ["vout", "vref", "iddh", "vddl"],
        "figures": ["overshoot_mv"],
        "windows": {"before": (1.9, 1.99), "after": (12.0, 13.0), "state": [(1.9, 1.99), (12.9, 13.0)]},
    },
    "trip": {
        "files": ["trip.txt"],
        "columns": ["vout", "vref", "iddh", "iload"],
        "figures": ["trip_ua"],
        "windows": {"levels": TRIP_LEVELS, "state": [TRIP_LEVELS[0], TRIP_LEVELS[-1]]},
    },
    "startup": {
        "files": [f"startup_{load}.txt" for load in LIGHT_HEAVY],
        "columns": ["vout", "vref", "iddh", "iinj"],
        "figures": ["error_pct", "injector_na"],
        "windows": {"at": 2.010, "final": (3.8, 4.0), "injector": (3.8, 4.0), "state": [(3.8, 4.0)]},
    },
    "bias_start": {
        "files": ["bias_start.txt"],
        "columns": ["vout", "vref", "iddh", "iinj"],
        "figures": ["error_pct", "injector_na"],
        "windows": {"at": 1.2, "final": (1.9, 2.0), "injector": (1.9, 2.0), "state": [(1.9, 2.0)]},
    },
    "vddh_dip": {
        "files": ["vddh_dip.txt"],
        "columns": ["vout", "vref", "iddh", "iinj"],
        "figures": ["error_pct", "injector_na"],
        "windows": {"at": 4.12, "final": (4.8, 5.0), "injector": (4.8, 5.0), "state": [(1.9, 2.0), (4.8, 5.0)]},
    },
    "sequence": {
        "files": [f"sequence_{load}.txt" for load in LIGHT_HEAVY],
        "columns": ["vout", "vref", "iddh"],
        "figures": ["peak_v"],
        "windows": {"state": [(2.9, 3.0)]},
    },
    "vddh_step": {
        "files": [f"vddh_step_{load}.txt" for load in LIGHT_HEAVY],
        "columns": ["vout", "vref", "iddh"],
        "figures": ["excursion_mv", "up_10us_mv", "down_10us_mv", "up_1us_mv", "down_1us_mv"],
        "windows": {"before": [(step - 0.1, step) for step in VDDH_STEPS_MS],
                    "after": [(step, step + 1.0) for step in VDDH_STEPS_MS],
                    "state": [(1.9, 2.0), (5.9, 6.0)]},
    },
    "vddh_carrier": {
        "files": ["vddh_carrier.txt"],
        "columns": ["vout", "vref", "iddh"],
        "figures": ["shift_mv", "vref_shift_mv", "last_rise_mv"],
        "windows": {"before": (0.005, 0.010), "end": (0.300, 0.310), "earlier": (0.200, 0.210),
                    "state": [(0.005, 0.010), (0.300, 0.310)]},
    },
    "vddl_line": {
        "files": ["vddl_line.txt"],
        "columns": ["vout", "vref", "iddh", "vddl"],
        "figures": ["dvout_mv"],
        "windows": {"levels": VDDL_LEVELS, "state": [VDDL_LEVELS[0], VDDL_LEVELS[-1]]},
    },
    "vddl_carrier": {
        "files": ["vddl_carrier.txt"],
        "columns": ["vout", "vref", "iddh"],
        "figures": ["shift_mv", "vref_shift_mv", "last_rise_mv"],
        "windows": {"before": (0.005, 0.010), "end": (0.300, 0.310), "earlier": (0.200, 0.210),
                    "state": [(0.005, 0.010), (0.300, 0.310)]},
    },
    "ripple": {
        "files": [("ripple_op.txt", "ripple.txt")],
        "columns": ["vout", "vddl"],
        "figures": ["psrr_db"],
        "frequencies_hz": (915e6,),
    },
    "vddl_rejection": {
        "files": [("vddl_rejection_op.txt", "vddl_rejection.txt")],
        "columns": ["vout", "vddl"],
        "figures": ["rejection_db", "worst_hz"],
        "band_hz": (10.0, 3e9),
    },
    "stability": {
        "files": [(f"stability_op_{load}.txt", f"stability_{load}.txt") for load in LIGHT_HEAVY],
        "columns": ["vx", "vy"],
        "figures": ["phase_margin_deg", "dc_gain_db", "ugf_hz"],
    },
    # The gap run of a case is a transient, and it must end in the running state as well
    "takeover_stability": {
        "files": [(f"takeover_gap_{case}.txt", f"takeover_stability_op_{case}.txt", f"takeover_stability_{case}.txt")
                  for case in TAKEOVER_CASES],
        "columns": ["vx", "vy"],
        "op_columns": ["vout", "vddl"],
        "figures": ["phase_margin_deg", "dc_gain_db", "ugf_hz", "gap_mv"],
        "gap_window": (3.9, 4.0),
    },
    "vddl_gain": {
        "files": [("vddl_gain_op.txt", "vddl_gain.txt")],
        "columns": ["vout", "vddl"],
        "figures": ["gain_10hz_db", "gain_100hz_db", "gain_10hz"],
        "frequencies_hz": (10.0, 100.0),
    },
}

STATE_COLUMNS = ["vref", "iddh"]


def seconds(windows_ms):
    def convert(entry):
        if isinstance(entry, list):
            return [convert(item) for item in entry]
        if isinstance(entry, tuple):
            return tuple(value * 1e-3 for value in entry)
        return entry * 1e-3
    return {name: convert(entry) for name, entry in windows_ms.items()}


def generator_runs(vref, iddh):
    return VREF_RANGE_V[0] <= vref <= VREF_RANGE_V[1] and iddh > IDDH_MIN_A


# Figures of each bench, in the order of its "figures" list

def output(wave, windows):
    return [measure.mean_over(wave.scale, wave["vout"], windows["mean"])]


def function(wave, windows):
    vout = measure.mean_over(wave.scale, wave["vout"], windows["mean"])
    vref = measure.mean_over(wave.scale, wave["vref"], windows["mean"])
    return [1e3 * abs(vout - vref)]


def quiescent(wave, windows):
    return [1e9 * measure.mean_over(wave.scale, wave["iddh"], windows["mean"])]


def output_change(wave, windows):
    return [1e3 * measure.settled_change(wave.scale, wave["vout"], windows["levels"])]


def droop(wave, windows):
    vout = wave["vout"]
    return [1e3 * measure.droop(wave.scale, vout, windows["before"], windows["after"]),
            1e3 * measure.overshoot(wave.scale, vout, windows["before_release"], windows["after_release"])]


def brownout(wave, windows):
    return [1e3 * measure.overshoot(wave.scale, wave["vout"], windows["before"], windows["after"])]


def trip(wave, windows):
    means = [measure.mean_over(wave.scale, wave["vout"], window) for window in windows["levels"]]
    loads = [measure.mean_over(wave.scale, wave["iload"], window) for window in windows["levels"]]
    deviations = [abs(mean - means[0]) for mean in means]
    return [1e6 * measure.last_level_within(loads, deviations, TRIP_DEVIATION_V)]


def start_up(wave, windows, settling):
    error = measure.settling_error(wave.scale, wave[settling], windows["at"], windows["final"])
    injector = measure.mean_over(wave.scale, wave["iinj"], windows["injector"])
    return [100 * error, 1e9 * injector]


def sequence(wave, windows):
    return [measure.maximum_over(wave.scale, wave["vout"], (wave.scale[0], wave.scale[-1]))]


def vddh_step(wave, windows):
    steps = [1e3 * measure.excursion(wave.scale, wave["vout"], before, after)
             for before, after in zip(windows["before"], windows["after"])]
    return [max(steps)] + steps


def vddh_carrier(wave, windows):
    def shift(name, window):
        return 1e3 * (measure.mean_over(wave.scale, wave[name], window)
                      - measure.mean_over(wave.scale, wave[name], windows["before"]))
    end = shift("vout", windows["end"])
    return [end, shift("vref", windows["end"]), end - shift("vout", windows["earlier"])]


def vddl_carrier(wave, windows):
    shift, vref_shift, last_rise = vddh_carrier(wave, windows)
    return [abs(shift), vref_shift, last_rise]


def ripple(wave, point, bench):
    return [measure.rejection_db(wave.scale, wave["vout"], wave["vddl"], bench["frequencies_hz"][0])]


def vddl_rejection(wave, point, bench):
    return list(measure.worst_gain(wave.scale, wave["vout"], wave["vddl"], bench["band_hz"]))


def vddl_gain(wave, point, bench):
    low, high = (measure.rejection_db(wave.scale, wave["vout"], wave["vddl"], frequency)
                 for frequency in bench["frequencies_hz"])
    return [low, high, 10 ** (low / 20)]


def stability(wave, point, bench):
    margin = measure.phase_margin(wave.scale, measure.loop_gain(wave["vx"], wave["vy"]))
    return [margin.phase_deg, margin.dc_gain_db, margin.unity_hz]


def takeover_stability(wave, point, bench):
    return stability(wave, point, bench) + [1e3 * (point["vddl"][0] - point["vout"][0])]


FIGURES = {
    "output": output,
    "function": function,
    "quiescent": quiescent,
    "line": output_change,
    "load": output_change,
    "droop": droop,
    "brownout": brownout,
    "dropout": brownout,
    "trip": trip,
    "startup": partial(start_up, settling="vout"),
    "bias_start": partial(start_up, settling="vref"),
    "vddh_dip": partial(start_up, settling="vout"),
    "sequence": sequence,
    "vddh_step": vddh_step,
    "vddh_carrier": vddh_carrier,
    "vddl_line": output_change,
    "vddl_carrier": vddl_carrier,
    "ripple": ripple,
    "vddl_rejection": vddl_rejection,
    "stability": stability,
    "takeover_stability": takeover_stability,
    "vddl_gain": vddl_gain,
}


# Runs

def transient_run(name, bench, path):
    wave = measure.read_table(path, "tran", bench["columns"])
    windows = seconds(bench["windows"])
    try:
        # Check every window first, so a short run fails even when the generator is dead
        for entry in windows.values():
            for window in (entry if isinstance(entry, list) else [entry]):
                if isinstance(window, tuple):
                    measure.check_window(wave.scale, window)
                else:
                    measure.check_point(wave.scale, window)

        alive = all(
            generator_runs(measure.mean_over(wave.scale, wave["vref"], window),
                           measure.mean_over(wave.scale, wave["iddh"], window))
            for window in windows["state"])
        if not alive:
            return [math.nan] * len(bench["figures"])
        return checked(bench, FIGURES[name](wave, windows))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def ac_run(name, bench, op_path, wave_path, gap_path=None):
    point = measure.read_table(op_path, "op", STATE_COLUMNS + bench.get("op_columns", []))
    wave = measure.read_table(wave_path, "ac", bench["columns"])
    alive = True
    if gap_path:
        gap_run = measure.read_table(gap_path, "tran", STATE_COLUMNS)
        window = tuple(1e-3 * edge for edge in bench["gap_window"])
        try:
            measure.check_window(gap_run.scale, window)
        except MeasureError as error:
            raise MeasureError(f"{gap_path}: {error}") from None
        alive = generator_runs(measure.mean_over(gap_run.scale, gap_run["vref"], window),
                               measure.mean_over(gap_run.scale, gap_run["iddh"], window))
    try:
        for frequency in (*bench.get("frequencies_hz", ()), *bench.get("band_hz", ())):
            measure.check_point(wave.scale, frequency, "Hz")
        if not (alive and generator_runs(point["vref"][0], point["iddh"][0])):
            return [math.nan] * len(bench["figures"])
        return checked(bench, FIGURES[name](wave, point, bench))
    except MeasureError as error:
        raise MeasureError(f"{wave_path}: {error}") from None


def checked(bench, values):
    for figure, value in zip(bench["figures"], values):
        if not math.isfinite(value):
            raise MeasureError(f"{figure} is {value}")
    return values


def figures(name, folder):
    """Every (figure, value) of a bench, light load first."""
    bench = BENCHES[name]
    folder = Path(folder)
    results = []
    for entry in bench["files"]:
        if isinstance(entry, tuple):
            *gap_path, op_path, wave_path = (folder / path for path in entry)
            values = ac_run(name, bench, op_path, wave_path, *gap_path)
        else:
            values = transient_run(name, bench, folder / entry)
        results.extend(zip(bench["figures"], values))
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m satreg.post BENCH [FOLDER], BENCH one of {' '.join(BENCHES)}",
              file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("satreg.post: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2

    try:
        results = figures(argv[0], folder)
    except MeasureError as error:
        print(f"satreg.post: {error}", file=sys.stderr)
        return 1

    for figure, value in results:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
