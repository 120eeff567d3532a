"""Writes doc/datasheet.md and its plots from the two runs of `make results`."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_results  # noqa: E402
from satreg import measure  # noqa: E402
from satreg.measure import MeasureError  # noqa: E402
from satreg.model import Model, ModelError, dropout_voltage  # noqa: E402
from satreg import model_bench, post  # noqa: E402
from satreg.post import LEVELS  # noqa: E402

DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "satreg.limits.toml"
DECKS = ROOT / "benches" / "datasheet"
GDS = ROOT / "build" / "gds" / "satreg.gds"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RUNS = {"extracted": "extracted, make results", "schematic": "schematic, make results"}
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_KEYS = ["corner", "temp_c", "vddh_v", "vddl_v", "parameters", "core", "curve", "fits", "noise_rms_v", "tc_v_per_c"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}

# Operating ranges of the specification
VDDH_RANGE = (1.8, 3.3)
VDDL_RANGE = (0.75, 3.3)
TEMP_RANGE = (0.0, 70.0)
LOAD_RANGE = (0.1e-6, 5e-6)
OUTPUT_CAP_F = 20e-12

# Model grid of the record
GRID_TEMP = np.linspace(0.0, 70.0, 15)
GRID_VDDH = np.linspace(1.8, 3.3, 6)
GRID_VDDL = np.array([0.75, 0.8, 0.85, 0.9, 1.0, 1.2, 1.5, 2.0, 2.5, 3.3])
GRID_LOAD = np.array([0.1, 0.2, 0.5, 1.0, 2.0, 5.0]) * 1e-6

# Loads of the zero-load runs, nA
LIGHT_LOADS_NA = [0, 10, 100]

FIGURE_SIZE = (6.4, 4.0)
DPI = 100


class DatasheetError(Exception):
    """A run folder, file or row that the datasheet can't be built from."""


# Readers

def read_table(path):
    """Rows of signoff's table.md as dictionaries, Worst, Least and Greatest as numbers."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: holds no rows")
    header = split_row(lines[0][1])
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: header is {header}, expected {TABLE_COLUMNS}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1][1].strip()):
        raise DatasheetError(f"{path}: line {lines[1][0]} is not the rule under the header")
    rows = []
    for number, line in lines[2:]:
        cells = split_row(line)
        if cells is None or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: line {number} can't be read: {line.strip()}")
        row = dict(zip(TABLE_COLUMNS, cells))
        # A row whose runs gave no value at all points keeps its status and no figures
        unmeasured = row["Status"].startswith("not measured") and not any(row[key] for key in ("Worst", "Least", "Greatest", "Where"))
        for key in ("Worst", "Least", "Greatest"):
            row[key] = None if unmeasured else number_of(row[key], f"{path}: line {number}, {key}")
        if unmeasured:
            row["Where"] = "no run gave a value at every point"
        for key in ("Row", "Limit", "Unit", "Where", "Status"):
            if not row[key]:
                raise DatasheetError(f"{path}: line {number} has no {key}")
        rows.append(row)
    return rows


def split_row(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def number_of(text, place):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{place}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{place}: '{text}' is not a finite number")
    return value


def read_values(path):
    """Rows of signoff's values.csv, the value as a number."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is {lines[0] if lines else 'missing'}, expected {VALUE_COLUMNS}")
    rows = []
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}: line {number} has {len(cells)} fields, not {len(VALUE_COLUMNS)}")
        row = dict(zip(VALUE_COLUMNS, cells))
        row["value"] = number_of(row["value"], f"{path}: line {number}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: holds no values")
    return rows


def run_folder(runs, run, bench, point):
    folder = Path(runs) / run / "spec" / bench / point
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing run folder")
    return folder


def read_wave(folder, name, kind, columns):
    try:
        return measure.read_table(Path(folder) / name, kind, columns)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_model(folder):
    """model.json of one corner, with its model built."""
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    missing = [key for key in MODEL_KEYS if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    try:
        data["model"] = Model.from_dict(data["parameters"])
        core = {key: np.asarray(data["core"][key], float) for key in ("temp", "vddh", "vddl", "load", "vout", "error_v")}
        noise = {key: np.asarray(data["fits"]["noise"][key], float) for key in ("frequency_hz", "density_v_rthz")}
    except (ModelError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if len({values.size for values in core.values()}) != 1 or core["vout"].size == 0:
        raise DatasheetError(f"{path}: the core's lists differ in length or are empty")
    if noise["frequency_hz"].size != noise["density_v_rthz"].size or noise["frequency_hz"].size < 2:
        raise DatasheetError(f"{path}: the noise spectrum is short or its lists differ in length")
    for key in ("temp_c", "vddh_v", "vddl_v", "noise_rms_v", "tc_v_per_c"):
        data[key] = number_of(str(data[key]), f"{path}: {key}")
    for values in list(core.values()) + list(noise.values()):
        if not np.all(np.isfinite(values)):
            raise DatasheetError(f"{path}: a list holds a value that is not a number")
    data["core"], data["noise"] = core, noise
    return data


def read_corners(path=LIMITS):
    """The specification's corners, by name."""
    try:
        limits = tomllib.loads(Path(path).read_text())
        corners = {corner["name"]: corner for corner in limits["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: corners can't be read ({error})") from None
    for name in CORNERS:
        if name not in corners:
            raise DatasheetError(f"{path}: no corner {name}")
        try:
            corners[name]["vddl"] = float(corners[name]["params"]["vddl"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: corner {name} has no vddl") from None
    return corners


def core_size(path=GDS):
    """Width and height of the drawn core in um, from the GDS that make results built."""
    import klayout.db as db
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing file")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("satreg")
    if top is None:
        raise DatasheetError(f"{path}: no cell satreg")
    box = top.dbbox()
    return box.width(), box.height()


# Figures from the waveforms

def level_means(wave, column):
    windows = [(start * 1e-3, end * 1e-3) for start, end in LEVELS]
    try:
        return (np.array([measure.mean_over(wave.scale, wave[column], window) for window in windows]),
                np.array([measure.mean_over(wave.scale, wave["vout"], window) for window in windows]))
    except MeasureError as error:
        raise DatasheetError(f"{wave.path}: {error}") from None


def rejection_db(wave, supply):
    return 20 * np.log10(np.abs(wave["vout"] / wave[supply]))


def window(wave, start_ms, end_ms):
    keep = (wave.scale >= start_ms * 1e-3) & (wave.scale <= end_ms * 1e-3)
    if keep.sum() < 2:
        raise DatasheetError(f"{wave.path}: no data from {start_ms} to {end_ms} ms")
    return keep


def settling_time(time, values, after, share=0.01):
    """Time after `after` at which the values last leave a band of share around their final value."""
    final = values[-1]
    outside = np.flatnonzero((np.abs(values - final) > share * abs(final)) & (time >= after))
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - after)


# Zero-load runs

def light_load(runs, work, corners):
    """Output of the extracted core at the loads of LIGHT_LOADS_NA, one op run a corner.

    The deck is benches/datasheet/light_load.sp, run and held to the generator's
    state check by the model bench's own functions."""
    # ngspice loads the kit's OSDI models from a .spiceinit in its working folder, so
    # take the one that signoff wrote for the extracted run
    init = Path(runs) / "extracted" / "spice" / ".spiceinit"
    if not init.is_file():
        raise DatasheetError(f"{init}: missing file")
    results = {}
    for corner in CORNERS:
        source = run_folder(runs, "extracted", "model", corner)
        for name in ("header.spice", "cells.spice"):
            if not (source / name).is_file():
                raise DatasheetError(f"{source / name}: missing file")
        folder = Path(work) / "light_load" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(init.read_text())
        place = {"dir": folder, "header": (source / "header.spice").resolve(), "netlist": (source / "cells.spice").resolve()}
        try:
            text = model_bench.simulate("light_load", place, DECKS)
            table = model_bench.points(text, "light", corners[corner]["temp"])
        except (model_bench.BenchError, ModelError) as error:
            raise DatasheetError(f"{folder}: {error}") from None
        results[corner] = read_light_load(table, folder / "light_load.out")
    return results


def read_light_load(table, place):
    """The light-load points by load in nA, each as vout, vref and iddh."""
    rows = {round(float(load) * 1e3, 6): {key: float(table[key][index]) for key in ("vout", "vref", "iddh")}
            for index, load in enumerate(table["load_ua"])}
    if sorted(rows) != sorted(float(load) for load in LIGHT_LOADS_NA):
        raise DatasheetError(f"{place}: expected loads {LIGHT_LOADS_NA} nA, found {sorted(rows)}")
    return rows


# Plots

def new_figure(rows=1, columns=1, **options):
    figure, axes = pyplot.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return figure, axes


def save(figure, name):
    figure.tight_layout()
    path = DOC / f"datasheet_{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)
    return path.name


def at_corner_supplies(core, corner):
    return (np.abs(core["vddh"] - corner["vdd"]) < 0.02) & (np.abs(core["vddl"] - corner["vddl"]) < 0.02)


def plot_temperature(models, corners):
    figure, axes = new_figure()
    temps = np.linspace(0, 70, 71)
    for name in CORNERS:
        data, corner = models[name], corners[name]
        axes.plot(temps, data["model"].vout(temps, corner["vdd"], corner["vddl"], 1e-6), color=COLORS[name],
                  label=f"{name} model, 1 uA")
        core = data["core"]
        keep = at_corner_supplies(core, corner)
        axes.plot(core["temp"][keep], core["vout"][keep], "o", color=COLORS[name], markerfacecolor="none",
                  label=f"{name} extracted, 0.1 and 5 uA")
    axes.set(xlabel="temperature (C)", ylabel="VOUT (V)",
             title="Output against temperature at each corner's supplies\n(model and extracted core, make results)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    return save(figure, "temperature")


def plot_line_load(models, corners, runs):
    figure, axes = new_figure(2, 3)
    for column, name in enumerate(CORNERS):
        model, corner = models[name]["model"], corners[name]

        wave = read_wave(run_folder(runs, "extracted", "line", name), "line.txt", "tran", ["vout", "vddh"])
        vddh, vout = level_means(wave, "vddh")
        sweep = np.linspace(*VDDH_RANGE, 31)
        base = float(model.vout(corner["temp"], corner["vdd"], corner["vddl"], 5e-6))
        axis = axes[0, column]
        axis.plot(sweep, 1e3 * (model.vout(corner["temp"], sweep, corner["vddl"], 5e-6) - base), color=COLORS[name])
        axis.plot(vddh, 1e3 * (vout - base), "o", color=COLORS[name], markerfacecolor="none")
        axis.set(xlabel="VDDH (V)", title=name)

        wave = read_wave(run_folder(runs, "extracted", "load", name), "load.txt", "tran", ["vout", "iload"])
        load, vout = level_means(wave, "iload")
        sweep = np.geomspace(*LOAD_RANGE, 31)
        base = float(model.vout(corner["temp"], corner["vdd"], 0.75, 0.1e-6))
        axis = axes[1, column]
        axis.semilogx(sweep * 1e6, 1e3 * (model.vout(corner["temp"], corner["vdd"], 0.75, sweep) - base), color=COLORS[name])
        axis.semilogx(load * 1e6, 1e3 * (vout - base), "o", color=COLORS[name], markerfacecolor="none")
        axis.set(xlabel="load (uA), VDDL 0.75 V")
    axes[0, 0].set_ylabel("VOUT - model\nat corner (mV)")
    axes[1, 0].set_ylabel("VOUT - model\nat 0.1 uA (mV)")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle("Line at 5 uA and load: model (lines), extracted bench levels (points), make results", fontsize=9)
    return save(figure, "line_load")


def plot_ripple(runs):
    figure, axes = new_figure(1, 2, sharey=True)
    for name in CORNERS:
        folder = run_folder(runs, "extracted", "ripple", name)
        for axis, file, supply in ((axes[0], "ripple.txt", "vddl"), (axes[1], "ripple_vddh.txt", "vddh")):
            wave = read_wave(folder, file, "ac", ["vout", supply])
            axis.semilogx(wave.scale, rejection_db(wave, supply), color=COLORS[name], label=name)
    for axis, supply in zip(axes, ("VDDL", "VDDH")):
        axis.axvline(915e6, color="gray", linestyle=":", linewidth=1)
        axis.set(xlabel="frequency (Hz)", title=f"{supply} ripple")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("rejection (dB), 5 uA")
    axes[0].legend(fontsize=8)
    figure.suptitle("Supply rejection (extracted, make results), 915 MHz dotted", fontsize=9)
    return save(figure, "ripple")


def plot_transient(runs, bench, file, span_ms, title, name, extra=None, limits=None):
    figure, axes = new_figure()
    columns = ["vout", "vref"] + ([extra] if extra else [])
    for corner in CORNERS:
        wave = read_wave(run_folder(runs, "extracted", bench, corner), file, "tran", columns)
        keep = window(wave, *span_ms)
        time = wave.scale[keep] * 1e3
        axes.plot(time, wave["vout"][keep], color=COLORS[corner], label=f"{corner} VOUT")
        axes.plot(time, wave["vref"][keep], color=COLORS[corner], linestyle="--", linewidth=0.8, label=f"{corner} vref")
        if extra:
            axes.plot(time, wave[extra][keep], color=COLORS[corner], linestyle=":", linewidth=0.8, label=f"{corner} {extra.upper()}")
    axes.set(xlabel="time (ms)", ylabel="V", title=title)
    if limits:
        axes.set_ylim(*limits)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    return save(figure, name)


def plot_droop(runs):
    figure, axes = new_figure(1, 2, sharey=True)
    for corner in CORNERS:
        wave = read_wave(run_folder(runs, "extracted", "droop", corner), "droop.txt", "tran", ["vout"])
        for axis, start in zip(axes, (post.DROOP["step_at"], post.DROOP["release_at"])):
            keep = window(wave, start - 0.02, start + 0.2)
            axis.plot((wave.scale[keep] * 1e3 - start) * 1e3, wave["vout"][keep], color=COLORS[corner], label=corner)
    axes[0].set(xlabel=f"time after {post.DROOP['step_at']:g} ms (us)", ylabel="VOUT (V)", title="0.1 to 5 uA step")
    axes[1].set(xlabel=f"time after {post.DROOP['release_at']:g} ms (us)", title="5 to 0.1 uA release")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Load step with {post.DROOP['edge'] * 1e3:g} us edges, 20 pF (extracted, make results)", fontsize=9)
    return save(figure, "droop")


def plot_noise(models):
    figure, axes = new_figure()
    for name in CORNERS:
        noise = models[name]["noise"]
        axes.loglog(noise["frequency_hz"], noise["density_v_rthz"] * 1e9, color=COLORS[name], label=f"{name} schematic .noise")
        frequency = np.geomspace(1, 1e8, 200)
        axes.loglog(frequency, models[name]["model"].noise.density(frequency) * 1e9, color=COLORS[name], linestyle="--",
                    linewidth=0.8, label=f"{name} model fit")
    axes.axvspan(10, 100e3, color="gray", alpha=0.1)
    axes.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)",
             title="Output noise density at 1 uA, 10 Hz to 100 kHz shaded\n(schematic .noise and model fit, make results)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    return save(figure, "noise")


# Text

def quantity(value, unit):
    return f"{value:.4g} {unit}"


# The datasheet's text for each row, and the format of its figures
ROWS = {
    "iq": ("Quiescent current from VDDH at 2.5 V and 27 C", ".1f"),
    "vout": ("Output voltage at 27 C, 0.1 and 5 uA, untrimmed", ".3f"),
    "vout_mismatch": ("Output voltage at 27 C, 20 mismatch samples a corner", ".3f"),
    "line": ("Output change for VDDH from 1.8 to 3.3 V at 5 uA", ".2f"),
    "load": ("Output change for a load from 0.1 to 5 uA at VDDL 0.75 V", ".2f"),
    "ripple": ("Rejection of VDDL ripple at 915 MHz", ".1f"),
    "droop": ("Droop on a 0.1 to 5 uA load step with 1 us edges", ".0f"),
    "startup": ("Output error 2 ms after a 10 us VDDH ramp", ".5f"),
    "function_typical": ("Output less reference after power-up, at tt", ".2f"),
    "function": ("Output less reference after power-up, at every corner", ".2f"),
    "stability": ("Phase margin of the loop at 0.1 and 5 uA", ".1f"),
    "bias_start": ("Reference error 200 us after a 1 ms VDDH ramp", ".3f"),
    "model_agreement": ("Model less the core, 0 to 70 C and the supply ends", ".2f"),
    "tc": ("Temperature coefficient of the output from 0 to 70 C, stretch", ".3f"),
    "iq_stretch": ("Quiescent current from VDDH at 2.5 V and 27 C, stretch", ".1f"),
    "sequence_peak": ("Highest output with VDDL 1 ms late and a 10 us dip to 0.4 V", ".3f"),
    "brownout": ("Overshoot after a 1 ms brown-out 10 mV under the output", ".1f"),
    "dropout_mismatch": ("Overshoot after 10 ms in dropout 70 mV deep at 70 C, 20 mismatch samples a corner", ".1f"),
    "release_overshoot": ("Rise of the output on a 5 to 0.1 uA release with a 1 us edge", ".0f"),
    "clamp_trip": ("Clamp trip, a load up to which the output holds within 10 mV (lower bound)", ".1f"),
    "clamp_trip_mismatch": ("Clamp trip, 20 mismatch samples a corner", ".1f"),
    "bias_start_mismatch": ("Reference error after a 1 ms VDDH ramp, 20 mismatch samples a corner", ".3f"),
    "vddh_dip": ("Output error 2 ms after VDDH returns from 100 us at zero", "plain2"),
    "vddh_step": ("Output excursion for VDDH steps between 1.8 and 3.3 V, up and down, in 10 us and in 1 us", ".1f"),
    "vddh_carrier_shift": ("Output shift with 50 mV pp at 10 MHz added on the VDDH pin", ".2f"),
    "injector": ("Current of a correct injector at the drawn one's voltages, after a 1 ms VDDH ramp", ".4f"),
    "injector_fast": ("Current of a correct injector at the drawn one's voltages, after a 10 us VDDH ramp", ".4f"),
    "vddl_line": ("Output change for VDDL stepped from 0.75 to 3.3 V, settled levels, 0.1 and 5 uA", ".3f"),
    "vddl_line_mismatch": ("Output change for VDDL stepped from 0.75 to 3.3 V, 20 mismatch samples a corner", ".3f"),
    "vddl_rejection": ("Worst gain from VDDL to the output from 10 Hz to 3 GHz, VDDL at least 0.85 V", ".1f"),
    "vddl_rejection_low": ("Worst gain from VDDL to the output from 10 Hz to 3 GHz, VDDL at 0.75 V", ".1f"),
    "takeover_stability": ("Phase margin of the loop with VDDL 70 and 45 mV above the output", ".1f"),
    "carrier_shift": ("Output shift with 200 mV pp at 10 MHz added on the VDDL pin at 0.75 V", ".2f"),
    "function_mismatch": ("Output less reference after power-up, 20 mismatch samples a corner", ".2f"),
}


def named(rows):
    """The rows with the names of the configuration's rows, checked row by row."""
    try:
        return make_results.named(rows, make_results.row_names())
    except SystemExit as error:
        raise DatasheetError(str(error)) from None


def row_text(row):
    if row["Name"] not in ROWS:
        raise DatasheetError(f"row {row['Name']} has no text in the datasheet")
    return ROWS[row["Name"]][0]


def figure(row, key="Worst"):
    form = ROWS[row["Name"]][1]
    if form == "plain2":
        # two significant digits without an exponent, for figures of a few ppm
        return np.format_float_positional(row[key], precision=2, unique=False, fractional=False, trim="-")
    return f"{row[key]:{form}}"


def limit_text(row):
    return f"{row['Limit']} {row['Unit']}"


def worst_text(row):
    if row["Worst"] is None:
        return "not measured"
    return f"{figure(row)} {row['Unit']} ({row['Where']})"


def kind_of(row, run):
    """Where a row's figure comes from. model_agreement holds the model against the run's own core, and the other
    model rows come from the fitted model alone."""
    if not row["Row"].endswith("(model)"):
        return run
    if row["Name"] == "model_agreement":
        return f"model against {run}"
    return "model"


def results_table(extracted, schematic):
    if len(extracted) != len(schematic):
        raise DatasheetError(f"the extracted run holds {len(extracted)} rows and the schematic run {len(schematic)}")
    lines = ["| Row | Figure | Limit | Extracted, worst | Schematic, worst | Status (extracted) |", "|---|---|---|---|---|---|"]
    for ours, theirs in zip(extracted, schematic):
        if ours["Row"] != theirs["Row"] or ours["Limit"] != theirs["Limit"]:
            raise DatasheetError(f"the runs' rows differ: '{ours['Row']}' and '{theirs['Row']}'")
        lines.append(f"| `{ours['Name']}` | {row_text(ours)} | {limit_text(ours)} | {worst_text(ours)}, {kind_of(ours, 'extracted')} "
                     f"| {worst_text(theirs)}, {kind_of(theirs, 'schematic')} | {ours['Status']} |")
    return lines


def model_table(models):
    lines = ["| Corner | vout_error_mv | tc_mv_per_c | Noise, 10 Hz to 100 kHz |", "|---|---|---|---|"]
    for name in CORNERS:
        data = models[name]
        error = max(abs(value) for value in data["core"]["error_v"])
        lines.append(f"| {name} | {error * 1e3:.3f} | {data['tc_v_per_c'] * 1e3:.3f} | {data['noise_rms_v'] * 1e6:.0f} uV rms |")
    return lines


def readme_section(text, name, lines):
    """The README with the part between its two markers for name replaced by lines."""
    start, end = f"<!-- {name}: written by doc/make_datasheet.py -->", f"<!-- end of {name} -->"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise DatasheetError(f"README.md: no single section '{name}' between its markers")
    head, rest = text.split(start)
    return head + start + "\n" + "\n".join(lines) + "\n" + end + rest.split(end, 1)[1]


def grid_record(models, corners):
    temp, vddh, vddl, load = np.meshgrid(GRID_TEMP, GRID_VDDH, GRID_VDDL, GRID_LOAD, indexing="ij")
    lines = ["| Corner | Least VOUT | at | Greatest VOUT | at | Noise rms, 10 Hz to 100 kHz | tc | Model less extracted core, worst |",
             "|---|---|---|---|---|---|---|---|"]
    for name in CORNERS:
        data = models[name]
        vout = data["model"].vout(temp, vddh, vddl, load)
        if not np.all(np.isfinite(vout)):
            raise DatasheetError(f"the {name} model gives a value that is not a number on the grid")
        low, high = np.unravel_index(np.argmin(vout), vout.shape), np.unravel_index(np.argmax(vout), vout.shape)
        lines.append(f"| {name} | {vout[low]:.4f} V | {grid_point(low)} | {vout[high]:.4f} V | {grid_point(high)} "
                     f"| {data['noise_rms_v'] * 1e6:.1f} uV | {data['tc_v_per_c'] * 1e3:.3f} mV/C "
                     f"| {np.max(np.abs(data['core']['error_v'])) * 1e3:.3f} mV |")
    return lines


def grid_point(index):
    temp, vddh, vddl, load = (GRID_TEMP[index[0]], GRID_VDDH[index[1]], GRID_VDDL[index[2]], GRID_LOAD[index[3]])
    return f"{temp:g} C, VDDH {vddh:g} V, VDDL {vddl:g} V, {load * 1e6:g} uA"


def grid_points(models):
    points = [(0, 1.8, 0.75, 5e-6), (0, 2.5, 1.0, 1e-6), (27, 2.5, 1.0, 1e-6), (27, 1.8, 0.75, 5e-6),
              (27, 3.3, 3.3, 0.1e-6), (70, 2.5, 1.0, 1e-6), (70, 3.3, 0.75, 5e-6), (70, 3.3, 3.3, 0.1e-6)]
    lines = ["| Temperature | VDDH | VDDL | Load | " + " | ".join(CORNERS) + " |", "|---|---|---|---|" + "---|" * len(CORNERS)]
    for temp, vddh, vddl, load in points:
        values = " | ".join(f"{float(models[name]['model'].vout(temp, vddh, vddl, load)):.4f} V" for name in CORNERS)
        lines.append(f"| {temp:g} C | {vddh:g} V | {vddl:g} V | {load * 1e6:g} uA | {values} |")
    return lines


def dropout_lines(models, corners):
    lines = ["| Corner | Vd at 0.1 uA | Vd at 5 uA | VDDL for VOUT 10 mV low, 5 uA |", "|---|---|---|---|"]
    for name in CORNERS:
        model, corner = models[name]["model"], corners[name]
        regulator = model.regulator
        vd = [float(dropout_voltage(corner["temp"], load, regulator.vd0, regulator.vd_t, regulator.vd_i)) for load in (0.1e-6, 5e-6)]
        sweep = np.linspace(0.3, 1.5, 2401)
        vout = model.vout(corner["temp"], corner["vdd"], sweep, 5e-6)
        clear = float(model.vout(corner["temp"], corner["vdd"], 3.3, 5e-6))
        low = sweep[vout < clear - 10e-3]
        if low.size == 0:
            raise DatasheetError(f"the {name} model never drops 10 mV for VDDL down to 0.3 V")
        lines.append(f"| {name} ({corner['temp']:g} C) | {vd[0] * 1e3:.1f} mV | {vd[1] * 1e3:.1f} mV | {low[-1]:.3f} V |")
    return lines


def overshoot_mv(wave, bench):
    """The overshoot that signoff's post step prints for this bench, from the same windows."""
    try:
        return post.brownout(wave, post.seconds(post.BENCHES[bench]["windows"]))[0]
    except MeasureError as error:
        raise DatasheetError(f"{wave.path}: {error}") from None


def brownout_lines(runs):
    lines = ["| Corner | Load | VDDL in the dip | Lowest VOUT in the dip | Overshoot after |", "|---|---|---|---|---|"]
    for name in CORNERS:
        folder = run_folder(runs, "extracted", "brownout", name)
        for load, current in (("light", "0.1 uA"), ("heavy", "5 uA")):
            wave = read_wave(folder, f"brownout_{load}.txt", "tran", ["vout", "vddl"])
            dip = window(wave, 2.1, 3.0)
            lines.append(f"| {name} | {current} | {wave['vddl'][dip].min():.3f} V | {wave['vout'][dip].min():.3f} V "
                         f"| {overshoot_mv(wave, 'brownout'):.1f} mV |")
    return lines


def dropout_bench_lines(runs):
    lines = ["| Corner | Samples | VDDL less VOUT after 9 ms in dropout | Overshoot after |", "|---|---|---|---|"]
    for name in CORNERS:
        gaps, rises = [], []
        points = sorted(path.name for path in (Path(runs) / "extracted" / "spec" / "dropout").glob(f"{name}_temp_70_sample_*"))
        if not points:
            raise DatasheetError(f"{Path(runs) / 'extracted' / 'spec' / 'dropout'}: no run folders at {name}")
        for point in points:
            wave = read_wave(run_folder(runs, "extracted", "dropout", point), "dropout.txt", "tran", ["vout", "vddl"])
            late = window(wave, 11.0, 11.99)
            gaps.append(np.mean(wave["vddl"][late] - wave["vout"][late]))
            rises.append(overshoot_mv(wave, "dropout"))
        lines.append(f"| {name}, 70 C | {len(points)} | {min(gaps) * 1e3:.1f} to {max(gaps) * 1e3:.1f} mV "
                     f"| up to {max(rises):.1f} mV |")
    return lines


def dip_lines(runs):
    lines = ["| Corner | Lowest VOUT during the dip | Back within 1% after VDDH returns |", "|---|---|---|"]
    for name in CORNERS:
        wave = read_wave(run_folder(runs, "extracted", "vddh_dip", name), "vddh_dip.txt", "tran", ["vout", "vref"])
        keep = window(wave, 2.0, 5.0)
        time, vout = wave.scale[keep], wave["vout"][keep]
        settle = settling_time(time, vout, 2.12e-3)
        lines.append(f"| {name} | {vout.min() * 1e3:.0f} mV | {settle * 1e6:.0f} us |")
    return lines


def startup_lines(runs):
    lines = ["| Corner | Load | VOUT within 1% of its final value after |", "|---|---|---|"]
    for name in CORNERS:
        folder = run_folder(runs, "extracted", "startup", name)
        for load, current in (("light", "0.1 uA"), ("heavy", "5 uA")):
            wave = read_wave(folder, f"startup_{load}.txt", "tran", ["vout"])
            settle = settling_time(wave.scale, wave["vout"], 10e-6)
            lines.append(f"| {name} | {current} | {settle * 1e6:.0f} us |")
    return lines


def light_load_lines(light, models, corners):
    lines = ["| Corner | VOUT at 0 nA | at 10 nA | at 100 nA | Model at 0.1 uA |", "|---|---|---|---|---|"]
    for name in CORNERS:
        rows, corner = light[name], corners[name]
        model = float(models[name]["model"].vout(corner["temp"], corner["vdd"], corner["vddl"], 0.1e-6))
        values = " | ".join(f"{rows[float(load)]['vout']:.4f} V" for load in LIGHT_LOADS_NA)
        lines.append(f"| {name} | {values} | {model:.4f} V |")
    return lines


def light_load_text(light):
    rise = [1e3 * (light[name][0.0]["vout"] - light[name][100.0]["vout"]) for name in CORNERS]
    near = [1e3 * abs(light[name][10.0]["vout"] - light[name][100.0]["vout"]) for name in CORNERS]
    return (f"With no load at all the output settles {min(rise):.0f} to {max(rise):.0f} mV above its value at 100 nA, "
            "because the pass device can only source current and only leakage draws current from VOUT. "
            f"At 10 nA the output is already within {max(near):.2f} mV of its value at 100 nA.")


def corner_lines(corners):
    lines = ["| Corner | Devices | Resistors, capacitors, HBT | VDDH | VDDL | Temperature |", "|---|---|---|---|---|---|"]
    for name in CORNERS:
        corner = corners[name]
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        lines.append(f"| {name} | {corner['process']} | {passives} | {corner['vdd']:g} V | {corner['vddl']:g} V | {corner['temp']:g} C |")
    return lines


DIAGRAM = """\
 VDDH ─┬────────────────┬─────────────────┬────────────────────┬──────────────┐
       │                │                 │                    │              │
  ┌────┴─────┐   ┌──────┴───────┐   ┌─────┴─────┐  vref  ┌─────┴──────┐ ┌─────┴──────┐
  │ startup  │──▶│ bias         │──▶│ ref       ├───────▶│+ ota       │ │ clamp      │
  │ injector │ngate ΔVGS gen,  │iref│ Rs + npn  │ VSENSE▶│- PMOS pair ├─┤ replica of │
  │ isu, leak│◀──│ cascoded     │   └─────┬─────┘        │  mirrors   │vg│ the pass   │
  └────┬─────┘isu│ mirrors      ├─itail───┼─────────────▶│            │ │ device     │
       │         └──────┬───────┴─ilim────┼──────────────┴────────────┴─▶            │
 VSS ──┴────────────────┴─────────────────┴──────────────────────┬──────┴─────┬──────┘
                                                           Cc ═══╪════════════┤ vg
 VDDL ────────────────────────────────────────────── drain ┤ sg13_hv_nmos pass ├ gate
                                                   source ─┴── VOUT ═══ Cout ── VSS"""


def tc_sentence(row, specs=None):
    """What the tc row says against the stretch window of its configuration."""
    specs = specs if specs is not None else make_results.row_specs()
    spec = next((spec for spec in specs if spec["name"] == row["Name"]), None)
    if spec is None or "min" not in spec or "max" not in spec:
        raise DatasheetError(f"row {row['Name']} has no window in the configuration")
    low, high = spec["min"], spec["max"]
    if low <= row["Least"] and row["Greatest"] <= high:
        return f"Every corner lies in the stretch window of {low:g} to {high:g} mV/C."
    miss = max(low - row["Least"], row["Greatest"] - high)
    return (f"The stretch window of {low:g} to {high:g} mV/C is missed by {miss:.3f} mV/C at worst "
            f"({row['Where']}, model).")


def find_row(rows, name):
    found = [row for row in rows if row["Name"] == name]
    if not found:
        raise DatasheetError(f"no row {name} in the extracted table")
    if found[0]["Worst"] is None:
        raise DatasheetError(f"row {name} of the extracted table was not measured")
    return found[0]


def write(runs, work, light, corners):
    tables = {run: named(read_table(Path(runs) / run / "spec" / "table.md")) for run in RUNS}
    for run in RUNS:
        read_values(Path(runs) / run / "spec" / "values.csv")
    models = {name: read_model(run_folder(runs, "extracted", "model", name)) for name in CORNERS}
    for name in CORNERS:
        if models[name]["corner"] != name:
            raise DatasheetError(f"the model run of {name} names the corner {models[name]['corner']}")
    extracted = tables["extracted"]
    width, height = core_size()

    plots = {
        "temperature": plot_temperature(models, corners),
        "line_load": plot_line_load(models, corners, runs),
        "ripple": plot_ripple(runs),
        "startup": plot_transient(runs, "startup", "startup_light.txt", (0.0, 2.0),
                                  "Start-up after a 10 us VDDH ramp, 0.1 uA (extracted, make results)", "startup"),
        "droop": plot_droop(runs),
        "brownout": plot_transient(runs, "brownout", "brownout_heavy.txt", (1.9, 3.4),
                                   "Brown-out, VDDL 10 mV under VOUT for 1 ms, 5 uA\n(extracted, make results)", "brownout", "vddl", (0.4, 0.8)),
        "vddh_dip": plot_transient(runs, "vddh_dip", "vddh_dip.txt", (1.9, 3.5),
                                   "VDDH at zero from 2.01 to 2.11 ms, 0.1 uA (extracted, make results)", "vddh_dip"),
        "noise": plot_noise(models),
    }

    iq = find_row(extracted, "iq")
    ripple = find_row(extracted, "ripple")
    vddl_carrier = find_row(extracted, "carrier_shift")
    rejection = find_row(extracted, "vddl_rejection")
    rejection_low = find_row(extracted, "vddl_rejection_low")
    release = find_row(extracted, "release_overshoot")
    brownout = find_row(extracted, "brownout")
    dropout = find_row(extracted, "dropout_mismatch")
    dip = find_row(extracted, "vddh_dip")
    carrier = find_row(extracted, "vddh_carrier_shift")
    step = find_row(extracted, "vddh_step")

    out = [
        "# satreg datasheet", "",
        "This file is generated by `doc/make_datasheet.py` from the two runs of `make results` and must not be edited by hand. "
        "Run `make datasheet` to rebuild it and its plots.", "",
        "satreg is a 0.6 V series regulator for the logic supply of a passive UHF RFID tag, delivered as hard IP on IHP SG13G2. "
        "The load current of 0.1 to 5 uA is drawn from VDDL, the single-stage multiplier output, through an sg13_hv NMOS source "
        f"follower. The reference, the current generator and the error amplifier run from VDDH, the two-stage multiplier output, "
        f"on {iq['Worst']:.1f} nA at tt (extracted). There is no trim and no logic. The output falls with temperature "
        "like a junction, so subthreshold logic keeps its speed when hot.", "",
        "```", DIAGRAM, "```", "",
        "The integrator connects VSENSE to VOUT at the load and places the 20 pF load capacitance there. "
        "The core holds its own 5 pF output capacitor and the 4 pF compensation capacitor.", "",
        "## Operating conditions", "",
        "| Quantity | Range |", "|---|---|",
        f"| VDDH | {VDDH_RANGE[0]:g} to {VDDH_RANGE[1]:g} V |",
        f"| VDDL | {VDDL_RANGE[0]:g} to {VDDL_RANGE[1]:g} V, and above VOUT |",
        f"| Temperature | {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C |",
        f"| Load current | {LOAD_RANGE[0] * 1e6:g} to {LOAD_RANGE[1] * 1e6:g} uA |",
        f"| Load capacitance on VOUT | {OUTPUT_CAP_F * 1e12:g} pF |",
        "| Carrier ripple on VDDH | up to 50 mV pp |",
        "| Carrier ripple on VDDL | up to 200 mV pp |",
        "| VDDH edges | up to 1.5 V in 1 us, rising or falling |", "",
        f"50 mV pp at 10 MHz on the VDDH pin moves the output by {carrier['Worst']:.2f} mV at most "
        f"({carrier['Where']}, extracted), and a VDDH step between 1.8 and 3.3 V in 1 us or 10 us moves it by "
        f"{step['Worst']:.1f} mV at most ({step['Where']}, extracted). 10 MHz stands in for the carrier, because the "
        "models are quasi-static. "
        f"200 mV pp at 10 MHz on the VDDL pin at 0.75 V moves it by {vddl_carrier['Worst']:.2f} mV at most "
        f"({vddl_carrier['Where']}, extracted).", "",
        "Every figure below is taken at the specification's three corners, each with its own supplies and temperature.", "",
        *corner_lines(corners), "",
        "The benches drive VDDH through 10 kOhm and VDDL through 1 kOhm, as the multipliers would.", "",
        "## Pins", "",
        "| Pin | Kind | Range | Notes |", "|---|---|---|---|",
        "| VDDH | supply | 1.8 to 3.3 V | bias, reference, OTA, VDDL detector and clamp; top edge |",
        "| VDDL | supply | 0.75 to 3.3 V | carries the load current; right edge |",
        "| VOUT | output | 0.6 V at 27 C | 0.1 to 5 uA, 20 pF external; bottom edge |",
        "| VSENSE | input | equal to VOUT | OTA feedback input, tied to VOUT at the load; bottom edge |",
        "| VSS | ground | 0 V | substrate and every NMOS body; bottom edge |", "",
        "## Results against the specification", "",
        "Each row of signoff's table is given with the limit, the worst value over its corners, samples and points, and where "
        "that value occurred. The extracted column is the netlist extracted from the drawn layout, the schematic column is the "
        "schematic, which has no wire loads of its own since the core was drawn. The row model_agreement compares the output "
        "model with the run's own core, so on the schematic it holds the model against the schematic. The tc row comes from "
        "the fitted model alone. A stretch row is a goal beyond the specification's limit and does not bind.", "",
        *results_table(extracted, tables["schematic"]), "",
        "## Typical performance", "",
        "### Output against temperature", "",
        f"![Output against temperature]({plots['temperature']})", "",
        f"The output falls by {-max(models[name]['tc_v_per_c'] for name in CORNERS) * 1e3:.2f} to "
        f"{-min(models[name]['tc_v_per_c'] for name in CORNERS) * 1e3:.2f} mV/C (model). The lines are the model at 1 uA, the points the extracted core at 0.1 and 5 uA "
        "(the model bench of the extracted run). " + tc_sentence(find_row(extracted, "tc")), "",
        "### Line and load regulation", "",
        f"![Line and load]({plots['line_load']})", "",
        "The top row steps VDDH from 1.8 to 3.3 V at 5 uA and the corner's VDDL, the bottom row steps the load from 0.1 to 5 uA "
        "at VDDL 0.75 V (the line and load benches). Both are drawn against the model's value at the corner's own point, so the "
        "distance between points and line is the model's error.", "",
        "### Supply rejection", "",
        f"![Supply rejection]({plots['ripple']})", "",
        f"At 915 MHz the VDDL rejection is at worst {ripple['Worst']:.1f} dB ({ripple['Where']}, extracted). "
        "Both curves come from the ripple bench at 5 uA, each from its own small-signal source on an operating point "
        "reached by a 4 ms power-up. "
        f"From 10 Hz to 3 GHz the VDDL rejection is at worst {rejection['Worst']:.1f} dB with VDDL at 0.85 V or more "
        f"({rejection['Where']}) and {rejection_low['Worst']:.1f} dB at 0.75 V ({rejection_low['Where']}), extracted, "
        "against the project's own limits of -40 and -30 dB, which are not met. The worst lies just above the loop's "
        "bandwidth, where VDDL reaches the output through the pass device's drain conductance and through its gate-drain "
        "overlap onto vg.", "",
        "### Start-up", "",
        f"![Start-up]({plots['startup']})", "",
        "VDDH and VDDL rise from zero in 10 us. The generator starts on its own injector, and VOUT follows vref. "
        "The table gives the settling time read from the waves of the startup bench in the extracted run of `make results`, "
        "at each corner's supplies and temperature.", "",
        *startup_lines(runs), "",
        "### Load step", "",
        f"![Load step]({plots['droop']})", "",
        f"The load steps from 0.1 to 5 uA at {post.DROOP['step_at']:g} ms and back at {post.DROOP['release_at']:g} ms, "
        f"each edge in {post.DROOP['edge'] * 1e3:g} us. The output droops on the step and rises "
        f"on the release by up to {release['Worst']:.0f} mV ({release['Where']}, extracted), because only the 0.1 uA load "
        "discharges the 25 pF on VOUT once the pass device has turned off.", "",
        "### Output noise", "",
        f"![Output noise]({plots['noise']})", "",
        "The spectrum is the schematic's .noise at 1 uA (the model bench), taken at a plain operating point that starts from the "
        "powered-up state, because the npn13G2's small-signal values after a transient depend on its last time step. "
        "The model fits it with a white level, a 1/f corner and "
        "a roll-off. The noise rms in the band is listed with the model record below.", "",
        "## Outside the operating conditions", "",
        "### Below the minimum load", "",
        "The pass device is a source follower and can only source current, so below 0.1 uA the output is pulled down only by "
        "the load and by leakage. The table gives the extracted core's DC output at zero and light load "
        f"(an op run at each corner on the model bench's extracted netlist, made by `make datasheet` in `{work}`), next to the model at 0.1 uA.", "",
        *light_load_lines(light, models, corners), "",
        light_load_text(light), "",
        "After a load release the output comes back only as fast as the load discharges VOUT, so under 0.1 uA the rise "
        "on a release lasts longer than in the load-step plot. Releases to such loads were not simulated.", "",
        "### VDDL under the output (dropout)", "",
        "When VDDL falls to within Vd of VOUT the VDDL detector pulls vg down, and VOUT then follows VDDL instead of vg winding up. "
        "The model holds the output at its regulated value down to that knee, lets it fall by a fraction alpha of each further "
        "volt of VDDL below it, and keeps it under VDDL less the pass device's on-drop. Vd depends on temperature and load. "
        "The model's Vd at each corner's temperature, and the VDDL at which the model's output is 10 mV under its value at "
        "VDDL 3.3 V, are:", "",
        *dropout_lines(models, corners), "",
        "The brown-out bench drops VDDL to 10 mV under the output for 1 ms, the dropout bench to 70 mV under it for 10 ms at 70 C "
        f"over 20 mismatch samples. On return the output overshoots by at most {brownout['Worst']:.1f} mV ({brownout['Where']}) "
        f"and {dropout['Worst']:.1f} mV ({dropout['Where']}), extracted.", "",
        f"![Brown-out]({plots['brownout']})", "",
        *brownout_lines(runs), "",
        *dropout_bench_lines(runs), "",
        "### VDDH dip", "",
        "The vddh_dip bench takes VDDH to zero for 100 us with 10 us edges at 0.1 uA. The generator stops, VOUT falls with "
        "it, and on return the start-up circuit restarts the generator without help. "
        f"The output error 2 ms after VDDH returns is at most {figure(dip)} % ({dip['Where']}, extracted).", "",
        f"![VDDH dip]({plots['vddh_dip']})", "",
        *dip_lines(runs), "",
        "## Model record", "",
        "The output model (the model bench) is fitted at each corner on the schematic's blocks, the bias block alone, the "
        "reference alone and the whole regulator, and then held against the extracted core at the ends of both supply ranges "
        "with both loads at 0, 27 and 70 C, and at five temperatures from 0 to 70 C at the corner's supplies, among them the "
        "corner's own point. Over the whole grid of temperature, VDDH, VDDL and load the output is evaluated from the "
        "model only, because the grid would take far too long to simulate in CI. The grid is "
        f"{len(GRID_TEMP)} temperatures from 0 to 70 C, {len(GRID_VDDH)} values of VDDH from 1.8 to 3.3 V, VDDL at "
        f"{', '.join(f'{value:g}' for value in GRID_VDDL)} V and loads of {', '.join(f'{value * 1e6:g}' for value in GRID_LOAD)} uA "
        "at each corner's devices. The last column is the worst model less extracted core over the points of the model "
        "bench (vout_error_mv).", "",
        *grid_record(models, corners), "",
        "The output at a few grid points, from the model of each corner's devices:", "",
        *grid_points(models), "",
        "## Layout", "",
        f"The core measures {width:.1f} x {height:.1f} um ({width * height:,.0f} um2, `{GDS.relative_to(ROOT)}` as `make results` "
        "built it). VDDH is on the top edge, VDDL on the right, and VOUT, VSENSE and VSS "
        "on the bottom. VOUT and VSENSE meet only outside the core.", "",
        "![satreg core layout](satreg_layout.png)", "",
        "## What is not simulated", "",
        "- Mismatch is simulated for the output at 27 C, the reference start-up, the clamp trip and the dropout recovery only. "
        "Every other figure is at the nominal devices of each corner.",
        "- The grid of the model record and the tc are from the model. Only the points of the model bench were held against "
        "the extracted core.",
        "- The noise is the schematic's .noise at one load. The extracted netlist's noise was not simulated.",
        "- The kit's density and antenna rules were not run. The DRC is the kit's deck as `signoff run signoff/satreg_core.toml` "
        "runs it, and `make rules` adds the latch-up tie distance and wide-metal spacing.",
        "- The extraction is capacitance only, with no wire resistance or inductance.",
        "- Corners beyond the three of the specification, for example fast devices with slow passives, are not in `make results`.",
        "- Load releases below 0.1 uA, VDDL transients other than the brown-out, dropout, VDDL line and carrier benches, and the multiplier's "
        "own source impedance beyond the benches' resistors were not simulated.",
        "",
    ]
    (DOC / "datasheet.md").write_text("\n".join(out))

    readme = (ROOT / "README.md").read_text()
    readme = readme_section(readme, "results", results_table(extracted, tables["schematic"]))
    readme = readme_section(readme, "model", model_table(models))
    (ROOT / "README.md").write_text(readme)
    return plots


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the runs of make results.")
    parser.add_argument("runs", help="folder holding the schematic/ and extracted/ runs of make results")
    parser.add_argument("--work", default="build/w_ds", help="folder for the light-load runs")
    arguments = parser.parse_args(argv)
    try:
        for run in RUNS:
            if not (Path(arguments.runs) / run / "spec").is_dir():
                raise DatasheetError(f"{Path(arguments.runs) / run / 'spec'}: missing run folder")
        corners = read_corners()
        light = light_load(arguments.runs, arguments.work, corners)
        plots = write(arguments.runs, arguments.work, light, corners)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"make_datasheet: wrote doc/datasheet.md and {len(plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
