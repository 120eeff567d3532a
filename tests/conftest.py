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
