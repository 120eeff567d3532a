# satreg_bias: the delta-VGS generator and its copies of I0, drawn into the generator cell

from satreg_ref import resistor_stub

NMOS, PMOS = "nmosHV", "pmosHV"
UNIT = {"w": "10u", "l": "10u", "ng": 1}
CASCODE = {"w": "40u", "l": "0.5u", "ng": 4}
STACK = {"w": "1u", "l": "10u", "ng": 1}
SHIELD = {"w": "2u", "l": "4u", "ng": 1}
QUARTER = {"w": "2.5u", "l": "10u", "ng": 1}
FILTER_RHIGH = {"w": "0.5u", "l": "30u", "b": 11}

# x of the columns and of the M2 tracks that run along them
ARRAY_X, BIAS_X = 67.2, 78.6
RTOP_TRACK, M2D_TRACK, M1D_VIA, NBX_TRACK = 68.0, 75.9, 76.7, 84.9
NCAS_LINE, PCAS_LINE = 88.99, 101.69
XR_TRACK, ITAIL_TRACK, PGATE_TRACK, X1_TRACK = 96.5, 100.5, 94.1, 95.83
# rows of the horizontal M3 runs
RTOP_ROW, NCAS_ROW = 56.4, 23.4
# xr drops from Metal4 to Metal3 here, under the core's vg strap
XR_HOP = (41.6, 43.0)


# idet leaves the generator's right edge on this Metal2 row
IDET_ROW = 65.9

# XCFF's low-pass sits above the ring: XRFF turned on its side, XCFL over it
FILTER_X, FILTER_Y = 52.0, 74.0


def filter_resistor(pen, x, y):
    """About 1 MOhm of rhigh on its side, both ends on its right; returns the lower and the upper end."""
    pen.pcell("rhigh", FILTER_RHIGH, x, y, rotation=1)
    return (x + 0.28, y + 0.25), (x + 0.32, y + 7.73)


def draw_filter(pen, plan):
    # XRFF: VDDH below, cff above
    (_, vddh_end), (_, cff_end) = filter_resistor(pen, FILTER_X, FILTER_Y)

    # VDDH up from the well tie row on Metal2, over the ring
    pen.horizontal("Metal1", FILTER_X + 0.28, 54.0, vddh_end, "VDDH")
    pen.via(1, 54.0, vddh_end, "VDDH")
    pen.vertical("Metal2", 54.0, plan.ntap_row + 0.2, vddh_end, "VDDH")
    pen.via(1, 54.0, plan.ntap_row + 0.2, "VDDH")

    # XCFL: bottom plate on the ring, so it shields XRFF from cff
    pen.pcell("cmim", {"w": "33u", "l": "10u"}, 19.5, FILTER_Y - 0.1)
    pen.box("Metal5", 24.5, 72.0, 25.5, FILTER_Y - 0.6, "VSS")
    pen.via(1, 25.0, 72.12, "VSS", 5)

    # cff from XRFF beside the plate, up to XCFL's top plate
    pen.horizontal("Metal1", FILTER_X + 0.32, 54.6, cff_end, "cff")
    pen.via(1, 54.6, cff_end, "cff", 5)
    pen.box("Metal5", 54.3, cff_end - 0.45, 55.8, cff_end + 0.45, "cff")
    pen.box("TopVia1", 55.1, cff_end - 0.21, 55.52, cff_end + 0.21, "cff")
    pen.box("TopMetal1", 52.0, cff_end - 0.85, 55.94, cff_end + 0.85, "cff")


def draw_bias(pen, plan):
    tie_left, tie_right = plan.tie_left, plan.tie_right
    ntap_x, ntap_row = plan.ntap_x, plan.ntap_row
    column_x, ngate_line, ngate_row = plan.column_x, plan.ngate_line, plan.ngate_row

    # R in the reference's resistor row
    pen.horizontal("Metal2", resistor_stub(pen, "XR1", "bottom", 2.2, "r1", 2),
                   resistor_stub(pen, "XR2", "bottom", 2.2, "r1", 2), 2.2, "r1")
    rtop_x = resistor_stub(pen, "XR1", "top", RTOP_ROW, "rtop", 3)
    resistor_stub(pen, "XR2", "top", plan.tie_row + 0.2, "VSS")

    # core array: dummy, M2A, M1, M2B, dummy, one above the other
    core = {}
    for k, name in enumerate(["dummy_bottom", "XM2A", "XM1", "XM2B", "dummy_top"]):
        core[name] = pen.mos(NMOS, UNIT, ARRAY_X, 1.3 + 11.18 * k, 1)
    for name in ("dummy_bottom", "dummy_top"):
        device = core[name]
        bar = pen.gate_bar(device, "left", "VSS")
        pen.box("Metal1", tie_left + 0.4, device.strips[0].bottom, bar.right, device.strips[1].top, "VSS")
        for index in (0, 1):
            strip = pen.strip(device, index, "VSS")
            pen.box("Metal1", tie_left + 0.4, strip.bottom, strip.left, strip.top, "VSS")
    m2a, m1, m2b = core["XM2A"], core["XM1"], core["XM2B"]
    for device in (m2a, m1, m2b):
        pen.gate_bar(device, "right", "ngate")
    pen.box("Metal1", ngate_line - 0.13, m2a.gates[0].bottom, ngate_line + 0.13, m2b.gates[0].top, "ngate")
    strip = pen.strip(m1, 1, "VSS")
    pen.box("Metal1", tie_left + 0.4, strip.bottom, strip.left, strip.top, "VSS")

    # rtop on the outer strips of M2A and M2B, m2d on the inner ones
    pen.strip_via(m2a, 0, RTOP_TRACK, "rtop")
    pen.strip_via(m2b, 1, RTOP_TRACK, "rtop")
    pen.vertical("Metal2", RTOP_TRACK, m2a.strips[0].center().y, RTOP_ROW, "rtop")
    pen.via(2, RTOP_TRACK, RTOP_ROW, "rtop")
    pen.horizontal("Metal3", rtop_x, RTOP_TRACK, RTOP_ROW, "rtop")

    # cascodes MC1 and MC2 beside M1, with the diode stack and the small bias devices
    xnbb = pen.mos(NMOS, {"w": "20u", "l": "10u", "ng": 2}, BIAS_X, 1.3, 1)
    xmc1 = pen.mos(NMOS, {"w": "10u", "l": "2u", "ng": 1}, BIAS_X, 24.0, 1)
    xmc2 = pen.mos(NMOS, {"w": "10u", "l": "2u", "ng": 1}, BIAS_X, 27.3, 1)
    xnb = pen.mos(NMOS, {"w": "14u", "l": "10u", "ng": 2}, BIAS_X, 31.0, 1)
    xns2 = pen.mos(NMOS, {"w": "4u", "l": "0.5u", "ng": 1}, 87.2, 32.5)
    xmsink = pen.mos(NMOS, {"w": "1.1u", "l": "10u", "ng": 1}, 87.2, 39.0, 1)

    # m2d and m1d
    pen.strip_via(m2a, 1, M2D_TRACK, "m2d")
    pen.strip_via(m2b, 0, M2D_TRACK, "m2d")
    pen.vertical("Metal2", M2D_TRACK, m2a.strips[1].center().y, m2b.strips[0].center().y, "m2d")
    _, mc2_source = pen.strip_via(xmc2, 0, 79.3, "m2d")
    pen.horizontal("Metal2", M2D_TRACK, 79.3, mc2_source, "m2d")
    _, m1_drain = pen.strip_via(m1, 0, M1D_VIA, "m1d")
    _, mc1_source = pen.strip_via(xmc1, 0, 79.3, "m1d")
    pen.box("Metal2", M1D_VIA - 0.15, m1_drain - 0.15, 79.45, mc1_source + 0.15, "m1d")

    # ngate: gate line of the array and drain of MC1, up to the ngate row and on to XMSINK
    strip = pen.strip(xmc1, 1, "ngate")
    pen.box("Metal1", ngate_line - 0.13, strip.bottom, strip.left, strip.top, "ngate")
    pen.via(1, ngate_line, ngate_row, "ngate", 3)
    sink_bar = pen.gate_bar(xmsink, "left", "ngate")
    pen.via(1, sink_bar.center().x, ngate_row, "ngate", 3)

    # nbx and ncas diodes
    nbx_bar = pen.gate_bar(xnbb, "right", "nbx")
    strip = pen.strip(xnbb, 1, "nbx")
    pen.box("Metal1", strip.right, strip.bottom, nbx_bar.left, strip.top, "nbx")
    for device, index in ((xnbb, 1), (xnb, 0), (xnb, 2)):
        pen.strip_via(device, index, NBX_TRACK, "nbx")
    pen.vertical("Metal2", NBX_TRACK, xnbb.strips[1].center().y, xnb.strips[2].center().y, "nbx")
    ncas_bar = pen.gate_bar(xnb, "right", "ncas")
    strip = pen.strip(xnb, 1, "ncas")
    pen.box("Metal1", strip.right, strip.bottom, ncas_bar.left, strip.top, "ncas")
    pen.gate_bar(xmc1, "right", "ncas")
    cascode_bar = pen.gate_bar(xmc2, "right", "ncas")
    pen.box("Metal1", NCAS_LINE - 0.13, NCAS_ROW - 0.15, NCAS_LINE + 0.13, cascode_bar.top, "ncas")
    pen.via(1, ncas_bar.center().x, 31.5, "ncas")
    pen.via(1, NCAS_LINE, 29.5, "ncas")
    pen.horizontal("Metal2", ncas_bar.center().x, NCAS_LINE, 31.5, "ncas")
    pen.vertical("Metal2", NCAS_LINE, 29.5, 31.5, "ncas")
    pen.via(1, NCAS_LINE, NCAS_ROW, "ncas", 3)

    # substrate side of XNBB and XMSINK
    strip = pen.strip(xnbb, 0, "VSS")
    pen.box("Metal1", 79.85, 0.5, 80.15, strip.top, "VSS")
    _, y = pen.strip_via(xnbb, 2, 88.3, "VSS")
    pen.via(1, tie_right + 0.2, y, "VSS")
    pen.horizontal("Metal2", 88.3, tie_right + 0.2, y, "VSS")
    strip = pen.strip(xmsink, 0, "VSS")
    pen.box("Metal1", strip.right, strip.bottom, tie_right, strip.top, "VSS")

    # m2s from MC2 up to the shield XNS2
    strip = pen.strip(xns2, 0, "m2s")
    pen.box("Metal1", strip.left, pen.strip(xmc2, 1, "m2s").bottom, strip.right, strip.bottom + 0.1, "m2s")

    # mirror row on the VDDH well, every source on the left and up to the well tie
    mirror = {}
    x = 2.2
    for name, params in [("XPSU", {"w": "40u", "l": "10u", "ng": 4}), ("XPLIM", QUARTER),
                         ("XPREF", UNIT), ("XP1", UNIT), ("XP2", UNIT), ("XPTAIL", UNIT)]:
        mirror[name] = pen.mos(PMOS, params, x, 59.4)
        x = mirror[name].activ.right + 0.8
    bars = [pen.gate_bar(device, "bottom", "pgate") for device in mirror.values()]
    pen.box("Metal1", bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top, "pgate")
    pgate_y = bars[0].center().y

    # XPDET over XPLIM at the poly end caps, so that its gate joins XPLIM's; XPLIM's
    # source strap up to the well tie passes over XPDET's source
    xplim = mirror["XPLIM"]
    xpdet = pen.mos(PMOS, QUARTER, xplim.activ.left, xplim.activ.top + 0.36)
    pen.strip(xpdet, 0, "VDDH")

    # VDDH guard in poly and Metal1 between the gate line and the tie row. The gate
    # line sits on the well edge, and without the guard about 7 fF of its fringe
    # lands on VSS, holds pgate back on a VDDH edge and lifts every copy of I0.
    pen.box("GatPoly", 2.0, 58.12, 90.3, 58.58)
    pen.contacts(2.1, 58.27, 90.2, 58.43)
    pen.box("Metal1", 2.0, 58.13, ntap_x + 0.4, 58.65, "VDDH")

    for device in mirror.values():
        for index in range(0, len(device.strips), 2):
            strip = pen.strip(device, index, "VDDH")
            pen.box("Metal1", strip.left, strip.top - 0.1, strip.right, ntap_row + 0.1, "VDDH")

    # isu off the XPSU drains, on the start-up's isu row
    for index in (1, 3):
        pen.strip_via(mirror["XPSU"], index, plan.isu_row, "isu", 3)

    # cascode column on the same well, gates joined by one Metal1 line
    cascode = {}
    for k, name in enumerate(["XPCREF", "XPCTAIL", "XPC2", "XPC1"]):
        cascode[name] = pen.mos(PMOS, CASCODE, column_x, 53.58 - 4.42 * k, 1)
        pen.gate_bar(cascode[name], "right", "pcas")
    pcas_bottom = cascode["XPC1"].gates[0].bottom
    pen.box("Metal1", PCAS_LINE - 0.13, pcas_bottom, PCAS_LINE + 0.13, cascode["XPCREF"].gates[-1].top, "pcas")
    # one pSD over the column, to avoid pSD notches between the cascodes
    pen.box("pSD", column_x - 0.4, 40.14, column_x + 10.4, 57.58)

    # mirror drains over the row on Metal3, then down the column on Metal2 to the cascode sources
    sources = [("pr", "XPREF", 61.1, 92.3, "XPCREF"), ("p1", "XP1", 61.7, 94.7, "XPC1"),
               ("p2", "XP2", 62.3, 92.9, "XPC2"), ("pt", "XPTAIL", 62.9, 93.5, "XPCTAIL")]
    for net, drain, row, track, device in sources:
        drain_x, _ = pen.strip_via(mirror[drain], 1, row, net, 3)
        pen.horizontal("Metal3", drain_x, track, row, net)
        pen.via(2, track, row, net)
        lowest = min(pen.strip_via(cascode[device], index, track, net)[1] for index in (0, 2, 4))
        pen.vertical("Metal2", track, lowest, row, net)
    for net, track, device in [("xr", XR_TRACK, "XPCREF"), ("itail", ITAIL_TRACK, "XPCTAIL"),
                               ("pgate", PGATE_TRACK, "XPC2"), ("x1", X1_TRACK, "XPC1")]:
        for index in (1, 3):
            pen.strip_via(cascode[device], index, track, net)
    itail_low, itail_y = (cascode["XPCTAIL"].strips[index].center().y for index in (1, 3))
    pen.vertical("Metal2", ITAIL_TRACK, itail_low, itail_y, "itail")
    pen.via(2, ITAIL_TRACK, itail_y, "itail")
    pen.horizontal("Metal3", ITAIL_TRACK, plan.width - 0.15, itail_y, "itail")

    # pgate: XPC2 drains up to the mirror gate line and down to the drain of XNS2
    pen.via(1, PGATE_TRACK, pgate_y, "pgate")
    pen.vertical("Metal2", PGATE_TRACK, 33.0, pgate_y, "pgate")
    pen.via(2, PGATE_TRACK, 33.0, "pgate")
    drain_x, _ = pen.strip_via(xns2, 1, 33.0, "pgate", 3)
    pen.horizontal("Metal3", drain_x, PGATE_TRACK, 33.0, "pgate")

    # p2 also drives the gate of XNS2
    shield_bar = pen.gate_bar(xns2, "top", "p2")
    shield_x, shield_y = shield_bar.center().x, shield_bar.center().y
    pen.via(1, shield_x, shield_y, "p2", 3)
    pen.horizontal("Metal3", shield_x, 92.9, shield_y, "p2")
    pen.via(2, 92.9, shield_y, "p2")
    pen.vertical("Metal2", 92.9, shield_y, cascode["XPC2"].strips[0].center().y, "p2")

    # shield XPS1 below the cascodes, its drain on the start-up's ngate column
    xps1 = pen.mos(PMOS, SHIELD, column_x, 36.5)
    _, x1_y = pen.strip_via(xps1, 1, 37.5, "x1")
    pen.vertical("Metal2", X1_TRACK, x1_y, cascode["XPC1"].strips[3].center().y, "x1")
    bar = pen.gate_bar(xps1, "top", "VSS")
    pen.box("Metal1", tie_right, bar.bottom, bar.left, bar.top, "VSS")
    pen.strip_via(xps1, 0, x1_y, "ngate")

    # The 16 stack devices share one gate net, so their poly is allowed to merge
    # into one plate: the stripes are pitched exactly at the poly end caps.
    stack = [pen.mos(PMOS, STACK, column_x, 11.6 + 1.36 * k) for k in range(16)]

    # XPBC1..8 in stripes 0..7 and XPB1..8 in stripes 8..15, each chain a serpentine
    nodes = [f"pc{k}" for k in range(1, 8)] + ["ncas"] + [f"pb{k}" for k in range(1, 8)] + ["pcas"]
    for k, device in enumerate(stack):
        source = "VDDH" if k % 8 == 0 else nodes[k - 1]
        drain = nodes[k]
        right, left = (source, drain) if k % 2 == 0 else (drain, source)
        pen.strip(device, 0, left)
        pen.strip(device, 1, right)
        side = 0 if k % 2 == 0 else 1
        if k % 8 != 7:
            upper = stack[k + 1].strips[side]
            pen.box("Metal1", upper.left, device.strips[side].bottom, upper.right, upper.top, drain)
        if source == "VDDH":
            strip = device.strips[1]
            pen.box("Metal1", strip.left, strip.bottom, ntap_x + 0.1, strip.top, "VDDH")
    stack_bar = pen.gate_bar(stack[15], "top", "pcas")
    strip = stack[15].strips[1]
    pen.box("Metal1", stack_bar.left, stack_bar.bottom, strip.right, stack_bar.top, "pcas")
    pen.box("Metal1", strip.left, strip.top - 0.1, strip.right, stack_bar.top, "pcas")
    pen.via(1, PCAS_LINE, stack_bar.center().y, "pcas")
    pen.via(1, PCAS_LINE, pcas_bottom + 0.14, "pcas")
    pen.vertical("Metal2", PCAS_LINE, stack_bar.center().y, pcas_bottom + 0.14, "pcas")
    strip = stack[7].strips[1]
    pen.via(1, strip.center().x, strip.center().y, "ncas", 3)
    pen.vertical("Metal3", strip.center().x, strip.center().y, NCAS_ROW, "ncas")
    pen.horizontal("Metal3", NCAS_LINE, strip.center().x, NCAS_ROW, "ncas")

    # pcas from the sink XMSINK to the cascode gate line
    sink_x, pcas_y = pen.strip_via(xmsink, 1, 87.75, "pcas", 3)
    pen.horizontal("Metal3", sink_x, PCAS_LINE, pcas_y, "pcas")
    pen.via(1, PCAS_LINE, pcas_y, "pcas", 3)

    # iref shield XPSREF in its own well on xr, its drain (iref) on the vref row up to the vref port
    xpsref = pen.mos(PMOS, SHIELD, 92.0, 4.0)
    bar = pen.gate_bar(xpsref, "bottom", "VSS")
    pen.box("Metal1", 93.85, 0.5, 94.15, bar.top, "VSS")
    strip = pen.strip(xpsref, 1, "xr")
    pen.box("Metal1", strip.left, xpsref.activ.bottom, 97.3, xpsref.activ.top, "xr")

    # xr runs down on Metal4 under the VSS plate of Cout. On Metal2 it would pass
    # over the pcas plate of the stack and beside isu, which both follow VDDH, and
    # every VDDH edge would push charge into iref.
    xr_low, xr_high = (cascode["XPCREF"].strips[index].center().y for index in (1, 3))
    pen.vertical("Metal2", XR_TRACK, xr_low, xr_high, "xr")
    pen.via(2, XR_TRACK, xr_low, "xr", 4)
    pen.vertical("Metal4", XR_TRACK, XR_HOP[1], xr_low, "xr")
    pen.via(3, XR_TRACK, XR_HOP[1], "xr")
    pen.vertical("Metal3", XR_TRACK, XR_HOP[0], XR_HOP[1], "xr")
    pen.via(3, XR_TRACK, XR_HOP[0], "xr")
    pen.vertical("Metal4", XR_TRACK, 5.5, XR_HOP[0], "xr")
    pen.via(1, XR_TRACK, 5.5, "xr", 4)

    drain_x, _ = pen.strip_via(xpsref, 0, 4.5, "vref")
    pen.vertical("Metal2", drain_x, plan.vref_row, 4.5, "vref")
    pen.via(2, drain_x, plan.vref_row, "vref")
    pen.horizontal("Metal3", plan.vref_port, drain_x, plan.vref_row, "vref")

    # ilim straight up to the top edge
    ilim_x, _ = pen.strip_via(mirror["XPLIM"], 1, 61.5, "ilim", 3)
    pen.box("Metal3", ilim_x - 0.3, 61.35, ilim_x + 0.3, plan.height, "ilim")

    # idet along its own row to the right edge, clear of the drain rows of the mirror
    idet_x, idet_y = pen.strip_via(xpdet, 1, xpdet.activ.top - 0.3, "idet")
    pen.vertical("Metal2", idet_x, idet_y, IDET_ROW, "idet")
    pen.horizontal("Metal2", idet_x, plan.width - 0.15, IDET_ROW, "idet")

    # wells and their ties
    pen.box("NWell", 1.58, 58.6, ntap_x + 1.02, 71.3)
    pen.box("NWell", column_x - 0.7, 10.98, ntap_x + 1.02, 58.6)
    pen.tie(2.2, ntap_row, ntap_x + 0.4, ntap_row + 0.4, "VDDH", substrate=False)
    pen.tie(ntap_x, 11.6, ntap_x + 0.4, ntap_row, "VDDH", substrate=False)
    pen.box("NWell", 91.2, 2.6, 98.3, 7.4)
    pen.tie(97.1, 4.0, 97.5, 6.0, "xr", substrate=False)

    # XCFF over the mirror row: bottom plate (rtop) to the rtop row below, top plate (cff) up to XCFL
    pen.pcell("cmim", {"w": "7u", "l": "7u"}, 47.0, 61.6)
    pen.via(4, 46.7, 61.3, "rtop")
    pen.vertical("Metal4", 46.7, RTOP_ROW, 61.3, "rtop")
    pen.via(3, 46.7, RTOP_ROW, "rtop")
    pen.box("TopMetal1", 49.08, 68.0, 50.72, FILTER_Y + 1.0, "cff")

    draw_filter(pen, plan)

    # ports
    for x in (79.4, 80.0, 80.6):
        pen.via(1, x, ntap_row + 0.2, "VDDH", 3)
    pen.pin("Metal3", "VDDH", 79.25, ntap_row + 0.05, 80.75, plan.height)
    pen.pin("Metal3", "itail", plan.width - 0.6, itail_y - 0.3, plan.width, itail_y + 0.3)
    pen.pin("Metal3", "ilim", ilim_x - 0.3, plan.height - 0.6, ilim_x + 0.3, plan.height)
    pen.pin("Metal2", "idet", plan.width - 0.6, IDET_ROW - 0.15, plan.width, IDET_ROW + 0.15)
