"""Loop gain of the regulator with VDDL just above the output, at both loads and two gaps."""

import shutil
import sys
from pathlib import Path

from satreg import measure, post
from satreg.measure import MeasureError
from satreg.model_bench import BenchError, environment, simulate
from satreg.stability_bench import LOADS

DECKS = Path(__file__).resolve().parent.parent / "benches"
GAP_PARAMS = ".param iload=0.1u gap=70m"
STABILITY_PARAMS = ".param iload=0.1u vddl_source=1"

# RL of the takeover_stability deck
SOURCE_RESISTANCE_OHM = 1e3

# The loop gain run must find the gap that the gap run held
GAP_TOLERANCE_V = 1e-3

# Each case takes two runs. The first, a transient, holds VDDL's pin on the
# output plus the gap and gives the source voltage that the second holds fixed
# for the .ac. A source that followed vref missed the 45 mV gap by 17 to 26 mV,
# because the output sags under vref in the takeover, and one that followed
# the output would carry the injected signal onto VDDL.
CASES = {f"{load}_{gap}mv": (LOADS[load], f"{gap}m", gap * 1e-3)
         for load in post.LIGHT_HEAVY for gap in post.TAKEOVER_GAPS_MV}


def deck_with(name, line, replacement, decks):
    deck = (Path(decks) / f"{name}.sp").read_text()
    if deck.count(line) != 1:
        raise BenchError(f"the {name} deck must set '{line}' exactly once")
    return deck.replace(line, replacement)


def table(path, kind, columns):
    try:
        return measure.read_table(path, kind, post.STATE_COLUMNS + columns)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def settled(wave, name):
    """Mean of one column over the end of the gap run."""
    window = tuple(1e-3 * edge for edge in post.BENCHES["takeover_stability"]["gap_window"])
    try:
        return measure.mean_over(wave.scale, wave[name], window)
    except MeasureError as error:
        raise BenchError(f"{wave.path}: {error}") from None


def run_case(place, case, decks=DECKS):
    current, gap, gap_v = CASES[case]
    folder = Path(place["dir"]) / case
    folder.mkdir(parents=True, exist_ok=True)
    run_place = {**place, "dir": str(folder)}

    # VDDL for the gap
    (folder / "takeover_gap_case.sp").write_text(
        deck_with("takeover_gap", GAP_PARAMS, f".param iload={current} gap={gap}", decks))
    simulate("takeover_gap_case", run_place, decks=folder)
    found = table(folder / "takeover_gap.txt", "tran", ["vddl", "iddl"])
    source = settled(found, "vddl") + SOURCE_RESISTANCE_OHM * settled(found, "iddl")

    # loop gain
    (folder / "takeover_stability_case.sp").write_text(
        deck_with("takeover_stability", STABILITY_PARAMS, f".param iload={current} vddl_source={source:.7g}", decks))
    simulate("takeover_stability_case", run_place, decks=folder)
    point = table(folder / "takeover_stability_op.txt", "op", ["vout", "vddl"])
    held = point["vddl"][0] - point["vout"][0]
    alive = (post.generator_runs(settled(found, "vref"), settled(found, "iddh"))
             and post.generator_runs(point["vref"][0], point["iddh"][0]))
    if alive and abs(held - gap_v) > GAP_TOLERANCE_V:
        raise BenchError(f"case {case}: the loop gain run holds VDDL {1e3 * held:.2f} mV above the output, "
                         f"not {1e3 * gap_v:g} mV as the gap run did")

    for name in ("takeover_gap", "takeover_stability_op", "takeover_stability"):
        shutil.copyfile(folder / f"{name}.txt", Path(place["dir"]) / f"{name}_{case}.txt")


def main():
    try:
        place = environment()
        for case in CASES:
            run_case(place, case)
    except (BenchError, OSError) as problem:
        print(f"takeover_stability bench failed: {problem}", file=sys.stderr)
        return 1
    return post.main(["takeover_stability", place["dir"]])


if __name__ == "__main__":
    sys.exit(main())
