# satreg_ref: Rs and the npn diode, drawn into the generator cell

import klayout.db as db

# The row holds R's two units as well, in its middle, so that R and Rs share a
# centroid. The bias block draws R's straps.
RESISTORS = ["dummy_left", "XRS7", "XRS6", "XRS5", "XR2", "XRS4", "XR1", "XRS3", "XRS2", "XRS1", "dummy_right"]
# pitch 4.9 so that neighbouring SalBlocks overlap
RESISTOR_X = {name: 11.0 + 4.9 * k for k, name in enumerate(RESISTORS)}
RESISTOR_Y = 3.3
RHIGH = {"w": "0.5u", "l": "50u", "b": 6}


def resistor_end(name, which):
    if which == "bottom":
        return RESISTOR_X[name] + 0.25, RESISTOR_Y - 0.28
    return RESISTOR_X[name] + 4.33, RESISTOR_Y + 51.51


def resistor_stub(pen, name, which, y, net, upper=None):
    x, y0 = resistor_end(name, which)
    pen.vertical("Metal1", x, y0, y, net)
    if upper:
        pen.via(1, x, y, net, upper)
    return x


def link(pen, first, second, which, net):
    (x1, y), (x2, _) = resistor_end(first, which), resistor_end(second, which)
    pen.horizontal("Metal1", x1, x2, y, net)


def draw_ref(pen, plan):
    """Draws the reference and returns the box over the npn that the thick oxide must leave open."""
    for name in RESISTORS:
        pen.pcell("rhigh", RHIGH, RESISTOR_X[name], RESISTOR_Y)

    # Every unit keeps the same orientation, so the series straps alternate
    # between the top and bottom ends. Straps that jump a unit go on Metal2.
    link(pen, "XRS1", "XRS2", "top", "rs1")
    link(pen, "XRS2", "XRS3", "bottom", "rs2")
    pen.horizontal("Metal2", resistor_stub(pen, "XRS3", "top", 55.7, "rs3", 2),
                   resistor_stub(pen, "XRS4", "top", 55.7, "rs3", 2), 55.7, "rs3")
    pen.horizontal("Metal2", resistor_stub(pen, "XRS4", "bottom", 1.6, "rs4", 2),
                   resistor_stub(pen, "XRS5", "bottom", 1.6, "rs4", 2), 1.6, "rs4")
    link(pen, "XRS5", "XRS6", "top", "rs5")
    link(pen, "XRS6", "XRS7", "bottom", "rs6")

    # dummies on VSS
    for name in ("dummy_left", "dummy_right"):
        resistor_stub(pen, name, "top", plan.tie_row + 0.2, "VSS")
        resistor_stub(pen, name, "bottom", 0.5, "VSS")

    # vref from XRS1 along the vref row to the port at the bottom edge
    vref_x = resistor_stub(pen, "XRS1", "bottom", plan.vref_row, "vref", 3)
    pen.horizontal("Metal3", vref_x, plan.vref_port, plan.vref_row, "vref")
    pen.box("Metal3", plan.vref_port - 0.3, 0.0, plan.vref_port + 0.3, plan.vref_row + 0.15, "vref")
    pen.pin("Metal3", "vref", plan.vref_port - 0.3, 0.0, plan.vref_port + 0.3, 0.6)

    # npn diode: collector joined to base beside the emitter, emitter to the ring on Metal2
    npn_x, npn_y = 5.0, 50.0
    pen.pcell("npn13G2", {"Nx": 1}, npn_x, npn_y)
    pen.box("Metal1", npn_x + 0.8, npn_y - 1.26, npn_x + 1.3, npn_y + 2.0, "base")
    pen.via(1, npn_x + 1.05, npn_y + 1.8, "base")
    base_x, base_y = resistor_end("XRS7", "top")
    pen.via(1, base_x, base_y, "base")
    pen.vertical("Metal2", npn_x + 1.05, npn_y + 1.8, base_y, "base")
    pen.horizontal("Metal2", npn_x + 1.05, base_x, base_y, "base")
    pen.box("Metal2", 0.35, npn_y - 0.15, npn_x - 0.5, npn_y + 0.15, "VSS")
    pen.via(1, 0.5, npn_y, "VSS")

    return db.DBox(npn_x - 3.7, npn_y - 3.7, npn_x + 3.7, npn_y + 4.1)
