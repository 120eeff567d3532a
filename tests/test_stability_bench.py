import numpy as np
import pytest

from conftest import format_table, install_ngspice, loop_probe, two_pole_answer
from satreg import stability_bench
from satreg.model_bench import BenchError

FREQUENCY = np.logspace(0, 9, 181)

# second pole of the loop at each load, as the fake ngspice answers
POLES = {"0.1u": 1e6, "5u": 3e5}


def fake_ngspice(folder, state=(0.6, 45e-9), fail_on=None):
    """An ngspice that writes the bench's two tables for the load its deck sets."""
    tables = {}
    for current, pole in POLES.items():
        tables[current] = (format_table({"a": [1.0], "vref": [state[0]], "iddh": [state[1]]}),
                           format_table({"frequency": FREQUENCY, **loop_probe(1e3, 1e3, pole, FREQUENCY)}))
        (folder / f"op_{current}.txt").write_text(tables[current][0])
        (folder / f"ac_{current}.txt").write_text(tables[current][1])
    script = f"""#!/bin/sh
current=$(sed -n 's/^\\.param iload=\\(.*\\)$/\\1/p' "$2")
[ "$current" = "{fail_on}" ] && {{ echo "Error: Transient op failed, timestep too small"; exit 1; }}
cp "{folder}/op_$current.txt" stability_op.txt && cp "{folder}/ac_$current.txt" stability.txt
"""
    install_ngspice(folder, script)



def expected():
    figures = []
    for pole in POLES.values():
        unity, margin = two_pole_answer(1e3, 1e3, pole)
        figures += [("phase_margin_deg", margin), ("dc_gain_db", 60.0), ("ugf_hz", unity)]
    return figures


def printed(text):
    return [(name, float(value)) for name, value in (line.split(" = ") for line in text.splitlines())]


def test_each_load_runs_alone_and_light_comes_first(tmp_path, bench_place, capsys):
    fake_ngspice(tmp_path)
    assert stability_bench.main() == 0
    values = printed(capsys.readouterr().out)
    assert [name for name, _ in values] == [name for name, _ in expected()]
    for (name, value), (_, answer) in zip(values, expected()):
        assert value == pytest.approx(answer, rel=2e-3), name
    for load, current in stability_bench.LOADS.items():
        deck = (bench_place["dir"] / load / "stability_load.sp").read_text()
        assert f".param iload={current}" in deck
        header = bench_place["header"]
        assert f'.include "{header}"' in deck and ".include header.spice" not in deck


def test_dead_generator_prints_nan(tmp_path, bench_place, capsys):
    fake_ngspice(tmp_path, state=(0.0, 0.0))
    assert stability_bench.main() == 0
    assert all(np.isnan(value) for _, value in printed(capsys.readouterr().out))


def test_failed_run_of_either_load_fails_the_bench(tmp_path, bench_place, capsys):
    fake_ngspice(tmp_path, fail_on="5u")
    assert stability_bench.main() == 1
    result = capsys.readouterr()
    assert result.out == "" and "stability_load failed" in result.err


def test_deck_without_its_load_line_fails(tmp_path, bench_place):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "stability.sp").write_text("no load here\n")
    with pytest.raises(BenchError, match="exactly once"):
        stability_bench.run_load(bench_place, "light", "0.1u", decks=decks)


def test_the_deck_sets_its_load_once():
    assert (stability_bench.DECKS / "stability.sp").read_text().count(stability_bench.LOAD_PARAM) == 1
