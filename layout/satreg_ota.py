# satreg_ota: current-mirror OTA with a PMOS input pair, its own cell

from drawing import Pen, place

# PCell geometry of an HV MOS with ng=1, channel along x
LENGTH = 10.0
DEVICE = LENGTH + 0.68
PITCH = LENGTH + 0.38
STUB = (0.07, 0.23)
POLY = (0.34, LENGTH + 0.34)

# cell outline and floorplan
ROW_X = 1.0
GAP = 0.6
ROW_WIDTH = 3 * DEVICE + PITCH + 2 * GAP
OTA_WIDTH = ROW_WIDTH + 2 * ROW_X
OTA_HEIGHT = 35.6
PAIR_X = ROW_X + DEVICE + GAP
CHAIN_X = ROW_X + (ROW_WIDTH - 4 * PITCH - 0.3) / 2
TRACKS = {
    "out": 1.5,
    "inp": 2.3,
    "sink_gate": 3.9,
    "leg_gate": 4.7,
    "cascode": 5.5,
    "pmos_gate": 42.6,
    "itail": 43.4,
    "inn": 44.2,
}


def to_track(pen, net, x, y):
    # Metal2 from a via1 at (x, y) to the net's Metal3 track
    track = TRACKS[net]
    pen.via(1, x, y, pad=None)
    pen.horizontal("Metal2", x, track, y)
    pen.via(2, track, y, pad=None)


def contact_row(pen, x0, x1, y, pitch=0.5):
    # centred row of contacts between x0 and x1, bottom edge at y
    pen.contacts(x0, y, x1, y + 0.16, pitch)


def chain(pen, device, x, y, count):
    # devices in series, each end contact shared with the next
    for index in range(count):
        place(pen.cell, device, x + index * PITCH, y)
    return [x + index * PITCH for index in range(count + 1)]


def gate_contacts(pen, x, y_poly0, y_poly1, y_cont):
    # poly from the gate edge to a contact row, one gate at x
    pen.box("GatPoly", x + POLY[0], y_poly0, x + POLY[1], y_poly1)
    contact_row(pen, x + POLY[0] + 0.3, x + POLY[1] - 0.3, y_cont, pitch=1.0)


def substrate_tie(pen, x0, x1, y):
    # Activ 0.4 um tall
    pen.box("Activ", x0, y, x1, y + 0.4)
    pen.box("pSD", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.5)
    contact_row(pen, x0 + 0.1, x1 - 0.1, y + 0.12)
    pen.box("Metal1", x0, y + 0.07, x1, y + 0.33)


def well_tie(pen, x0, x1, y):
    # Activ 0.4 um tall
    pen.box("Activ", x0, y, x1, y + 0.4)
    contact_row(pen, x0 + 0.1, x1 - 0.1, y + 0.12)
    pen.box("Metal1", x0, y + 0.07, x1, y + 0.33)


def draw_mirrors(pen, nmos, y0):
    # NMOS mirror group: dummy, XM3, XM4, XM5, XM6, dummy, ties at both ends
    x = CHAIN_X
    right = x + 4 * PITCH + 0.3
    substrate_tie(pen, ROW_X, ROW_X + ROW_WIDTH, y0)
    rows = {
        "dummy_low": y0 + 1.0,
        "XM3": y0 + 2.8,
        "XM4": y0 + 4.42,
        "XM5": y0 + 6.22,
        "XM6": y0 + 7.84,
        "dummy_high": y0 + 9.64,
    }
    for row_y in rows.values():
        ends = chain(pen, nmos, x, row_y, 4)
    top_tie = rows["dummy_high"] + 1.6
    substrate_tie(pen, ROW_X, ROW_X + ROW_WIDTH, top_tie)

    # dummies, every terminal on VSS
    for row_y, tie_y, side in ((rows["dummy_low"], y0, -1), (rows["dummy_high"], top_tie, 1)):
        if side < 0:
            poly = (row_y - 0.46, row_y)
            bar = (row_y - 0.44, row_y - 0.18)
            stub = (tie_y + 0.07, row_y + 1.0)
        else:
            poly = (row_y + 1.0, row_y + 1.46)
            bar = (row_y + 1.18, row_y + 1.44)
            stub = (row_y, tie_y + 0.33)
        for device_x in ends[:-1]:
            gate_contacts(pen, device_x, poly[0], poly[1], bar[0] + 0.05)
        pen.box("Metal1", x + 0.07, bar[0], right - 0.07, bar[1])
        for end_x in ends:
            pen.box("Metal1", end_x + STUB[0], stub[0], end_x + STUB[1], stub[1])

    # gate straps shared by each mirror pair, diode tap at the left end
    # The straps stop 0.22 um short of the VSS column on the right.
    for low, high in (("XM3", "XM4"), ("XM5", "XM6")):
        row_y = rows[low]
        for device_x in ends[:-1]:
            gate_contacts(pen, device_x, row_y + 1.0, rows[high], row_y + 1.23)
        pen.box("Metal1", x + STUB[0], row_y + 1.18, right - 0.52, row_y + 1.44)
        pen.box("Metal1", x + STUB[0], row_y, x + STUB[1], row_y + 1.18)

    # drains out to the tracks, sources on the VSS column
    for name, net in (("XM3", "sink_gate"), ("XM4", "out"), ("XM5", "leg_gate"), ("XM6", "cascode")):
        row_y = rows[name]
        pen.box("Metal1", x, row_y, x + 0.3, row_y + 1.0)
        to_track(pen, net, x + 0.15, row_y + 0.5)
    pen.box("Metal1", right - 0.3, y0 + 0.07, right, top_tie + 0.33)
    return rows, top_tie


def draw_cascode(pen, nmos_cascode, y):
    # XM7, gate contacted on top and tied up to the itail well tie
    x = CHAIN_X
    place(pen.cell, nmos_cascode, x, y)
    gate_contacts(pen, x, y + 2.0, y + 2.46, y + 2.23)
    pen.box("Metal1", x + 0.7, y + 2.18, x + 10.1, y + 2.44)
    pen.box("Metal1", x, y, x + 0.3, y + 2.0)
    pen.box("Metal1", x + PITCH, y, x + PITCH + 0.3, y + 2.0)
    to_track(pen, "cascode", x + 0.15, y + 1.0)
    to_track(pen, "pmos_gate", x + PITCH + 0.15, y + 1.0)
    return x + 0.7


def draw_pair(pen, pmos_half, well_y, link_x):
    # input pair on the itail well: 2x2 common centroid of half devices, dummies at the row ends
    #   row 2:  dummy  XM2  XM1  dummy
    #   row 1:  dummy  XM1  XM2  dummy
    left = ROW_X
    right = ROW_X + ROW_WIDTH
    pair = PAIR_X
    dummy_right = pair + PITCH + DEVICE + GAP
    row1 = well_y + 2.5
    row2 = row1 + 5.7
    top = row2 + 5.0
    for row_y in (row1, row2):
        place(pen.cell, pmos_half, left, row_y)
        chain(pen, pmos_half, pair, row_y, 2)
        place(pen.cell, pmos_half, dummy_right, row_y)
    # One pSD over both rows, because the PCells' own pSD leave gaps under 0.31 um
    # (pSD.b) between the dummies and the pair.
    pen.box("pSD", left - 0.18, row1 - 0.4, right + 0.18, top + 0.4)

    # well ties under the pair and over its top row
    tie_y = well_y + 0.62
    well_tie(pen, left, right, tie_y)
    well_tie(pen, left, right, top + 0.57)
    pen.box("Metal1", link_x, tie_y - 1.1, link_x + 0.3, tie_y + 0.33)

    # itail: row ends, centre line between the rows, dummy gates on it
    pen.box("Metal1", left, tie_y + 0.07, left + 0.3, top + 0.9)
    pen.box("Metal1", right - 0.3, tie_y + 0.07, right, top + 0.9)
    pen.box("Metal1", left, row1 + 5.2, right, row1 + 5.5)
    for dummy_x in (left, dummy_right):
        gate_contacts(pen, dummy_x, row1 + 5.0, row2, row1 + 5.27)
        for end_x in (dummy_x, dummy_x + PITCH):
            pen.box("Metal1", end_x + STUB[0], row1 + 5.0, end_x + STUB[1], row2)
    source_x = pair + PITCH
    pen.box("Metal1", source_x + STUB[0], row1 + 5.0, source_x + STUB[1], row2)
    pen.via(1, TRACKS["itail"], row1 + 5.35, upper=3, pad=None)

    # gates: row 1 from below, row 2 from above
    for gate_x in (pair, pair + PITCH):
        for row_y in (row1, row2):
            if row_y == row1:
                gate_contacts(pen, gate_x, row_y - 0.46, row_y, row_y - 0.39)
                bar = row_y - 0.31
            else:
                gate_contacts(pen, gate_x, row_y + 5.0, row_y + 5.46, row_y + 5.23)
                bar = row_y + 5.31
            pen.box("Metal1", gate_x + 0.44, bar - 0.13, gate_x + 10.24, bar + 0.13)
    to_track(pen, "inp", pair + 0.72, row1 - 0.31)
    to_track(pen, "inn", pair + PITCH + 9.95, row1 - 0.31)
    pen.via(1, pair + PITCH + 0.72, row2 + 5.31, upper=3, pad=None)
    pen.horizontal("Metal3", TRACKS["inp"], pair + PITCH + 0.72, row2 + 5.31)
    inn_x = pair + 9.9
    pen.via(1, inn_x, row2 + 5.31, pad=None)
    pen.vertical("Metal2", inn_x, row2 + 5.31, row2 + 5.91)
    pen.horizontal("Metal2", inn_x, TRACKS["inn"], row2 + 5.91)
    pen.via(2, TRACKS["inn"], row2 + 5.91, pad=None)

    # drains: inner ends of each row, crossed over in Metal2
    for row_y, near, far in ((row1, "sink_gate", "leg_gate"), (row2, "leg_gate", "sink_gate")):
        for drain_x in (pair, pair + 2 * PITCH):
            pen.box("Metal1", drain_x, row_y, drain_x + 0.3, row_y + 5.0)
        to_track(pen, near, pair + 0.15, row_y + 1.5)
        to_track(pen, far, pair + 2 * PITCH + 0.15, row_y + 3.5)
    return {"row1": row1, "row2": row2, "well_top": top + 1.59}


def draw_load(pen, pmos_load, well_y):
    # output mirror on the VDDH well: out, XM9_1, XM9_2, vddh, XM8_2, XM8_1, pmos_gate
    x = CHAIN_X
    row_y = well_y + 0.62
    ends = chain(pen, pmos_load, x, row_y, 4)
    for device_x in ends[:-1]:
        gate_contacts(pen, device_x, row_y - 0.46, row_y, row_y - 0.39)
    pen.box("Metal1", x + 0.6, row_y - 0.44, ends[-1] + STUB[1], row_y - 0.18)
    pen.box("Metal1", ends[-1] + STUB[0], row_y - 0.44, ends[-1] + STUB[1], row_y)
    pen.via(1, TRACKS["pmos_gate"], row_y - 0.31, upper=3, pad=None)
    pen.box("Metal1", x, row_y, x + 0.3, row_y + 1.0)
    to_track(pen, "out", x + 0.15, row_y + 0.5)

    tie_y = row_y + 1.5
    well_tie(pen, ROW_X, ROW_X + ROW_WIDTH, tie_y)
    pen.box("Metal1", ends[2] + STUB[0], row_y + 1.0, ends[2] + STUB[1], tie_y + 0.1)
    return tie_y


def draw_ota(layout):
    cell = layout.create_cell("satreg_ota")
    pen = Pen(cell)
    nmos = pen.master("nmosHV", {"w": "1u", "l": "10u", "ng": 1})
    nmos_cascode = pen.master("nmosHV", {"w": "2u", "l": "10u", "ng": 1})
    pmos_half = pen.master("pmosHV", {"w": "5u", "l": "10u", "ng": 1})
    pmos_load = pen.master("pmosHV", {"w": "1u", "l": "10u", "ng": 1})
    right = ROW_X + ROW_WIDTH

    # NMOS mirrors, XM7, input pair well, output mirror well
    # XM7 keeps 0.4 um from the tie's pSD (pSD.j1), and the two wells 1.8 um apart (NW.b1).
    rows, top_tie = draw_mirrors(pen, nmos, 0.5)
    cascode_y = top_tie + 0.96
    link_x = draw_cascode(pen, nmos_cascode, cascode_y)
    well_y = cascode_y + 2.7
    pair = draw_pair(pen, pmos_half, well_y, link_x)
    load_y = pair["well_top"] + 1.9
    vddh_tie = draw_load(pen, pmos_load, load_y)
    pen.box("NWell", ROW_X - 0.62, well_y, right + 0.62, pair["well_top"])
    pen.box("NWell", ROW_X - 0.62, load_y, right + 0.62, vddh_tie + 1.02)

    # One ThickGateOx over the whole cell, so no TGO.e gaps open between the PCells' own.
    pen.box("ThickGateOx", 0.0, 0.0, OTA_WIDTH, OTA_HEIGHT)

    # Metal3 tracks
    row1, row2 = pair["row1"], pair["row2"]
    spans = {
        "out": (rows["XM4"] + 0.5, OTA_HEIGHT - 0.15),
        "inp": (0.15, row2 + 5.31),
        "sink_gate": (rows["XM3"] + 0.5, row2 + 3.5),
        "leg_gate": (rows["XM5"] + 0.5, row2 + 1.5),
        "cascode": (rows["XM6"] + 0.5, cascode_y + 1.0),
        "pmos_gate": (cascode_y + 1.0, load_y + 0.31),
        "itail": (0.15, row1 + 5.35),
        "inn": (0.15, row2 + 5.91),
    }
    for net, (low, high) in spans.items():
        pen.vertical("Metal3", TRACKS[net], low, high)

    # supply rails with vias on the tie strips
    for tie_y in (0.5, vddh_tie):
        for index in range(43):
            pen.via(1, ROW_X + 0.5 + index * 1.0, tie_y + 0.2, pad=None)
    pen.pin("Metal2", "vss", ROW_X, 0.4, right, 1.0)
    pen.pin("Metal2", "vddh", ROW_X, vddh_tie - 0.1, right, vddh_tie + 0.5)

    # ports
    for net in ("inp", "itail", "inn"):
        track = TRACKS[net]
        pen.pin("Metal3", net, track - 0.15, 0.0, track + 0.15, 1.0)
    track = TRACKS["out"]
    pen.pin("Metal3", "out", track - 0.15, OTA_HEIGHT - 1.0, track + 0.15, OTA_HEIGHT)
    return cell
