import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import format_table, loop_probe, two_pole_answer
from satreg import post

ROOT = Path(__file__).resolve().parents[1]
MS = 1e-3


def run_post(*arguments, env=None):
    # One BLAS thread, because a multithreaded import costs more than the whole run
    env = {**(os.environ if env is None else env), "OPENBLAS_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, "-m", "satreg.post", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def printed(result):
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    return [(name, float(value)) for name, value in lines]


def shape(anchors_ms, values):
    return lambda time: np.interp(time, np.array(anchors_ms) * MS, values)


def time_grid(end_ms, extra_ms=()):
    """10 us steps, 1 us around the step at 2 ms, plus any named points."""
    points = [np.linspace(0, end_ms, int(round(end_ms * 100)) + 1),
              np.linspace(1.9, min(end_ms, 2.6), 701), extra_ms]
    return np.unique(np.concatenate(points)) * MS


def write_wave(folder, name, end_ms, vout, vref=0.6, iddh=45e-9, extra_ms=(), **others):
    time = time_grid(end_ms, extra_ms)
    columns = {"time": time}
    for column, value in dict(vout=vout, vref=vref, iddh=iddh, **others).items():
        columns[column] = value(time) if callable(value) else np.full_like(time, value)
    (folder / name).write_text(format_table(columns))


def write_ac(folder, name, frequency, op=(0.6, 45e-9), **vectors):
    (folder / name).write_text(format_table({"frequency": frequency, **vectors}))
    op_names = {"ripple.txt": "ripple_op.txt", "vddl_gain.txt": "vddl_gain_op.txt",
                "vddl_rejection.txt": "vddl_rejection_op.txt"}
    op_name = op_names.get(name, name.replace("stability_", "stability_op_"))
    (folder / op_name).write_text(format_table({"a": [1.0], "vref": [op[0]], "iddh": [op[1]]}))


# Benches of known answer, each returning what post must print

def output(folder, **state):
    write_wave(folder, "output_light.txt", 2.0, shape([0, 1.4, 1.5], [0.7, 0.7, 0.59]), **state)
    write_wave(folder, "output_heavy.txt", 2.0, shape([0, 1.4, 1.5], [0.5, 0.5, 0.61]), **state)
    return [("vout_v", 0.59), ("vout_v", 0.61)]


def function(folder, **state):
    write_wave(folder, "function_light.txt", 2.0, shape([0, 1.4, 1.5], [0.5, 0.5, 0.605]), **state)
    write_wave(folder, "function_heavy.txt", 2.0, 0.597, **state)
    return [("error_mv", 5.0), ("error_mv", 3.0)]


def quiescent(folder, **state):
    state.setdefault("iddh", shape([0, 1.5, 1.6], [200e-9, 200e-9, 45e-9]))
    write_wave(folder, "quiescent.txt", 2.0, 0.6, **state)
    return [("iq_na", 45.0)]


def line(folder, **state):
    # settled levels 0.600, 0.599, 0.6005, 0.603, 0.602 V, with spikes between them
    vout = shape([0, 1.5, 1.6, 2.0, 2.05, 2.1, 2.5, 2.55, 2.6, 3.0, 3.05, 3.1, 3.5, 3.55, 3.6, 4.0],
                 [0.6, 0.65, 0.6, 0.6, 0.65, 0.599, 0.599, 0.55, 0.6005, 0.6005, 0.7, 0.603, 0.603, 0.5, 0.602, 0.602])
    vddh = shape([0, 2.0, 2.1, 2.5, 2.6, 3.0, 3.1, 3.5, 3.6], [1.8, 1.8, 2.2, 2.2, 2.6, 2.6, 3.0, 3.0, 3.3])
    write_wave(folder, "line.txt", 4.0, vout, vddh=vddh, **state)
    return [("dvout_mv", 4.0)]


def load(folder, **state):
    # highest level first, lowest last: 0.6 then 0.5975 V
    vout = shape([0, 1.5, 1.6, 3.0, 3.01, 3.2, 3.4, 4.0], [0.6, 0.5, 0.6, 0.6, 0.58, 0.5975, 0.5975, 0.5975])
    write_wave(folder, "load.txt", 4.0, vout, iload=shape([0, 3.0, 3.01], [0.1e-6, 0.1e-6, 5e-6]), **state)
    return [("dvout_mv", 2.5)]


def droop(folder, **state):
    # a dip of 40 mV after the step up, a peak of 60 mV after the release
    vout = shape([0, 1.5, 1.6, 1.7, 2.0, 2.05, 2.3, 3.0, 3.05, 3.3, 3.5],
                 [0.6, 0.5, 0.6, 0.6, 0.6, 0.56, 0.6, 0.6, 0.66, 0.6, 0.6])
    write_wave(folder, "droop.txt", 3.5, vout, **state)
    return [("droop_mv", 40.0), ("release_mv", 60.0)]


def brownout(folder, **state):
    # peaks during the dip do not count, only those after VDDL returns at 3 ms
    vddl = shape([0, 2.0, 2.001, 3.0, 3.001], [1.0, 1.0, 0.59, 0.59, 1.0])
    write_wave(folder, "brownout_light.txt", 4.0,
               shape([0, 2.0, 2.5, 3.0, 3.2, 3.6], [0.6, 0.6, 0.7, 0.56, 0.65, 0.6]), vddl=vddl, **state)
    write_wave(folder, "brownout_heavy.txt", 4.0,
               shape([0, 2.0, 2.5, 3.0, 3.2, 3.6], [0.6, 0.6, 0.75, 0.56, 0.62, 0.6]), vddl=vddl, **state)
    return [("overshoot_mv", 50.0), ("overshoot_mv", 20.0)]


def dropout(folder, **state):
    # the peak during the 10 ms dip does not count, the one after VDDL returns at 12 ms does
    vddl = shape([0, 2.0, 2.001, 12.0, 12.001], [1.0, 1.0, 0.53, 0.53, 1.0])
    write_wave(folder, "dropout.txt", 13.0,
               shape([0, 2.0, 5.0, 12.0, 12.2, 12.6], [0.6, 0.6, 0.75, 0.53, 0.63, 0.6]), vddl=vddl, **state)
    return [("overshoot_mv", 30.0)]


def trip(folder, **state):
    # loads of the bench, output 5 mV down at 28.3 uA and 15 mV down at 40 uA
    starts = [2.0 + 0.25 * step for step in range(14)]
    loads = [5 * 2 ** (step / 2) * 1e-6 for step in range(15)]
    drops = [0, 0, 0.001, 0.002, 0.003, 0.005, 0.015, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.5, 0.5]
    anchors, iload, vout = [0], [loads[0]], [0.6]
    for step, start in enumerate(starts):
        anchors += [start, start + 0.01]
        iload += [loads[step], loads[step + 1]]
        vout += [0.6 - drops[step], 0.6 - drops[step + 1]]
    write_wave(folder, "trip.txt", 5.5, shape(anchors, vout), iload=shape(anchors, iload), **state)
    return [("trip_ua", math.sqrt(5 * 2 ** 2.5 * 40))]


def startup(folder, **state):
    for name, tau, iinj in [("startup_light.txt", 2e-6, 3e-12), ("startup_heavy.txt", 4e-6, 6e-12)]:
        vout = (lambda tau: lambda time: 0.6 * (1 - np.exp(-np.maximum(time - 2 * MS, 0) / tau)))(tau)
        write_wave(folder, name, 4.0, vout, iinj=iinj, extra_ms=[2.010], **state)
    return [("error_pct", 100 * math.exp(-5)), ("injector_na", 0.003),
            ("error_pct", 100 * math.exp(-2.5)), ("injector_na", 0.006)]


def bias_start(folder, **state):
    state.setdefault("vref", lambda time: 0.6 * (1 - np.exp(-np.maximum(time - 1 * MS, 0) / 50e-6)))
    write_wave(folder, "bias_start.txt", 2.0, 0.6, iinj=12e-9, extra_ms=[1.2], **state)
    return [("error_pct", 100 * math.exp(-4)), ("injector_na", 12.0)]


def vddh_dip(folder, **state):
    # back from zero at 2.12 ms with a 0.5 ms time constant, final mean taken over 4.8 to 5 ms
    tau = 0.5
    def vout(time):
        rise = 0.6 * (1 - np.exp(-np.maximum(time - 2.12 * MS, 0) / (tau * MS)))
        return np.where(time < 2.0 * MS, 0.6, rise)
    write_wave(folder, "vddh_dip.txt", 5.0, vout, iinj=7e-12, extra_ms=[4.12], **state)
    final = 1 - tau / 0.2 * (math.exp(-2.68 / tau) - math.exp(-2.88 / tau))
    return [("error_pct", 100 * abs(1 - math.exp(-2 / tau) - final) / final), ("injector_na", 0.007)]


def sequence(folder, **state):
    write_wave(folder, "sequence_light.txt", 3.0, shape([0, 1.0, 1.1, 2.5, 2.6], [0, 0.7, 0.6, 0.65, 0.6]), **state)
    write_wave(folder, "sequence_heavy.txt", 3.0, shape([0, 1.0, 1.1, 2.5, 2.6], [0, 0.65, 0.6, 0.7, 0.6]), **state)
    return [("peak_v", 0.7), ("peak_v", 0.7)]


def vddh_step(folder, **state):
    # one excursion after each step at 2, 3, 4 and 5 ms, the level before each step back at 0.6 V
    def steps(peaks_mv, at_ms):
        anchors, levels = [0, 1.5, 1.6], [0.6, 0.4, 0.6]
        for step, peak, at in zip((2.0, 3.0, 4.0, 5.0), peaks_mv, at_ms):
            anchors += [step, step + at, step + 0.6]
            levels += [0.6, 0.6 + peak * 1e-3, 0.6]
        return shape(anchors, levels)
    write_wave(folder, "vddh_step_light.txt", 6.0, steps([8, -5, 12, -7], [0.1, 0.2, 0.1, 0.3]), **state)
    write_wave(folder, "vddh_step_heavy.txt", 6.0, steps([6, 9, -3, 4], [0.05, 0.1, 0.2, 0.1]), **state)
    return [("excursion_mv", 12.0), ("up_10us_mv", 8.0), ("down_10us_mv", 5.0), ("up_1us_mv", 12.0), ("down_1us_mv", 7.0),
            ("excursion_mv", 9.0), ("up_10us_mv", 6.0), ("down_10us_mv", 9.0), ("up_1us_mv", 3.0), ("down_1us_mv", 4.0)]


def vddh_carrier(folder, **state):
    # 0.3 mV by 100 us into the ripple, 0.4 mV from 250 us on
    vout = shape([0, 0.01, 0.1, 0.2, 0.25], [0.6, 0.6, 0.6003, 0.6003, 0.6004])
    write_wave(folder, "vddh_carrier.txt", 0.31, vout, extra_ms=np.linspace(0, 0.31, 3101), **state)
    return [("shift_mv", 0.4), ("vref_shift_mv", 0.0), ("last_rise_mv", 0.4 - 0.31)]


def vddl_line(folder, **state):
    # settled 0.6 V at VDDL 0.75 V and 0.6005 V at 3.3 V, kicks after the steps
    vout = shape([0, 2.9, 3.0, 3.05, 3.3, 6.0, 6.05, 6.3, 7.0], [0.6, 0.6, 0.6, 0.61, 0.6002, 0.6002, 0.62, 0.6005, 0.6005])
    vddl = shape([0, 3.0, 3.01, 6.0, 6.01, 7.0], [0.75, 0.75, 0.85, 2.0, 3.3, 3.3])
    write_wave(folder, "vddl_line.txt", 7.0, vout, vddl=vddl, **state)
    return [("dvout_mv", 0.5)]


def vddl_carrier(folder, **state):
    # 2 mV down by 100 us into the ripple, 2.4 mV from 250 us on
    vout = shape([0, 0.01, 0.1, 0.2, 0.25], [0.6, 0.6, 0.598, 0.598, 0.5976])
    write_wave(folder, "vddl_carrier.txt", 0.31, vout, extra_ms=np.linspace(0, 0.31, 3101), **state)
    return [("shift_mv", 2.4), ("vref_shift_mv", 0.0), ("last_rise_mv", -2.4 + 2.04)]


def ripple(folder, op=(0.6, 45e-9)):
    frequency = np.logspace(6, 10, 29)
    vddl = np.full(frequency.shape, 1 + 0j)
    write_ac(folder, "ripple.txt", frequency, op, vout=0.1 / (1 + 1j * frequency / 1e6) * vddl, vddl=vddl)
    return [("psrr_db", 20 * math.log10(0.1 / math.hypot(1, 915)))]


def vddl_gain(folder, op=(0.6, 45e-9)):
    frequency = np.logspace(0, 6, 121)
    vddl = np.full(frequency.shape, 1 + 0j)
    write_ac(folder, "vddl_gain.txt", frequency, op, vout=0.1 / (1 + 1j * frequency / 100) * vddl, vddl=vddl)
    low, high = (20 * math.log10(0.1 / math.hypot(1, at / 100)) for at in (10, 100))
    return [("gain_10hz_db", low), ("gain_100hz_db", high), ("gain_10hz", 10 ** (low / 20))]


def vddl_rejection(folder, op=(0.6, 45e-9)):
    # a band-pass peak of 0.05 at 10 kHz, on a point of the sweep
    frequency = np.logspace(1, 10, 181)
    vddl = np.full(frequency.shape, 0.5 - 0.2j)
    ratio = 1j * frequency / 1e4
    write_ac(folder, "vddl_rejection.txt", frequency, op, vout=0.1 * ratio / (1 + ratio) ** 2 * vddl, vddl=vddl)
    return [("rejection_db", 20 * math.log10(0.05)), ("worst_hz", 1e4)]


def stability(folder, op=(0.6, 45e-9)):
    frequency = np.logspace(0, 9, 181)
    expected = []
    for load, pole2 in [("light", 1e6), ("heavy", 3e5)]:
        write_ac(folder, f"stability_{load}.txt", frequency, op, **loop_probe(1e3, 1e3, pole2, frequency))
        unity, margin = two_pole_answer(1e3, 1e3, pole2)
        expected += [("phase_margin_deg", margin), ("dc_gain_db", 60.0), ("ugf_hz", unity)]
    return expected


def takeover_stability(folder, op=(0.6, 45e-9), gap_state=None):
    # the gap run's state follows the op's unless it is given, and each case has its own second pole
    frequency = np.logspace(0, 9, 181)
    gap_state = gap_state or {"vref": op[0], "iddh": op[1]}
    expected = []
    for case, pole2, gap_mv in [("light_70mv", 1e6, 70.0), ("light_45mv", 5e5, 45.0004),
                                ("heavy_70mv", 3e5, 69.9996), ("heavy_45mv", 2e5, 45.0)]:
        write_wave(folder, f"takeover_gap_{case}.txt", 4.0, 0.56, vddl=0.56 + gap_mv * 1e-3, iddl=1e-7, **gap_state)
        (folder / f"takeover_stability_op_{case}.txt").write_text(format_table(
            {"a": [1.0], "vref": [op[0]], "iddh": [op[1]], "vout": [0.56], "vddl": [0.56 + gap_mv * 1e-3]}))
        (folder / f"takeover_stability_{case}.txt").write_text(format_table(
            {"frequency": frequency, **loop_probe(1e3, 1e3, pole2, frequency)}))
        unity, margin = two_pole_answer(1e3, 1e3, pole2)
        expected += [("phase_margin_deg", margin), ("dc_gain_db", 60.0), ("ugf_hz", unity), ("gap_mv", gap_mv)]
    return expected


BENCHES = {bench.__name__: bench for bench in [
    output, function, quiescent, line, load, droop, brownout, dropout, trip, startup, bias_start, vddh_dip, sequence, vddh_step,
    vddh_carrier, vddl_line, vddl_carrier, ripple, vddl_rejection, stability, takeover_stability, vddl_gain]}
AC_BENCHES = {"ripple", "vddl_rejection", "stability", "takeover_stability", "vddl_gain"}


def test_every_bench_has_a_case():
    assert set(BENCHES) == set(post.BENCHES)


def assert_printed(result, expected):
    values = printed(result)
    assert [name for name, _ in values] == [name for name, _ in expected]
    for (name, value), (_, answer) in zip(values, expected):
        assert value == pytest.approx(answer, rel=2e-3, abs=1e-6), name


# Known answers, end to end

@pytest.mark.parametrize("bench", BENCHES)
def test_bench_figures(tmp_path, bench):
    expected = BENCHES[bench](tmp_path)
    assert_printed(run_post(bench, tmp_path), expected)


def test_folder_comes_from_signoff_dir(tmp_path):
    expected = droop(tmp_path)
    result = run_post("droop", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert_printed(result, expected)


# Dead generator

@pytest.mark.parametrize("bench", BENCHES)
def test_dead_generator_prints_nan(tmp_path, bench):
    if bench in AC_BENCHES:
        expected = BENCHES[bench](tmp_path, op=(0.0, 0.0))
    else:
        expected = BENCHES[bench](tmp_path, vref=0.0, iddh=0.0)
    values = printed(run_post(bench, tmp_path))
    assert [name for name, _ in values] == [name for name, _ in expected]
    assert all(math.isnan(value) for _, value in values)


@pytest.mark.parametrize("state", [
    {"vref": 0.44}, {"vref": 0.76}, {"iddh": 19e-9},
    {"vref": shape([0, 3.89, 3.9], [0.6, 0.6, 0.0])},
    {"iddh": shape([0, 2.0, 2.01], [0.0, 0.0, 45e-9])},
])
def test_generator_out_of_range_in_any_window_prints_nan(tmp_path, state):
    line(tmp_path, **state)
    assert math.isnan(printed(run_post("line", tmp_path))[0][1])


STATE_WINDOWS_MS = {
    "output": [(1.9, 2.0)],
    "function": [(1.9, 2.0)],
    "quiescent": [(1.8, 2.0)],
    "line": [(1.9, 2.0), (3.9, 4.0)],
    "load": [(1.9, 2.0), (3.9, 4.0)],
    "droop": [(1.95, 2.0), (2.95, 3.0), (3.45, 3.5)],
    "brownout": [(1.9, 1.99), (3.9, 4.0)],
    "dropout": [(1.9, 1.99), (12.9, 13.0)],
    "trip": [(1.95, 2.0), (5.45, 5.5)],
    "vddh_dip": [(1.9, 2.0), (4.8, 5.0)],
    "startup": [(3.8, 4.0)],
    "bias_start": [(1.9, 2.0)],
    "sequence": [(2.9, 3.0)],
    "vddh_step": [(1.9, 2.0), (5.9, 6.0)],
    "vddh_carrier": [(0.005, 0.010), (0.300, 0.310)],
    "vddl_line": [(2.9, 3.0), (6.9, 7.0)],
    "vddl_carrier": [(0.005, 0.010), (0.300, 0.310)],
}


@pytest.mark.parametrize("bench, window", [
    (bench, window) for bench, windows in STATE_WINDOWS_MS.items() for window in windows])
def test_dead_in_one_state_window_prints_nan(tmp_path, bench, window):
    start, end = window
    BENCHES[bench](tmp_path, vref=shape([start - 0.001, start, end, end + 0.001], [0.6, 0, 0, 0.6]))
    values = printed(run_post(bench, tmp_path))
    assert all(math.isnan(value) for _, value in values)


@pytest.mark.parametrize("bench", STATE_WINDOWS_MS)
def test_alive_only_in_state_windows_prints_numbers(tmp_path, bench):
    anchors, levels = [], []
    for start, end in STATE_WINDOWS_MS[bench]:
        anchors += [start - 0.001, start, end, end + 0.001]
        levels += [0, 0.6, 0.6, 0]
    BENCHES[bench](tmp_path, vref=shape(anchors, levels))
    values = printed(run_post(bench, tmp_path))
    assert not any(math.isnan(value) for _, value in values)


@pytest.mark.parametrize("gap_state", [{"vref": 0.0}, {"iddh": 0.0},
                                       {"vref": shape([0, 3.89, 3.9], [0.6, 0.6, 0.0])}])
def test_dead_gap_run_prints_nan_for_takeover(tmp_path, gap_state):
    takeover_stability(tmp_path, gap_state={"vref": 0.6, "iddh": 45e-9, **gap_state})
    values = printed(run_post("takeover_stability", tmp_path))
    assert len(values) == 16 and all(math.isnan(value) for _, value in values)


def test_gap_run_alive_only_at_its_end_prints_numbers(tmp_path):
    takeover_stability(tmp_path, gap_state={"vref": shape([0, 3.89, 3.9], [0.0, 0.0, 0.6]), "iddh": 45e-9})
    values = printed(run_post("takeover_stability", tmp_path))
    assert not any(math.isnan(value) for _, value in values)


def test_vddl_rejection_takes_the_worst_point_in_the_band(tmp_path):
    # a gain of 2 above 5 GHz lies outside the band and does not count
    frequency = np.logspace(1, 10, 181)
    vout = np.where(frequency > 5e9, 2.0, 0.01) + 0j
    vout[np.isclose(frequency, 1e3)] = 0.02
    write_ac(tmp_path, "vddl_rejection.txt", frequency, vout=vout, vddl=np.ones_like(vout))
    assert_printed(run_post("vddl_rejection", tmp_path), [("rejection_db", 20 * math.log10(0.02)), ("worst_hz", 1e3)])


def test_vddl_carrier_shift_is_a_size(tmp_path):
    # the mirror image of the vddl_carrier case, a rise, gives the same shift
    vout = shape([0, 0.01, 0.1, 0.2, 0.25], [0.6, 0.6, 0.602, 0.602, 0.6024])
    write_wave(tmp_path, "vddl_carrier.txt", 0.31, vout, extra_ms=np.linspace(0, 0.31, 3101))
    assert_printed(run_post("vddl_carrier", tmp_path), [("shift_mv", 2.4), ("vref_shift_mv", 0.0), ("last_rise_mv", 0.36)])


def test_generator_state_limits():
    assert post.generator_runs(0.45, 21e-9) and post.generator_runs(0.75, 21e-9)
    assert not post.generator_runs(0.449, 1e-6)
    assert not post.generator_runs(0.751, 1e-6)
    assert not post.generator_runs(0.6, 20e-9)


# Failures

def assert_fails(result, *fragments):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    for fragment in fragments:
        assert fragment in result.stderr


def test_missing_file_fails(tmp_path):
    output(tmp_path)
    (tmp_path / "output_heavy.txt").unlink()
    assert_fails(run_post("output", tmp_path), "output_heavy.txt", "missing file")


def test_missing_op_file_fails(tmp_path):
    ripple(tmp_path)
    (tmp_path / "ripple_op.txt").unlink()
    assert_fails(run_post("ripple", tmp_path), "ripple_op.txt", "missing file")


def test_empty_file_fails(tmp_path):
    quiescent(tmp_path)
    (tmp_path / "quiescent.txt").write_text("")
    assert_fails(run_post("quiescent", tmp_path), "quiescent.txt", "empty file")


def test_missing_column_fails(tmp_path):
    write_wave(tmp_path, "line.txt", 4.5, 0.6)
    assert_fails(run_post("line", tmp_path), "line.txt", "missing column 'vddh'")


def test_garbled_number_fails(tmp_path):
    droop(tmp_path)
    path = tmp_path / "droop.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-0", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post("droop", tmp_path), "droop.txt", "line 51", "is not a number")


def test_truncated_row_fails(tmp_path):
    startup(tmp_path)
    path = tmp_path / "startup_heavy.txt"
    path.write_text(path.read_text()[:-25])
    assert_fails(run_post("startup", tmp_path), "startup_heavy.txt", "has 4 fields, the header names 5")


def test_window_outside_data_fails(tmp_path):
    write_wave(tmp_path, "output_light.txt", 2.0, 0.6)
    write_wave(tmp_path, "output_heavy.txt", 1.95, 0.6)
    assert_fails(run_post("output", tmp_path), "output_heavy.txt", "lies outside the data")


def test_window_outside_data_fails_even_when_dead(tmp_path):
    write_wave(tmp_path, "droop.txt", 2.4, 0.0, vref=0.0, iddh=0.0)
    assert_fails(run_post("droop", tmp_path), "droop.txt", "window 0.002 to 0.0025 s")


def test_time_outside_data_fails(tmp_path):
    write_wave(tmp_path, "bias_start.txt", 2.0, 0.6, iinj=1e-9)
    path = tmp_path / "bias_start.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) >= 1.3e-3]) + "\n")
    assert_fails(run_post("bias_start", tmp_path), "bias_start.txt", "0.0012 s lies outside")


def test_frequency_outside_sweep_fails(tmp_path):
    frequency = np.logspace(3, 8, 21)
    write_ac(tmp_path, "ripple.txt", frequency, vout=0.01 * np.ones(21, complex), vddl=np.ones(21, complex))
    assert_fails(run_post("ripple", tmp_path), "ripple.txt", "Hz lies outside")


def test_vddl_line_short_run_fails(tmp_path):
    write_wave(tmp_path, "vddl_line.txt", 6.95, 0.6, vddl=0.75)
    assert_fails(run_post("vddl_line", tmp_path), "vddl_line.txt", "window 0.0069 to 0.007 s", "lies outside the data")


def test_vddl_carrier_short_run_fails_even_when_dead(tmp_path):
    time = np.linspace(0, 0.2 * MS, 2001)
    zero = np.zeros_like(time)
    (tmp_path / "vddl_carrier.txt").write_text(format_table({"time": time, "vout": zero, "vref": zero, "iddh": zero}))
    assert_fails(run_post("vddl_carrier", tmp_path), "vddl_carrier.txt", "lies outside the data")


def test_vddl_rejection_sweep_short_of_the_band_fails(tmp_path):
    frequency = np.logspace(1, 9, 161)
    write_ac(tmp_path, "vddl_rejection.txt", frequency, vout=0.01 * np.ones(161, complex), vddl=np.ones(161, complex))
    assert_fails(run_post("vddl_rejection", tmp_path), "vddl_rejection.txt", "3e+09 Hz lies outside")


def test_vddl_rejection_missing_op_file_fails(tmp_path):
    vddl_rejection(tmp_path)
    (tmp_path / "vddl_rejection_op.txt").unlink()
    assert_fails(run_post("vddl_rejection", tmp_path), "vddl_rejection_op.txt", "missing file")


@pytest.mark.parametrize("name", ["takeover_gap_heavy_45mv.txt", "takeover_stability_op_light_45mv.txt",
                                  "takeover_stability_heavy_70mv.txt"])
def test_takeover_missing_file_fails(tmp_path, name):
    takeover_stability(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(run_post("takeover_stability", tmp_path), name, "missing file")


def test_takeover_short_gap_run_fails(tmp_path):
    takeover_stability(tmp_path)
    write_wave(tmp_path, "takeover_gap_light_70mv.txt", 3.5, 0.56, vddl=0.63, iddl=1e-7)
    assert_fails(run_post("takeover_stability", tmp_path), "takeover_gap_light_70mv.txt", "lies outside the data")


def test_takeover_op_without_vddl_fails(tmp_path):
    takeover_stability(tmp_path)
    (tmp_path / "takeover_stability_op_light_70mv.txt").write_text(format_table({"a": [1.0], "vref": [0.6], "iddh": [45e-9]}))
    assert_fails(run_post("takeover_stability", tmp_path), "takeover_stability_op_light_70mv.txt", "missing column 'vout', 'vddl'")


def test_loop_without_crossing_fails(tmp_path):
    stability(tmp_path)
    frequency = np.logspace(0, 9, 181)
    write_ac(tmp_path, "stability_heavy.txt", frequency, **loop_probe(0.5, 1e3, 1e6, frequency))
    assert_fails(run_post("stability", tmp_path), "stability_heavy.txt", "never falls through 1")


def test_unknown_bench_or_folder_fails(tmp_path):
    result = run_post("noise", tmp_path)
    assert result.returncode == 2 and "usage" in result.stderr
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_post("output", env=environment)
    assert result.returncode == 2 and "SIGNOFF_DIR" in result.stderr


def test_droop_edges_come_from_the_deck_include():
    assert post.droop_edges() == pytest.approx({"step_at": 2.0, "release_at": 3.0, "edge": 0.001})
    assert post.BENCHES["droop"]["windows"]["after_release"] == pytest.approx((3.0, 3.5))


@pytest.mark.parametrize("line", [".param step_at=2m release_at=3e-3 edge=1e-6", ".param step_at=2e-3 edge=1e-6",
                                  ".param step_at=2e-3 release_at=nan edge=1e-6"])
def test_droop_edges_without_plain_seconds_fail(tmp_path, line):
    path = tmp_path / "droop_edges.inc"
    path.write_text(f"* edges\n{line}\n")
    with pytest.raises(post.MeasureError, match="no value in seconds"):
        post.droop_edges(path)
