# satreg_detect: the VDDL takeover detector, its own cell

from drawing import Pen
from satreg_bias import filter_resistor

NMOS, PMOS = "nmosHV", "pmosHV"
PAIR_UNIT = {"w": "2u", "l": "10u", "ng": 1}
MIRROR_UNIT = {"w": "1u", "l": "10u", "ng": 1}

DETECT_WIDTH = 45.5

# device rows, channels along y, on rails of ties below them
ROW_Y = 13.0
RAIL = (12.0, 12.4)
PAIR_X, PAIR_PITCH = 22.5, 3.0
MIRROR_X = 10.5
SINK_X = 2.94

# Metal2 rows
IDET_ROW = 10.6
VSS_ROW = 12.2
VG_ROW = 16.45
AVERAGE_ROW = 18.0
VSENSE_ROW = 21.0
SENSE_ROW = 24.3
MIRROR_ROW = 25.2

# vg comes up on Metal3 along the left edge
VG_TRACK = 1.5

# XRLP along the bottom, XCLP over the device rows
FILTER_AT = (40.0, 1.2)
CAP_AT = (19.0, 8.6)
CAP_PAD = (40.6, 12.0, 43.0, 18.0)

# via on the lower end of XRLP, which the core joins to the pass drain strap below
VDDL_TAP = (FILTER_AT[0] + 1.18, FILTER_AT[1] + 0.25)


def riser(pen, device, row, net, width=0.6):
    """Metal1 from the drain strip on top of a device up to a Metal2 row, with its via."""
    strip = device.strips[1]
    x = strip.center().x
    pen.strip(device, 1, net)
    pen.box("Metal1", x - width / 2, strip.bottom, x + width / 2, row + 0.15, net)
    pen.via(1, x, row, net, pad=None)
    return x


def tie_dummy(pen, device, bar, net):
    # every terminal of a dummy on the rail's net
    x1, x2 = min(device.activ.left, bar.left), max(device.activ.right, bar.right)
    pen.box("Metal1", x1, RAIL[0] + 0.1, x2, ROW_Y + 0.5, net)
    pen.box("Metal1", x1, device.strips[1].top - 0.41, x2, device.strips[1].top, net)


def draw_pair(pen):
    # comparison pair in one row: dummy, XD1A, XD2, XD1B, XD1C, dummy. Three units against
    # one cannot share a centroid in a row. XD2 in an inner place leaves the two sides 2/3
    # of a pitch apart, the least that a row allows.
    names = ["dummy_left", "XD1A", "XD2", "XD1B", "XD1C", "dummy_right"]
    units = {name: pen.mos(PMOS, PAIR_UNIT, PAIR_X + PAIR_PITCH * k, ROW_Y, 1) for k, name in enumerate(names)}
    left, right = units["dummy_left"].activ.left, units["dummy_right"].activ.right

    # well tie on idet, sources down onto it
    pen.tie(left - 0.2, RAIL[0], right + 0.5, RAIL[1], "idet", substrate=False)
    pen.box("NWell", left - 1.0, RAIL[0] - 0.7, right + 1.4, ROW_Y + 11.3)
    # one pSD over the row, so that no pSD.b gaps open between the units
    pen.box("pSD", left - 0.4, ROW_Y - 0.18, right + 1.2, ROW_Y + 10.86)

    bars = {}
    for name, device in units.items():
        gate = "idet" if name.startswith("dummy") else "VSENSE" if name == "XD2" else "vddl_avg"
        bars[name] = pen.gate_bar(device, "right", gate)
        strip = pen.strip(device, 0, "idet")
        pen.box("Metal1", strip.left, RAIL[0] + 0.1, strip.right, strip.top, "idet")
    for name in ("dummy_left", "dummy_right"):
        tie_dummy(pen, units[name], bars[name], "idet")

    # gates: vddl_avg and VSENSE on their own Metal2 rows
    for name in ("XD1A", "XD1B", "XD1C"):
        pen.via(1, bars[name].center().x, AVERAGE_ROW, "vddl_avg")
    average_left = bars["XD1A"].center().x
    pen.via(1, bars["XD2"].center().x, VSENSE_ROW, "VSENSE")
    pen.horizontal("Metal2", bars["XD2"].center().x, DETECT_WIDTH - 0.15, VSENSE_ROW, "VSENSE")

    # drains to sense and mirror
    sense = [riser(pen, units[name], SENSE_ROW, "sense") for name in ("XD1A", "XD1B", "XD1C")]
    mirror = riser(pen, units["XD2"], MIRROR_ROW, "mirror")
    return average_left, max(sense), mirror


def draw_mirror(pen):
    # XN2A, XN1, XN2B pitched at the poly end caps so that their gates form one plate
    dummy_left = pen.mos(NMOS, MIRROR_UNIT, MIRROR_X, ROW_Y, 1)
    units = [pen.mos(NMOS, MIRROR_UNIT, MIRROR_X + 2.1 + 1.36 * k, ROW_Y, 1) for k in range(3)]
    dummy_right = pen.mos(NMOS, MIRROR_UNIT, MIRROR_X + 6.5, ROW_Y, 1)
    tie_dummy(pen, dummy_left, pen.gate_bar(dummy_left, "left", "VSS"), "VSS")
    tie_dummy(pen, dummy_right, pen.gate_bar(dummy_right, "right", "VSS"), "VSS")
    for device in units:
        strip = pen.strip(device, 0, "VSS")
        pen.box("Metal1", strip.left, RAIL[0] + 0.1, strip.right, strip.top, "VSS")

    # XN2A is the diode: gate plate joined to its drain
    bar = pen.gate_bar(units[0], "left", "mirror")
    pen.box("Metal1", bar.left, units[0].strips[1].top - 0.41, units[0].activ.left + 0.4, units[0].strips[1].top,
            "mirror")
    mirror = [riser(pen, units[k], MIRROR_ROW, "mirror") for k in (0, 2)]
    riser(pen, units[1], SENSE_ROW, "sense")
    return min(mirror)


def draw_sink(pen):
    # XDM and XMS side by side, their gates one plate on sense, XDM the diode
    xdm = pen.mos(NMOS, {"w": "1u", "l": "2u", "ng": 1}, SINK_X, ROW_Y, 1)
    xms = pen.mos(NMOS, {"w": "5u", "l": "2u", "ng": 1}, SINK_X + 1.36, ROW_Y, 1)
    for device in (xdm, xms):
        strip = pen.strip(device, 0, "VSS")
        pen.box("Metal1", strip.left, RAIL[0] + 0.1, strip.right, strip.top, "VSS")
    bar = pen.gate_bar(xdm, "left", "sense")
    strip = pen.strip(xdm, 1, "sense")
    pen.box("Metal1", bar.left, strip.top - 0.41, strip.left + 0.56, strip.top, "sense")
    sense_x = bar.left + 0.28
    pen.box("Metal1", bar.left, strip.top - 0.41, bar.left + 0.56, SENSE_ROW + 0.15, "sense")
    pen.via(1, sense_x, SENSE_ROW, "sense", pad=None)

    # vg from the drain of XMS to the Metal3 track
    vg_x = riser(pen, xms, VG_ROW, "vg")
    pen.horizontal("Metal2", VG_TRACK, vg_x, VG_ROW, "vg")
    pen.via(2, VG_TRACK, VG_ROW, "vg")
    return sense_x


def draw_detect(layout):
    cell = layout.create_cell("satreg_detect")
    pen = Pen(cell)

    average_left, sense_right, pair_mirror = draw_pair(pen)
    mirror_left = draw_mirror(pen)
    sense_left = draw_sink(pen)
    pen.horizontal("Metal2", sense_left, sense_right, SENSE_ROW, "sense")
    pen.horizontal("Metal2", mirror_left, pair_mirror, MIRROR_ROW, "mirror")

    # substrate rail under the NMOS rows, out to the left edge
    pen.tie(1.0, RAIL[0], 20.0, RAIL[1], "VSS")
    pen.via(1, 1.2, VSS_ROW, "VSS")
    pen.horizontal("Metal2", 0.15, 1.2, VSS_ROW, "VSS")

    # idet from the left edge, under the rail, up onto the well tie
    idet_x = PAIR_X + 0.3
    pen.horizontal("Metal2", 0.15, idet_x, IDET_ROW, "idet")
    pen.vertical("Metal2", idet_x, IDET_ROW, VSS_ROW, "idet")
    pen.via(1, idet_x, VSS_ROW, "idet")

    pen.box("ThickGateOx", 1.8, 11.0, 41.2, 25.0)

    # XRLP: VDDL on its lower end, which the core joins to the pass drain strap below
    (vddl_x, vddl_y), (average_x, average_y) = filter_resistor(pen, *FILTER_AT)
    pen.horizontal("Metal1", vddl_x, VDDL_TAP[0], vddl_y, "VDDL")
    pen.via(1, *VDDL_TAP, "VDDL")

    # vddl_avg from the upper end to the gate row and to the top plate of XCLP
    stack_x = 41.8
    pen.horizontal("Metal1", average_x, stack_x, average_y, "vddl_avg")
    pen.via(1, stack_x, average_y, "vddl_avg")
    pen.vertical("Metal2", stack_x, average_y, AVERAGE_ROW, "vddl_avg")
    pen.horizontal("Metal2", average_left, stack_x, AVERAGE_ROW, "vddl_avg")
    pad_y = (CAP_PAD[1] + CAP_PAD[3]) / 2
    pen.via(2, stack_x, pad_y, "vddl_avg", 4)

    # XCLP: top plate out over the right edge to a pad, bottom plate down to the rail
    pen.pcell("cmim", {"w": "20u", "l": "20u"}, *CAP_AT)
    x1, y1, x2, y2 = CAP_PAD
    pen.box("TopMetal1", CAP_AT[0] + 19.0, y1, x2, y2, "vddl_avg")
    pen.box("Metal5", x1, y1, x2, y2, "vddl_avg")
    pen.box("Metal4", x1, y1, x2, y2, "vddl_avg")
    pen.cuts("TopVia1", x1 + 0.1, y1 + 0.42, x2 - 0.42, y2 - 0.42, 0.42, 0.42)
    pen.via_array(4, x1, y1, x2, y2)
    pen.box("Metal5", CAP_AT[0] - 1.2, VSS_ROW - 0.3, CAP_AT[0] - 0.5, VSS_ROW + 0.3, "VSS")
    pen.via(1, CAP_AT[0] - 0.9, VSS_ROW, "VSS", 5)

    # ports at the edges, for the core's straps
    pen.pin("Metal2", "idet", 0.0, IDET_ROW - 0.15, 0.6, IDET_ROW + 0.15)
    pen.pin("Metal2", "vss", 0.0, VSS_ROW - 0.15, 0.6, VSS_ROW + 0.15)
    pen.pin("Metal2", "vsense", DETECT_WIDTH - 0.6, VSENSE_ROW - 0.15, DETECT_WIDTH, VSENSE_ROW + 0.15)
    pen.pin("Metal2", "vddl", VDDL_TAP[0] - 0.15, VDDL_TAP[1] - 0.15, VDDL_TAP[0] + 0.15, VDDL_TAP[1] + 0.15)
    pen.label("Metal3", "vg", VG_TRACK, VG_ROW)
    return cell
