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
    assert make_datasheet.kind_of(rows[1], "extracted") == "model against extracted"
    assert make_datasheet.kind_of(rows[0], "schematic") == "schematic"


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
