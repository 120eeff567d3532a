#!/usr/bin/env python3
# LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS because the kit's DRC deck misses them

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import LAYERS  # noqa: E402  the layer table the layout draws with

# Values of "SG13G2 Layout Rules", sections 5.16, 5.17, 5.25 and 7.2.2
LU_B_DISTANCE = 20.0

# Vertices of the disk that grows a tie by the LU.b distance. The polygon is inscribed in the circle, so a point up
# to 0.008% of the distance (1.5 nm at 20 um) inside the limit can be flagged. Rounding the vertices to the grid
# can let a point pass at most 1 nm beyond it.
DISK_VERTICES = 256

# Resolution of the search for the largest N+ to tie distance
DISTANCE_STEP = 0.001

GROUPS = ("LU.b", "spacing")


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float

    @property
    def window(self):
        # Spaces up to twice the limit are measured, so that a passing layout still reports its smallest one
        return 2 * self.space


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[rule for n in range(2, 6) for rule in (
        WideRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        WideRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6),
    )],
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


@dataclass
class Result:
    rule: str
    limit: float
    count: int = 0
    worst: float | None = None
    markers: list = field(default_factory=list)

    @property
    def passed(self):
        return self.count == 0


@dataclass
class Report:
    cell: str
    results: list = field(default_factory=list)

    @property
    def passed(self):
        return all(result.passed for result in self.results)

    def result(self, rule):
        return next(result for result in self.results if result.rule == rule)


# Reading

def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")

    if path.suffix == ".txt":
        layout = read_rectangles(path)
    else:
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot read the layout ({error})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{path}: holds no cell named {top}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: several top cells ({names}), choose one with --top")
    return layout, tops[0]


def read_rectangles(path):
    """Layout of a case file: one rectangle a line, LAYER X1 Y1 X2 Y2 in um, with # comments.

    The top cell is named after the file.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(Path(path).stem)

    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 5:
            raise CheckError(f"{where}: expected LAYER X1 Y1 X2 Y2, got {line.strip()!r}")
        if words[0] not in LAYERS:
            raise CheckError(f"{where}: unknown layer {words[0]}")
        try:
            x1, y1, x2, y2 = (float(word) for word in words[1:])
        except ValueError:
            raise CheckError(f"{where}: coordinates must be numbers in um, got {line.strip()!r}") from None
        corners = (x1, y1, x2, y2)
        if not all(math.isfinite(value) and abs(value * 1000 - round(value * 1000)) < 1e-6 for value in corners):
            raise CheckError(f"{where}: coordinates must lie on the 1 nm grid")
        if x2 <= x1 or y2 <= y1:
            raise CheckError(f"{where}: the box must have X2 > X1 and Y2 > Y1")
        cell.shapes(layout.layer(*LAYERS[words[0]])).insert(db.DBox(*corners))

    return layout


class Flat:
    """Merged, flattened layers of one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def __call__(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def to_um(self, value):
        return value * self.dbu

    def box(self, box):
        return box.to_dtype(self.dbu)


# LU.b

def substrate(flat):
    """N+ Activ outside a well and the substrate ties, derived as the kit's deck derives nact_fet and ptap."""
    chip = db.Region(flat.cell.bbox())
    digisub = flat("DigiSub")
    digisub_gap = digisub - digisub.sized(-max(1, flat.to_dbu(0.001)))
    pwell = chip - flat("PWell.block") - flat("NWell") - digisub_gap

    activ = flat("Activ")
    psd = flat("pSD")
    nactiv = activ - (psd + flat("nSD.block"))
    nact_fet = nactiv & pwell
    ptap = activ & psd & pwell
    return activ, nact_fet, ptap


def convex_pieces(region):
    """Convex pieces of a region, each as its vertex list turning counterclockwise."""
    pieces = []
    for polygon in region.decompose_convex_to_region().each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))
        pieces.append(points if area > 0 else points[::-1])
    return pieces


def edge_vectors(points):
    vectors = [(x2 - x1, y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1])]
    return [vector for vector in vectors if vector != (0, 0)]


def angle(vector):
    return math.atan2(vector[1], vector[0]) % (2 * math.pi)


def disk(radius):
    return [(round(radius * math.cos(2 * math.pi * i / DISK_VERTICES)),
             round(radius * math.sin(2 * math.pi * i / DISK_VERTICES))) for i in range(DISK_VERTICES)]


def grown(pieces, radius):
    """Union of the pieces each grown by a disk of the radius (dbu).

    The Minkowski sum of two convex polygons is built by merging their edges in the order of their angles, which
    is far quicker here than Region.minkowski_sum.
    """
    circle = disk(radius)
    circle_edges = edge_vectors(circle)
    circle_start = min(circle, key=lambda point: (point[1], point[0]))
    region = db.Region()
    for points in pieces:
        x, y = min(points, key=lambda point: (point[1], point[0]))
        x, y = x + circle_start[0], y + circle_start[1]
        outline = []
        for dx, dy in sorted(edge_vectors(points) + circle_edges, key=angle):
            outline.append(db.Point(x, y))
            x, y = x + dx, y + dy
        region.insert(db.Polygon(outline))
    return region.merged()


def beyond(nplus, pieces, radius):
    """The parts of nplus farther than radius (dbu) from every tie."""
    return nplus - grown(pieces, radius)


def largest_distance(flat, nplus, pieces):
    if not pieces:
        return math.inf

    # Bracket, then bisect on the grown tie
    step = flat.to_dbu(DISTANCE_STEP)
    low, high = 0, flat.to_dbu(LU_B_DISTANCE)
    while not beyond(nplus, pieces, high).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if beyond(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    return flat.to_um(high)


def check_latchup(flat):
    """N+ areas with a part farther than the LU.b distance from every tie.

    The distance is Euclidean, from each point of N+ Activ outside a well to the nearest point of any ptap. A tie
    counts whatever net it is on, because the layout alone does not tell. One N+ area is one merged polygon of
    nact_fet, and its marker is the box of the part beyond the limit.
    """
    activ, nplus, ties = substrate(flat)
    if activ.is_empty():
        raise CheckError(f"{flat.cell.name}: no Activ, so LU.b has nothing to check")
    if nplus.is_empty():
        raise CheckError(f"{flat.cell.name}: no N+ Activ outside a well, so LU.b has nothing to check")

    result = Result("LU.b", LU_B_DISTANCE)
    pieces = convex_pieces(ties)
    far = beyond(nplus, pieces, flat.to_dbu(LU_B_DISTANCE))
    for area in nplus.overlapping(far).each():
        part = far & db.Region(area)
        if not part.is_empty():
            result.count += 1
            result.markers.append(("Activ", flat.box(part.bbox())))
    result.worst = largest_distance(flat, nplus, pieces)
    return result


# Wide-metal spacing

def line_key(edge):
    """The line through an edge, shared by every edge on it, and the position of each end along that line."""
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    offset = dx * edge.p1.y - dy * edge.p1.x
    norm = math.hypot(dx, dy)
    ends = sorted((point.x * dx + point.y * dy) / norm for point in (edge.p1, edge.p2))
    return (dx, dy, offset), ends


def index_edges(edges):
    lines = {}
    for edge in edges.each():
        if edge.is_degenerate():
            continue
        key, ends = line_key(edge)
        lines.setdefault(key, []).append(ends)
    return lines


def wide_run(edge, other, lines):
    """Length of edge lying on a wide line, projected onto the facing edge."""
    if edge.is_degenerate():
        return 0.0
    key, (start, end) = line_key(edge)
    length = sum(max(0.0, min(end, high) - max(start, low)) for low, high in lines.get(key, ()))
    if other.is_degenerate():
        return length
    cosine = abs(edge.dx() * other.dx() + edge.dy() * other.dy()) / (edge.length() * other.length())
    return length * cosine


def check_spacing(flat, rule):
    """Pairs of facing edges closer than the rule's space where at least one edge belongs to a wide line.

    Width is read as the local width: a line is wider than W where a W x W square fits through it with room to
    spare (opening by W/2), so a narrow tail on a wide plate is not wide. The parallel run is read as the length
    over which the wide part of one line faces the other, so a run that is partly along the narrow tail counts
    only over the wide part. Notches of one shape are checked like spaces between shapes. Facing is measured
    with projection metrics and with shielding, so a shape between two others hides the pair behind it.
    TopMetal2 inside IND is left out, as note 1 of section 5.25 says.
    """
    metal = flat(rule.layer)
    inductor = flat("IND") if rule.layer == "TopMetal2" else db.Region()

    half = flat.to_dbu(rule.width / 2)
    checked = metal - inductor
    wide = checked.sized(-half).sized(half) & checked
    lines = index_edges(metal.edges() & wide.edges())

    run = flat.to_dbu(rule.run)
    pairs = metal.space_check(flat.to_dbu(rule.window), False, db.Metrics.Projection, None, run + 1, None, True)

    result = Result(rule.name, rule.space)
    limit = flat.to_dbu(rule.space)
    for pair in pairs.each():
        if not inductor.is_empty() and not (inductor & db.Region(pair.bbox())).is_empty():
            continue
        if max(wide_run(pair.first, pair.second, lines), wide_run(pair.second, pair.first, lines)) <= run:
            continue
        space = pair.distance()
        result.worst = flat.to_um(space) if result.worst is None else min(result.worst, flat.to_um(space))
        if space < limit:
            result.count += 1
            result.markers.append((rule.layer, flat.box(pair.bbox())))
    return result


def check(layout, cell, groups=GROUPS):
    """Report of the chosen rule groups ("LU.b", "spacing") on the flattened cell."""
    unknown = set(groups) - set(GROUPS)
    if unknown:
        raise CheckError(f"unknown rule group {', '.join(sorted(unknown))}")
    flat = Flat(layout, cell)
    report = Report(cell.name)

    # Every satreg block holds NMOS devices and wiring, so a layout without N+ outside a well or without metal is
    # taken as a wrong file or layer map and reported as an error rather than as a pass.

    if "LU.b" in groups:
        report.results.append(check_latchup(flat))

    if "spacing" in groups:
        if all(flat(rule.layer).is_empty() for rule in WIDE_RULES):
            raise CheckError(f"{cell.name}: no shape on Metal1 to Metal5 or TopMetal2, so the spacing rules "
                             "have nothing to check")
        report.results += [check_spacing(flat, rule) for rule in WIDE_RULES]

    return report


# Printing

def describe(result):
    violations = f"{result.count} violation{'' if result.count == 1 else 's'}"
    if result.rule == "LU.b":
        figure = ("no substrate tie" if math.isinf(result.worst)
                  else f"largest N+ to tie distance {result.worst:.3f} um")
        return f"{result.rule:<7} {violations:<14} {figure} (at most {result.limit:g} um)"
    rule = next(rule for rule in WIDE_RULES if rule.name == result.rule)
    figure = (f"no space below {rule.window:g} um" if result.worst is None
              else f"smallest space {result.worst:.3f} um")
    return f"{result.rule:<7} {violations:<14} {figure} (at least {result.limit:g} um)"


def print_report(report, out=sys.stdout):
    for result in report.results:
        print(describe(result), file=out)
    for result in report.results:
        for layer, box in result.markers:
            number = "/".join(map(str, LAYERS[layer]))
            print(f"{result.rule} at {layer} {number} ({box.left:.3f}, {box.bottom:.3f}; "
                  f"{box.right:.3f}, {box.top:.3f}) um", file=out)
    total = sum(result.count for result in report.results)
    verdict = "PASS" if report.passed else f"FAIL, {total} violation{'' if total == 1 else 's'}"
    print(f"{report.cell}: {verdict}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-metal spacing rules on the flattened top cell of a GDS.",
        epilog="Exit status 0 when both rules hold, 1 on a violation, 2 when the check cannot run.")
    parser.add_argument("layout", help="GDS file, or a case file of rectangles (.txt)")
    parser.add_argument("--top", help="cell to check, by default the only top cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.layout, arguments.top)
        report = check(layout, cell)
    except CheckError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # noqa: BLE001
        print(f"rules: error: the check failed to run ({type(error).__name__}: {error})", file=sys.stderr)
        return 2

    print_report(report)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
