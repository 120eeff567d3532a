import math

import numpy as np
import pytest

from conftest import format_table, install_ngspice, loop_probe, two_pole_answer
from satreg import takeover_bench
from satreg.model_bench import BenchError

FREQUENCY = np.logspace(0, 9, 181)
VOUT = 0.56

# load current, gap and second pole of the loop in each case, as the fake ngspice answers
CASES = {"light_70mv": (1e-7, 0.070, 1e6), "light_45mv": (1e-7, 0.045, 5e5),
         "heavy_70mv": (5e-6, 0.070, 3e5), "heavy_45mv": (5e-6, 0.045, 2e5)}


def source_of(case):
    current, gap, _ = CASES[case]
    return f"{VOUT + gap + 1e3 * current:.7g}"


def gap_table(case, end_ms=4.0, vref=0.6):
    current, gap, _ = CASES[case]
    time = np.linspace(0, end_ms * 1e-3, 401)
    flat = np.ones_like(time)
    return format_table({"time": time, "vout": VOUT * flat, "vref": vref * flat, "iddh": 45e-9 * flat,
                         "vddl": (VOUT + gap) * flat, "iddl": current * flat})


def fake_ngspice(folder, gap_tables=None, miss_mv=0.0, fail_on=None):
    """An ngspice that answers each case's two decks, the loop gain run only at the VDDL that the gap run asks for."""
    gap_tables = gap_tables or {}
    for case, (current, gap, pole) in CASES.items():
        (folder / f"gap_{case}.txt").write_text(gap_tables.get(case, gap_table(case)))
        vddl = VOUT + gap + miss_mv * 1e-3
        (folder / f"op_{case}_{source_of(case)}.txt").write_text(
            format_table({"a": [1.0], "vref": [0.6], "iddh": [45e-9], "vout": [VOUT], "vddl": [vddl]}))
        (folder / f"ac_{case}.txt").write_text(format_table({"frequency": FREQUENCY, **loop_probe(1e3, 1e3, pole, FREQUENCY)}))
    script = f"""#!/bin/sh
case=$(basename "$PWD")
[ "$case" = "{fail_on}" ] && {{ echo "Error: Transient op failed, timestep too small"; exit 1; }}
if [ "$2" = takeover_gap_case.sp ]; then
    cp "{folder}/gap_$case.txt" takeover_gap.txt
else
    source=$(sed -n 's/^\\.param iload=[^ ]* vddl_source=\\(.*\\)$/\\1/p' "$2")
    cp "{folder}/op_${{case}}_$source.txt" takeover_stability_op.txt && cp "{folder}/ac_$case.txt" takeover_stability.txt
fi
"""
    install_ngspice(folder, script)


def expected():
    figures = []
    for current, gap, pole in CASES.values():
        unity, margin = two_pole_answer(1e3, 1e3, pole)
        figures += [("phase_margin_deg", margin), ("dc_gain_db", 60.0), ("ugf_hz", unity), ("gap_mv", 1e3 * gap)]
    return figures


def printed(text):
    return [(name, float(value)) for name, value in (line.split(" = ") for line in text.splitlines())]


def test_cases_run_in_order_with_vddl_from_the_gap_run(tmp_path, bench_place, capsys):
    fake_ngspice(tmp_path)
    assert takeover_bench.main() == 0
    values = printed(capsys.readouterr().out)
    assert [name for name, _ in values] == [name for name, _ in expected()]
    for (name, value), (_, answer) in zip(values, expected()):
        assert value == pytest.approx(answer, rel=2e-3), name
    for case, (load, gap, _) in takeover_bench.CASES.items():
        folder = bench_place["dir"] / case
        assert f".param iload={load} gap={gap}\n" in (folder / "takeover_gap_case.sp").read_text()
        deck = (folder / "takeover_stability_case.sp").read_text()
        assert f".param iload={load} vddl_source={source_of(case)}\n" in deck
        assert f'.include "{bench_place["header"]}"' in deck and ".include header.spice" not in deck


def test_cases_are_each_load_at_each_gap():
    assert list(takeover_bench.CASES) == list(CASES)
    assert [gap for _, _, gap in takeover_bench.CASES.values()] == pytest.approx([gap for _, gap, _ in CASES.values()])


@pytest.mark.parametrize("vref", [0.0, 0.8])
def test_dead_gap_run_prints_nan(tmp_path, bench_place, capsys, vref):
    fake_ngspice(tmp_path, gap_tables={case: gap_table(case, vref=vref) for case in CASES})
    assert takeover_bench.main() == 0
    assert all(math.isnan(value) for _, value in printed(capsys.readouterr().out))


def test_gap_lost_in_the_loop_gain_run_fails(tmp_path, bench_place, capsys):
    fake_ngspice(tmp_path, miss_mv=1.5)
    assert takeover_bench.main() == 1
    result = capsys.readouterr()
    assert result.out == "" and "case light_70mv" in result.err and "not 70 mV" in result.err


def test_short_gap_run_fails(tmp_path, bench_place, capsys):
    fake_ngspice(tmp_path, gap_tables={"heavy_45mv": gap_table("heavy_45mv", end_ms=3.5)})
    assert takeover_bench.main() == 1
    result = capsys.readouterr()
    assert result.out == "" and "takeover_gap.txt" in result.err and "lies outside the data" in result.err


def test_failed_run_of_any_case_fails_the_bench(tmp_path, bench_place, capsys):
    fake_ngspice(tmp_path, fail_on="heavy_70mv")
    assert takeover_bench.main() == 1
    result = capsys.readouterr()
    assert result.out == "" and "takeover_gap_case failed" in result.err


@pytest.mark.parametrize("name", ["takeover_gap", "takeover_stability"])
def test_deck_without_its_parameter_line_fails(tmp_path, bench_place, name):
    decks = tmp_path / "decks"
    decks.mkdir()
    for deck in ("takeover_gap", "takeover_stability"):
        (decks / f"{deck}.sp").write_text((takeover_bench.DECKS / f"{deck}.sp").read_text())
    (decks / f"{name}.sp").write_text("no parameters here\n")
    fake_ngspice(tmp_path)
    with pytest.raises(BenchError, match="exactly once"):
        takeover_bench.run_case(bench_place, "light_70mv", decks=decks)


def test_the_decks_set_their_parameters_once():
    for name, line in [("takeover_gap", takeover_bench.GAP_PARAMS), ("takeover_stability", takeover_bench.STABILITY_PARAMS)]:
        assert (takeover_bench.DECKS / f"{name}.sp").read_text().count(line) == 1
