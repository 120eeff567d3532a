import math

import numpy as np
import pytest

from conftest import two_pole_answer
from satreg import measure
from satreg.measure import MeasureError

MS = 1e-3


def ramp_time(end=3 * MS):
    """Uneven time points, the way the simulator writes them."""
    coarse = np.linspace(0, end, 61)
    fine = np.linspace(1.0 * MS, 1.2 * MS, 401)
    return np.unique(np.concatenate((coarse, fine)))


def bumps(time, first, second, baseline=0.6):
    """Two triangular bumps (first at 2.1 ms, second at 2.3 ms), heights in V."""
    shape = np.interp(time, [0, 2.05 * MS, 2.1 * MS, 2.15 * MS, 2.25 * MS, 2.3 * MS, 2.35 * MS, 5 * MS],
                      [0, 0, first, 0, 0, second, 0, 0])
    return baseline + shape


def bump_time():
    return np.unique(np.concatenate((np.linspace(0, 3 * MS, 301), [2.1 * MS, 2.3 * MS])))


# Table reader

TRANSIENT_TEXT = (
    " time           vout           vref           iddh          \n"
    " 0.0000000e+00  0.0000000e+00  0.0000000e+00  0.0000000e+00 \n"
    " 1.0000000e-10  1.0000000e-04  9.9990001e-09 -9.9990001e-08 \n"
    " 2.0000000e-10  2.0000000e-04  2.9996000e-08  4.5000000e-08 \n"
)


def test_reads_transient_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(TRANSIENT_TEXT)
    table = measure.read_table(path, "tran", ["vout", "vref", "iddh"])
    np.testing.assert_array_equal(table.scale, [0, 1e-10, 2e-10])
    np.testing.assert_array_equal(table["vout"], [0, 1e-4, 2e-4])
    assert table["iddh"][1] == -9.9990001e-08


def test_reads_ac_pairs_as_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency      vout           vout           vddl           vddl          \n"
        " 1.0000000e+03  9.9996052e-01 -6.2829373e-03  1.0000000e+00  0.0000000e+00 \n"
        " 1.0000000e+04  9.9606768e-01 -6.2584778e-02  1.0000000e+00  0.0000000e+00 \n")
    table = measure.read_table(path, "ac", ["vout", "vddl"])
    assert table["vout"][0] == complex(9.9996052e-01, -6.2829373e-03)
    assert table["vddl"][1] == 1
    np.testing.assert_array_equal(table.scale, [1e3, 1e4])


def test_reads_op_table_whatever_its_scale_name(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" a              vref           iddh          \n"
                    " 1.0000000e+00  6.0000000e-01  4.5000000e-08 \n")
    table = measure.read_table(path, "op", ["vref", "iddh"])
    assert table["vref"][0] == 0.6 and table["iddh"][0] == 45e-9


def test_accepts_repeated_time_point(write_table):
    path = write_table("wave.txt", {"time": [0, 1e-3, 1e-3, 2e-3], "vout": [0, 0, 1, 1]})
    assert measure.mean_over(measure.read_table(path).scale, [0, 0, 1, 1], (0, 2e-3)) == 0.5


BAD_TABLES = {
    "empty": ("", "empty file"),
    "blank": ("\n  \n", "empty file"),
    "header_only": (" time           vout          \n", "no data"),
    "garbled": (TRANSIENT_TEXT.replace("1.0000000e-04", "1.00000O0e-04"), "line 3 field 2 '1.00000O0e-04' is not a number"),
    "nan": (TRANSIENT_TEXT.replace("1.0000000e-04", "nan"), "'nan' is not a number"),
    "truncated": (TRANSIENT_TEXT[:-20] + "\n", "line 4 has 3 fields, the header names 4"),
    "extra_field": (TRANSIENT_TEXT.replace("4.5000000e-08", "4.5000000e-08 1.0"), "line 4 has 5 fields"),
    "backwards": (TRANSIENT_TEXT.replace(" 2.0000000e-10", " 0.5000000e-10"), "time goes backwards at line 4"),
    "one_point": (TRANSIENT_TEXT[:TRANSIENT_TEXT.index(" 1.0000000e-10")], "only 1 point"),
    "scale_name": (TRANSIENT_TEXT.replace(" time", " temp"), "first column is 'temp', expected 'time'"),
    "missing_column": (TRANSIENT_TEXT.replace("vref", "vset"), "missing column 'vref'"),
    "twice": (TRANSIENT_TEXT.replace("vref", "vout"), "column 'vout' appears twice"),
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_refuses_bad_transient_table(tmp_path, case):
    text, message = BAD_TABLES[case]
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="wave.txt: .*" + message.replace("(", r"\(")):
        measure.read_table(path, "tran", ["vout", "vref", "iddh"])


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: missing file"):
        measure.read_table(tmp_path / "absent.txt")


def test_refuses_unpaired_ac_columns(write_table):
    path = write_table("ac.txt", {"frequency": [1e3, 1e4], "vout": [1.0, 1.0], "vddl": [1j, 1j]})
    with pytest.raises(MeasureError, match="ac.txt: .*pairs"):
        measure.read_table(path, "ac")


def test_refuses_falling_frequency(write_table):
    path = write_table("ac.txt", {"frequency": [1e4, 1e3], "vout": [1 + 0j, 1 + 0j]})
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.read_table(path, "ac")


def test_refuses_op_table_with_two_rows(write_table):
    path = write_table("op.txt", {"a": [1, 2], "vref": [0.6, 0.6], "iddh": [45e-9, 45e-9]})
    with pytest.raises(MeasureError, match="op.txt: .*one row"):
        measure.read_table(path, "op")


def test_table_lookup_names_the_file(write_table):
    table = measure.read_table(write_table("wave.txt", {"time": [0, 1], "vout": [0, 1]}))
    with pytest.raises(MeasureError, match="wave.txt: no column 'iddh'"):
        table["iddh"]


# Windows

def test_mean_is_time_weighted():
    time = ramp_time()
    values = time / MS
    assert measure.mean_over(time, values, (1.0 * MS, 2.0 * MS)) == pytest.approx(1.5, rel=1e-12)
    assert measure.mean_over(time, values, (0.5 * MS, 1.1 * MS)) == pytest.approx(0.8, rel=1e-12)


def test_mean_interpolates_window_edges_and_ignores_outside():
    time = np.array([0, 1, 2, 3, 4]) * MS
    values = np.array([10.0, 0.0, 2.0, 0.0, -10.0])
    # Triangle 0-2-0 over 1 to 3 ms, with edges between points
    assert measure.mean_over(time, values, (1 * MS, 3 * MS)) == pytest.approx(1.0)
    assert measure.mean_over(time, values, (1.5 * MS, 2.5 * MS)) == pytest.approx(1.5)


def test_window_outside_data_is_refused():
    time = np.linspace(0, 2 * MS, 11)
    values = np.zeros_like(time)
    for window in [(1.9 * MS, 2.1 * MS), (-0.1 * MS, 1 * MS), (1.5 * MS, 1.5 * MS), (2 * MS, 1 * MS)]:
        with pytest.raises(MeasureError, match="window"):
            measure.mean_over(time, values, window)


def test_window_edge_on_rounded_last_point_is_accepted():
    # 4.4 * 1e-3 differs from the parsed 4.4000000e-03 in the last bit
    time = np.array([0, 4.3e-3, float("4.4000000e-03")])
    values = np.array([0, 1.0, 1.0])
    assert measure.mean_over(time, values, (4.3 * MS, 4.4 * MS)) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.mean_over(time, values, (4.3 * MS, 4.401 * MS))


def test_value_at_interpolates_and_refuses_outside():
    time = np.array([0, 1, 2]) * MS
    values = np.array([0.0, 1.0, 3.0])
    assert measure.value_at(time, values, 1.25 * MS) == pytest.approx(1.5)
    assert measure.value_at(time, values, 1 * MS) == 1.0
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(time, values, 2.1 * MS)


# Worst and first in both orders

@pytest.mark.parametrize("first, second", [(-0.05, -0.03), (-0.03, -0.05)])
def test_minimum_and_droop_take_the_deeper_dip(first, second):
    time = bump_time()
    values = bumps(time, first, second)
    assert measure.minimum_over(time, values, (2 * MS, 2.5 * MS)) == pytest.approx(0.55)
    assert measure.droop(time, values, (1.95 * MS, 2 * MS), (2 * MS, 2.5 * MS)) == pytest.approx(0.05)


@pytest.mark.parametrize("first, second", [(0.1, 0.07), (0.07, 0.1)])
def test_maximum_takes_the_higher_peak(first, second):
    time = bump_time()
    assert measure.maximum_over(time, bumps(time, first, second), (0, 3 * MS)) == pytest.approx(0.7)


def staircase(time, levels):
    """Settled levels held from 0, 1, 2 ... ms, with a 50 mV spike just after each change."""
    values = np.zeros_like(time)
    for index, level in enumerate(levels):
        values[time >= index * MS] = level
    spikes = (time % MS > 0.02 * MS) & (time % MS < 0.05 * MS) & (time > MS)
    return values + 0.05 * spikes


@pytest.mark.parametrize("levels", [(0.600, 0.604, 0.601), (0.601, 0.604, 0.600), (0.604, 0.600, 0.601)])
def test_settled_change_spans_the_window_means_only(levels):
    time = np.linspace(0, 3 * MS, 3001)
    windows = [(0.8 * MS, 0.9 * MS), (1.8 * MS, 1.9 * MS), (2.8 * MS, 2.9 * MS)]
    assert measure.settled_change(time, staircase(time, levels), windows) == pytest.approx(0.004, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [
    (0.03, -0.05, 0.05), (-0.05, 0.03, 0.05), (-0.03, 0.05, 0.05), (0.05, -0.03, 0.05)])
def test_excursion_takes_the_larger_departure(first, second, expected):
    time = bump_time()
    values = bumps(time, first, second)
    assert measure.excursion(time, values, (1.9 * MS, 2 * MS), (2 * MS, 3 * MS)) == pytest.approx(expected)


def test_excursion_is_measured_from_the_mean_before_the_step():
    time = bump_time()
    values = bumps(time, 0.025, 0) + np.where(time < 2.02 * MS, 0.01, 0)
    # Baseline 0.61, then a level of 0.60 with a bump to 0.625
    assert measure.excursion(time, values, (1.9 * MS, 2 * MS), (2 * MS, 3 * MS)) == pytest.approx(0.015)


def test_droop_is_negative_on_a_rising_output():
    time = np.linspace(0, 3 * MS, 301)
    slope = 10.0  # V/s
    falling = 0.6 - slope * (time - 1.95 * MS)
    rising = 0.6 + slope * (time - 1.95 * MS)
    before, after = (1.95 * MS, 2 * MS), (2 * MS, 2.5 * MS)
    assert measure.droop(time, falling, before, after) == pytest.approx(slope * 0.525 * MS)
    assert measure.droop(time, rising, before, after) == pytest.approx(-slope * 0.025 * MS)


@pytest.mark.parametrize("first, second", [(0.07, 0.04), (0.04, 0.07)])
def test_overshoot_takes_the_higher_peak_above_the_mean_before(first, second):
    time = bump_time()
    values = bumps(time, first, second) + np.where(time < 2.02 * MS, 0.01, 0)
    # Baseline 0.61, then 0.60 with its higher bump at 0.67
    assert measure.overshoot(time, values, (1.9 * MS, 2 * MS), (2 * MS, 3 * MS)) == pytest.approx(0.06)


def test_overshoot_is_negative_on_a_falling_output():
    time = np.linspace(0, 3 * MS, 301)
    falling = 0.6 - 10.0 * (time - 1.95 * MS)
    assert measure.overshoot(time, falling, (1.95 * MS, 2 * MS), (2 * MS, 2.5 * MS)) == pytest.approx(-10.0 * 0.025 * MS)


# Level at which a deviation reaches its limit

def test_level_interpolates_in_log_between_the_straddling_levels():
    levels = [5, 10, 20, 40, 80]
    deviations = [0, 0.001, 0.005, 0.015, 0.04]
    assert measure.last_level_within(levels, deviations, 0.010) == pytest.approx(math.sqrt(20 * 40))


def test_level_takes_the_first_crossing_not_a_later_one():
    levels = [5, 10, 20, 40, 80]
    assert measure.last_level_within(levels, [0, 0.02, 0.001, 0.001, 0.03], 0.010) == pytest.approx(
        5 * 2 ** ((0.010 - 0) / 0.02))


def test_level_is_the_highest_when_no_level_reaches_the_limit():
    assert measure.last_level_within([5, 10, 20], [0, 0.002, 0.009], 0.010) == 20


@pytest.mark.parametrize("levels, deviations", [
    ([5], [0]), ([5, 10], [0]), ([10, 5], [0, 0.02]), ([0, 5], [0, 0.02]), ([5, 10], [0.02, 0.03])])
def test_level_refuses_bad_input(levels, deviations):
    with pytest.raises(MeasureError):
        measure.last_level_within(levels, deviations, 0.010)


# Settling

@pytest.mark.parametrize("tau", [2e-6, 4e-6])
def test_settling_error_of_an_exponential(tau):
    time = np.unique(np.concatenate((np.linspace(0, 4 * MS, 401), 2 * MS + np.linspace(0, 50e-6, 2001))))
    values = 0.6 * (1 - np.exp(-np.maximum(time - 2 * MS, 0) / tau))
    error = measure.settling_error(time, values, 2.010 * MS, (3.8 * MS, 4 * MS))
    assert error == pytest.approx(math.exp(-10e-6 / tau), rel=1e-3)


def test_settling_error_counts_overshoot():
    time = np.linspace(0, 4 * MS, 4001)
    values = 0.6 * (1 + 0.02 * np.exp(-time / MS))
    settled_excess = 0.02 * (MS / (0.2 * MS)) * (math.exp(-3.8) - math.exp(-4))
    expected = (0.02 * math.exp(-2) - settled_excess) / (1 + settled_excess)
    assert measure.settling_error(time, values, 2 * MS, (3.8 * MS, 4 * MS)) == pytest.approx(expected, rel=1e-4)


def test_settling_error_refuses_zero_final_value():
    time = np.linspace(0, 4 * MS, 41)
    with pytest.raises(MeasureError, match="zero"):
        measure.settling_error(time, np.zeros_like(time), 2 * MS, (3.8 * MS, 4 * MS))


# Supply rejection

def first_order(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


@pytest.mark.parametrize("points_per_decade", [10, 7])
def test_rejection_of_a_first_order_path(points_per_decade):
    frequency = np.logspace(6, 10, 4 * points_per_decade + 1)
    supply = 0.5 * np.exp(1j * 0.3) * np.ones_like(frequency)
    output = first_order(frequency, 0.1, 1e6) * supply
    expected = 20 * math.log10(0.1 / math.hypot(1, 915))
    assert measure.rejection_db(frequency, output, supply, 915e6) == pytest.approx(expected, abs=0.01)


def test_rejection_on_an_exact_point():
    frequency = np.array([1e8, 915e6, 1e10])
    output = np.array([0.1, 0.02j, 0.001])
    assert measure.rejection_db(frequency, output, np.ones(3), 915e6) == pytest.approx(20 * math.log10(0.02))


def test_rejection_keeps_gain_above_one_positive():
    frequency = np.logspace(8, 10, 21)
    assert measure.rejection_db(frequency, 2 * np.ones(21), np.ones(21), 915e6) == pytest.approx(6.0206, abs=1e-4)


def test_rejection_refuses_frequency_outside_sweep():
    frequency = np.logspace(3, math.log10(900e6), 31)
    with pytest.raises(MeasureError, match=r"9.15e\+08 Hz lies outside"):
        measure.rejection_db(frequency, np.ones(31), np.ones(31), 915e6)


def test_worst_gain_takes_the_peak_and_its_frequency():
    frequency = np.logspace(1, 10, 181)
    ratio = 1j * frequency / 1e4
    output = 0.1 * ratio / (1 + ratio) ** 2
    gain, at = measure.worst_gain(frequency, output, np.ones_like(output), (10, 3e9))
    assert gain == pytest.approx(20 * math.log10(0.05)) and at == pytest.approx(1e4)


def test_worst_gain_interpolates_the_band_edge():
    # rising 20 dB a decade, so the worst point is the band's top, between two points
    frequency = np.logspace(1, 10, 10)
    output = frequency / 1e10 + 0j
    gain, at = measure.worst_gain(frequency, output, np.ones_like(output), (10, 3e9))
    assert gain == pytest.approx(20 * math.log10(0.3)) and at == 3e9


def test_worst_gain_ignores_points_outside_the_band():
    frequency = np.logspace(0, 10, 11)
    output = np.array([5, 0.01, 0.01, 0.02, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01, 5], complex)
    gain, at = measure.worst_gain(frequency, output, np.ones(11), (10, 1e9))
    assert gain == pytest.approx(20 * math.log10(0.02)) and at == pytest.approx(1e3)


@pytest.mark.parametrize("band, message", [((10, 3e9), r"3e\+09 Hz lies outside"), ((1, 1e9), "1 Hz lies outside"),
                                           ((1e6, 1e3), "is empty")])
def test_worst_gain_refuses_a_band_the_sweep_does_not_cover(band, message):
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(MeasureError, match=message):
        measure.worst_gain(frequency, np.ones(81, complex), np.ones(81), band)


def test_worst_gain_refuses_a_zero_supply():
    frequency = np.logspace(1, 10, 10)
    supply = np.ones(10, complex)
    supply[4] = 0
    with pytest.raises(MeasureError, match="not finite"):
        measure.worst_gain(frequency, np.ones(10, complex), supply, (10, 3e9))


# Phase margin

def probe(loop):
    """Injection voltages giving a loop gain, with an arbitrary sensing-side voltage."""
    vy = (0.3 + 0.2j) * np.ones_like(loop)
    return -loop * vy, vy


def test_loop_gain_sign():
    assert measure.loop_gain(np.array([-2.0 + 0j]), np.array([1.0 + 0j]))[0] == 2


@pytest.mark.parametrize("gain, pole1, pole2", [(1e3, 1e3, 1e6), (1e3, 1e3, 3e5), (300, 10, 3e6), (1e4, 1e2, 1e5)])
def test_phase_margin_of_a_two_pole_loop(gain, pole1, pole2):
    frequency = np.logspace(-1, 9, 201)
    vx, vy = probe(gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2)))
    margin = measure.phase_margin(frequency, measure.loop_gain(vx, vy))
    unity, expected = two_pole_answer(gain, pole1, pole2)
    assert margin.phase_deg == pytest.approx(expected, abs=0.05)
    assert margin.unity_hz == pytest.approx(unity, rel=1e-3)
    assert margin.dc_gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_phase_margin_is_unwrapped_past_minus_180():
    frequency = np.logspace(0, 8, 161)
    loop = 1e3 / (1 + 1j * frequency / 1e3) ** 3
    margin = measure.phase_margin(frequency, loop)
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(1e3 ** (2 / 3) - 1)))
    assert expected < -70
    assert margin.phase_deg == pytest.approx(expected, abs=0.5)


def shaped_loop(frequency, phase_anchors):
    """Loop gain falling through 1 at 10^3.2 Hz, rising back above it, then falling again at 10^(17/3) Hz."""
    log_frequency = np.log10(frequency)
    gain_db = np.interp(log_frequency, [0, 4, 5, 7, 9], [40, -10, 10, -20, -60])
    phase = np.interp(log_frequency, [0, 2.5, 4.0, 5.0, 9.0], phase_anchors)
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_phase_margin_takes_the_first_falling_crossing(first, second):
    frequency = np.logspace(0, 9, 91)
    margin = measure.phase_margin(frequency, shaped_loop(frequency, [0, first, first, second, second]))
    assert margin.phase_deg == pytest.approx(180 + first, abs=1e-6)
    assert margin.unity_hz == pytest.approx(10**3.2, rel=1e-6)
    assert margin.dc_gain_db == pytest.approx(40)


def test_phase_margin_refuses_loop_without_crossing():
    frequency = np.logspace(0, 9, 91)
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.phase_margin(frequency, 100 / (1 + 1j * frequency / 1e12))


def test_phase_margin_refuses_inverted_loop():
    frequency = np.logspace(0, 9, 91)
    vx, vy = probe(1e3 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6)))
    with pytest.raises(MeasureError, match="expected near 0"):
        measure.phase_margin(frequency, measure.loop_gain(-vx, vy))
