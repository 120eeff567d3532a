import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "make_datasheet.py"
spec = importlib.util.spec_from_file_location("make_datasheet", SCRIPT)
make_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_datasheet)

DatasheetError = make_datasheet.DatasheetError
model_bench = make_datasheet.model_bench

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent current from VDDH, VDDH 2.5 V, 27 C (extracted) | at most 100 | 41.685 | nA | tt | 41.685 | 41.685 | met |
| Output temperature coefficient over 0 to 70 C (model) | at least -2.5, at most -1.5 | -1.4818 | mV/C | ff_hot | -1.4914 | -1.4818 | missed (stretch) |
"""


def test_table_read(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = make_datasheet.read_table(path)
    assert [row["Unit"] for row in rows] == ["nA", "mV/C"]
    assert rows[0]["Worst"] == pytest.approx(41.685)
    assert rows[1]["Limit"] == "at least -2.5, at most -1.5"
    assert rows[1]["Least"] == pytest.approx(-1.4914)
    rows[0]["Name"], rows[1]["Name"] = "iq", "tc"
    assert make_datasheet.kind_of(rows[1], "extracted") == "model"
    assert make_datasheet.kind_of(rows[0], "schematic") == "schematic"


def test_agreement_row_names_its_core(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("Output temperature coefficient over 0 to 70 C (model)",
                                  "Model against extracted transistors, output voltage over 0 to 70 C (model)"))
    row = make_datasheet.read_table(path)[1]
    row["Name"] = "model_agreement"
    assert make_datasheet.kind_of(row, "extracted") == "model against extracted"
    assert make_datasheet.kind_of(row, "schematic") == "model against schematic"


def test_table_missing(tmp_path):
    with pytest.raises(DatasheetError, match="missing file"):
        make_datasheet.read_table(tmp_path / "table.md")


def test_table_garbled_line(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| Droop for a 0.1 to 5 uA load step | at most 150 | 124.35 | mV |\n")
    with pytest.raises(DatasheetError, match="line 5"):
        make_datasheet.read_table(path)


def test_table_worst_not_a_number(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| 41.685 | nA", "|  | nA"))
    with pytest.raises(DatasheetError, match="not a number"):
        make_datasheet.read_table(path)


UNMEASURED = ("| A load up to which the output stays within 10 mV of its value at 5 uA, a lower bound, over fixed-seed mismatch samples "
              "(transistors) | at least 10 |  | uA |  |  |  | not measured |\n")


def test_table_unmeasured_row_is_kept_and_shown(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + UNMEASURED)
    row = make_datasheet.read_table(path)[2]
    assert row["Worst"] is None and row["Status"] == "not measured"
    assert make_datasheet.worst_text(row) == "not measured"


def test_unmeasured_row_gives_no_figure_for_the_text(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + UNMEASURED)
    rows = make_datasheet.read_table(path)
    for row, name in zip(rows, ("iq", "tc", "clamp_trip_mismatch")):
        row["Name"] = name
    with pytest.raises(DatasheetError, match="was not measured"):
        make_datasheet.find_row(rows, "clamp_trip_mismatch")


def test_table_with_a_status_but_no_worst_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| 41.685 | nA | tt | 41.685 | 41.685 | met |", "|  | nA | tt | 41.685 | 41.685 | not measured |"))
    with pytest.raises(DatasheetError, match="not a number"):
        make_datasheet.read_table(path)


def test_table_wrong_header(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| Worst |", "| Value |"))
    with pytest.raises(DatasheetError, match="header"):
        make_datasheet.read_table(path)


def test_values_read_and_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\niq,tt,41.6848,nA,configured\n")
    assert make_datasheet.read_values(path)[0]["value"] == pytest.approx(41.6848)
    path.write_text("row,where,value,unit,netlist\niq,tt,nan,nA,configured\n")
    with pytest.raises(DatasheetError, match="line 2"):
        make_datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\niq,tt,41.6848\n")
    with pytest.raises(DatasheetError, match="3 fields"):
        make_datasheet.read_values(path)


def test_missing_run_folder(tmp_path):
    with pytest.raises(DatasheetError, match="missing run folder"):
        make_datasheet.run_folder(tmp_path, "extracted", "startup", "tt")


def test_model_missing_key(tmp_path):
    (tmp_path / "model.json").write_text('{"corner": "tt"}\n')
    with pytest.raises(DatasheetError, match="no temp_c"):
        make_datasheet.read_model(tmp_path)


def test_light_load_lines():
    text = "\n".join(["light corner 2.5 1.0 0 0.63 0.602 4.2e-08", "light corner 2.5 1.0 0.01 0.6023 0.602 4.2e-08",
                      "light corner 2.5 1.0 0.1 0.6023 0.602 4.2e-08"])
    rows = make_datasheet.read_light_load(model_bench.points(text, "light", 27.0), "light_load.out")
    assert sorted(rows) == [0.0, 10.0, 100.0]
    assert rows[0.0]["vout"] == pytest.approx(0.63)
    with pytest.raises(DatasheetError, match="expected loads"):
        make_datasheet.read_light_load(model_bench.points(text.splitlines()[0], "light", 27.0), "light_load.out")
    with pytest.raises(model_bench.BenchError, match="not in the running state"):
        model_bench.points(text.replace("0.602 4.2e-08", "0.1 4.2e-08"), "light", 27.0)


def test_light_load_deck_prints_the_model_bench_table():
    deck = (make_datasheet.DECKS / "light_load.sp").read_text()
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    echo = [line for line in deck.splitlines() if line.strip().startswith('echo "light ')]
    assert len(echo) == 1 and len(echo[0].split()) == len(model_bench.POINT_COLUMNS) + 2


def test_settling_time():
    time = make_datasheet.np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = make_datasheet.np.array([0.0, 0.5, 0.98, 0.999, 1.0])
    assert make_datasheet.settling_time(time, values, 0.0) == 3.0
    assert make_datasheet.settling_time(time, values, 3.5) == 0.0


def test_core_size_missing_gds(tmp_path):
    with pytest.raises(DatasheetError, match="missing file"):
        make_datasheet.core_size(tmp_path / "satreg.gds")


def test_results_table_names_each_row_with_its_own_text(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = make_datasheet.read_table(path)
    rows[0]["Name"], rows[1]["Name"] = "iq", "tc"
    lines = make_datasheet.results_table(rows, rows)
    assert lines[2].startswith("| `iq` | Quiescent current from VDDH at 2.5 V and 27 C | at most 100 nA | 41.7 nA (tt)")
    assert "-1.482 mV/C (ff_hot)" in lines[3]


def test_a_tiny_figure_reads_in_plain_decimals():
    row = {"Name": "vddh_dip", "Worst": 1.7896e-06, "Unit": "%", "Where": "ff_hot"}
    assert make_datasheet.worst_text(row) == "0.0000018 % (ff_hot)"


def test_a_row_without_datasheet_text_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = make_datasheet.read_table(path)
    rows[0]["Name"], rows[1]["Name"] = "nothing_like_it", "tc"
    with pytest.raises(DatasheetError, match="no text"):
        make_datasheet.results_table(rows, rows)


def test_rows_that_do_not_follow_the_configuration_fail(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    with pytest.raises(DatasheetError, match="configuration"):
        make_datasheet.named(make_datasheet.read_table(path))


def test_every_configured_row_has_datasheet_text():
    names = [name for name, _ in make_datasheet.make_results.row_names()]
    assert sorted(set(names) - set(make_datasheet.ROWS)) == []


@pytest.mark.parametrize("least, greatest, said", [
    (-1.4914, -1.4818, "missed by 0.018 mV/C at worst (ff_hot, model)"),
    (-1.9, -1.6, "Every corner lies in the stretch window of -2.5 to -1.5 mV/C."),
])
def test_tc_sentence_gives_the_miss_exactly(least, greatest, said):
    row = {"Name": "tc", "Least": least, "Greatest": greatest, "Where": "ff_hot"}
    assert said in make_datasheet.tc_sentence(row)


def test_tc_sentence_without_a_window_fails():
    row = {"Name": "tc", "Least": -1.49, "Greatest": -1.48, "Where": "ff_hot"}
    with pytest.raises(DatasheetError, match="no window"):
        make_datasheet.tc_sentence(row, [{"name": "tc", "max": -1.5}])


def test_readme_section_is_replaced_between_its_markers():
    text = "intro\n<!-- model: written by doc/make_datasheet.py -->\nold\n<!-- end of model -->\nafter\n"
    out = make_datasheet.readme_section(text, "model", ["| a |", "| b |"])
    assert out == "intro\n<!-- model: written by doc/make_datasheet.py -->\n| a |\n| b |\n<!-- end of model -->\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", "<!-- end of model -->\n<!-- model: written by doc/make_datasheet.py -->\n"])
def test_readme_without_its_section_fails(text):
    with pytest.raises(DatasheetError, match="no single section"):
        make_datasheet.readme_section(text, "model", ["| a |"])
