import math
import os
import stat
import sys

import numpy as np
import pytest

from satreg import model, model_bench
from satreg.model import ModelError

# VT at 27 C and the two results below, worked by hand from k, q and ln 2
VT_27 = 0.0258649
I0_OF_2M2 = 8.14927e-9
VBE_1E17_8NA = 0.530234

TEMPS = np.arange(0.0, 70.1, 10.0)


def test_thermal_voltage():
    assert float(model.thermal_voltage(27.0)) == pytest.approx(VT_27, rel=1e-5)


def test_generator_current_of_given_r():
    assert float(model.generator_current(27.0, 2.2e6, 0.0, 0.0)) == pytest.approx(I0_OF_2M2, rel=1e-4)


def test_generator_current_follows_r_tempco():
    # with R flat, I0 is PTAT; with a falling R it rises faster
    flat = model.generator_current(np.array([0.0, 70.0]), 2.2e6, 0.0, 0.0)
    assert flat[1] / flat[0] == pytest.approx((70 + 273.15) / 273.15, rel=1e-9)
    falling = model.generator_current(np.array([0.0, 70.0]), 2.2e6, -2.3e-3, 0.0)
    assert falling[1] / falling[0] > flat[1] / flat[0]


def test_vbe_of_given_is():
    assert float(model.base_emitter_voltage(8e-9, 27.0, 1e-17, 1.0, 1.12, 3.0)) == pytest.approx(VBE_1E17_8NA, abs=2e-6)


def test_vbe_emission_coefficient_scales():
    assert float(model.base_emitter_voltage(8e-9, 27.0, 1e-17, 2.0, 1.12, 3.0)) == pytest.approx(2 * VBE_1E17_8NA, abs=4e-6)


def test_saturation_current_at_nominal_and_hot():
    assert float(model.saturation_current(27.0, 1e-17, 1.12, 3.0)) == pytest.approx(1e-17)
    assert float(model.saturation_current(70.0, 1e-17, 1.12, 3.0)) > 100e-17


def test_vbe_falls_with_temperature():
    vbe = model.base_emitter_voltage(8e-9, np.array([0.0, 70.0]), 1e-17, 1.0, 1.12, 3.0)
    assert -2.5e-3 < (vbe[1] - vbe[0]) / 70 < -1.0e-3


def test_fit_generator_recovers_parameters():
    given = (2.0e6, -2.3e-3, 2.0e-6)
    fit = model.fit_generator(TEMPS, model.generator_current(TEMPS, *given))
    assert fit.parameters == pytest.approx(given, rel=1e-4, abs=1e-9)
    assert fit.worst < 1e-15


def test_fit_reference_recovers_parameters():
    given = model.Reference(1.2e-17, 1.02, 0.95, 4.5, 8.0e6, -2.3e-3, 2.1e-6)
    temp, current = np.meshgrid(TEMPS, np.array([3, 5, 8, 12, 16]) * 1e-9)
    temp, current = temp.ravel(), current.ravel()
    fitted, residuals = model.fit_reference(temp, current, given.vref(current, temp), given.vbe(current, temp))
    assert np.max(np.abs(residuals)) < 1e-6
    assert fitted.nf == pytest.approx(given.nf, rel=1e-3)
    assert fitted.rs0 == pytest.approx(given.rs0, rel=1e-6)
    assert fitted.rs_tc1 == pytest.approx(given.rs_tc1, rel=1e-4)


def test_fit_dropout_recovers_parameters():
    given = (0.065, 2.5e-4, 5e-4, 0.35, 0.55, 1.5e3)
    temp, vddl, load = (grid.ravel() for grid in np.meshgrid([0.0, 27.0, 70.0], np.linspace(0.45, 0.9, 10), [1e-7, 5e-6]))
    vreg = 0.6 - 1.5e-3 * (temp - 27)
    vout = model.dropout(vreg, vddl, temp, load, model.dropout_voltage(temp, load, *given[:3]), *given[3:])
    fit = model.fit_dropout(temp, vddl, load, vreg, vout)
    assert fit.parameters == pytest.approx(given, rel=1e-3, abs=1e-7)


def test_dropout_ends():
    # far above: the regulated value; below the knee: alpha per volt of VDDL; far below: VDDL less Ron I
    assert float(model.dropout(0.6, 3.3, 27.0, 1e-6, 0.06, 0.35, 0.55, 1e3)) == pytest.approx(0.6, abs=1e-9)
    assert float(model.dropout(0.6, 0.56, 27.0, 1e-6, 0.06, 0.35, 0.55, 1e3)) == pytest.approx(0.6 - 0.55 * 0.1, abs=1e-3)
    assert float(model.dropout(0.6, 0.1, 27.0, 1e-6, 0.06, 0.35, 0.55, 1e3)) == pytest.approx(0.099, abs=1e-6)


def test_noise_rms_of_white_noise():
    white = model.Noise(white=1e-6, corner=0.0, pole=1e12, order=1.0)
    assert white.rms(10.0, 100e3) == pytest.approx(1e-6 * math.sqrt(100e3 - 10), rel=1e-4)


def test_noise_rms_of_flicker_noise():
    # S = Sw fc / f integrates to Sw fc ln(f2/f1)
    flicker = model.Noise(white=1e-6, corner=1e6, pole=1e12, order=1.0)
    expected = math.sqrt(1e-12 * (1e6 * math.log(1e4) + 100e3 - 10))
    assert flicker.rms(10.0, 100e3) == pytest.approx(expected, rel=1e-4)


def test_fit_noise_recovers_parameters():
    frequency = np.logspace(0, 5, 51)
    given = (2.7e-6, 38.0, 1.5e3, 1.2)
    fitted, residuals = model.fit_noise(frequency, model.noise_density(frequency, *given))
    assert (fitted.white, fitted.corner, fitted.pole, fitted.order) == pytest.approx(given, rel=1e-3)
    assert np.max(np.abs(residuals)) < 1e-6


def test_fit_with_too_few_points_fails():
    with pytest.raises(ModelError, match="points"):
        model.fit_generator([27.0, 70.0], [8e-9, 9e-9])


def test_fit_with_nan_fails():
    with pytest.raises(ModelError, match="not a number"):
        model.fit_offset(TEMPS, np.where(TEMPS == 40, np.nan, 1e-4))


def test_fit_generator_with_dead_current_fails():
    with pytest.raises(ModelError, match="not positive"):
        model.fit_generator(TEMPS, np.where(TEMPS == 0, 0.0, 8e-9))


def test_read_points():
    text = "Note: started\nbias 0 6.9e-09 6.9e-09 3.0e-08\nbias 27 8.06e-09 8.06e-09 3.57e-08\n"
    table = model.read_points(text, "bias", ["temp", "i0", "itail", "iddh"])
    assert list(table["temp"]) == [0.0, 27.0]
    assert table["i0"][1] == pytest.approx(8.06e-9)


def test_read_points_corner_temperature_is_nan():
    table = model.read_points("load corner 2.5 1.2 5 0.6 0.6 4e-8\n", "load", model_bench.POINT_COLUMNS)
    assert math.isnan(table["temp"][0])


def test_read_points_garbled_fails():
    with pytest.raises(ModelError, match="not numbers"):
        model.read_points("bias 0 6.9e-09 6.9e-0x 3.0e-08\n", "bias", ["temp", "i0", "itail", "iddh"])


def test_read_points_short_line_fails():
    with pytest.raises(ModelError, match="3 values, not 4"):
        model.read_points("bias 0 6.9e-09 6.9e-09\n", "bias", ["temp", "i0", "itail", "iddh"])


def test_read_points_missing_table_fails():
    with pytest.raises(ModelError, match="no bias lines"):
        model.read_points("reference 0 3 0.58 0.56\n", "bias", ["temp", "i0", "itail", "iddh"])


def synthetic_model(vos1=0.0):
    reference = model.Reference(1.2e-17, 1.02, 0.95, 4.5, 8.0e6, -2.3e-3, 2.1e-6)
    regulator = model.Regulator(2.5, 1.2, 0.0, vos1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.028, 0.0, 0.0, 1.5, 1.0, 0.0)
    return model.Model((2.2e6, -2.3e-3, 1.8e-6), reference, regulator, model.Noise(2.7e-6, 38.0, 1.5e3, 1.0))


def test_tc_is_the_slope_from_0_to_70_c():
    plain = synthetic_model()
    slope = float(plain.vref(70.0) - plain.vref(0.0)) / 70
    assert plain.tc(2.5, 3.3) == pytest.approx(slope, rel=1e-6)
    assert synthetic_model(vos1=-1e-4).tc(2.5, 3.3) == pytest.approx(slope - 1e-4, rel=1e-6)


def test_model_round_trips_through_its_dictionary():
    whole = synthetic_model(vos1=2e-7)
    again = model.Model.from_dict(whole.as_dict())
    assert float(again.vout(40.0, 2.5, 1.0, 1e-6)) == float(whole.vout(40.0, 2.5, 1.0, 1e-6))


def test_incomplete_parameters_fail():
    data = synthetic_model().as_dict()
    del data["reference"]
    with pytest.raises(ModelError, match="incomplete"):
        model.Model.from_dict(data)


@pytest.mark.parametrize("errors", [[-4e-3, 1e-3], [1e-3, -4e-3]])
def test_largest_error_is_taken_by_size(errors):
    assert model_bench.largest(errors) == pytest.approx(4e-3)


def test_point_out_of_running_state_fails():
    text = "core 0 2.5 1.0 0.1 0.60 0.60 4e-8\ncore 27 2.5 1.0 0.1 0.05 0.06 1e-9\n"
    with pytest.raises(model_bench.BenchError, match="running state"):
        model_bench.points(text, "core", 27.0)


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("script", ["echo 'bias 0 1 1 1'\nexit 1\n",
                                    "echo 'Error: no such vector vout'\n",
                                    "echo 'doAnalyses: Timestep too small' >&2\n"])
def test_failed_simulation_fails(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    place = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(model_bench.BenchError, match="failed"):
        model_bench.simulate("bias", place)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "TEMP", "VDD", "VDDL"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model_bench.main() != 0
    assert "runs under signoff" in capsys.readouterr().err


def test_fit_load_recovers_ohms_from_microvolts():
    # a few uV over the load range, as the regulator shows
    load = np.array([0.1, 0.3, 1, 2, 5]) * 1e-6
    fit = model.fit_load(load, -80e-6 - 4.3 * load)
    assert fit.parameters[1] == pytest.approx(4.3, rel=1e-4)


def test_fit_offset_recovers_microvolt_slope():
    fit = model.fit_offset(TEMPS, -85e-6 + 2e-7 * (TEMPS - 27))
    assert fit.parameters == pytest.approx([-85e-6, 2e-7, 0.0], rel=1e-4, abs=1e-12)
