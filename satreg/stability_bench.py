"""Loop gain of the regulator at both loads, one ngspice run a load."""

import shutil
import sys
from pathlib import Path

from satreg import post
from satreg.model_bench import BenchError, environment, simulate

DECKS = Path(__file__).resolve().parent.parent / "benches"
LOAD_PARAM = ".param iload=0.1u"

# Each load gets a run of its own. A power-up in one run after the other load's
# .ac stopped with "timestep too small" on the npn13G2 at ss_cold, and one
# stalled at tt on the schematic, while a first load's runs complete.
LOADS = {"light": "0.1u", "heavy": "5u"}


def run_load(place, load, current, decks=DECKS):
    folder = Path(place["dir"]) / load
    folder.mkdir(parents=True, exist_ok=True)
    deck = (Path(decks) / "stability.sp").read_text()
    if deck.count(LOAD_PARAM) != 1:
        raise BenchError(f"the stability deck must set '{LOAD_PARAM}' exactly once")
    (folder / "stability_load.sp").write_text(deck.replace(LOAD_PARAM, f".param iload={current}"))
    simulate("stability_load", {**place, "dir": str(folder)}, decks=folder)
    for name in ("stability_op", "stability"):
        shutil.copyfile(folder / f"{name}.txt", Path(place["dir"]) / f"{name}_{load}.txt")


def main():
    try:
        place = environment()
        for load, current in LOADS.items():
            run_load(place, load, current)
    except (BenchError, OSError) as problem:
        print(f"stability bench failed: {problem}", file=sys.stderr)
        return 1
    return post.main(["stability", place["dir"]])


if __name__ == "__main__":
    sys.exit(main())
