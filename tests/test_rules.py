import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
SCRIPT = ROOT / "layout" / "rules.py"


def import_file(name, path):
    # Both files live outside a package, and the cases' generator shares its name with tests/cases/make_cases.py
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


rules = import_file("layout_rules", SCRIPT)
make_cases = import_file("layout_make_cases", CASES / "make_cases.py")


def expected_rows():
    table = {}
    for line in (CASES / "expected.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        name, rule, count, worst = line.split()
        figure = None if worst == "none" else float(worst)
        table.setdefault(name, {})[rule] = (int(count), figure)
    return table


EXPECTED = expected_rows()


def groups_of(answers):
    groups = ("LU.b",) if "LU.b" in answers else ()
    return groups + (("spacing",) if set(answers) - {"LU.b"} else ())


def run_rules(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def write_gds(case_name, folder):
    layout = rules.read_rectangles(CASES / f"{case_name}.txt")
    path = folder / f"{case_name}.gds"
    layout.write(str(path))
    return path


# Committed cases

def test_committed_cases_are_the_generator_output(tmp_path):
    make_cases.write(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.iterdir() if path.suffix == ".txt")
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_every_case_has_answers():
    assert set(EXPECTED) == set(make_cases.CASES)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_committed_case(name):
    answers = EXPECTED[name]
    layout, cell = rules.load(CASES / f"{name}.txt")
    report = rules.check(layout, cell, groups_of(answers))

    assert [result.rule for result in report.results] == list(answers)
    for result in report.results:
        count, worst = answers[result.rule]
        assert result.count == count, result.rule
        assert len(result.markers) == count, result.rule
        if worst is None:
            assert result.worst is None, result.rule
        elif math.isinf(worst):
            assert math.isinf(result.worst), result.rule
        else:
            assert result.worst == pytest.approx(worst, abs=0.005), result.rule
    assert report.passed == all(count == 0 for count, _ in answers.values())


# Markers

def test_latchup_marker_covers_the_far_part():
    layout, cell = rules.load(CASES / "lu_far_edge.txt")
    [(layer, box)] = rules.check(layout, cell, ("LU.b",)).result("LU.b").markers
    assert layer == "Activ"
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((21, 0, 25.5, 10), abs=0.002)


def test_spacing_marker_is_the_gap():
    layout, cell = rules.load(CASES / "m1_plates_0p3.txt")
    [(layer, box)] = rules.check(layout, cell, ("spacing",)).result("M1.f").markers
    assert layer == "Metal1"
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((12, 0, 12.3, 12), abs=0.0005)


# Layer numbers and rule values

def test_gds_layer_numbers(tmp_path):
    # Written with literal GDS numbers, so that a wrong entry in the checker's own table shows
    layout = rules.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("numbers")

    def box(number, *corners):
        cell.shapes(layout.layer(*number)).insert(rules.db.DBox(*corners))

    for number in [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]:
        box(number, 0, 0, 12, 12)
        box(number, 12.3, 0, 24.3, 12)
    box((134, 0), 0, 20, 6, 80)
    box((134, 0), 10, 20, 16, 80)

    # one N+ area beyond 20 um, and three far ones that NWell, nSD block and PWell block exempt
    box((1, 0), -30, 0, -29, 10)
    box((14, 0), -30, 0, -29, 10)
    box((1, 0), -25, 0, -4.5, 10)
    for left, number in [(-80, (31, 0)), (-70, (7, 21)), (-60, (46, 21))]:
        box((1, 0), left, 0, left + 4, 10)
        box(number, left - 1, -1, left + 5, 11)

    report = rules.check(layout, cell)
    counts = {result.rule: result.count for result in report.results}
    assert counts == {"LU.b": 1, "M1.e": 0, "M1.f": 1, "M2.e": 0, "M2.f": 1, "M3.e": 0, "M3.f": 1,
                      "M4.e": 0, "M4.f": 1, "M5.e": 0, "M5.f": 1, "TM2.bR": 1}


# The kit is needed by the whole project, so a missing kit or deck fails these two tests.
def kit_drc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's DRC deck can't be read")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


def test_layers_match_the_kit_deck():
    # the layout's one layer table, which the rules also read
    text = (kit_drc() / "rule_decks" / "layers_def.drc").read_text()
    deck = {name: (int(layer), int(datatype))
            for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    names = {layer: layer.lower().replace(".block", "_block") if layer.endswith(".block") else layer.lower() + "_drw"
             for layer in rules.LAYERS}
    assert {layer: deck[name] for layer, name in names.items()} == rules.LAYERS


def test_rule_values_match_the_kit_deck():
    values = json.loads((kit_drc() / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.LU_B_DISTANCE == values["LU_b"]
    for rule in rules.WIDE_RULES:
        metal, kind = rule.name.split(".")
        key = f"{metal if metal in ('M1', 'TM2') else 'Mn'}_{kind}"
        assert (rule.space, rule.width, rule.run) == (values[key], values[key + "_w"], values[key + "_cr"]), key


# Command

def test_command_passes_a_clean_layout(tmp_path):
    result = run_rules(write_gds("block_clean", tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "block_clean: PASS"


def test_command_fails_a_broken_layout(tmp_path):
    result = run_rules(write_gds("block_broken", tmp_path))
    assert result.returncode == 1, result.stderr
    assert "LU.b at Activ 1/0" in result.stdout
    assert "M2.f at Metal2 10/0" in result.stdout


def test_command_reads_a_case_file():
    assert run_rules(CASES / "block_broken.txt").returncode == 1


def test_missing_file(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"not a layout\n" * 10)
    result = run_rules(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_case_line(tmp_path):
    path = tmp_path / "garbled.txt"
    text = (CASES / "block_clean.txt").read_text()
    path.write_text(text.replace("Activ 2.000", "Activ 2.0.00", 1))
    result = run_rules(path)
    assert result.returncode == 2
    assert "garbled.txt:" in result.stderr


def test_unknown_layer_in_case(tmp_path):
    path = tmp_path / "layer.txt"
    path.write_text((CASES / "block_clean.txt").read_text() + "Metal9 0 0 1 1\n")
    assert run_rules(path).returncode == 2


def test_no_such_top_cell(tmp_path):
    result = run_rules(write_gds("block_clean", tmp_path), "--top", "satreg")
    assert result.returncode == 2
    assert "no cell named satreg" in result.stderr


def test_no_nplus(tmp_path):
    result = run_rules(write_gds("m1_plates_0p6", tmp_path))
    assert result.returncode == 2
    assert "LU.b has nothing to check" in result.stderr


def test_no_metal(tmp_path):
    result = run_rules(write_gds("lu_within", tmp_path))
    assert result.returncode == 2
    assert "spacing rules have nothing to check" in result.stderr


def test_nplus_only_inside_a_well_cannot_pass():
    layout, cell = rules.load(CASES / "lu_nwell.txt")
    nwell = layout.layer(*rules.LAYERS["NWell"])
    cell.shapes(nwell).insert(rules.db.DBox(-5, -5, 40, 15))
    with pytest.raises(rules.CheckError, match="no N\\+ Activ outside a well"):
        rules.check(layout, cell, ("LU.b",))


def test_several_top_cells(tmp_path):
    layout = rules.read_rectangles(CASES / "block_clean.txt")
    layout.create_cell("other")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run_rules(path).returncode == 2
    assert run_rules(path, "--top", "block_clean").returncode == 0
