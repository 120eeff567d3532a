"""Fit the output model to block runs at one corner, and hold it against the extracted core."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from satreg import model
from satreg.model import ModelError
from satreg.post import IDDH_MIN_A, VREF_RANGE_V

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"

# The generator's state is checked with the limits of the post step, and the
# bias block alone must carry at least this much
I0_MIN_A = 2e-9

# The kit's resistors can run silent in .noise, so the reference's own noise must
# come within this share of the model's sqrt(4kT Rs + 2qI rd^2)
REFERENCE_NOISE_TOLERANCE = 0.2

# VDDL at and above which the regulator is clear of dropout
CLEAR_VDDL_V = 1.15

# ngspice lines that make a run worthless
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|error:|aborted|timestep too small|transient op failed|"
                     r"no such vector|could not find|unable to open|cannot open")

# noise_point powers up and prints every node, and noise starts from there
DECK_NAMES = ["regulator", "temperature", "core", "bias", "reference", "noise_point", "noise"]

# .nodeset lines that the noise deck includes, written in the run folder
NODESETS = "noise_nodesets.spice"

# A node of the noise run may move this much from the power-up's point, and vout
# and vref this much. Every node agrees within 0.1 uV at the three corners. A
# circuit that falls out of its running state moves vref and the bias lines by
# hundreds of millivolts.
NODE_TOLERANCE_V = 1e-3
STATE_TOLERANCE_V = 0.1e-3
STATE_NODES = ("vout", "xdut.vref")

# print all gives "name = value" lines, and a # marks branch currents and the devices' inner nodes
NODE_LINE = re.compile(r"(?m)^\s*([^\s#=]+) = (\S+)\s*$")

POINT_COLUMNS = ["temp", "vddh", "vddl", "load_ua", "vout", "vref", "iddh"]

# Points that each deck prints under each tag, from the loops of benches/model
POINT_COUNTS = {
    ("regulator", "load"): 5, ("regulator", "vddl"): 16, ("regulator", "vddh"): 4,
    ("temperature", "temperature"): 14, ("temperature", "vddl"): 20,
    ("core", "core"): 34,
    ("bias", "bias"): 9, ("bias", "bias_nodes"): 9,
    ("reference", "reference"): 81, ("reference", "reference_noise"): 1,
    ("noise_point", "noise_point"): 1, ("noise", "noise"): 1,
}


class BenchError(Exception):
    """A run that failed, or a point that is not in the running state."""


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "temp", "vdd", "vddl")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; the bench runs under signoff") from None


def simulate(name, place, decks=DECKS):
    """Run one deck of benches/model (or of decks) in the run folder, and return what it printed."""
    deck = (Path(decks) / f"{name}.sp").read_text()
    deck = deck.replace(".include header.spice", f'.include "{place["header"]}"').replace(".include cells.spice", f'.include "{place["netlist"]}"')
    folder = Path(place["dir"])
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.out", "w") as out, open(folder / f"{name}.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err)
    text = (folder / f"{name}.out").read_text(errors="replace")
    failed = FAILURE.search(text + (folder / f"{name}.err").read_text(errors="replace"))
    if done.returncode or failed:
        reason = failed.group(0).strip() if failed else f"exit {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({reason}); see {folder / name}.out and .err")
    return text


def counted(table, deck, tag):
    """The table, which must hold as many rows as the deck's loops make."""
    expected = POINT_COUNTS[(deck, tag)]
    found = len(next(iter(table.values())))
    if found != expected:
        raise BenchError(f"the {deck} deck printed {found} {tag} points, not {expected}")
    return table


def table_of(texts, deck, tag, columns):
    return counted(model.read_points(texts[deck], tag, columns), deck, tag)


def deck_points(texts, deck, tag, corner_temp):
    return counted(points(texts[deck], tag, corner_temp), deck, tag)


def points(text, tag, corner_temp):
    table = model.read_points(text, tag, POINT_COLUMNS)
    table["temp"] = np.where(np.isnan(table["temp"]), corner_temp, table["temp"])
    table["load"] = table["load_ua"] * 1e-6
    bad = (table["vref"] < VREF_RANGE_V[0]) | (table["vref"] > VREF_RANGE_V[1]) | (table["iddh"] < IDDH_MIN_A)
    if np.any(bad):
        index = int(np.argmax(bad))
        raise BenchError(f"a {tag} point at {table['temp'][index]:g} C is not in the running state "
                         f"(vref {table['vref'][index]:.4f} V, VDDH current {table['iddh'][index] * 1e9:.1f} nA)")
    return table


def join(*tables):
    return {key: np.concatenate([table[key] for table in tables]) for key in tables[0]}


def select(table, keep):
    return {key: values[keep] for key, values in table.items()}


def simulate_all(place):
    texts = {}
    for name in DECK_NAMES:
        if name == "noise":
            write_nodesets(Path(place["dir"]) / NODESETS, node_voltages(texts["noise_point"], "noise_point"))
        texts[name] = simulate(name, place)
    return texts


def node_voltages(text, deck):
    nodes = {}
    for name, value in NODE_LINE.findall(text):
        try:
            nodes[name] = float(value)
        except ValueError:
            nodes[name] = math.nan
        if not math.isfinite(nodes[name]):
            raise BenchError(f"the {deck} run printed {name} = {value}, which is not a voltage")
    if not nodes:
        raise BenchError(f"the {deck} run printed no node voltages")
    return nodes


def write_nodesets(path, nodes):
    Path(path).write_text("".join(f".nodeset v({name})={value!r}\n" for name, value in nodes.items()))


def same_point(start, held):
    """How far the held operating point of the noise run lies from the power-up's, node by node."""
    different = sorted(set(start) ^ set(held))
    if different:
        raise BenchError(f"the noise_point and noise runs printed different nodes: {', '.join(different[:5])}")

    # A node joined to the rest only through capacitors reads exactly 0 in a
    # plain op, whatever the power-up left on it, so it is counted but not compared
    compared = [name for name in held if held[name] != 0.0]
    if not compared:
        raise BenchError("the noise run printed every node at 0 V")
    change = {name: abs(held[name] - start[name]) for name in compared}
    worst = max(change, key=change.get)
    moved = sum(value > NODE_TOLERANCE_V for value in change.values())
    if moved:
        raise BenchError(f"the noise run's operating point is not the power-up's: {moved} nodes moved by more than "
                         f"{NODE_TOLERANCE_V * 1e3:g} mV, {worst} by {change[worst] * 1e3:.2f} mV")
    for name in STATE_NODES:
        if name not in change:
            raise BenchError(f"the noise run printed no {name}")
        if change[name] > STATE_TOLERANCE_V:
            raise BenchError(f"the noise run's {name} is {change[name] * 1e3:.3f} mV from the power-up's, "
                             f"more than {STATE_TOLERANCE_V * 1e3:g} mV")
    return {"nodes_compared": len(compared), "nodes_at_zero": len(held) - len(compared), "largest_change_v": change[worst]}


def fit(place, texts):
    """The model fitted from the schematic's blocks at this corner, and a record of each fit."""
    corner_temp = float(place["temp"])
    record = {}

    # generator alone
    bias = table_of(texts, "bias", "bias", ["temp", "i0", "itail", "iddh"])
    if np.any(bias["i0"] < I0_MIN_A):
        raise BenchError("the bias block did not start at every temperature")
    generator = model.fit_generator(bias["temp"], bias["i0"])
    nodes = table_of(texts, "bias", "bias_nodes", ["temp", "tail_v", "ilim_v", "vref_v", "vg_v"])
    record["generator"] = {"temp_c": bias["temp"], "i0_a": bias["i0"], "residual_a": generator.residuals,
                           "tail_v": nodes["tail_v"], "ilim_v": nodes["ilim_v"], "vg_v": nodes["vg_v"]}

    # reference alone
    table = table_of(texts, "reference", "reference", ["temp", "current_na", "vref", "vbe"])
    reference, residuals = model.fit_reference(table["temp"], table["current_na"] * 1e-9, table["vref"], table["vbe"])
    record["reference"] = {"temp_c": table["temp"], "current_a": table["current_na"] * 1e-9, "vref_v": table["vref"], "residual_v": residuals}
    noise_check = table_of(texts, "reference", "reference_noise", ["temp", "current_na", "density"])
    expected = float(reference.noise_density(noise_check["current_na"][0] * 1e-9, corner_temp))
    simulated = float(noise_check["density"][0])
    if abs(simulated / expected - 1) > REFERENCE_NOISE_TOLERANCE:
        raise BenchError(f"the reference's .noise reads {simulated * 1e9:.0f} nV/rtHz against {expected * 1e9:.0f} from "
                         "4kT Rs and the diode's shot noise, so some device makes no noise")
    record["reference_noise"] = {"simulated_v_rthz": simulated, "expected_v_rthz": expected}

    # whole regulator
    load = deck_points(texts, "regulator", "load", corner_temp)
    vddh = deck_points(texts, "regulator", "vddh", corner_temp)
    vddl = join(deck_points(texts, "regulator", "vddl", corner_temp), deck_points(texts, "temperature", "vddl", corner_temp))
    temperature = deck_points(texts, "temperature", "temperature", corner_temp)

    rout = model.fit_load(load["load"], load["vout"] - load["vref"])
    vddh0 = float(np.median(temperature["vddh"]))
    line = model.fit_line(vddh["vddh"], vddh["vout"] - vddh["vref"], vddh0)
    clear = join(select(vddl, vddl["vddl"] >= CLEAR_VDDL_V), load)
    vddl0 = float(np.median(temperature["vddl"]))
    slope = model.least_squares(lambda v, c, a: c + model.line_vddl(v, vddl0, a), clear["vddl"],
                                clear["vout"] - clear["vref"] + model.load_drop(clear["load"], rout.parameters[1]), [0.0, 0.0])
    partial = model.Regulator(vddh0, vddl0, 0, 0, 0, *line.parameters[1:], slope.parameters[1], rout.parameters[1], 0, 0, 0, 1, 1, 0)
    # offset of the OTA: what is left of vout - vref once line and load are taken out
    vos = temperature["vout"] - partial.regulated(temperature["vref"], temperature["temp"], temperature["vddh"], temperature["vddl"], temperature["load"])
    offset = model.fit_offset(temperature["temp"], vos)
    partial.vos0, partial.vos1, partial.vos2 = offset.parameters
    low = select(vddl, vddl["vddl"] < CLEAR_VDDL_V)
    vreg = partial.regulated(low["vref"], low["temp"], low["vddh"], low["vddl"], low["load"])
    dropout = model.fit_dropout(low["temp"], low["vddl"], low["load"], vreg, low["vout"])
    regulator = model.Regulator(vddh0, vddl0, *offset.parameters, *line.parameters[1:], slope.parameters[1], rout.parameters[1],
                                *dropout.parameters)
    record["regulator"] = {"load_residual_v": rout.residuals, "vddh_residual_v": line.residuals, "vddl_residual_v": slope.residuals,
                           "offset_residual_v": offset.residuals, "dropout_residual_v": dropout.residuals}

    # output noise, on the power-up's point held by nodesets
    for deck in ("noise_point", "noise"):
        state = table_of(texts, deck, deck, ["temp", "vout", "vref", "iddh"])
        if not (VREF_RANGE_V[0] < state["vref"][0] < VREF_RANGE_V[1] and state["iddh"][0] > IDDH_MIN_A):
            raise BenchError(f"the {deck} run's operating point is not in the running state")
    record["noise_point"] = same_point(node_voltages(texts["noise_point"], "noise_point"), node_voltages(texts["noise"], "noise"))
    spectrum = read_spectrum(Path(place["dir"]) / "noise.txt")
    noise, residuals = model.fit_noise(*spectrum)
    record["noise"] = {"frequency_hz": spectrum[0], "density_v_rthz": spectrum[1], "log_residual": residuals}

    whole = model.Model(tuple(generator.parameters), reference, regulator, noise)
    schematic = join(load, vddh, vddl, temperature)
    record["schematic_error_v"] = whole.vout(schematic["temp"], schematic["vddh"], schematic["vddl"], schematic["load"]) - schematic["vout"]
    return whole, record


def read_spectrum(path):
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"the noise table {path.name} can't be read: {error}") from None
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise ModelError(f"the noise table {path.name} has too few rows or columns")
    return table[:, 0], table[:, 1]


def compare(whole, place, texts):
    """The extracted core at the supply corners and over temperature, against the model."""
    core = deck_points(texts, "core", "core", float(place["temp"]))
    predicted = whole.vout(core["temp"], core["vddh"], core["vddl"], core["load"])
    return core, predicted - core["vout"]


def largest(values):
    return float(np.max(np.abs(np.asarray(values, float))))


def listed(values):
    return [float(value) for value in np.atleast_1d(values)]


def main():
    try:
        place = environment()
        texts = simulate_all(place)
        whole, record = fit(place, texts)
        core, error = compare(whole, place, texts)
    except (BenchError, ModelError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1

    # tc where the temperature runs were taken, at the corner's VDDH and clear of dropout
    vddh, vddl = float(place["vdd"]), float(place["vddl"])
    tc = whole.tc(whole.regulator.vddh0, whole.regulator.vddl0)
    temps = np.arange(0.0, 70.1, 5.0)
    result = {
        "corner": place["corner"], "temp_c": float(place["temp"]), "vddh_v": vddh, "vddl_v": vddl,
        "parameters": whole.as_dict(),
        "core": {key: listed(core[key]) for key in ("temp", "vddh", "vddl", "load", "vout")} | {"error_v": listed(error)},
        "curve": {"temp_c": listed(temps), "vout_v": listed(whole.vout(temps, vddh, vddl, model.TYPICAL_LOAD_A))},
        "fits": {name: {key: listed(value) if not np.isscalar(value) else float(value) for key, value in part.items()}
                 for name, part in record.items() if isinstance(part, dict)} | {"schematic_error_v": listed(record["schematic_error_v"])},
        "noise_rms_v": whole.noise.rms(),
        "tc_v_per_c": tc,
    }
    Path(place["dir"], "model.json").write_text(json.dumps(result, indent=1) + "\n")

    print(f"fit_error_mv = {largest(record['schematic_error_v']) * 1e3:.4f}")
    print(f"noise_rms_uv = {whole.noise.rms() * 1e6:.3f}")
    print(f"vout_error_mv = {largest(error) * 1e3:.4f}")
    print(f"tc_mv_per_c = {tc * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
