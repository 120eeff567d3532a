# Layers, kit PCells and drawing helpers shared by the satreg layout scripts

import os
import sys
import tempfile
from types import SimpleNamespace

import klayout.db as db

# drawing layers, named as in the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "IND": (27, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "PWell.block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 0),
}
PIN = 2
LABEL = 25

GRID = 0.005
WIRE = 0.3


def load_kit_pcells():
    klayout_dir = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    for path in (os.path.join(klayout_dir, "python"),
                 os.path.join(klayout_dir, "python", "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    # The kit's loader writes each preprocessed PCell module to
    # gettempdir()/<module>_pre.py and deletes it after import, so two builds
    # loading it at once delete each other's files.  Each load gets its own
    # directory.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="satreg_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved


def kit_cell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found; is SG13_dev loaded?")
    return cell


def place(cell, child, x, y, rotation=0, mirror=False):
    """Instance of child at (x, y), turned by rotation quarter turns; mirror flips it left to right first."""
    orientation = db.DTrans(rotation, False, x, y)
    if mirror:
        orientation = orientation * db.DTrans(db.DTrans.M90)
    cell.insert(db.DCellInstArray(child.cell_index(), orientation))


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    """Draws into one cell. Shapes given a net are also listed with it in `wiring`."""

    def __init__(self, cell, wiring=None):
        self.cell = cell
        self.layout = cell.layout()
        self.wiring = [] if wiring is None else wiring
        self.masters = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name, x1, y1, x2, y2, net=None):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(shape)
        if net is not None:
            self.wiring.append((name, shape, net))
        return shape

    def tag(self, name, shape, net):
        self.wiring.append((name, shape, net))

    def square(self, name, x, y, half, net=None):
        return self.box(name, x - half, y - half, x + half, y + half, net)

    # wire ends reach half a width past the points given, so vias there are enclosed
    def horizontal(self, name, x1, x2, y, net=None, width=WIRE):
        half = width / 2
        return self.box(name, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half, net)

    def vertical(self, name, x, y1, y2, net=None, width=WIRE):
        half = width / 2
        return self.box(name, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half, net)

    def via(self, lower, x, y, net=None, upper=None, pad=0.15, inner=0.19):
        """Via stack from Metal`lower` up to Metal`upper`, centred on (x, y).

        The end pads are pad wide each side of the centre and are left out when pad is None.
        """
        upper = lower + 1 if upper is None else upper
        for level in range(lower, upper):
            self.square(f"Via{level}", x, y, 0.095, net)
        for level in range(lower, upper + 1):
            # a pad inside a stack stands alone, so by default it gets the minimum metal area
            half = pad if level in (lower, upper) else inner
            if half is not None:
                self.square(f"Metal{level}", x, y, half, net)

    def cuts(self, name, x1, y1, x2, y2, size, space, margin=0.0):
        """Fill a box with square cuts, centred, keeping margin from its edges."""
        x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
        count_x = int((x2 - x1 + space) / (size + space) + 1e-6)
        count_y = int((y2 - y1 + space) / (size + space) + 1e-6)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no room for a cut on {name} in {x1},{y1},{x2},{y2}")
        start_x = snap(x1 + (x2 - x1 - count_x * size - (count_x - 1) * space) / 2)
        start_y = snap(y1 + (y2 - y1 - count_y * size - (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(name, x, y, x + size, y + size)

    def via_array(self, level, x1, y1, x2, y2):
        """Via`level` array over a box that both metals cover."""
        self.cuts(f"Via{level}", x1, y1, x2, y2, 0.19, 0.29, 0.06)

    def contacts(self, x1, y1, x2, y2, pitch=0.4):
        """A row or column of contacts, centred in the box."""
        size = 0.16
        along_x = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if along_x else (y2 - y1)
        count = max(1, int((length - size) / pitch) + 1)
        start = (length - size - (count - 1) * pitch) / 2
        for i in range(count):
            offset = start + i * pitch
            if along_x:
                x, y = x1 + offset, (y1 + y2 - size) / 2
            else:
                x, y = (x1 + x2 - size) / 2, y1 + offset
            self.box("Cont", x, y, x + size, y + size)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name, LABEL)).insert(db.DText(text, db.DTrans(x, y)))

    def pin(self, name, text, x1, y1, x2, y2):
        shape = self.box(name, x1, y1, x2, y2, text)
        self.cell.shapes(self.layer(name, PIN)).insert(shape)
        self.label(name, text, shape.center().x, shape.center().y)
        return shape

    # kit devices

    def master(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.masters:
            self.masters[key] = kit_cell(self.layout, name, params)
        return self.masters[key]

    def pcell(self, name, params, x, y, rotation=0):
        master = self.master(name, params)
        place(self.cell, master, x, y, rotation)
        return master

    def shapes_of(self, master, name, transform):
        boxes = []
        iterator = master.begin_shapes_rec(self.layer(name))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                boxes.append(shape.dbbox().transformed(iterator.dtrans()).transformed(transform))
            iterator.next()
        return boxes

    def mos(self, name, params, x, y, rotation=0):
        """Places a MOS PCell with the lower-left corner of its Activ at (x, y).

        The device keeps its Activ box, its S/D strips (Metal1) and its gates, in
        cell coordinates and in order along the channel.
        """
        master = self.master(name, params)
        turn = db.DTrans(rotation, False, 0, 0)
        body = max(self.shapes_of(master, "Activ", turn), key=lambda b: b.area())
        shift = db.DVector(x - body.left, y - body.bottom)
        self.pcell(name, params, shift.x, shift.y, rotation)
        along = (lambda b: b.center().x) if rotation % 2 == 0 else (lambda b: b.center().y)
        return SimpleNamespace(
            activ=body.moved(shift),
            strips=sorted((b.moved(shift) for b in self.shapes_of(master, "Metal1", turn)), key=along),
            gates=sorted((b.moved(shift) for b in self.shapes_of(master, "GatPoly", turn)), key=along),
        )

    def strip(self, device, index, net):
        self.tag("Metal1", device.strips[index], net)
        return device.strips[index]

    def strip_via(self, device, index, position, net, upper=2):
        """Via (or stack up to Metal`upper`) on S/D strip `index`, at `position` along the strip."""
        strip = self.strip(device, index, net)
        if strip.width() < strip.height():
            x, y = strip.center().x, position
        else:
            x, y = position, strip.center().y
        self.via(1, x, y, net, upper)
        return x, y

    def gate_bar(self, device, side, net):
        """Poly bar with contacts and Metal1 across the gate ends on one side; returns the Metal1."""
        gates = device.gates
        if side in ("top", "bottom"):
            x1, x2 = min(g.left for g in gates), max(g.right for g in gates)
            sign, edge = (1, device.activ.top) if side == "top" else (-1, device.activ.bottom)
            self.box("GatPoly", x1, edge + sign * 0.10, x2, edge + sign * 0.64)
            self.contacts(x1 + 0.07, edge + sign * 0.31, x2 - 0.07, edge + sign * 0.47)
            return self.box("Metal1", x1, edge + sign * 0.26, x2, edge + sign * 0.52, net)
        y1, y2 = min(g.bottom for g in gates), max(g.top for g in gates)
        sign, edge = (1, device.activ.right) if side == "right" else (-1, device.activ.left)
        self.box("GatPoly", edge + sign * 0.10, y1, edge + sign * 0.64, y2)
        self.contacts(edge + sign * 0.31, y1 + 0.07, edge + sign * 0.47, y2 - 0.07)
        return self.box("Metal1", edge + sign * 0.26, y1, edge + sign * 0.52, y2, net)

    def tie(self, x1, y1, x2, y2, net, substrate=True):
        """Substrate tie (with its pSD) or n-well tie, contacted along its length."""
        self.box("Activ", x1, y1, x2, y2)
        if substrate:
            self.box("pSD", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        return self.box("Metal1", x1, y1, x2, y2, net)
