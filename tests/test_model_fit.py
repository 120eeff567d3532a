"""Known-answer tests of the model bench's fit chain: tables printed from a model
with known parameters, on the grids of benches/model, must give the parameters back."""

import numpy as np
import pytest

from satreg import model, model_bench
from satreg.model import ModelError

CORNER_TEMP = 27.0
VDDH, VDDL = 2.5, 1.2

KNOWN = model.Model(
    (2.2e6, -1.5e-3, 2e-6),
    model.Reference(is0=7.6e-18, nf=1.01, eg=1.12, xti=3.0, rs0=7.8e6, rs_tc1=-1.5e-3, rs_tc2=2e-6),
    model.Regulator(vddh0=VDDH, vddl0=VDDL, vos0=-85e-6, vos1=2e-7, vos2=-1e-9, a1=2e-4, a2=-3e-5, vddl_slope=1.5e-4,
                    rout=4.3, vd0=0.06, vd_t=2.5e-4, vd_i=0.01, n_dropout=0.35, alpha_dropout=0.55, r_on=1.5e3),
    model.Noise(white=2e-6, corner=10.0, pole=3e3, order=1.0),
)
IDDH = 45e-9


def point_line(tag, temp, vddh, vddl, load_ua, corner=False):
    vout = float(KNOWN.vout(temp, vddh, vddl, load_ua * 1e-6))
    vref = float(KNOWN.vref(temp))
    label = "corner" if corner else f"{temp:g}"
    return f"{tag} {label} {vddh:g} {vddl:g} {load_ua:g} {vout:.9f} {vref:.9f} {IDDH:g}"


def deck_texts():
    """What each deck of benches/model prints, made from KNOWN with the decks' own loops."""
    temps = [0, 10, 20, 27, 35, 40, 50, 60, 70]
    bias = [f"bias {t} {float(KNOWN.i0(t)):.9e} {float(KNOWN.i0(t)):.9e} {IDDH:g}" for t in temps]
    bias += [f"bias_nodes {t} 1.15 2.4996 {float(KNOWN.vref(t)):.6f} 1.2" for t in temps]

    reference = []
    density = float(KNOWN.reference.noise_density(8e-9, CORNER_TEMP))
    reference.append(f"reference_noise corner 8 {density:.6e}")
    for t in temps:
        for current in (3, 4, 5, 6, 8, 10, 12, 14, 16):
            amps = current * 1e-9
            reference.append(f"reference {t} {current} {float(KNOWN.reference.vref(amps, t)):.9f} "
                             f"{float(KNOWN.reference.vbe(amps, t)):.9f}")

    regulator = [point_line("load", CORNER_TEMP, VDDH, VDDL, load, corner=True) for load in (0.1, 0.3, 1, 2, 5)]
    regulator += [point_line("vddl", CORNER_TEMP, VDDH, vl, load, corner=True)
                  for load in (0.1, 5) for vl in (0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 3.3)]
    regulator += [point_line("vddh", CORNER_TEMP, vh, VDDL, 5, corner=True) for vh in (1.8, 2.3, 2.8, 3.3)]

    temperature = [point_line("temperature", t, VDDH, VDDL, load) for load in (0.1, 5) for t in (0, 10, 20, 27, 40, 55, 70)]
    temperature += [point_line("vddl", t, VDDH, vl, load) for t in (0, 70) for load in (0.1, 5)
                    for vl in (0.6, 0.65, 0.7, 0.75, 0.8)]

    state = f"corner {float(KNOWN.vout(CORNER_TEMP, VDDH, VDDL, 1e-6)):.9f} {float(KNOWN.vref(CORNER_TEMP)):.9f} {IDDH:g}"
    nodes = node_lines(NODES)
    return {"bias": "\n".join(bias), "reference": "\n".join(reference), "regulator": "\n".join(regulator),
            "temperature": "\n".join(temperature), "noise_point": f"{nodes}\nnoise_point {state}",
            "noise": f"{nodes}\nnoise {state}", "core": ""}


NODES = {"vddh": 2.4995828, "vout": 0.60231511, "xdut.vref": 0.60240804, "xdut.xref.base": 0.53771291}


def node_lines(nodes):
    return "\n".join(f"{name} = {value:.7e}" for name, value in nodes.items())


def write_spectrum(folder):
    frequency = np.logspace(0, 6, 61)
    table = np.column_stack([frequency, KNOWN.noise.density(frequency)])
    np.savetxt(folder / "noise.txt", table, header="frequency onoise_spectrum", comments="")


@pytest.fixture
def place(tmp_path):
    write_spectrum(tmp_path)
    return {"dir": str(tmp_path), "temp": str(CORNER_TEMP)}


def test_fit_chain_recovers_known_parameters(place):
    whole, record = model_bench.fit(place, deck_texts())
    assert whole.generator == pytest.approx(KNOWN.generator, rel=1e-4, abs=1e-9)
    reference = whole.reference
    assert [reference.nf, reference.eg, reference.xti] == pytest.approx([1.01, 1.12, 3.0], rel=1e-3)
    assert [reference.rs0, reference.rs_tc1, reference.rs_tc2] == pytest.approx([7.8e6, -1.5e-3, 2e-6], rel=1e-3)
    regulator = whole.regulator
    # offset after line and load are taken out
    assert [regulator.vos0, regulator.vos1] == pytest.approx([-85e-6, 2e-7], rel=1e-2, abs=1e-8)
    assert [regulator.a1, regulator.rout, regulator.vddl_slope] == pytest.approx([2e-4, 4.3, 1.5e-4], rel=1e-2)
    # dropout split
    assert [regulator.vd0, regulator.vd_i, regulator.n_dropout, regulator.alpha_dropout] == pytest.approx([0.06, 0.01, 0.35, 0.55], rel=1e-2)
    assert regulator.vd_t == pytest.approx(2.5e-4, rel=2e-2)
    assert [whole.noise.white, whole.noise.pole] == pytest.approx([2e-6, 3e3], rel=1e-2)
    assert model_bench.largest(record["schematic_error_v"]) < 1e-6


def drop_line(text, tag):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(tag + " "))
    return "\n".join(lines[:index] + lines[index + 1:])


@pytest.mark.parametrize("deck, tag", [("regulator", "load"), ("regulator", "vddh"), ("temperature", "temperature"),
                                       ("temperature", "vddl"), ("bias", "bias"), ("bias", "bias_nodes"),
                                       ("reference", "reference")])
def test_fit_of_a_short_table_fails(place, deck, tag):
    texts = deck_texts()
    texts[deck] = drop_line(texts[deck], tag)
    with pytest.raises(model_bench.BenchError, match=f"printed .* {tag} points, not"):
        model_bench.fit(place, texts)


def test_fit_of_a_garbled_table_fails(place):
    texts = deck_texts()
    texts["temperature"] = texts["temperature"].replace("temperature 40 2.5 1.2 5 0.", "temperature 40 2.5 1.2 5 O.", 1)
    with pytest.raises(ModelError, match="not numbers"):
        model_bench.fit(place, texts)


def test_fit_of_a_short_noise_table_fails(place):
    path = place["dir"] + "/noise.txt"
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:5]) + "\n")
    with pytest.raises(ModelError, match="too few rows"):
        model_bench.fit(place, deck_texts())


def test_core_table_of_the_wrong_length_fails(place):
    lines = [point_line("core", t, vh, vl, load) for t in (0, 27, 70) for vh in (1.8, 3.3) for vl in (0.75, 3.3)
             for load in (0.1, 5)]
    texts = {"core": "\n".join(lines)}
    with pytest.raises(model_bench.BenchError, match="24 core points, not 34"):
        model_bench.compare(KNOWN, place, texts)


def test_fit_records_the_noise_run_s_point(place):
    _, record = model_bench.fit(place, deck_texts())
    assert record["noise_point"] == {"nodes_compared": 4, "nodes_at_zero": 0, "largest_change_v": 0.0}


@pytest.mark.parametrize("deck", ["noise_point", "noise"])
def test_noise_run_out_of_running_state_fails(place, deck):
    texts = deck_texts()
    texts[deck] = texts[deck].replace(f"{IDDH:g}", "1e-10")
    with pytest.raises(model_bench.BenchError, match=f"the {deck} run's operating point is not in the running state"):
        model_bench.fit(place, texts)


def test_noise_run_off_the_power_up_s_point_fails(place):
    texts = deck_texts()
    texts["noise"] = node_lines(dict(NODES, **{"xdut.xref.base": 0.46})) + "\n" + texts["noise"].splitlines()[-1]
    with pytest.raises(model_bench.BenchError, match="xdut.xref.base by 77.71 mV"):
        model_bench.fit(place, texts)
