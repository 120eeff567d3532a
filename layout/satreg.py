# satreg core layout, drawn from the kit's PCells with klayout.db

import argparse
import os
import sys
import tempfile
from types import SimpleNamespace

import klayout.db as db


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


# Output stage: pass device, gate clamp and the MIM capacitors

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)

GRID = 0.005

# pass cell outline and its port boxes
PASS_WIDTH = 25.5
PASS_HEIGHT = 16.7
PASS_PORTS = {
    "VDDL": (1.6, 15.45, 18.5, 16.7),
    "VOUT": (0.0, 2.4, 17.8, 3.6),
    "VSS": (0.0, 0.25, 25.5, 0.85),
    "vg": (18.0, 4.05, 25.5, 4.55),
    "ilim": (18.35, 1.45, 25.5, 1.85),
}

# MIM cell: a Metal4 pad for each plate, the top plate's on the left edge
MIM_PAD = 2.4
MIM_GAP = 1.0
MIM_STRAP = 2.0


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin=0.0):
    """Fill a box with square cuts, centred, keeping margin from its edges."""
    x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
    count_x = int((x1 - x0 + space) / (size + space) + 1e-6)
    count_y = int((y1 - y0 + space) / (size + space) + 1e-6)
    if count_x < 1 or count_y < 1:
        raise ValueError(f"no room for a cut on {layer} in {x0},{y0},{x1},{y1}")
    start_x = snap(x0 + (x1 - x0 - count_x * size - (count_x - 1) * space) / 2)
    start_y = snap(y0 + (y1 - y0 - count_y * size - (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def via(cell, layer, x0, y0, x1, y1):
    """Via1 to Via4 array over a box that both metals cover."""
    cuts(cell, layer, x0, y0, x1, y1, 0.19, 0.29, 0.06)


def kit_cell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found; is SG13_dev loaded?")
    return cell


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def substrate_tie(cell, x0, y0, x1, y1, contacts=True):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(cell, METAL1, x0, y0, x1, y1)
    if contacts:
        cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.3, 0.17)


def pin(cell, layer, name, x0, y0, x1, y1):
    number = layer[0]
    box(cell, (number, 0), x0, y0, x1, y1)
    box(cell, (number, 2), x0, y0, x1, y1)
    label = cell.layout().layer(number, 25)
    cell.shapes(label).insert(db.DText(name, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def draw_pass(layout):
    cell = layout.create_cell("satreg_pass")

    # pass device, 20 fingers of 10 um
    x_pass, y_pass = 1.6, 5.0
    place(cell, kit_cell(layout, "nmosHV", {"w": "200u", "l": "0.45u", "ng": 20}), x_pass, y_pass)
    pitch = 0.83
    fingers = 20
    top = y_pass + 10.0

    # drain fingers up to VDDL
    for k in range(0, fingers + 1, 2):
        x = x_pass + 0.15 + k * pitch
        box(cell, METAL1, x - 0.08, top - 0.1, x + 0.08, 15.5)
    box(cell, METAL1, x_pass, 15.45, x_pass + 16.9, 16.45)
    box(cell, METAL2, *PASS_PORTS["VDDL"])
    via(cell, VIA1, x_pass, 15.45, x_pass + 16.9, 16.45)

    # source fingers down to the VOUT strap on Metal2
    for k in range(1, fingers, 2):
        x = x_pass + 0.15 + k * pitch
        box(cell, METAL1, x - 0.105, y_pass, x + 0.105, y_pass + 1.35)
        box(cell, METAL2, x - 0.105, 3.5, x + 0.105, y_pass + 1.35)
        for row in range(3):
            y = y_pass + 0.1 + 0.48 * row
            box(cell, VIA1, x - 0.095, y, x + 0.095, y + 0.19)
    box(cell, METAL2, *PASS_PORTS["VOUT"])

    # gate bar under the fingers
    box(cell, GATPOLY, x_pass + 0.34, 4.0, x_pass + 16.56, 4.6)
    for k in range(fingers):
        x = x_pass + 0.565 + k * pitch
        box(cell, GATPOLY, x - 0.225, 4.5, x + 0.225, y_pass - 0.1)
        box(cell, CONT, x - 0.08, 4.22, x + 0.08, 4.38)
    box(cell, METAL1, x_pass + 0.2, 4.05, 18.9, 4.55)
    box(cell, METAL2, *PASS_PORTS["vg"])
    via(cell, VIA1, 18.0, 4.05, 18.9, 4.55)

    # replica XMR2 (source VOUT) and XMR1 (drain ilim) share their middle diffusion and
    # take their gates straight off the pass device's gate bar, in the same orientation
    y_replica = 1.5
    replica = kit_cell(layout, "nmosHV", {"w": "0.3u", "l": "8u", "ng": 1})
    place(cell, replica, x_pass, y_replica)
    place(cell, replica, x_pass + 8.38, y_replica)
    for x in (x_pass + 4.34, x_pass + 8.38 + 4.34):
        box(cell, GATPOLY, x - 0.25, y_replica + 0.4, x + 0.25, 4.1)

    # VOUT end of XMR2 up to the strap
    box(cell, METAL1, x_pass + 0.02, y_replica, x_pass + 0.28, 3.55)
    for y in (2.5, 2.98):
        box(cell, VIA1, x_pass + 0.055, y, x_pass + 0.245, y + 0.19)

    # rmid is only the shared diffusion; its Metal1 is grown to the minimum area
    box(cell, METAL1, x_pass + 8.45, 1.2, x_pass + 8.61, 2.1)

    # ilim off the far end of XMR1
    box(cell, METAL1, 18.4, 1.45, 18.7, 1.85)
    box(cell, VIA1, 18.455, 1.555, 18.645, 1.745)
    box(cell, METAL2, *PASS_PORTS["ilim"])

    # clamp PMOS XMC in its own well on vg
    x_clamp, y_clamp = 22.4, 3.0
    place(cell, kit_cell(layout, "pmosHV", {"w": "1u", "l": "1u", "ng": 1}), x_clamp, y_clamp)
    box(cell, NWELL, 20.7, 1.6, 24.7, 4.62)
    box(cell, ACTIV, 21.32, y_clamp, 21.92, y_clamp + 1.0)
    cuts(cell, CONT, 21.32, y_clamp, 21.92, y_clamp + 1.0, 0.16, 0.28, 0.2)

    # well tie and source share one Metal1 block on vg
    box(cell, METAL1, 21.47, y_clamp, x_clamp + 0.23, y_clamp + 1.0)
    box(cell, METAL2, 21.47, y_clamp, x_clamp + 0.23, 4.55)
    via(cell, VIA1, 21.47, y_clamp, x_clamp + 0.23, y_clamp + 1.0)

    # gate contact below the channel, fed with ilim
    box(cell, GATPOLY, x_clamp + 0.34, 2.25, x_clamp + 1.34, y_clamp - 0.1)
    box(cell, CONT, x_clamp + 0.76, 2.4, x_clamp + 0.92, 2.56)
    box(cell, METAL1, 23.0, 1.9, 23.48, 2.75)
    box(cell, METAL2, 23.0, 1.45, 23.48, 2.3)
    box(cell, VIA1, 23.145, 2.0, 23.335, 2.19)

    # drain down to the substrate tie
    box(cell, METAL1, x_clamp + 1.45, 0.3, x_clamp + 1.75, y_clamp + 1.0)

    # substrate ties on both sides and under the replica; the side strips start their
    # contacts above the bottom strip so that the two rows do not collide in the corners
    substrate_tie(cell, 0.3, 0.3, 25.2, 0.8)
    substrate_tie(cell, 0.3, 0.8, 0.8, 15.3, contacts=False)
    substrate_tie(cell, 19.4, 0.8, 19.9, 15.3, contacts=False)
    cuts(cell, CONT, 0.3, 0.9, 0.8, 15.3, 0.16, 0.3, 0.17)
    cuts(cell, CONT, 19.4, 0.9, 19.9, 15.3, 0.16, 0.3, 0.17)
    box(cell, METAL2, *PASS_PORTS["VSS"])
    via(cell, VIA1, 0.3, 0.3, 25.2, 0.8)

    # one thick-oxide region over every device and tie
    box(cell, THICKGATEOX, 0.0, 0.0, PASS_WIDTH, 15.7)
    return cell


def draw_mim(layout, name, side, top_pad_y, bottom_pad_x):
    """MIM of side um, its top plate on a Metal4 pad at the left edge from top_pad_y
    up and its bottom plate on a Metal4 pad at the lower edge from bottom_pad_x on."""
    cell = layout.create_cell(name)
    x_mim = MIM_PAD + MIM_GAP + 0.6
    y_mim = MIM_STRAP + 0.6
    place(cell, kit_cell(layout, "cmim", {"w": f"{side}u", "l": f"{side}u"}), x_mim, y_mim)
    right = x_mim + side + 0.6

    # bottom plate (Metal5) down to the Metal4 pad
    box(cell, METAL5, x_mim - 0.6, 0.0, right, MIM_STRAP + 0.6)
    box(cell, METAL4, bottom_pad_x, 0.0, bottom_pad_x + MIM_PAD, MIM_STRAP)
    via(cell, VIA4, bottom_pad_x, 0.0, bottom_pad_x + MIM_PAD, MIM_STRAP)

    # top plate (TopMetal1) out over the left edge, down to the Metal4 pad
    y0, y1 = top_pad_y, top_pad_y + 6.0
    box(cell, TOPMETAL1, 0.0, y0, x_mim + 1.0, y1)
    box(cell, METAL5, 0.0, y0, MIM_PAD, y1)
    box(cell, METAL4, 0.0, y0, MIM_PAD, y1)
    cuts(cell, TOPVIA1, 0.42, y0 + 0.42, MIM_PAD - 0.1, y1 - 0.42, 0.42, 0.42)
    via(cell, VIA4, 0.0, y0, MIM_PAD, y1)
    return cell


def mim_size(side):
    return MIM_PAD + MIM_GAP + side + 1.2, MIM_STRAP + side + 1.2


# Error amplifier

OTA_LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "thickox": (44, 0),
}
OTA_PINS = {"metal2": (10, 2), "metal3": (30, 2)}
OTA_LABELS = {"metal2": (10, 25), "metal3": (30, 25)}

# PCell geometry of an HV MOS with ng=1, channel along x
OTA_LENGTH = 10.0
OTA_DEVICE = OTA_LENGTH + 0.68
OTA_PITCH = OTA_LENGTH + 0.38
OTA_STUB = (0.07, 0.23)
OTA_POLY = (0.34, OTA_LENGTH + 0.34)

# cell outline and floorplan
OTA_ROW_X = 1.0
OTA_GAP = 0.6
OTA_ROW_WIDTH = 3 * OTA_DEVICE + OTA_PITCH + 2 * OTA_GAP
OTA_WIDTH = OTA_ROW_WIDTH + 2 * OTA_ROW_X
OTA_HEIGHT = 35.6
OTA_PAIR_X = OTA_ROW_X + OTA_DEVICE + OTA_GAP
OTA_CHAIN_X = OTA_ROW_X + (OTA_ROW_WIDTH - 4 * OTA_PITCH - 0.3) / 2
OTA_TRACKS = {
    "out": 1.5,
    "inp": 2.3,
    "headroom": 3.1,
    "sink_gate": 3.9,
    "leg_gate": 4.7,
    "cascode": 5.5,
    "pmos_gate": 42.6,
    "itail": 43.4,
    "inn": 44.2,
}


def ota_rect(cell, layer, x0, y0, x1, y1):
    layout = cell.layout()
    index = layout.layer(*OTA_LAYERS[layer])
    box = db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
    cell.shapes(index).insert(box)


def ota_pcell(layout, name, w, l):
    cell = layout.create_cell(name, "SG13_dev", {"w": w, "l": l, "ng": 1})
    if cell is None:
        raise RuntimeError(f"SG13_dev PCell {name} not found, load sg13g2_pycell_lib first")
    return cell


def ota_place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def ota_cuts(cell, x0, x1, y, pitch=0.5):
    # centred row of 0.16 um contacts between x0 and x1, bottom edge at y
    count = int((x1 - x0 - 0.16) // pitch) + 1
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        x = round((start + index * pitch) * 200) / 200
        ota_rect(cell, "cont", x - 0.08, y, x + 0.08, y + 0.16)


def ota_via(cell, x, y, upper="metal2"):
    # via1, and via2 too when upper is metal3, with landing pads
    ota_rect(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if upper == "metal3":
        ota_rect(cell, "metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        ota_rect(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def ota_via2(cell, x, y):
    ota_rect(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def ota_hwire(cell, layer, x0, x1, y):
    left, right = min(x0, x1), max(x0, x1)
    ota_rect(cell, layer, left - 0.15, y - 0.15, right + 0.15, y + 0.15)


def ota_vwire(cell, layer, x, y0, y1):
    low, high = min(y0, y1), max(y0, y1)
    ota_rect(cell, layer, x - 0.15, low - 0.15, x + 0.15, high + 0.15)


def ota_to_track(cell, net, x, y):
    # Metal2 from a via1 at (x, y) to the net's Metal3 track
    track = OTA_TRACKS[net]
    ota_via(cell, x, y)
    ota_hwire(cell, "metal2", x, track, y)
    ota_via2(cell, track, y)


def ota_pin(cell, layer, name, x0, y0, x1, y1):
    layout = cell.layout()
    ota_rect(cell, layer, x0, y0, x1, y1)
    box = db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
    cell.shapes(layout.layer(*OTA_PINS[layer])).insert(box)
    text = db.Text(name, db.Trans(box.center()))
    cell.shapes(layout.layer(*OTA_LABELS[layer])).insert(text)


def ota_chain(cell, device, x, y, count):
    # devices in series, each end contact shared with the next
    for index in range(count):
        ota_place(cell, device, x + index * OTA_PITCH, y)
    return [x + index * OTA_PITCH for index in range(count + 1)]


def ota_gate_contacts(cell, x, y_poly0, y_poly1, y_cont):
    # poly from the gate edge to a contact row, one gate at x
    ota_rect(cell, "poly", x + OTA_POLY[0], y_poly0, x + OTA_POLY[1], y_poly1)
    ota_cuts(cell, x + OTA_POLY[0] + 0.3, x + OTA_POLY[1] - 0.3, y_cont, pitch=1.0)


def ota_ptie(cell, x0, x1, y):
    # substrate tie strip, Activ 0.4 um tall
    ota_rect(cell, "activ", x0, y, x1, y + 0.4)
    ota_rect(cell, "psd", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.5)
    ota_cuts(cell, x0 + 0.1, x1 - 0.1, y + 0.12, pitch=0.5)
    ota_rect(cell, "metal1", x0, y + 0.07, x1, y + 0.33)


def ota_ntie(cell, x0, x1, y):
    # n-well tie strip, Activ 0.4 um tall
    ota_rect(cell, "activ", x0, y, x1, y + 0.4)
    ota_cuts(cell, x0 + 0.1, x1 - 0.1, y + 0.12, pitch=0.5)
    ota_rect(cell, "metal1", x0, y + 0.07, x1, y + 0.33)


def draw_ota_mirrors(cell, nmos, y0):
    # NMOS mirror group: dummy, XM3, XM4, XM5, XM6, dummy, ties at both ends
    x = OTA_CHAIN_X
    right = x + 4 * OTA_PITCH + 0.3
    ota_ptie(cell, OTA_ROW_X, OTA_ROW_X + OTA_ROW_WIDTH, y0)
    rows = {
        "dummy_low": y0 + 1.0,
        "XM3": y0 + 2.8,
        "XM4": y0 + 4.42,
        "XM5": y0 + 6.22,
        "XM6": y0 + 7.84,
        "dummy_high": y0 + 9.64,
    }
    for row_y in rows.values():
        ends = ota_chain(cell, nmos, x, row_y, 4)
    top_tie = rows["dummy_high"] + 1.6
    ota_ptie(cell, OTA_ROW_X, OTA_ROW_X + OTA_ROW_WIDTH, top_tie)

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
            ota_gate_contacts(cell, device_x, poly[0], poly[1], bar[0] + 0.05)
        ota_rect(cell, "metal1", x + 0.07, bar[0], right - 0.07, bar[1])
        for end_x in ends:
            ota_rect(cell, "metal1", end_x + OTA_STUB[0], stub[0], end_x + OTA_STUB[1], stub[1])

    # gate straps shared by each mirror pair, diode tap at the left end
    # The straps stop 0.22 um short of the VSS column on the right.
    for low, high in (("XM3", "XM4"), ("XM5", "XM6")):
        row_y = rows[low]
        for device_x in ends[:-1]:
            ota_gate_contacts(cell, device_x, row_y + 1.0, rows[high], row_y + 1.23)
        ota_rect(cell, "metal1", x + OTA_STUB[0], row_y + 1.18, right - 0.52, row_y + 1.44)
        ota_rect(cell, "metal1", x + OTA_STUB[0], row_y, x + OTA_STUB[1], row_y + 1.18)

    # drains out to the tracks, sources on the VSS column
    for name, net in (("XM3", "sink_gate"), ("XM4", "out"), ("XM5", "leg_gate"), ("XM6", "cascode")):
        row_y = rows[name]
        ota_rect(cell, "metal1", x, row_y, x + 0.3, row_y + 1.0)
        ota_to_track(cell, net, x + 0.15, row_y + 0.5)
    ota_rect(cell, "metal1", right - 0.3, y0 + 0.07, right, top_tie + 0.33)
    return rows, top_tie


def draw_ota_cascode(cell, nmos_cascode, y):
    # XM7, gate contacted on top and tied up to the itail well tie
    x = OTA_CHAIN_X
    ota_place(cell, nmos_cascode, x, y)
    ota_gate_contacts(cell, x, y + 2.0, y + 2.46, y + 2.23)
    ota_rect(cell, "metal1", x + 0.7, y + 2.18, x + 10.1, y + 2.44)
    ota_rect(cell, "metal1", x, y, x + 0.3, y + 2.0)
    ota_rect(cell, "metal1", x + OTA_PITCH, y, x + OTA_PITCH + 0.3, y + 2.0)
    ota_to_track(cell, "cascode", x + 0.15, y + 1.0)
    ota_to_track(cell, "pmos_gate", x + OTA_PITCH + 0.15, y + 1.0)
    return x + 0.7


def draw_ota_pair(cell, pmos_half, pmos_headroom, well_y, link_x):
    # input pair on the itail well: 2x2 common centroid of half devices, dummies at the row ends
    #   row 2:  dummy  XM2  XM1  dummy
    #   row 1:  dummy  XM1  XM2  dummy
    left = OTA_ROW_X
    right = OTA_ROW_X + OTA_ROW_WIDTH
    pair = OTA_PAIR_X
    dummy_right = pair + OTA_PITCH + OTA_DEVICE + OTA_GAP
    row1 = well_y + 2.5
    row2 = row1 + 5.7
    top = row2 + 5.0
    for row_y in (row1, row2):
        ota_place(cell, pmos_half, left, row_y)
        ota_chain(cell, pmos_half, pair, row_y, 2)
        ota_place(cell, pmos_half, dummy_right, row_y)
    # One pSD over both rows, because the PCells' own pSD leave gaps under 0.31 um
    # (pSD.b) between the dummies and the pair.
    ota_rect(cell, "psd", left - 0.18, row1 - 0.4, right + 0.18, top + 0.4)

    # XM1B under the left dummy, four devices in one row sharing their diffusions:
    # itail, XM1B_2, dropout_1, XM1B_1, sink_gate, XM1B_3, dropout_2, XM1B_4, itail.
    # The gates are contacted below so that their Metal2 stays clear of the inp wire under row 1.
    headroom_x = 7.0
    pitch = 1.38
    tie_y = well_y + 0.62
    ends = [headroom_x + index * pitch for index in range(5)]
    for device_x in ends[:-1]:
        ota_place(cell, pmos_headroom, device_x, tie_y)
    ota_rect(cell, "psd", ends[0] - 0.18, tie_y - 0.4, ends[4] + 0.48, row1 - 0.4)
    ota_rect(cell, "poly", ends[0] + 0.34, well_y + 0.16, ends[3] + 1.34, tie_y - 0.1)
    for device_x in ends[:-1]:
        ota_rect(cell, "cont", device_x + 0.76, well_y + 0.23, device_x + 0.92, well_y + 0.39)
    ota_rect(cell, "metal1", ends[0] + 0.4, well_y + 0.18, ends[3] + 1.3, well_y + 0.44)
    ota_to_track(cell, "headroom", ends[0] + 0.85, well_y + 0.31)
    ota_rect(cell, "metal1", ends[2], tie_y + 0.2, ends[2] + 0.3, tie_y + 0.8)
    ota_to_track(cell, "sink_gate", ends[2] + 0.15, tie_y + 0.5)

    # well ties, each part ending on an itail end of the XM1B row
    ota_ntie(cell, left, ends[0] - 0.3, tie_y)
    ota_rect(cell, "metal1", ends[0] - 0.3, tie_y + 0.07, ends[0] + 0.23, tie_y + 0.33)
    ota_ntie(cell, ends[4] + 0.65, right, tie_y)
    ota_rect(cell, "metal1", ends[4] + 0.07, tie_y + 0.07, ends[4] + 0.65, tie_y + 0.33)
    ota_ntie(cell, left, right, top + 0.57)
    ota_rect(cell, "metal1", link_x, tie_y - 1.1, link_x + 0.3, tie_y + 0.33)

    # itail: row ends, centre line between the rows, dummy gates on it
    ota_rect(cell, "metal1", left, tie_y + 0.07, left + 0.3, top + 0.9)
    ota_rect(cell, "metal1", right - 0.3, tie_y + 0.07, right, top + 0.9)
    ota_rect(cell, "metal1", left, row1 + 5.2, right, row1 + 5.5)
    for dummy_x in (left, dummy_right):
        ota_gate_contacts(cell, dummy_x, row1 + 5.0, row2, row1 + 5.27)
        for end_x in (dummy_x, dummy_x + OTA_PITCH):
            ota_rect(cell, "metal1", end_x + OTA_STUB[0], row1 + 5.0, end_x + OTA_STUB[1], row2)
    source_x = pair + OTA_PITCH
    ota_rect(cell, "metal1", source_x + OTA_STUB[0], row1 + 5.0, source_x + OTA_STUB[1], row2)
    ota_via(cell, OTA_TRACKS["itail"], row1 + 5.35, upper="metal3")

    # gates: row 1 from below, row 2 from above
    for gate_x in (pair, pair + OTA_PITCH):
        for row_y in (row1, row2):
            if row_y == row1:
                ota_gate_contacts(cell, gate_x, row_y - 0.46, row_y, row_y - 0.39)
                bar = row_y - 0.31
            else:
                ota_gate_contacts(cell, gate_x, row_y + 5.0, row_y + 5.46, row_y + 5.23)
                bar = row_y + 5.31
            ota_rect(cell, "metal1", gate_x + 0.44, bar - 0.13, gate_x + 10.24, bar + 0.13)
    ota_to_track(cell, "inp", pair + 0.72, row1 - 0.31)
    ota_to_track(cell, "inn", pair + OTA_PITCH + 9.95, row1 - 0.31)
    ota_via(cell, pair + OTA_PITCH + 0.72, row2 + 5.31, upper="metal3")
    ota_hwire(cell, "metal3", OTA_TRACKS["inp"], pair + OTA_PITCH + 0.72, row2 + 5.31)
    inn_x = pair + 9.9
    ota_via(cell, inn_x, row2 + 5.31)
    ota_vwire(cell, "metal2", inn_x, row2 + 5.31, row2 + 5.91)
    ota_hwire(cell, "metal2", inn_x, OTA_TRACKS["inn"], row2 + 5.91)
    ota_via2(cell, OTA_TRACKS["inn"], row2 + 5.91)

    # drains: inner ends of each row, crossed over in Metal2
    for row_y, near, far in ((row1, "sink_gate", "leg_gate"), (row2, "leg_gate", "sink_gate")):
        for drain_x in (pair, pair + 2 * OTA_PITCH):
            ota_rect(cell, "metal1", drain_x, row_y, drain_x + 0.3, row_y + 5.0)
        ota_to_track(cell, near, pair + 0.15, row_y + 1.5)
        ota_to_track(cell, far, pair + 2 * OTA_PITCH + 0.15, row_y + 3.5)
    return {"row1": row1, "row2": row2, "well_top": top + 1.59}


def draw_ota_load(cell, pmos_load, well_y):
    # output mirror on the VDDH well: out, XM9_1, XM9_2, vddh, XM8_2, XM8_1, pmos_gate
    x = OTA_CHAIN_X
    row_y = well_y + 0.62
    ends = ota_chain(cell, pmos_load, x, row_y, 4)
    for device_x in ends[:-1]:
        ota_gate_contacts(cell, device_x, row_y - 0.46, row_y, row_y - 0.39)
    ota_rect(cell, "metal1", x + 0.6, row_y - 0.44, ends[-1] + OTA_STUB[1], row_y - 0.18)
    ota_rect(cell, "metal1", ends[-1] + OTA_STUB[0], row_y - 0.44, ends[-1] + OTA_STUB[1], row_y)
    ota_via(cell, OTA_TRACKS["pmos_gate"], row_y - 0.31, upper="metal3")
    ota_rect(cell, "metal1", x, row_y, x + 0.3, row_y + 1.0)
    ota_to_track(cell, "out", x + 0.15, row_y + 0.5)

    tie_y = row_y + 1.5
    ota_ntie(cell, OTA_ROW_X, OTA_ROW_X + OTA_ROW_WIDTH, tie_y)
    ota_rect(cell, "metal1", ends[2] + OTA_STUB[0], row_y + 1.0, ends[2] + OTA_STUB[1], tie_y + 0.1)
    return tie_y


def draw_ota(layout):
    cell = layout.create_cell("satreg_ota")
    nmos = ota_pcell(layout, "nmosHV", "1u", "10u")
    nmos_cascode = ota_pcell(layout, "nmosHV", "2u", "10u")
    pmos_half = ota_pcell(layout, "pmosHV", "5u", "10u")
    pmos_headroom = ota_pcell(layout, "pmosHV", "1u", "1u")
    pmos_load = ota_pcell(layout, "pmosHV", "1u", "10u")
    right = OTA_ROW_X + OTA_ROW_WIDTH

    # NMOS mirrors, XM7, input pair well, output mirror well
    # XM7 keeps 0.4 um from the tie's pSD (pSD.j1), and the two wells 1.8 um apart (NW.b1).
    rows, top_tie = draw_ota_mirrors(cell, nmos, 0.5)
    cascode_y = top_tie + 0.96
    link_x = draw_ota_cascode(cell, nmos_cascode, cascode_y)
    well_y = cascode_y + 2.7
    pair = draw_ota_pair(cell, pmos_half, pmos_headroom, well_y, link_x)
    load_y = pair["well_top"] + 1.9
    vddh_tie = draw_ota_load(cell, pmos_load, load_y)
    ota_rect(cell, "nwell", OTA_ROW_X - 0.62, well_y, right + 0.62, pair["well_top"])
    ota_rect(cell, "nwell", OTA_ROW_X - 0.62, load_y, right + 0.62, vddh_tie + 1.02)

    # One ThickGateOx over the whole cell, so no TGO.e gaps open between the PCells' own.
    ota_rect(cell, "thickox", 0.0, 0.0, OTA_WIDTH, OTA_HEIGHT)

    # Metal3 tracks
    row1, row2 = pair["row1"], pair["row2"]
    spans = {
        "out": (rows["XM4"] + 0.5, OTA_HEIGHT - 0.15),
        "inp": (0.15, row2 + 5.31),
        "headroom": (0.15, well_y + 0.31),
        "sink_gate": (rows["XM3"] + 0.5, row2 + 3.5),
        "leg_gate": (rows["XM5"] + 0.5, row2 + 1.5),
        "cascode": (rows["XM6"] + 0.5, cascode_y + 1.0),
        "pmos_gate": (cascode_y + 1.0, load_y + 0.31),
        "itail": (0.15, row1 + 5.35),
        "inn": (0.15, row2 + 5.91),
    }
    for net, (low, high) in spans.items():
        ota_vwire(cell, "metal3", OTA_TRACKS[net], low, high)

    # supply rails with vias on the tie strips
    for tie_y in (0.5, vddh_tie):
        for index in range(43):
            ota_via(cell, OTA_ROW_X + 0.5 + index * 1.0, tie_y + 0.2)
    ota_pin(cell, "metal2", "vss", OTA_ROW_X, 0.4, right, 1.0)
    ota_pin(cell, "metal2", "vddh", OTA_ROW_X, vddh_tie - 0.1, right, vddh_tie + 0.5)

    # ports
    for net in ("inp", "headroom", "itail", "inn"):
        track = OTA_TRACKS[net]
        ota_pin(cell, "metal3", net, track - 0.15, 0.0, track + 0.15, 1.0)
    track = OTA_TRACKS["out"]
    ota_pin(cell, "metal3", "out", track - 0.15, OTA_HEIGHT - 1.0, track + 0.15, OTA_HEIGHT)
    return cell


# Generator, start-up and reference

GENERATOR_LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "thickgateox": (44, 0), "boundary": (189, 0),
}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25
WIRE = 0.3


class GeneratorPen:
    """Draws into one cell. Routed shapes are also listed with their net in `wiring`, for our own checks."""

    def __init__(self, layout, cell, wiring=None):
        self.layout = layout
        self.cell = cell
        self.wiring = [] if wiring is None else wiring
        self.masters = {}

    def layer(self, name):
        return self.layout.layer(*GENERATOR_LAYERS[name])

    def box(self, name, x1, y1, x2, y2, net=None):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(shape)
        if net is not None:
            self.wiring.append((name, shape, net))
        return shape

    def tag(self, name, shape, net):
        self.wiring.append((name, shape, net))

    # wire ends reach half a width past the points given, so vias there are enclosed
    def horizontal(self, name, x1, x2, y, net, width=WIRE):
        half = width / 2
        return self.box(name, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half, net)

    def vertical(self, name, x, y1, y2, net, width=WIRE):
        half = width / 2
        return self.box(name, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half, net)

    def via(self, lower, x, y, net, upper=None):
        """Via stack from Metal`lower` up to Metal`upper`, centred on (x, y)."""
        upper = lower + 1 if upper is None else upper
        for level in range(lower, upper):
            self.box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095, net)
        for level in range(lower, upper + 1):
            # a pad inside a stack stands alone, so it gets the minimum metal area
            half = 0.15 if level in (lower, upper) else 0.19
            self.box(f"metal{level}", x - half, y - half, x + half, y + half, net)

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
            self.box("cont", x, y, x + size, y + size)

    def master(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.masters:
            self.masters[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.masters[key]

    def pcell(self, name, params, x, y, rotation=0):
        master = self.master(name, params)
        self.cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(rotation, False, x, y)))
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
        body = max(self.shapes_of(master, "activ", turn), key=lambda b: b.area())
        shift = db.DVector(x - body.left, y - body.bottom)
        self.pcell(name, params, shift.x, shift.y, rotation)
        along = (lambda b: b.center().x) if rotation % 2 == 0 else (lambda b: b.center().y)
        return SimpleNamespace(
            activ=body.moved(shift),
            strips=sorted((b.moved(shift) for b in self.shapes_of(master, "metal1", turn)), key=along),
            gates=sorted((b.moved(shift) for b in self.shapes_of(master, "gatpoly", turn)), key=along),
        )

    def strip(self, device, index, net):
        self.tag("metal1", device.strips[index], net)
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
            self.box("gatpoly", x1, edge + sign * 0.10, x2, edge + sign * 0.64)
            self.contacts(x1 + 0.07, edge + sign * 0.31, x2 - 0.07, edge + sign * 0.47)
            return self.box("metal1", x1, edge + sign * 0.26, x2, edge + sign * 0.52, net)
        y1, y2 = min(g.bottom for g in gates), max(g.top for g in gates)
        sign, edge = (1, device.activ.right) if side == "right" else (-1, device.activ.left)
        self.box("gatpoly", edge + sign * 0.10, y1, edge + sign * 0.64, y2)
        self.contacts(edge + sign * 0.31, y1 + 0.07, edge + sign * 0.47, y2 - 0.07)
        return self.box("metal1", edge + sign * 0.26, y1, edge + sign * 0.52, y2, net)

    def tie(self, x1, y1, x2, y2, net, substrate=True):
        """Substrate tie (with its pSD) or n-well tie, contacted along its length."""
        self.box("activ", x1, y1, x2, y2)
        if substrate:
            self.box("psd", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        return self.box("metal1", x1, y1, x2, y2, net)

    def pin(self, name, level, x1, y1, x2, y2):
        number = GENERATOR_LAYERS[f"metal{level}"][0]
        shape = self.box(f"metal{level}", x1, y1, x2, y2, name)
        self.cell.shapes(self.layout.layer(number, PIN_PURPOSE)).insert(shape)
        label = db.DText(name, db.DTrans(shape.center().x, shape.center().y))
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(label)
        return shape


def draw_generator(layout, wiring=None):
    cell = layout.create_cell("satreg_gen")
    pen = GeneratorPen(layout, cell, wiring)
    width, height = 105.0, 72.62
    nmos, pmos = "nmosHV", "pmosHV"
    unit = {"w": "10u", "l": "10u", "ng": 1}
    cascode_size = {"w": "40u", "l": "0.5u", "ng": 4}
    stack_size = {"w": "1u", "l": "10u", "ng": 1}
    shield_size = {"w": "2u", "l": "4u", "ng": 1}

    # x of the columns and of the M2 tracks that run along them
    array_x, bias_x, column_x = 67.2, 78.6, 91.3
    tie_left, tie_right, ntap_x = 65.5, 89.5, 102.6
    tie_row, ntap_row = 57.5, 70.2
    rtop_track, m2d_track, m1d_via, nbx_track = 68.0, 75.9, 76.7, 84.9
    ngate_line, ngate_column, ncas_line, pcas_line = 77.59, 91.45, 88.99, 101.69
    xr_track, isu_track, itail_track, pgate_track, x1_track = 96.5, 97.7, 100.5, 94.1, 95.83
    # rows of the horizontal M3 runs
    ngate_row, isu_row, rtop_row, ncas_row, vref_row = 40.0, 60.5, 56.4, 23.4, 2.2

    # guard ring and inner substrate ties
    pen.tie(0.3, 0.3, width - 0.3, 0.7, "VSS")
    pen.tie(0.3, height - 0.7, width - 0.3, height - 0.3, "VSS")
    pen.tie(0.3, 0.7, 0.7, height - 0.7, "VSS")
    pen.tie(width - 0.7, 0.7, width - 0.3, height - 0.7, "VSS")
    pen.tie(0.7, tie_row, tie_right + 0.4, tie_row + 0.4, "VSS")
    pen.tie(tie_left, 0.7, tie_left + 0.4, tie_row, "VSS")
    pen.tie(tie_right, 0.7, tie_right + 0.4, tie_row, "VSS")

    # resistor row, R centred among the Rs units; pitch 4.9 so that neighbouring SalBlocks overlap
    units = ["dummy_left", "XRS7", "XRS6", "XRS5", "XR2", "XRS4", "XR1", "XRS3", "XRS2", "XRS1", "dummy_right"]
    unit_x = {name: 11.0 + 4.9 * k for k, name in enumerate(units)}
    unit_y = 3.3
    for name in units:
        pen.pcell("rhigh", {"w": "0.5u", "l": "50u", "b": 6}, unit_x[name], unit_y)

    def end(name, which):
        if which == "bottom":
            return unit_x[name] + 0.25, unit_y - 0.28
        return unit_x[name] + 4.33, unit_y + 51.51

    def stub(name, which, y, net, upper=None):
        x, y0 = end(name, which)
        pen.vertical("metal1", x, y0, y, net)
        if upper:
            pen.via(1, x, y, net, upper)
        return x

    def link(first, second, which, net):
        (x1, y), (x2, _) = end(first, which), end(second, which)
        pen.horizontal("metal1", x1, x2, y, net)

    # Every unit keeps the same orientation, so the series straps alternate
    # between the top and bottom ends. Straps that jump a unit go on Metal2.
    link("XRS1", "XRS2", "top", "rs1")
    link("XRS2", "XRS3", "bottom", "rs2")
    pen.horizontal("metal2", stub("XRS3", "top", 55.7, "rs3", 2), stub("XRS4", "top", 55.7, "rs3", 2), 55.7, "rs3")
    pen.horizontal("metal2", stub("XRS4", "bottom", 1.6, "rs4", 2), stub("XRS5", "bottom", 1.6, "rs4", 2), 1.6, "rs4")
    link("XRS5", "XRS6", "top", "rs5")
    link("XRS6", "XRS7", "bottom", "rs6")
    pen.horizontal("metal2", stub("XR1", "bottom", 2.2, "r1", 2), stub("XR2", "bottom", 2.2, "r1", 2), 2.2, "r1")
    rtop_x = stub("XR1", "top", rtop_row, "rtop", 3)
    vref_x = stub("XRS1", "bottom", vref_row, "vref", 3)
    for name in ("dummy_left", "XR2", "dummy_right"):
        stub(name, "top", tie_row + 0.2, "VSS")
    for name in ("dummy_left", "dummy_right"):
        stub(name, "bottom", 0.5, "VSS")

    # npn diode: collector joined to base beside the emitter, emitter to the ring on Metal2
    npn_x, npn_y = 5.0, 50.0
    pen.pcell("npn13G2", {"Nx": 1}, npn_x, npn_y)
    pen.box("metal1", npn_x + 0.8, npn_y - 1.26, npn_x + 1.3, npn_y + 2.0, "base")
    pen.via(1, npn_x + 1.05, npn_y + 1.8, "base")
    base_x, base_y = end("XRS7", "top")
    pen.via(1, base_x, base_y, "base")
    pen.vertical("metal2", npn_x + 1.05, npn_y + 1.8, base_y, "base")
    pen.horizontal("metal2", npn_x + 1.05, base_x, base_y, "base")
    pen.box("metal2", 0.35, npn_y - 0.15, npn_x - 0.5, npn_y + 0.15, "VSS")
    pen.via(1, 0.5, npn_y, "VSS")

    # core array: dummy, M2A, M1, M2B, dummy, one above the other
    core = {}
    for k, name in enumerate(["dummy_bottom", "XM2A", "XM1", "XM2B", "dummy_top"]):
        core[name] = pen.mos(nmos, unit, array_x, 1.3 + 11.18 * k, 1)
    for name in ("dummy_bottom", "dummy_top"):
        device = core[name]
        bar = pen.gate_bar(device, "left", "VSS")
        pen.box("metal1", tie_left + 0.4, device.strips[0].bottom, bar.right, device.strips[1].top, "VSS")
        for index in (0, 1):
            strip = pen.strip(device, index, "VSS")
            pen.box("metal1", tie_left + 0.4, strip.bottom, strip.left, strip.top, "VSS")
    m2a, m1, m2b = core["XM2A"], core["XM1"], core["XM2B"]
    for device in (m2a, m1, m2b):
        pen.gate_bar(device, "right", "ngate")
    pen.box("metal1", ngate_line - 0.13, m2a.gates[0].bottom, ngate_line + 0.13, m2b.gates[0].top, "ngate")
    strip = pen.strip(m1, 1, "VSS")
    pen.box("metal1", tie_left + 0.4, strip.bottom, strip.left, strip.top, "VSS")

    # rtop on the outer strips of M2A and M2B, m2d on the inner ones
    pen.strip_via(m2a, 0, rtop_track, "rtop")
    pen.strip_via(m2b, 1, rtop_track, "rtop")
    pen.vertical("metal2", rtop_track, m2a.strips[0].center().y, rtop_row, "rtop")
    pen.via(2, rtop_track, rtop_row, "rtop")
    pen.horizontal("metal3", rtop_x, rtop_track, rtop_row, "rtop")

    # cascodes MC1 and MC2 beside M1, with the diode stack and the small bias devices
    xnbb = pen.mos(nmos, {"w": "20u", "l": "10u", "ng": 2}, bias_x, 1.3, 1)
    xmc1 = pen.mos(nmos, {"w": "10u", "l": "2u", "ng": 1}, bias_x, 24.0, 1)
    xmc2 = pen.mos(nmos, {"w": "10u", "l": "2u", "ng": 1}, bias_x, 27.3, 1)
    xnb = pen.mos(nmos, {"w": "14u", "l": "10u", "ng": 2}, bias_x, 31.0, 1)
    xns2 = pen.mos(nmos, {"w": "4u", "l": "0.5u", "ng": 1}, 87.2, 32.5)
    xmsink = pen.mos(nmos, {"w": "1.1u", "l": "10u", "ng": 1}, 87.2, 39.0, 1)

    # m2d and m1d
    pen.strip_via(m2a, 1, m2d_track, "m2d")
    pen.strip_via(m2b, 0, m2d_track, "m2d")
    pen.vertical("metal2", m2d_track, m2a.strips[1].center().y, m2b.strips[0].center().y, "m2d")
    _, mc2_source = pen.strip_via(xmc2, 0, 79.3, "m2d")
    pen.horizontal("metal2", m2d_track, 79.3, mc2_source, "m2d")
    _, m1_drain = pen.strip_via(m1, 0, m1d_via, "m1d")
    _, mc1_source = pen.strip_via(xmc1, 0, 79.3, "m1d")
    pen.box("metal2", m1d_via - 0.15, m1_drain - 0.15, 79.45, mc1_source + 0.15, "m1d")

    # ngate: gate line of the array, drain of MC1, then on Metal3 to XMSINK, XPS1 and XINJ
    strip = pen.strip(xmc1, 1, "ngate")
    pen.box("metal1", ngate_line - 0.13, strip.bottom, strip.left, strip.top, "ngate")
    pen.via(1, ngate_line, ngate_row, "ngate", 3)
    sink_bar = pen.gate_bar(xmsink, "left", "ngate")
    pen.via(1, sink_bar.center().x, ngate_row, "ngate", 3)

    # nbx and ncas diodes
    nbx_bar = pen.gate_bar(xnbb, "right", "nbx")
    strip = pen.strip(xnbb, 1, "nbx")
    pen.box("metal1", strip.right, strip.bottom, nbx_bar.left, strip.top, "nbx")
    for device, index in ((xnbb, 1), (xnb, 0), (xnb, 2)):
        pen.strip_via(device, index, nbx_track, "nbx")
    pen.vertical("metal2", nbx_track, xnbb.strips[1].center().y, xnb.strips[2].center().y, "nbx")
    ncas_bar = pen.gate_bar(xnb, "right", "ncas")
    strip = pen.strip(xnb, 1, "ncas")
    pen.box("metal1", strip.right, strip.bottom, ncas_bar.left, strip.top, "ncas")
    pen.gate_bar(xmc1, "right", "ncas")
    cascode_bar = pen.gate_bar(xmc2, "right", "ncas")
    pen.box("metal1", ncas_line - 0.13, ncas_row - 0.15, ncas_line + 0.13, cascode_bar.top, "ncas")
    pen.via(1, ncas_bar.center().x, 31.5, "ncas")
    pen.via(1, ncas_line, 29.5, "ncas")
    pen.horizontal("metal2", ncas_bar.center().x, ncas_line, 31.5, "ncas")
    pen.vertical("metal2", ncas_line, 29.5, 31.5, "ncas")
    pen.via(1, ncas_line, ncas_row, "ncas", 3)

    # substrate side of XNBB and XMSINK
    strip = pen.strip(xnbb, 0, "VSS")
    pen.box("metal1", 79.85, 0.5, 80.15, strip.top, "VSS")
    _, y = pen.strip_via(xnbb, 2, 88.3, "VSS")
    pen.via(1, tie_right + 0.2, y, "VSS")
    pen.horizontal("metal2", 88.3, tie_right + 0.2, y, "VSS")
    strip = pen.strip(xmsink, 0, "VSS")
    pen.box("metal1", strip.right, strip.bottom, tie_right, strip.top, "VSS")

    # m2s from MC2 up to the shield XNS2
    strip = pen.strip(xns2, 0, "m2s")
    pen.box("metal1", strip.left, pen.strip(xmc2, 1, "m2s").bottom, strip.right, strip.bottom + 0.1, "m2s")

    # start-up leak: drains joined above, sources down onto the gate bar
    xleak = pen.mos(nmos, {"w": "50u", "l": "0.45u", "ng": 5}, 2.4, 30.0)
    leak_bar = pen.gate_bar(xleak, "bottom", "VSS")
    pen.box("metal1", 0.5, leak_bar.bottom, leak_bar.left, leak_bar.top, "VSS")
    top = xleak.activ.top
    for index in range(6):
        if index % 2 == 0:
            strip = pen.strip(xleak, index, "VSS")
            pen.box("metal1", strip.left, leak_bar.center().y, strip.right, strip.bottom + 0.05, "VSS")
        else:
            strip = pen.strip(xleak, index, "isu")
            pen.box("metal1", strip.left, strip.top - 0.05, strip.right, top + 0.56, "isu")
    isu_x = xleak.strips[1].center().x
    pen.box("metal1", xleak.strips[1].left, top + 0.26, xleak.strips[5].right, top + 0.56, "isu")
    pen.via(1, isu_x, top + 0.41, "isu", 3)

    # mirror row on the VDDH well, every source on the left and up to the well tie
    mirror = {}
    x = 2.2
    for name, params in [("XPSU", {"w": "40u", "l": "10u", "ng": 4}), ("XPLIM", {"w": "2.5u", "l": "10u", "ng": 1}),
                         ("XPREF", unit), ("XP1", unit), ("XP2", unit), ("XPTAIL", unit)]:
        mirror[name] = pen.mos(pmos, params, x, 59.4)
        x = mirror[name].activ.right + 0.8
    bars = [pen.gate_bar(device, "bottom", "pgate") for device in mirror.values()]
    pen.box("metal1", bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top, "pgate")
    pgate_y = bars[0].center().y
    for device in mirror.values():
        for index in range(0, len(device.strips), 2):
            strip = pen.strip(device, index, "VDDH")
            pen.box("metal1", strip.left, strip.top - 0.1, strip.right, ntap_row + 0.1, "VDDH")

    # cascode column on the same well, gates joined by one Metal1 line
    cascode = {}
    for k, name in enumerate(["XPCREF", "XPCTAIL", "XPC2", "XPC1"]):
        cascode[name] = pen.mos(pmos, cascode_size, column_x, 53.58 - 4.42 * k, 1)
        pen.gate_bar(cascode[name], "right", "pcas")
    pcas_bottom = cascode["XPC1"].gates[0].bottom
    pen.box("metal1", pcas_line - 0.13, pcas_bottom, pcas_line + 0.13, cascode["XPCREF"].gates[-1].top, "pcas")
    # one pSD over the column, to avoid pSD notches between the cascodes
    pen.box("psd", column_x - 0.4, 40.14, column_x + 10.4, 57.58)

    # mirror drains over the row on Metal3, then down the column on Metal2 to the cascode sources
    sources = [("pr", "XPREF", 61.1, 92.3, "XPCREF"), ("p1", "XP1", 61.7, 94.7, "XPC1"),
               ("p2", "XP2", 62.3, 92.9, "XPC2"), ("pt", "XPTAIL", 62.9, 93.5, "XPCTAIL")]
    for net, drain, row, track, device in sources:
        drain_x, _ = pen.strip_via(mirror[drain], 1, row, net, 3)
        pen.horizontal("metal3", drain_x, track, row, net)
        pen.via(2, track, row, net)
        lowest = min(pen.strip_via(cascode[device], index, track, net)[1] for index in (0, 2, 4))
        pen.vertical("metal2", track, lowest, row, net)
    for net, track, device in [("xr", xr_track, "XPCREF"), ("itail", itail_track, "XPCTAIL"),
                               ("pgate", pgate_track, "XPC2"), ("x1", x1_track, "XPC1")]:
        for index in (1, 3):
            pen.strip_via(cascode[device], index, track, net)
    itail_low, itail_y = (cascode["XPCTAIL"].strips[index].center().y for index in (1, 3))
    pen.vertical("metal2", itail_track, itail_low, itail_y, "itail")
    pen.via(2, itail_track, itail_y, "itail")
    pen.horizontal("metal3", itail_track, width - 0.15, itail_y, "itail")

    # pgate: XPC2 drains up to the mirror gate line and down to the drain of XNS2
    pen.via(1, pgate_track, pgate_y, "pgate")
    pen.vertical("metal2", pgate_track, 33.0, pgate_y, "pgate")
    pen.via(2, pgate_track, 33.0, "pgate")
    drain_x, _ = pen.strip_via(xns2, 1, 33.0, "pgate", 3)
    pen.horizontal("metal3", drain_x, pgate_track, 33.0, "pgate")

    # p2 also drives the gate of XNS2
    shield_bar = pen.gate_bar(xns2, "top", "p2")
    shield_x, shield_y = shield_bar.center().x, shield_bar.center().y
    pen.via(1, shield_x, shield_y, "p2", 3)
    pen.horizontal("metal3", shield_x, 92.9, shield_y, "p2")
    pen.via(2, 92.9, shield_y, "p2")
    pen.vertical("metal2", 92.9, shield_y, cascode["XPC2"].strips[0].center().y, "p2")

    # shield XPS1 and injector XINJ below the cascodes
    xps1 = pen.mos(pmos, shield_size, column_x, 36.5)
    xinj = pen.mos(pmos, stack_size, column_x, 34.2)
    _, x1_y = pen.strip_via(xps1, 1, 37.5, "x1")
    pen.vertical("metal2", x1_track, x1_y, cascode["XPC1"].strips[3].center().y, "x1")
    bar = pen.gate_bar(xps1, "top", "VSS")
    pen.box("metal1", tie_right, bar.bottom, bar.left, bar.top, "VSS")
    pen.strip_via(xps1, 0, x1_y, "ngate")
    _, injector_drain = pen.strip_via(xinj, 0, 34.7, "ngate")
    pen.via(2, ngate_column, ngate_row, "ngate")
    pen.vertical("metal2", ngate_column, injector_drain, ngate_row, "ngate")
    pen.horizontal("metal3", ngate_line, ngate_column, ngate_row, "ngate")
    strip = pen.strip(xinj, 1, "VDDH")
    pen.box("metal1", strip.left, strip.bottom, ntap_x + 0.1, strip.top, "VDDH")

    # isu: XPSU drains, the injector gate and the leak, along one Metal3 row over the mirror
    injector_bar = pen.gate_bar(xinj, "top", "isu")
    pen.via(1, isu_track, injector_bar.center().y, "isu")
    pen.vertical("metal2", isu_track, injector_bar.center().y, isu_row, "isu")
    pen.via(2, isu_track, isu_row, "isu")
    pen.horizontal("metal3", isu_x, isu_track, isu_row, "isu")
    pen.vertical("metal3", isu_x, top + 0.41, isu_row, "isu")
    for index in (1, 3):
        pen.strip_via(mirror["XPSU"], index, isu_row, "isu", 3)

    # The 16 stack devices share one gate net, so their poly is allowed to merge
    # into one plate: the stripes are pitched exactly at the poly end caps.
    stack = [pen.mos(pmos, stack_size, column_x, 11.6 + 1.36 * k) for k in range(16)]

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
            pen.box("metal1", upper.left, device.strips[side].bottom, upper.right, upper.top, drain)
        if source == "VDDH":
            strip = device.strips[1]
            pen.box("metal1", strip.left, strip.bottom, ntap_x + 0.1, strip.top, "VDDH")
    stack_bar = pen.gate_bar(stack[15], "top", "pcas")
    strip = stack[15].strips[1]
    pen.box("metal1", stack_bar.left, stack_bar.bottom, strip.right, stack_bar.top, "pcas")
    pen.box("metal1", strip.left, strip.top - 0.1, strip.right, stack_bar.top, "pcas")
    pen.via(1, pcas_line, stack_bar.center().y, "pcas")
    pen.via(1, pcas_line, pcas_bottom + 0.14, "pcas")
    pen.vertical("metal2", pcas_line, stack_bar.center().y, pcas_bottom + 0.14, "pcas")
    strip = stack[7].strips[1]
    pen.via(1, strip.center().x, strip.center().y, "ncas", 3)
    pen.vertical("metal3", strip.center().x, strip.center().y, ncas_row, "ncas")
    pen.horizontal("metal3", ncas_line, strip.center().x, ncas_row, "ncas")

    # pcas from the sink XMSINK to the cascode gate line
    sink_x, pcas_y = pen.strip_via(xmsink, 1, 87.75, "pcas", 3)
    pen.horizontal("metal3", sink_x, pcas_line, pcas_y, "pcas")
    pen.via(1, pcas_line, pcas_y, "pcas", 3)

    # iref shield XPSREF in its own well on xr, drain on the vref row
    xpsref = pen.mos(pmos, shield_size, 92.0, 4.0)
    bar = pen.gate_bar(xpsref, "bottom", "VSS")
    pen.box("metal1", 93.85, 0.5, 94.15, bar.top, "VSS")
    strip = pen.strip(xpsref, 1, "xr")
    pen.box("metal1", strip.left, xpsref.activ.bottom, 97.3, xpsref.activ.top, "xr")
    pen.via(1, xr_track, 5.5, "xr")
    pen.vertical("metal2", xr_track, 5.5, cascode["XPCREF"].strips[3].center().y, "xr")
    drain_x, _ = pen.strip_via(xpsref, 0, 4.5, "vref")
    pen.vertical("metal2", drain_x, vref_row, 4.5, "vref")
    pen.via(2, drain_x, vref_row, "vref")
    pen.horizontal("metal3", vref_x, drain_x, vref_row, "vref")

    # ilim straight up to the top edge
    ilim_x, _ = pen.strip_via(mirror["XPLIM"], 1, 61.5, "ilim", 3)
    pen.box("metal3", ilim_x - 0.3, 61.35, ilim_x + 0.3, height, "ilim")

    # wells and their ties
    pen.box("nwell", 1.58, 58.6, ntap_x + 1.02, 71.3)
    pen.box("nwell", column_x - 0.7, 10.98, ntap_x + 1.02, 58.6)
    pen.tie(2.2, ntap_row, ntap_x + 0.4, ntap_row + 0.4, "VDDH", substrate=False)
    pen.tie(ntap_x, 11.6, ntap_x + 0.4, ntap_row, "VDDH", substrate=False)
    pen.box("nwell", 91.2, 2.6, 98.3, 7.4)
    pen.tie(97.1, 4.0, 97.5, 6.0, "xr", substrate=False)

    # thick oxide everywhere but over the npn: Magic finds no npn13G2 under it
    oxide = db.Region(db.DBox(0.0, 0.0, width, height).to_itype(layout.dbu))
    oxide -= db.Region(db.DBox(npn_x - 3.7, npn_y - 3.7, npn_x + 3.7, npn_y + 4.1).to_itype(layout.dbu))
    cell.shapes(pen.layer("thickgateox")).insert(oxide)

    draw_generator_mims(pen, rtop_row, isu_row, ntap_row)

    # ports; ngate and isu get small inner pins so that the top level can label them
    for x in (79.4, 80.0, 80.6):
        pen.via(1, x, ntap_row + 0.2, "VDDH", 3)
    pen.pin("VDDH", 3, 79.25, ntap_row + 0.05, 80.75, height)
    for x in (19.7, 20.3):
        pen.via(1, x, 0.5, "VSS", 3)
    pen.pin("VSS", 3, 19.25, 0.0, 20.75, 0.8)
    pen.box("metal3", 57.85, 0.0, 58.45, vref_row + 0.15, "vref")
    pen.pin("vref", 3, 57.85, 0.0, 58.45, 0.6)
    pen.pin("itail", 3, width - 0.6, itail_y - 0.3, width, itail_y + 0.3)
    pen.pin("ilim", 3, ilim_x - 0.3, height - 0.6, ilim_x + 0.3, height)
    pen.pin("ngate", 2, ngate_column - 0.15, 38.2, ngate_column + 0.15, 39.6)
    pen.pin("isu", 2, isu_track - 0.15, 57.0, isu_track + 0.15, 58.4)

    pen.box("boundary", 0, 0, width, height)
    return cell


def draw_generator_mims(pen, rtop_row, isu_row, ntap_row):
    """XCHOLD and XCFF over the mirror row, their plates brought down to the routing below."""
    # XCHOLD: top plate (isu) to the isu row through a pad beside it, bottom plate (VSS) to the ring
    pen.pcell("cmim", {"w": "8u", "l": "8u"}, 33.0, 61.0)
    pen.box("metal5", 30.0, 60.0, 31.9, 61.0, "isu")
    pen.box("topvia1", 31.19, isu_row - 0.21, 31.61, isu_row + 0.21, "isu")
    pen.box("topmetal1", 30.7, 59.8, 35.2, 63.2, "isu")
    pen.via(3, 30.4, isu_row, "isu", 5)
    pen.via(4, 37.0, 69.3, "VSS")
    pen.vertical("metal4", 37.0, 69.3, 72.12, "VSS")
    pen.via(1, 37.0, 72.12, "VSS", 4)

    # XCFF: bottom plate (rtop) to the rtop row below, top plate (VDDH) to the well tie above
    pen.pcell("cmim", {"w": "6u", "l": "6u"}, 47.0, 62.6)
    pen.via(4, 46.7, 62.3, "rtop")
    pen.vertical("metal4", 46.7, rtop_row, 62.3, "rtop")
    pen.via(3, 46.7, rtop_row, "rtop")
    pen.box("metal5", 49.5, 69.9, 51.3, 70.8, "VDDH")
    pen.box("topvia1", 49.69, 70.14, 50.11, 70.56, "VDDH")
    pen.box("topmetal1", 49.08, 68.0, 50.72, 70.98, "VDDH")
    pen.via(1, 50.9, ntap_row + 0.15, "VDDH", 5)


# Top level

LABEL = 25
PIN = 2

# block origins; the OTA and the pass cell sit to the right of the generator,
# and a channel under the core carries VSS, vref and VDDL
GENERATOR_AT = (0.0, 0.0)
OTA_AT = (107.5, 0.0)
PASS_AT = (107.5, 38.0)
CORE = (0.0, -5.0, 154.0, 72.62)

# capacitors over the blocks, which keep below Metal4; Cc clears the
# generator's own MIMs (from y 56.25 up) and Cout its right half
CC_SIDE, COUT_SIDE = 52, 58
CC_AT = (0.0, 0.0)
COUT_AT = (57.7, 0.0)


def strap(cell, layer, x0, y0, x1, y1):
    box(cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def stack(cell, x, y, lower, upper, half=0.25):
    """Via stack from metal `lower` to metal `upper` (numbers 1 to 5), centred on (x, y)."""
    metals = [None, METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [None, VIA1, VIA2, VIA3, VIA4]
    for level in range(lower, upper + 1):
        box(cell, metals[level], x - half, y - half, x + half, y + half)
    for level in range(lower, upper):
        box(cell, vias[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(layer[0], LABEL)).insert(db.DText(name, db.DTrans(x, y)))


def core_pin(cell, layer, name, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    box(cell, (layer[0], PIN), x0, y0, x1, y1)
    label(cell, layer, name, (x0 + x1) / 2, (y0 + y1) / 2)


def drop_block_labels(layout, cells):
    # The blocks label their own ports for their own checks. The core keeps only
    # the labels of its top cell, so that no block's port name lands on a core net.
    for cell in cells:
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype in (LABEL, PIN):
                cell.shapes(index).clear()


def draw_satreg(layout):
    top = layout.create_cell("satreg")
    generator = draw_generator(layout)
    ota = draw_ota(layout)
    output = draw_pass(layout)
    cc = draw_mim(layout, "satreg_cc", CC_SIDE, 39.3, 35.2)
    cout = draw_mim(layout, "satreg_cout", COUT_SIDE, 38.5, 3.4)
    drop_block_labels(layout, [generator, ota, output])

    place(top, generator, *GENERATOR_AT)
    place(top, ota, *OTA_AT)
    pass_width = PASS_WIDTH
    top.insert(db.DCellInstArray(output.cell_index(),
                                 db.DTrans(db.DTrans.M90, db.DVector(PASS_AT[0] + pass_width, PASS_AT[1]))))
    cc_width = mim_size(CC_SIDE)[0]
    cout_width = mim_size(COUT_SIDE)[0]
    top.insert(db.DCellInstArray(cc.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(CC_AT[0] + cc_width, CC_AT[1]))))
    top.insert(db.DCellInstArray(cout.cell_index(),
                                 db.DTrans(db.DTrans.M90, db.DVector(COUT_AT[0] + cout_width, COUT_AT[1]))))

    # VSS: generator, Cc and Cout pads, OTA and pass straps, on a Metal4 rail under the core
    strap(top, METAL4, 19.0, -5.0, 136.0, -3.4)
    strap(top, METAL3, 19.25, -4.6, 20.75, 0.8)
    stack(top, 20.0, -4.2, 3, 4)
    stack(top, 20.0, 0.4, 3, 4)
    strap(top, METAL4, 114.6, -4.6, 115.8, 0.0)
    strap(top, METAL4, 135.0, -4.6, 136.0, 38.85)
    strap(top, METAL2, 133.0, 38.25, 136.0, 38.85)
    stack(top, 135.5, 0.7, 2, 4)
    stack(top, 135.5, 38.55, 2, 4)

    # vref under the core on Metal3, from the generator's stub to the OTA's inp
    strap(top, METAL3, 57.85, -1.3, 58.45, 0.0)
    strap(top, METAL3, 57.85, -1.3, 109.95, -0.7)
    strap(top, METAL3, 109.65, -1.3, 109.95, 0.0)

    # VDDL: OTA headroom, round the right edge on Metal5 and Metal4, to the pass drain strap
    strap(top, METAL3, 110.45, -2.75, 110.75, 0.0)
    stack(top, 110.6, -2.5, 3, 5)
    strap(top, METAL5, 110.35, -2.75, 153.75, -2.25)
    stack(top, 153.5, -2.5, 4, 5)
    strap(top, METAL4, 153.25, -2.75, 153.75, 54.35)
    stack(top, 153.5, 54.1, 3, 4)
    strap(top, METAL3, 124.0, 53.85, 153.75, 54.35)
    via(top, VIA2, 124.0, 53.85, 131.4, 54.35)

    # itail from the generator's right edge over the pass cell, down to the OTA
    strap(top, METAL3, 100.35, 51.65, 151.05, 52.25)
    stack(top, 150.9, 51.95, 3, 4, half=0.15)
    strap(top, METAL4, 150.75, 0.2, 151.05, 52.2)
    stack(top, 150.9, 0.5, 3, 4, half=0.15)

    # VDDH from the generator's top edge to the OTA's supply strap
    stack(top, 80.0, 71.5, 3, 4)
    strap(top, METAL4, 79.25, 71.2, 140.3, 71.8)
    strap(top, METAL4, 139.7, OTA_HEIGHT - 1.5, 140.3, 71.8)
    stack(top, 140.0, OTA_HEIGHT - 1.19, 2, 4)

    # ilim over the top of Cout and down onto the pass cell's replica
    stack(top, 55.35, 64.0, 3, 4)
    strap(top, METAL4, 55.05, 63.75, 112.15, 64.25)
    strap(top, METAL4, 111.85, 39.45, 112.15, 64.25)
    stack(top, 112.0, 39.65, 2, 4, half=0.2)

    # vg: OTA output to the pass gate, and on to Cc's pad
    strap(top, METAL3, 108.85, OTA_HEIGHT - 1.0, 109.15, 42.55)
    stack(top, 109.0, 42.3, 2, 4, half=0.15)
    strap(top, METAL4, 54.2, 42.05, 109.15, 42.55)

    # VOUT: pass source strap to Cout's pad and down the right edge to its pin
    pad = COUT_AT[0] + cout_width
    strap(top, METAL3, pad - MIM_PAD, 40.4, pad, 41.6)
    via(top, VIA2, pad - MIM_PAD, 40.4, pad, 41.6)
    via(top, VIA3, pad - MIM_PAD, 40.4, pad, 41.6)
    strap(top, METAL3, pad - MIM_PAD, 40.7, 152.55, 41.3)
    stack(top, 152.3, 41.0, 3, 4)
    strap(top, METAL4, 152.05, -5.0, 152.55, 41.3)

    # VSENSE straight down from the OTA's inn, apart from VOUT up to the pins
    strap(top, METAL3, 151.55, -5.0, 151.85, 0.0)

    # pins and probe labels
    core_pin(top, METAL4, "VDDH", 89.0, 71.2, 91.0, 72.62)
    core_pin(top, METAL4, "VDDL", 153.25, 20.0, 154.0, 21.0)
    core_pin(top, METAL4, "VOUT", 152.05, -5.0, 152.55, -4.4)
    core_pin(top, METAL3, "VSENSE", 151.55, -5.0, 151.85, -4.4)
    core_pin(top, METAL4, "VSS", 59.0, -5.0, 61.0, -3.4)
    label(top, METAL3, "vref", 80.0, -1.0)
    label(top, METAL4, "vg", 80.0, 42.3)
    label(top, METAL2, "ngate", 91.45, 38.9)
    label(top, METAL2, "isu", 97.7, 57.7)
    return top


def picture(path, gds, width=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(path, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the satreg core layout.")
    parser.add_argument("folder", help="folder for satreg.gds")
    parser.add_argument("--png", help="also write a picture of the layout to this file")
    arguments = parser.parse_args(argv)

    load_kit_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw_satreg(layout)
    os.makedirs(arguments.folder, exist_ok=True)
    layout.write(os.path.join(arguments.folder, "satreg.gds"))
    if arguments.png:
        picture(arguments.png, os.path.join(arguments.folder, "satreg.gds"))
    print(f"satreg: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, "
          f"{top.dbbox().area():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
