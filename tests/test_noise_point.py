from pathlib import Path

import pytest

from conftest import install_ngspice
from satreg import model_bench

CASE = Path(__file__).resolve().parent / "cases" / "noise_point"

START = {"vddh": 2.4995828, "vout": 0.60231511, "xdut.vref": 0.60240804, "xdut.xref.xq1.t": 0.0}


def test_nodesets_from_a_printed_point(tmp_path):
    nodes = model_bench.node_voltages((CASE / "noise_point.out").read_text(), "noise_point")
    model_bench.write_nodesets(tmp_path / "nodesets.spice", nodes)
    assert (tmp_path / "nodesets.spice").read_text() == (CASE / "noise_nodesets.spice").read_text()


def test_branch_currents_and_inner_nodes_are_left_out():
    nodes = model_bench.node_voltages((CASE / "noise_point.out").read_text(), "noise_point")
    assert not [name for name in nodes if "branch" in name or "nsg13" in name]
    assert len(nodes) == 9


def test_point_without_nodes_fails():
    text = "No. of Data Rows : 1\nnoise_point corner 0.602315 0.602408 4.17227E-08\n"
    with pytest.raises(model_bench.BenchError, match="printed no node voltages"):
        model_bench.node_voltages(text, "noise_point")


@pytest.mark.parametrize("value", ["nan", "-inf", "6.02e-01x"])
def test_node_that_is_not_a_voltage_fails(value):
    with pytest.raises(model_bench.BenchError, match="not a voltage"):
        model_bench.node_voltages(f"vddh = 2.4995828e+00\nxdut.vref = {value}\n", "noise")


def test_same_point_is_recorded():
    held = dict(START, vout=0.60231521)
    record = model_bench.same_point(START, held)
    assert record["nodes_compared"] == 3
    assert record["nodes_at_zero"] == 1
    assert record["largest_change_v"] == pytest.approx(1e-7)


INNER_NODE = "xdut.xdet.sense"


def test_node_moved_by_more_than_the_tolerance_fails():
    start = dict(START, **{INNER_NODE: 0.01204})
    held = dict(start, **{INNER_NODE: 0.01204 + 1.5e-3})
    with pytest.raises(model_bench.BenchError, match=r"1 nodes moved .* xdut.xdet.sense by 1.50 mV"):
        model_bench.same_point(start, held)


def test_node_within_the_tolerance_passes():
    start = dict(START, **{INNER_NODE: 0.01204})
    held = dict(start, **{INNER_NODE: 0.01204 + 0.6e-3})
    assert model_bench.same_point(start, held)["largest_change_v"] == pytest.approx(0.6e-3)


@pytest.mark.parametrize("name", ["vout", "xdut.vref"])
def test_state_node_moved_by_more_than_its_tolerance_fails(name):
    held = dict(START, **{name: START[name] + 0.12e-3})
    with pytest.raises(model_bench.BenchError, match=f"noise run's {name} is 0.120 mV"):
        model_bench.same_point(START, held)


def test_state_node_within_its_tolerance_passes():
    held = dict(START, **{"xdut.vref": START["xdut.vref"] + 0.08e-3})
    assert model_bench.same_point(START, held)["largest_change_v"] == pytest.approx(0.08e-3)


def test_capacitor_only_node_is_counted_not_compared():
    start = dict(START, **{"xdut.net_55_1_3_3": 0.038389224})
    held = dict(START, **{"xdut.net_55_1_3_3": 0.0})
    record = model_bench.same_point(start, held)
    assert (record["nodes_compared"], record["nodes_at_zero"]) == (3, 2)


def test_node_missing_from_one_run_fails():
    held = {name: value for name, value in START.items() if name != "vout"}
    with pytest.raises(model_bench.BenchError, match="different nodes: vout"):
        model_bench.same_point(START, held)


def test_every_node_at_zero_fails():
    with pytest.raises(model_bench.BenchError, match="every node at 0 V"):
        model_bench.same_point(START, dict.fromkeys(START, 0.0))


def fake_ngspice(folder, noise_point):
    """An ngspice that prints noise_point's text for that deck and copies the nodesets it finds for noise."""
    script = f"""#!/bin/sh
case "$2" in
  noise_point.sp) cat "{noise_point}" ;;
  noise.sp) cp {model_bench.NODESETS} seen.spice || exit 1; cat "{noise_point}" | sed 's/^noise_point /noise /' ;;
  *) echo "$2" ;;
esac
"""
    install_ngspice(folder, script)



def test_noise_run_gets_the_nodesets_of_the_point(tmp_path, bench_place):
    fake_ngspice(tmp_path, CASE / "noise_point.out")
    texts = model_bench.simulate_all(bench_place)
    assert list(texts) == model_bench.DECK_NAMES
    assert (bench_place["dir"] / "seen.spice").read_text() == (CASE / "noise_nodesets.spice").read_text()
    commands = {deck: [line.split()[0] for line in (bench_place["dir"] / f"{deck}.sp").read_text().splitlines()
                       if line.strip() and not line.startswith("*")] for deck in ("noise_point", "noise")}
    assert "optran" in commands["noise_point"]
    assert "optran" not in commands["noise"]
    assert ".include noise_nodesets.spice" in (bench_place["dir"] / "noise.sp").read_text()


def test_point_that_prints_nothing_stops_the_noise_run(tmp_path, bench_place):
    empty = tmp_path / "empty.out"
    empty.write_text("noise_point corner 0.602315 0.602408 4.17227E-08\n")
    fake_ngspice(tmp_path, empty)
    with pytest.raises(model_bench.BenchError, match="noise_point run printed no node voltages"):
        model_bench.simulate_all(bench_place)
    assert not (bench_place["dir"] / "noise.out").exists()
