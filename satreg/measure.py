"""Waveform measurements on the tables that the satreg testbenches write."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A table that cannot be read or a measurement that cannot be made."""


NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SCALE_NAMES = {"tran": "time", "ac": "frequency", "op": None}


@dataclass(frozen=True)
class Table:
    path: Path
    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise MeasureError(f"{self.path}: no column '{name}'") from None


# Table reader

def read_table(path, kind="tran", columns=()):
    """Read a wrdata table. The .ac vectors come back complex and an op table holds one row."""
    path = Path(path)
    if kind not in SCALE_NAMES:
        raise ValueError(f"unknown table kind '{kind}'")

    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    (_, names), body = rows[0], rows[1:]
    if not body:
        raise MeasureError(f"{path}: header but no data")

    # Numbers
    data = np.empty((len(body), len(names)))
    for row, (number, fields) in enumerate(body):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}")
        for column, field in enumerate(fields):
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}: line {number} field {column + 1} '{field}' is not a number")
            data[row, column] = float(field)

    # Scale
    scale_name = SCALE_NAMES[kind]
    if scale_name and names[0] != scale_name:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale_name}'")
    scale = data[:, 0]
    if kind == "op" and len(scale) != 1:
        raise MeasureError(f"{path}: an op table holds one row, this one has {len(scale)}")
    if kind != "op" and len(scale) < 2:
        raise MeasureError(f"{path}: {names[0]} has only {len(scale)} point")
    step = np.diff(scale)

    # Transient tables repeat a time point where two steps round to the same
    # eight digits, so equal times are accepted and only a step back is refused.
    if kind == "tran" and np.any(step < 0):
        number = body[int(np.argmax(step < 0)) + 1][0]
        raise MeasureError(f"{path}: time goes backwards at line {number}")
    if kind == "ac" and (np.any(step <= 0) or scale[0] <= 0):
        raise MeasureError(f"{path}: frequency is not positive and strictly increasing")

    # Vectors
    vectors = {}
    if kind == "ac":
        pairs = names[1:]
        if len(pairs) % 2 or pairs[0::2] != pairs[1::2]:
            raise MeasureError(f"{path}: .ac columns do not come in real and imaginary pairs")
        for index, name in enumerate(pairs[0::2]):
            if name in vectors:
                raise MeasureError(f"{path}: column '{name}' appears twice")
            vectors[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    else:
        for index, name in enumerate(names[1:], 1):
            if name in vectors:
                raise MeasureError(f"{path}: column '{name}' appears twice")
            vectors[name] = data[:, index]

    missing = [name for name in columns if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(repr(name) for name in missing)}")
    return Table(path, scale, vectors)


# Windows

def _slack(*points):
    # The tables carry eight significant digits, so a window edge placed on
    # the last point of a run can miss it by a rounding step.
    return 1e-6 * max(abs(point) for point in points)


def check_point(scale, at, unit="s"):
    """Raise unless the scale covers the point."""
    if at < scale[0] - _slack(at) or at > scale[-1] + _slack(at):
        raise MeasureError(
            f"{at:g} {unit} lies outside the data ({scale[0]:g} to {scale[-1]:g} {unit})")


def check_window(time, window):
    """Raise unless the data covers the window, and return it clipped to the data."""
    start, end = window
    if not start < end:
        raise MeasureError(f"window {start:g} to {end:g} s is empty")
    if start < time[0] - _slack(start) or end > time[-1] + _slack(end):
        raise MeasureError(
            f"window {start:g} to {end:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    return max(start, time[0]), min(end, time[-1])


def within(time, values, window):
    """Points of the piecewise-linear waveform inside a window, with both edges interpolated."""
    time, values = np.asarray(time, float), np.asarray(values)
    start, end = check_window(time, window)
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


# Transient figures

def mean_over(time, values, window):
    """Time average over the window (the simulator's time step is not uniform)."""
    t, v = within(time, values, window)
    area = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2
    return float(area / (t[-1] - t[0]))


def value_at(time, values, at):
    time = np.asarray(time, float)
    check_point(time, at)
    return float(np.interp(at, time, values))


def minimum_over(time, values, window):
    return float(within(time, values, window)[1].min())


def maximum_over(time, values, window):
    return float(within(time, values, window)[1].max())


def settled_change(time, values, windows):
    """Largest difference between the means of several settled windows."""
    means = [mean_over(time, values, window) for window in windows]
    return float(max(means) - min(means))


def droop(time, values, before, after):
    """Mean before the step minus the lowest point after it, so a drop is positive."""
    return mean_over(time, values, before) - minimum_over(time, values, after)


def overshoot(time, values, before, after):
    """Highest point after the event minus the mean before it, so a rise is positive."""
    return maximum_over(time, values, after) - mean_over(time, values, before)


def excursion(time, values, before, after):
    """Largest departure in either direction from the mean before the step."""
    baseline = mean_over(time, values, before)
    return float(np.abs(within(time, values, after)[1] - baseline).max())


def last_level_within(levels, deviations, limit):
    """Level at which a rising deviation first reaches the limit, interpolated in log level.

    Levels must rise. The first level is the reference and its deviation must lie
    within the limit. When no level reaches it, the highest level is returned.
    """
    levels, deviations = np.asarray(levels, float), np.asarray(deviations, float)
    if levels.size < 2 or levels.shape != deviations.shape:
        raise MeasureError("need two or more levels, each with its deviation")
    if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must be positive and rising")
    if deviations[0] > limit:
        raise MeasureError(f"the reference level already deviates by {deviations[0]:g}")
    beyond = np.flatnonzero(deviations > limit)
    if beyond.size == 0:
        return float(levels[-1])
    i = beyond[0]
    share = (limit - deviations[i - 1]) / (deviations[i] - deviations[i - 1])
    return float(np.exp(np.log(levels[i - 1]) + share * (np.log(levels[i]) - np.log(levels[i - 1]))))


def settling_error(time, values, at, final):
    """Distance from the final value at one time, as a fraction of the final value."""
    settled = mean_over(time, values, final)
    if settled == 0:
        raise MeasureError("final value is zero")
    return abs(value_at(time, values, at) - settled) / abs(settled)


# Frequency-domain figures

def at_frequency(frequency, values, at):
    """Linear interpolation in log frequency between the two nearest points."""
    check_point(frequency, at, "Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def rejection_db(frequency, output, supply, at):
    """Supply-to-output gain in dB at one frequency."""
    with np.errstate(divide="ignore", invalid="ignore"):
        gain_db = 20 * np.log10(np.abs(output / supply))
    rejection = at_frequency(frequency, gain_db, at)
    if not np.isfinite(rejection):
        raise MeasureError(f"supply gain is not finite at {at:g} Hz")
    return rejection


def worst_gain(frequency, output, supply, band):
    """Highest supply-to-output gain in dB over a band, and its frequency.

    The band's edges are interpolated as rejection_db does, so a sweep that
    does not land on them still covers the whole band.
    """
    frequency = np.asarray(frequency, float)
    low, high = band
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain_db = 20 * np.log10(np.abs(output / supply))
    edges = [at_frequency(frequency, gain_db, edge) for edge in band]
    inside = (frequency > low) & (frequency < high)
    gains = np.concatenate(([edges[0]], gain_db[inside], [edges[1]]))
    places = np.concatenate(([low], frequency[inside], [high]))
    if not np.all(np.isfinite(gains)):
        raise MeasureError(f"supply gain is not finite between {low:g} and {high:g} Hz")
    worst = int(np.argmax(gains))
    return float(gains[worst]), float(places[worst])


def loop_gain(vx, vy):
    """Loop gain of a voltage injection, vx on the driving side and vy on the sensing side."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return -vx / vy


@dataclass(frozen=True)
class Margin:
    phase_deg: float
    unity_hz: float
    dc_gain_db: float


def phase_margin(frequency, loop):
    """Phase margin at the first frequency where the loop gain falls through 1."""
    if not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain is not finite (vy is zero)")
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # A loop whose phase starts far from 0 has the wrong sign or a sweep that
    # starts above its first pole, and either would give a wrong margin.
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"loop phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, expected near 0")

    falling = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if falling.size == 0:
        raise MeasureError("loop gain never falls through 1")
    i = falling[0]

    # Crossing, linear in dB against log frequency
    share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    log_frequency = np.log10(frequency)
    unity_log = log_frequency[i] + share * (log_frequency[i + 1] - log_frequency[i])
    crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
    return Margin(float(180 + crossing_phase), float(10**unity_log), float(gain_db[0]))
