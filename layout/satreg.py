# satreg core layout, drawn from the kit's PCells with klayout.db

import argparse
import os
import sys
from types import SimpleNamespace

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LABEL, PIN, Pen, load_kit_pcells, place
from satreg_bias import IDET_ROW, draw_bias
from satreg_clamp import draw_clamp
from satreg_detect import DETECT_WIDTH, VDDL_TAP, VG_ROW, VSENSE_ROW, VSS_ROW, draw_detect
from satreg_detect import IDET_ROW as DETECT_IDET_ROW
from satreg_ota import OTA_HEIGHT, draw_ota
from satreg_ref import draw_ref
from satreg_startup import draw_startup

# Generator cell: bias, start-up and reference inside one ring of substrate ties.
# These are the coordinates that the three blocks share.
GENERATOR = SimpleNamespace(
    width=105.0,
    height=72.62,
    # inner substrate ties
    tie_left=65.5,
    tie_right=89.5,
    tie_row=57.5,
    # VDDH well ties
    ntap_x=102.6,
    ntap_row=70.2,
    # PMOS cascode column
    column_x=91.3,
    # ngate gate line of the core array and its M3 row
    ngate_line=77.59,
    ngate_row=40.0,
    # M3 rows of isu and vref, and the vref port
    isu_row=60.5,
    vref_row=2.2,
    vref_port=58.15,
)

# pass cell outline and its port boxes; the clamp adds ilim and vg
# The VDDL strap stands 1.45 um clear of the fingers to keep its coupling to the gate ends low.
PASS_WIDTH = 45.5
PASS_HEIGHT = 17.7
PASS_PORTS = {
    "VDDL": (1.6, PASS_HEIGHT - 1.25, 30.1, PASS_HEIGHT),
    "VOUT": (0.0, 2.4, 35.6, 3.6),
    "VSS": (0.0, 0.25, PASS_WIDTH, 0.85),
}

# MIM cell: a Metal4 pad for each plate, the top plate's on the left edge
MIM_PAD = 2.4
MIM_GAP = 1.0
MIM_STRAP = 2.0

# block origins; the OTA, the pass cell and the detector sit to the right of the
# generator, and a channel under the core carries VSS and vref
GENERATOR_AT = (0.0, 0.0)
OTA_AT = (107.5, 0.0)
PASS_AT = (107.5, 38.0)
DETECT_AT = (107.5, IDET_ROW - DETECT_IDET_ROW)

# capacitors over the blocks, which keep below Metal4; Cc clears the
# generator's own MIMs (from y 56.25 up) and Cout its right half
CC_SIDE, COUT_SIDE = 52, 58
CC_AT = (0.0, 0.0)
COUT_AT = (57.7, 0.0)


def draw_generator(layout):
    cell = layout.create_cell("satreg_gen")
    pen = Pen(cell)
    plan = GENERATOR
    width, height = plan.width, plan.height

    # guard ring and inner substrate ties
    pen.tie(0.3, 0.3, width - 0.3, 0.7, "VSS")
    pen.tie(0.3, height - 0.7, width - 0.3, height - 0.3, "VSS")
    pen.tie(0.3, 0.7, 0.7, height - 0.7, "VSS")
    pen.tie(width - 0.7, 0.7, width - 0.3, height - 0.7, "VSS")
    pen.tie(0.7, plan.tie_row, plan.tie_right + 0.4, plan.tie_row + 0.4, "VSS")
    pen.tie(plan.tie_left, 0.7, plan.tie_left + 0.4, plan.tie_row, "VSS")
    pen.tie(plan.tie_right, 0.7, plan.tie_right + 0.4, plan.tie_row, "VSS")

    npn_keepout = draw_ref(pen, plan)
    draw_bias(pen, plan)
    draw_startup(pen, plan)

    # thick oxide everywhere but over the npn: Magic finds no npn13G2 under it
    oxide = db.Region(db.DBox(0.0, 0.0, width, height).to_itype(layout.dbu))
    oxide -= db.Region(npn_keepout.to_itype(layout.dbu))
    cell.shapes(pen.layer("ThickGateOx")).insert(oxide)

    # VSS port on the ring
    for x in (19.7, 20.3):
        pen.via(1, x, 0.5, "VSS", 3)
    pen.pin("Metal3", "VSS", 19.25, 0.0, 20.75, 0.8)

    pen.box("prBoundary", 0, 0, width, height)
    return cell


def substrate_tie(pen, x0, y0, x1, y1, contacts=True):
    pen.box("Activ", x0, y0, x1, y1)
    pen.box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    pen.box("Metal1", x0, y0, x1, y1)
    if contacts:
        pen.cuts("Cont", x0, y0, x1, y1, 0.16, 0.3, 0.17)


def draw_pass(layout):
    cell = layout.create_cell("satreg_pass")
    pen = Pen(cell)

    # pass device, 15 fingers of 10 um, drains on the even strips
    x_pass, y_pass = 1.6, 5.0
    device = pen.mos("nmosHV", {"w": "150u", "l": "1.5u", "ng": 15}, x_pass, y_pass)
    gate = pen.gate_bar(device, "bottom", "vg")
    top = device.activ.top

    # Drains go up to VDDL and sources down past the gate line to VOUT, because
    # VDDL beside VOUT couples the carrier past the loop.
    vddl = PASS_PORTS["VDDL"]
    for index in range(0, len(device.strips), 2):
        strip = pen.strip(device, index, "VDDL")
        pen.box("Metal1", strip.left, top - 0.1, strip.right, vddl[1] + 0.05, "VDDL")
    pen.box("Metal1", vddl[0], vddl[1], vddl[2], vddl[3] - 0.25, "VDDL")
    pen.box("Metal2", *vddl, "VDDL")
    pen.via_array(1, vddl[0], vddl[1], vddl[2], vddl[3] - 0.25)

    # sources down to the VOUT strap on Metal2, over the gate line
    vout = PASS_PORTS["VOUT"]
    for index in range(1, len(device.strips), 2):
        x = pen.strip(device, index, "VOUT").center().x
        pen.box("Metal1", x - 0.105, y_pass, x + 0.105, y_pass + 1.35, "VOUT")
        pen.box("Metal2", x - 0.105, vout[3] - 0.1, x + 0.105, y_pass + 1.35, "VOUT")
        for row in range(3):
            y = y_pass + 0.1 + 0.48 * row
            pen.box("Via1", x - 0.095, y, x + 0.095, y + 0.19)
    pen.box("Metal2", *vout, "VOUT")

    # replica beside the device, its gate line joined to the device's
    x_replica = 33.0
    pen.box("Metal1", gate.right, gate.bottom, x_replica + 0.5, gate.top, "vg")
    draw_clamp(pen, x_replica, y_pass)

    # substrate ties round the device and along the bottom; the side strips start their
    # contacts above the bottom strip so that the two rows do not collide in the corners
    substrate_tie(pen, 0.3, 0.3, PASS_WIDTH - 0.3, 0.8)
    substrate_tie(pen, 0.3, 0.8, 0.8, 15.3, contacts=False)
    substrate_tie(pen, 31.1, y_pass, 31.6, 15.3, contacts=False)
    substrate_tie(pen, 31.6, 14.8, PASS_WIDTH - 0.3, 15.3, contacts=False)
    pen.cuts("Cont", 0.3, 0.9, 0.8, 15.3, 0.16, 0.3, 0.17)
    pen.cuts("Cont", 31.1, y_pass, 31.6, 15.3, 0.16, 0.3, 0.17)
    pen.cuts("Cont", 31.6, 14.8, PASS_WIDTH - 0.3, 15.3, 0.16, 0.3, 0.17)
    pen.box("Metal2", *PASS_PORTS["VSS"], "VSS")
    pen.via_array(1, 0.3, 0.3, PASS_WIDTH - 0.3, 0.8)

    # one thick-oxide region over every device and tie
    pen.box("ThickGateOx", 0.0, 0.0, PASS_WIDTH, 15.7)
    return cell


def draw_mim(layout, name, side, top_pad_y, bottom_pad_x):
    """MIM of side um, its top plate on a Metal4 pad at the left edge from top_pad_y
    up and its bottom plate on a Metal4 pad at the lower edge from bottom_pad_x on."""
    cell = layout.create_cell(name)
    pen = Pen(cell)
    x_mim = MIM_PAD + MIM_GAP + 0.6
    y_mim = MIM_STRAP + 0.6
    pen.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x_mim, y_mim)
    right = x_mim + side + 0.6

    # bottom plate (Metal5) down to the Metal4 pad
    pen.box("Metal5", x_mim - 0.6, 0.0, right, MIM_STRAP + 0.6)
    pen.box("Metal4", bottom_pad_x, 0.0, bottom_pad_x + MIM_PAD, MIM_STRAP)
    pen.via_array(4, bottom_pad_x, 0.0, bottom_pad_x + MIM_PAD, MIM_STRAP)

    # top plate (TopMetal1) out over the left edge, down to the Metal4 pad
    y0, y1 = top_pad_y, top_pad_y + 6.0
    pen.box("TopMetal1", 0.0, y0, x_mim + 1.0, y1)
    pen.box("Metal5", 0.0, y0, MIM_PAD, y1)
    pen.box("Metal4", 0.0, y0, MIM_PAD, y1)
    pen.cuts("TopVia1", 0.42, y0 + 0.42, MIM_PAD - 0.1, y1 - 0.42, 0.42, 0.42)
    pen.via_array(4, 0.0, y0, MIM_PAD, y1)
    return cell


def mim_size(side):
    return MIM_PAD + MIM_GAP + side + 1.2, MIM_STRAP + side + 1.2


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
    pen = Pen(top)
    generator = draw_generator(layout)
    ota = draw_ota(layout)
    output = draw_pass(layout)
    detector = draw_detect(layout)
    cc = draw_mim(layout, "satreg_cc", CC_SIDE, 39.3, 35.2)
    cout = draw_mim(layout, "satreg_cout", COUT_SIDE, 38.5, 3.4)
    drop_block_labels(layout, [generator, ota, output, detector])

    place(top, generator, *GENERATOR_AT)
    place(top, ota, *OTA_AT)
    place(top, output, PASS_AT[0] + PASS_WIDTH, PASS_AT[1], mirror=True)
    place(top, detector, *DETECT_AT)
    cc_width = mim_size(CC_SIDE)[0]
    cout_width = mim_size(COUT_SIDE)[0]
    place(top, cc, CC_AT[0] + cc_width, CC_AT[1], mirror=True)
    place(top, cout, COUT_AT[0] + cout_width, COUT_AT[1], mirror=True)
    detect_x, detect_y = DETECT_AT

    # VSS: generator, Cc and Cout pads, OTA and pass straps, on a Metal4 rail under the core
    pen.box("Metal4", 19.0, -5.0, 136.0, -3.4)
    pen.box("Metal3", 19.25, -4.6, 20.75, 0.8)
    pen.via(3, 20.0, -4.2, pad=0.25)
    pen.via(3, 20.0, 0.4, pad=0.25)
    pen.box("Metal4", 114.6, -4.6, 115.8, 0.0)
    pen.box("Metal4", 135.0, -4.6, 136.0, 38.85)
    pen.box("Metal2", 133.0, 38.25, 136.0, 38.85)
    pen.via(2, 135.5, 0.7, upper=4, pad=0.25, inner=0.25)
    pen.via(2, 135.5, 38.55, upper=4, pad=0.25, inner=0.25)

    # the detector's rail and the pass cell's upper ties take VSS from the generator's ring
    pen.via(1, GENERATOR.width - 0.5, detect_y + VSS_ROW)
    pen.horizontal("Metal2", GENERATOR.width - 0.5, detect_x, detect_y + VSS_ROW)
    for x in (GENERATOR.width - 0.5, PASS_AT[0] + 0.8):
        pen.via(1, x, 53.05)
    pen.horizontal("Metal2", GENERATOR.width - 0.5, PASS_AT[0] + 0.8, 53.05)

    # vref under the core on Metal3, from the generator's stub to the OTA's inp
    pen.box("Metal3", 57.85, -1.3, 58.45, 0.0)
    pen.box("Metal3", 57.85, -1.3, 109.95, -0.7)
    pen.box("Metal3", 109.65, -1.3, 109.95, 0.0)

    # VDDH from the generator's well tie column to the OTA's supply strap, and up to its pin
    pen.via(1, 102.8, 34.41)
    pen.box("Metal2", 102.65, 34.11, 108.6, 34.71)
    pen.via(3, 80.0, 71.5, pad=0.25)
    pen.box("Metal4", 79.25, 71.2, 91.0, 71.8)

    # itail from the generator's right edge down the gap, then between the OTA and the pass cell
    pen.box("Metal3", 100.35, 51.65, 107.05, 52.25)
    pen.box("Metal3", 106.75, 36.9, 107.05, 52.25)
    pen.via(2, 106.9, 36.9)
    pen.box("Metal2", 106.75, 36.6, 151.05, 37.2)
    pen.via(2, 150.9, 36.9, upper=4)
    pen.box("Metal4", 150.75, 0.2, 151.05, 37.05)
    pen.via(3, 150.9, 0.5)

    # ilim over the generator and down the gap onto the replica
    pen.via(3, 55.35, 64.0, pad=0.25)
    pen.box("Metal4", 55.05, 63.75, 106.45, 64.25)
    pen.box("Metal4", 105.95, 48.8, 106.45, 64.25)
    pen.via(2, 106.2, 49.0, upper=4, pad=0.2, inner=0.2)
    pen.box("Metal2", 106.0, 48.8, PASS_AT[0], 49.2)

    # idet from the generator's right edge to the detector's well tie
    pen.horizontal("Metal2", GENERATOR.width - 0.15, detect_x, IDET_ROW)

    # vg: OTA output to the pass gate and Cc's pad, and on up to the drain of XMS
    pen.box("Metal3", 108.85, OTA_HEIGHT - 1.0, 109.15, detect_y + VG_ROW + 0.15)
    pen.via(2, 109.0, 42.45, upper=4, pad=0.15, inner=0.15)
    pen.box("Metal4", 54.2, 42.05, 109.15, 42.55)

    # VOUT: pass source strap to Cout's pad and down the right edge to its pin
    pad = COUT_AT[0] + cout_width
    pen.box("Metal3", pad - MIM_PAD, 40.4, pad, 41.6)
    pen.via_array(2, pad - MIM_PAD, 40.4, pad, 41.6)
    pen.via_array(3, pad - MIM_PAD, 40.4, pad, 41.6)
    pen.box("Metal3", pad - MIM_PAD, 40.7, 152.55, 41.3)
    pen.via(3, 152.3, 41.0, pad=0.25)
    pen.box("Metal4", 152.05, -5.0, 152.55, 41.3)

    # VDDL: the pass drain strap and the lower end of XRLP, both above the pass device
    # and away from every VOUT wire
    strap_low, strap_high = (PASS_AT[1] + y for y in PASS_PORTS["VDDL"][1::2])
    pen.vertical("Metal2", detect_x + VDDL_TAP[0], strap_low, detect_y + VDDL_TAP[1])
    pen.box("Metal2", 151.4, strap_low, 153.0, strap_high)

    # VSENSE from its pin to the OTA's inn, and up the right edge to the gate of XD2
    vsense_y = detect_y + VSENSE_ROW
    pen.box("Metal3", 151.55, -5.0, 151.85, 0.0)
    pen.box("Metal3", 151.55, -4.3, 153.85, -3.8)
    pen.via(3, 153.6, -4.05, pad=0.25)
    pen.box("Metal4", 153.35, -4.3, 153.85, vsense_y + 0.25)
    pen.via(2, 153.6, vsense_y, upper=4, pad=0.25, inner=0.25)
    pen.box("Metal2", detect_x + DETECT_WIDTH - 0.6, vsense_y - 0.15, 153.85, vsense_y + 0.15)

    # pins and probe labels
    pen.pin("Metal4", "VDDH", 89.0, 71.2, 91.0, 72.62)
    pen.pin("Metal2", "VDDL", 152.4, strap_low, 153.0, strap_high)
    pen.pin("Metal4", "VOUT", 152.05, -5.0, 152.55, -4.4)
    pen.pin("Metal3", "VSENSE", 151.55, -5.0, 151.85, -4.4)
    pen.pin("Metal4", "VSS", 59.0, -5.0, 61.0, -3.4)
    pen.label("Metal3", "vref", 80.0, -1.0)
    pen.label("Metal4", "vg", 80.0, 42.3)
    pen.label("Metal2", "ngate", 91.45, 38.9)
    pen.label("Metal2", "isu", 97.7, 57.7)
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
