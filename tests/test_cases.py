import sys
from pathlib import Path

import pytest

from test_post import printed, run_post

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402


def expected_figures(folder):
    lines = [line for line in (folder / "expected.txt").read_text().splitlines() if not line.startswith("#")]
    return [(name, float(value)) for name, value in (line.split(" = ") for line in lines)]


def test_committed_cases_are_the_generator_output(tmp_path):
    make_cases.write(tmp_path)
    for bench in make_cases.CASES:
        for written in (tmp_path / bench).iterdir():
            assert written.read_text() == (CASES / bench / written.name).read_text(), written.name


@pytest.mark.parametrize("bench", make_cases.CASES)
def test_committed_case(bench):
    values = printed(run_post(bench, CASES / bench))
    expected = expected_figures(CASES / bench)
    assert [name for name, _ in values] == [name for name, _ in expected]
    for (name, value), (_, answer) in zip(values, expected):
        tolerance = 0.05 if name == "phase_margin_deg" else 0
        assert value == pytest.approx(answer, rel=1e-3, abs=tolerance), name
