import math
import os
import stat

import numpy as np
import pytest


def format_table(columns):
    """Text of a wrdata table as ngspice 45 writes it, the first entry being the scale."""
    names, fields = [], []
    for name, values in columns.items():
        values = np.atleast_1d(np.asarray(values))
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)

    lines = [" " + "".join(f"{name:<15}" for name in names)]
    lines += ["".join(f"{value: .7e} " for value in row) for row in zip(*fields)]
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_table(tmp_path):
    def write(name, columns):
        path = tmp_path / name
        path.write_text(format_table(columns))
        return path
    return write


def two_pole_answer(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of A0 / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    a, b = pole1**2, pole2**2
    linear = 1 / a + 1 / b
    unity = math.sqrt((-linear + math.sqrt(linear**2 - 4 * (1 - gain**2) / (a * b))) * a * b / 2)
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return unity, margin


def loop_probe(gain, pole1, pole2, frequency):
    """Injection-source voltages vx and vy of a two-pole loop, so that -vx/vy is the loop gain."""
    loop = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    vy = 0.4 - 0.1j
    return {"vx": -loop * vy, "vy": np.full_like(loop, vy)}


def install_ngspice(folder, script):
    """A shell script standing in for ngspice, first on PATH once bench_place is in use."""
    path = folder / "ngspice"
    path.write_text(script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def bench_place(tmp_path, monkeypatch):
    """A command bench's run folder and SIGNOFF_ settings, with tmp_path first on PATH."""
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    values = {"dir": folder, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
              "corner": "tt", "temp": "27", "vdd": "2.5", "vddl": "1.0"}
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    return values

