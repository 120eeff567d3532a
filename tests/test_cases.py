import sys
from pathlib import Path

import pytest

from test_post import printed, run_post

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402


def expected_lines(folder):
    return [line for line in (folder / "expected.txt").read_text().splitlines() if not line.startswith("#")]


def test_committed_cases_are_the_generator_output(tmp_path):
    make_cases.write(tmp_path)
    for case in make_cases.CASES:
        written = sorted(path.name for path in (tmp_path / case).iterdir())
        assert written == sorted(path.name for path in (CASES / case).iterdir()), case
        for name in written:
            assert (tmp_path / case / name).read_text() == (CASES / case / name).read_text(), f"{case}/{name}"


@pytest.mark.parametrize("case", make_cases.CASES)
def test_committed_case(case):
    bench, _ = make_cases.CASES[case]
    result = run_post(bench, CASES / case)
    lines = expected_lines(CASES / case)
    if lines[0].startswith("fails: "):
        assert result.returncode == 1 and result.stdout == ""
        assert lines[0].removeprefix("fails: ") in result.stderr
        return
    values = printed(result)
    expected = [(name, float(value)) for name, value in (line.split(" = ") for line in lines)]
    assert [name for name, _ in values] == [name for name, _ in expected]
    for (name, value), (_, answer) in zip(values, expected):
        tolerance = 0.05 if name == "phase_margin_deg" else 0
        assert value == pytest.approx(answer, rel=1e-3, abs=tolerance, nan_ok=True), name
