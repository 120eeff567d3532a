import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import make_crossings  # noqa: E402
import make_results  # noqa: E402


# Crossing runs

def run_folder(runs, bench="function", corner="tt", point=("0.0", "1.8", "0.75")):
    folder = make_crossings.run_folder(runs, corner, bench, *point)
    folder.mkdir(parents=True)
    return folder


def test_crossing_figures_come_from_the_post_script(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "post.log").write_text("error_mv = 3.5\nerror_mv = 12\n")
    assert make_crossings.read_run(folder) == ([("error_mv", 3.5), ("error_mv", 12.0)], None)


def test_crossing_figures_of_a_command_bench(tmp_path):
    folder = run_folder(tmp_path, bench="stability")
    (folder / "command.log").write_text("phase_margin_deg = 78.29\ndc_gain_db = 72.46\n")
    assert make_crossings.read_run(folder) == ([("phase_margin_deg", 78.29), ("dc_gain_db", 72.46)], None)


def test_failed_command_bench_reports_its_error(tmp_path):
    folder = run_folder(tmp_path, bench="stability")
    (folder / "command.log").write_text("stability bench failed: ngspice run stability_load failed (error: x)\n")
    figures, error = make_crossings.read_run(folder)
    assert figures == [] and "error" in error


def test_crossing_without_figures_reports_the_simulator_error(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 0.00048\n")
    figures, error = make_crossings.read_run(folder)
    assert figures == [] and error.startswith("Timestep too small")


def test_crossing_that_did_not_run_is_reported(tmp_path):
    assert make_crossings.read_run(tmp_path / "nothing") == ([], "not run")


def test_detector_crossing_reads_both_loads_light_first(tmp_path):
    bench = tmp_path / "tt" / "spec" / "vddl_line"
    for load, figure in (("5u", "0.2"), ("0.1u", "0.1")):
        folder = bench / f"tt_iload_{load}_temp_0.0_vdd_1.8"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"dvout_mv = {figure}\n")
    assert make_crossings.detector_runs(tmp_path, "tt", "vddl_line", "0.0", "1.8") == \
        ([("dvout_mv", 0.1), ("dvout_mv", 0.2)], None)


def test_detector_crossing_with_a_failed_load_reports_it(tmp_path):
    bench = tmp_path / "tt" / "spec" / "vddl_line"
    (bench / "tt_iload_0.1u_temp_0.0_vdd_1.8").mkdir(parents=True)
    (bench / "tt_iload_0.1u_temp_0.0_vdd_1.8" / "post.log").write_text("dvout_mv = 0.1\n")
    (bench / "tt_iload_5u_temp_0.0_vdd_1.8").mkdir(parents=True)
    (bench / "tt_iload_5u_temp_0.0_vdd_1.8" / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-3\n")
    figures, error = make_crossings.detector_runs(tmp_path, "tt", "vddl_line", "0.0", "1.8")
    assert figures == [] and error.startswith("Timestep too small")


def test_detector_crossing_that_did_not_run_is_reported(tmp_path):
    assert make_crossings.detector_runs(tmp_path, "tt", "takeover_stability", "70.0", "3.3") == ([], "not run")


@pytest.mark.parametrize("figures, misses", [
    ([("error_mv", 3.0), ("error_mv", 9.9)], []),
    ([("error_mv", 12.0), ("error_mv", 3.0)], ["error_mv 12"]),
    ([("error_mv", 3.0), ("error_mv", math.nan)], ["error_mv nan"]),
])
def test_crossing_verdict_uses_the_row_bounds(figures, misses):
    assert make_crossings.verdict("function", figures, make_crossings.limits()) == misses


def test_crossing_verdict_checks_a_lower_bound():
    bounds = make_crossings.limits()
    assert make_crossings.verdict("stability", [("phase_margin_deg", 44.0)], bounds) == ["phase_margin_deg 44"]
    assert make_crossings.verdict("stability", [("phase_margin_deg", 46.0)], bounds) == []


def test_crossings_document_lists_every_missing_run(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "post.log").write_text("error_mv = 3\nerror_mv = 4\n")
    detector = tmp_path / "detector"
    detector.mkdir()
    assert make_crossings.main(["make_crossings", str(tmp_path), str(detector)]) == 0
    text = capsys.readouterr().out
    corners = len(make_crossings.CORNERS)
    total = len(make_crossings.BENCHES) * corners * 8 + len(make_crossings.DETECTOR_BENCHES) * corners * 4
    assert f"1 of {total} runs met every bound." in text
    assert "`line` at tt, 0.0 C, VDDH 1.8 V, VDDL 0.75 V: no value: not run" in text
    assert "`takeover_stability` at tt, 0.0 C, VDDH 1.8 V, VDDL set by the bench: no value: not run" in text


def test_crossings_need_their_folder(tmp_path):
    assert make_crossings.main(["make_crossings", str(tmp_path / "absent"), str(tmp_path)]) == 1
    assert make_crossings.main(["make_crossings", str(tmp_path), str(tmp_path / "absent")]) == 1


# Results table

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_runs(root, schematic_rows, extracted_rows):
    for name, rows in (("schematic", schematic_rows), ("extracted", extracted_rows)):
        folder = root / name / "spec"
        folder.mkdir(parents=True)
        (folder / "table.md").write_text(HEADER + "".join(rows))


CONFIG = """include = "limits.toml"

[[spec]]
name = "{own}"
about = "Load"
"""
LIMITS = """[[spec]]
name = "line"
about = "Line"
"""


def write_config(root, own="load"):
    (root / "signoff").mkdir()
    (root / "limits.toml").write_text(LIMITS)
    (root / "signoff" / "own.toml").write_text(CONFIG.format(own=own))
    return str(root / "signoff" / "own.toml")


LINE = ("| Line | at most 4 | 0.4 | mV | ff_hot | 0.1 | 0.4 | met on the schematic |\n",
        "| Line | at most 4 | 0.26 | mV | ss_cold | 0.1 | 0.26 | met |\n")
LOAD = "| Load | at most 5 | 0.5 | mV | ss_cold | 0.1 | 0.5 | met |\n"


def test_results_join_both_runs_row_by_row_under_their_names(tmp_path, capsys):
    write_runs(tmp_path, [LINE[0], LOAD], [LINE[1], LOAD])
    config = write_config(tmp_path)
    assert make_results.main(["make_results", str(tmp_path), config]) == 0
    out = capsys.readouterr().out
    assert "| `line` | Line | at most 4 | 0.4 mV at ff_hot | 0.26 mV at ss_cold | met |" in out
    assert "| `load` | Load | at most 5 |" in out


def test_results_refuse_a_row_that_is_not_the_configuration_s(tmp_path):
    write_runs(tmp_path, [LOAD, LINE[0]], [LOAD, LINE[1]])
    with pytest.raises(SystemExit, match="is not line"):
        make_results.main(["make_results", str(tmp_path), write_config(tmp_path)])


def test_results_refuse_runs_with_different_rows(tmp_path):
    write_runs(tmp_path, [LINE[0], LOAD], [LINE[1], LINE[1]])
    with pytest.raises(SystemExit, match="is not load"):
        make_results.main(["make_results", str(tmp_path), write_config(tmp_path)])


def test_results_refuse_a_missing_or_garbled_table(tmp_path):
    config = write_config(tmp_path)
    write_runs(tmp_path, ["| Line | at most 4 | 0.4 | mV |\n"], [])
    with pytest.raises(SystemExit, match="cannot read"):
        make_results.main(["make_results", str(tmp_path), config])
    with pytest.raises(SystemExit, match="missing"):
        make_results.main(["make_results", str(tmp_path / "absent"), config])


def test_results_names_follow_the_project_configuration():
    names = [name for name, _ in make_results.row_names()]
    assert names[:2] == ["iq", "vout"] and "vddh_step" in names
