"""Writes the committed known-answer cases of layout/rules.py, one rectangle file a case, and expected.txt.

Run from anywhere: python3 tests/cases/layout/make_cases.py. A case line is LAYER X1 Y1 X2 Y2 in um. Each row of
expected.txt is CASE RULE COUNT WORST, where WORST is the largest N+ to tie distance for LU.b and the smallest
space for a spacing rule, "none" when no space below twice the limit qualifies and "inf" when there is no tie.
"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent

SPACING_RULES = ["M1.e", "M1.f"] + [f"M{n}.{kind}" for n in range(2, 6) for kind in "ef"] + ["TM2.bR"]
GROUPS = {"LU.b": ["LU.b"], "spacing": SPACING_RULES}


class Case:
    def __init__(self, name, groups, text, answers):
        self.name = name
        self.groups = groups
        self.text = text
        self.answers = answers
        self.rectangles = []

    def add(self, layer, x1, y1, x2, y2):
        self.rectangles.append((layer, x1, y1, x2, y2))
        return self

    def tie(self, x1, y1, x2, y2):
        return self.add("Activ", x1, y1, x2, y2).add("pSD", x1, y1, x2, y2)

    def rows(self):
        for group in self.groups:
            for rule in GROUPS[group]:
                count, worst = self.answers.get(rule, (0, None))
                yield rule, count, worst


def pair(layer, width, length, space, shift=0.0):
    # two lines side by side, the second moved up by shift
    return [(layer, 0, 0, width, length), (layer, width + space, shift, 2 * width + space, length + shift)]


def metal(name, text, rectangles, **answers):
    case = Case(name, ["spacing"], text, {rule.replace("_", "."): answer for rule, answer in answers.items()})
    for rectangle in rectangles:
        case.add(*rectangle)
    return case


def latchup(name, text, count, worst):
    return Case(name, ["LU.b"], text, {"LU.b": (count, worst)})


def spacing_cases():
    return [
        # Metal1, M1.f
        metal("m1_plates_0p3", "two 12 x 12 um Metal1 plates 0.3 um apart (M1.f asks 0.6)",
              pair("Metal1", 12, 12, 0.3), M1_e=(0, 0.3), M1_f=(1, 0.3)),
        metal("m1_plates_0p6", "two 12 x 12 um Metal1 plates 0.6 um apart",
              pair("Metal1", 12, 12, 0.6), M1_f=(0, 0.6)),
        metal("m1_plates_short_run", "two 12 x 12 um Metal1 plates 0.3 um apart facing over 9.5 um",
              pair("Metal1", 12, 12, 0.3, shift=2.5), M1_e=(0, 0.3)),
        metal("m1_plate_line", "a 12 x 12 um Metal1 plate 0.3 um from a 0.2 um line 15 um long",
              [("Metal1", 0, 0, 12, 12), ("Metal1", 12.3, 0, 12.5, 15)], M1_e=(0, 0.3), M1_f=(1, 0.3)),

        # Metal1, M1.e
        metal("m1_lines_0p2", "two 1 um Metal1 lines 0.2 um apart over 20 um (M1.e asks 0.22)",
              pair("Metal1", 1, 20, 0.2), M1_e=(1, 0.2)),
        metal("m1_lines_0p25", "two 1 um Metal1 lines 0.25 um apart over 20 um",
              pair("Metal1", 1, 20, 0.25), M1_e=(0, 0.25)),
        metal("m1_lines_run_1p0", "two 1 um Metal1 lines 0.2 um apart facing over exactly 1 um",
              pair("Metal1", 1, 5, 0.2, shift=4)),
        metal("m1_lines_run_1p1", "two 1 um Metal1 lines 0.2 um apart facing over 1.1 um",
              pair("Metal1", 1, 5, 0.2, shift=3.9), M1_e=(1, 0.2)),
        metal("m1_lines_0p35_wide", "two 0.35 um Metal1 lines 0.2 um apart, wide for Metal1 but not for Metal2",
              pair("Metal1", 0.35, 10, 0.2), M1_e=(1, 0.2)),
        metal("m1_lines_0p3_wide", "two 0.3 um Metal1 lines 0.2 um apart, not wider than 0.3 um",
              pair("Metal1", 0.3, 10, 0.2)),
        metal("m1_plate_tail_1p0", "a 0.2 um line 0.2 um from a plate with a 0.2 um tail, facing the plate over 1 um",
              [("Metal1", 0, 0, 12, 12), ("Metal1", 0, 12, 0.2, 30), ("Metal1", -0.4, 11, -0.2, 30)]),
        metal("m1_plate_tail_1p5", "a 0.2 um line 0.2 um from a plate with a 0.2 um tail, facing the plate over 1.5 um",
              [("Metal1", 0, 0, 12, 12), ("Metal1", 0, 12, 0.2, 30), ("Metal1", -0.4, 10.5, -0.2, 30)],
              M1_e=(1, 0.2)),

        # Metal2 to Metal5
        metal("m2_lines_0p23", "two 1 um Metal2 lines 0.23 um apart over 10 um (M2.e asks 0.24)",
              pair("Metal2", 1, 10, 0.23), M2_e=(1, 0.23)),
        metal("m2_lines_0p24", "two 1 um Metal2 lines 0.24 um apart over 10 um",
              pair("Metal2", 1, 10, 0.24), M2_e=(0, 0.24)),
        metal("m2_lines_0p35_wide", "two 0.35 um Metal2 lines 0.21 um apart, not wider than 0.39 um",
              pair("Metal2", 0.35, 10, 0.21)),
        metal("m2_plates_0p5", "two 12 x 12 um Metal2 plates 0.5 um apart",
              pair("Metal2", 12, 12, 0.5), M2_f=(1, 0.5)),
        metal("mn_stack", "Metal3 lines 0.23 um apart, Metal4 plates 0.3 um apart and Metal5 plates 0.7 um apart",
              pair("Metal3", 1, 10, 0.23) + pair("Metal4", 12, 12, 0.3) + pair("Metal5", 12, 12, 0.7),
              M3_e=(1, 0.23), M4_e=(0, 0.3), M4_f=(1, 0.3), M5_f=(0, 0.7)),

        # TopMetal2
        metal("tm2_lines_4", "two 6 um TopMetal2 lines 4 um apart over 60 um (TM2.bR asks 5)",
              pair("TopMetal2", 6, 60, 4), TM2_bR=(1, 4)),
        metal("tm2_lines_5", "two 6 um TopMetal2 lines 5 um apart over 60 um",
              pair("TopMetal2", 6, 60, 5), TM2_bR=(0, 5)),
        metal("tm2_short_run", "two 6 um TopMetal2 lines 4 um apart over 40 um",
              pair("TopMetal2", 6, 40, 4)),
        metal("tm2_lines_5_wide", "two 5 um TopMetal2 lines 4 um apart over 60 um, not wider than 5 um",
              pair("TopMetal2", 5, 60, 4)),
        metal("tm2_inductor", "two 6 um TopMetal2 lines 4 um apart over 60 um inside IND",
              pair("TopMetal2", 6, 60, 4) + [("IND", -5, -5, 21, 65)]),
    ]


def latchup_cases():
    cases = [
        latchup("lu_far_edge", "N+ whose near edge is 4 um and far edge 24.5 um from its only tie", 1, 24.5)
        .tie(0, 0, 1, 10).add("Activ", 5, 0, 25.5, 10),
        latchup("lu_within", "N+ whose far edge is 19.5 um from its only tie", 0, 19.5)
        .tie(0, 0, 1, 10).add("Activ", 5, 0, 20.5, 10),
        latchup("lu_limit", "N+ whose far edge is exactly 20 um from its only tie", 0, 20)
        .tie(0, 0, 1, 10).add("Activ", 2, 0, 21, 10),
        latchup("lu_diagonal_out", "N+ whose far corner is 15 um right and 15 um up from the corner of a small tie",
                1, 15 * math.sqrt(2))
        .tie(0, 0, 1, 1).add("Activ", 2, 2, 16, 16),
        latchup("lu_diagonal_in", "N+ whose far corner is 14 um right and 14 um up from the corner of a small tie",
                0, 14 * math.sqrt(2))
        .tie(0, 0, 1, 1).add("Activ", 2, 2, 15, 15),
        latchup("lu_oblique_in", "N+ whose far corner is 11.7 um right and 15.6 um up from the corner of a small tie",
                0, 19.5)
        .tie(0, 0, 1, 1).add("Activ", 2, 2, 12.7, 16.6),
        latchup("lu_oblique_out", "N+ whose far corner is 12.3 um right and 16.4 um up from the corner of a small tie",
                1, 20.5)
        .tie(0, 0, 1, 1).add("Activ", 2, 2, 13.3, 17.4),
        latchup("lu_ring_in", "N+ inside a 40 um guard ring, centre 19 um from the ring", 0, 19)
        .tie(0, 0, 40, 1).tie(0, 39, 40, 40).tie(0, 1, 1, 39).tie(39, 1, 40, 39).add("Activ", 2, 2, 38, 38),
        latchup("lu_ring_out", "N+ inside a 44 um guard ring, centre 21 um from the ring", 1, 21)
        .tie(0, 0, 44, 1).tie(0, 43, 44, 44).tie(0, 1, 1, 43).tie(43, 1, 44, 43).add("Activ", 2, 2, 42, 42),
        latchup("lu_nwell", "N+ 5 um from a tie, and N+ inside an NWell 33 um from it", 0, 5)
        .tie(0, 0, 1, 10).add("Activ", 2, 0, 6, 10).add("Activ", 30, 0, 34, 10).add("NWell", 29, -1, 35, 11),
        latchup("lu_blocks", "N+ 5 um from a tie, and far Activ under nSD block and under PWell block", 0, 5)
        .tie(0, 0, 1, 10).add("Activ", 2, 0, 6, 10)
        .add("Activ", 30, 0, 34, 10).add("nSD.block", 29, -1, 35, 11)
        .add("Activ", 40, 0, 44, 10).add("PWell.block", 39, -1, 45, 11),
        latchup("lu_tie_in_nwell", "N+ between P+ in an NWell 4 um away and a tie 22 um from its far edge", 1, 22)
        .tie(0, 0, 1, 10).add("NWell", -1, -1, 2, 11).add("Activ", 5, 0, 10, 10).tie(27, 0, 28, 10),
        latchup("lu_no_tie", "N+ with no tie at all", 1, math.inf)
        .add("Activ", 0, 0, 4, 4),
    ]
    return cases


def block_cases():
    clean = Case("block_clean", ["LU.b", "spacing"], "N+ 5 um from a tie, and Metal1 lines 0.25 um apart",
                 {"LU.b": (0, 5), "M1.e": (0, 0.25)})
    clean.tie(0, 0, 1, 10).add("Activ", 2, 0, 6, 10)
    for rectangle in pair("Metal1", 1, 20, 0.25):
        clean.add(*rectangle)

    broken = Case("block_broken", ["LU.b", "spacing"], "N+ 24.5 um from a tie, and Metal2 plates 0.3 um apart",
                  {"LU.b": (1, 24.5), "M2.e": (0, 0.3), "M2.f": (1, 0.3)})
    broken.tie(0, 0, 1, 10).add("Activ", 5, 0, 25.5, 10)
    for rectangle in pair("Metal2", 12, 12, 0.3):
        broken.add(*rectangle)
    return [clean, broken]


CASES = {case.name: case for case in spacing_cases() + latchup_cases() + block_cases()}


def number(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


GENERATED = "# generated by tests/cases/layout/make_cases.py, do not edit"


def case_text(case):
    lines = [GENERATED, f"# {case.text}"]
    lines += [f"{layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}" for layer, x1, y1, x2, y2 in case.rectangles]
    return "\n".join(lines) + "\n"


def expected_text():
    rows = [f"{name} {rule} {count} {number(worst)}"
            for name, case in CASES.items() for rule, count, worst in case.rows()]
    return "\n".join([GENERATED] + rows) + "\n"


def write(root):
    root.mkdir(parents=True, exist_ok=True)
    for name, case in CASES.items():
        (root / f"{name}.txt").write_text(case_text(case))
    (root / "expected.txt").write_text(expected_text())


if __name__ == "__main__":
    write(HERE)
