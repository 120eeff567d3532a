# satreg core layout, drawn from the kit's PCells with klayout.db

import argparse
import os
import sys
from types import SimpleNamespace

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LABEL, PIN, Pen, load_kit_pcells, place
from satreg_bias import draw_bias
from satreg_clamp import draw_clamp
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

# pass cell outline and its port boxes; the clamp adds ilim
PASS_WIDTH = 25.5
PASS_PORTS = {
    "VDDL": (1.6, 15.45, 18.5, 16.7),
    "VOUT": (0.0, 2.4, 17.8, 3.6),
    "VSS": (0.0, 0.25, 25.5, 0.85),
    "vg": (18.0, 4.05, 25.5, 4.55),
}

# MIM cell: a Metal4 pad for each plate, the top plate's on the left edge
MIM_PAD = 2.4
MIM_GAP = 1.0
MIM_STRAP = 2.0

# block origins; the OTA and the pass cell sit to the right of the generator,
# and a channel under the core carries VSS, vref and VDDL
GENERATOR_AT = (0.0, 0.0)
OTA_AT = (107.5, 0.0)
PASS_AT = (107.5, 38.0)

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

    # pass device, 20 fingers of 10 um
    x_pass, y_pass = 1.6, 5.0
    pen.pcell("nmosHV", {"w": "200u", "l": "0.45u", "ng": 20}, x_pass, y_pass)
    pitch = 0.83
    fingers = 20
    top = y_pass + 10.0

    # drain fingers up to VDDL
    for k in range(0, fingers + 1, 2):
        x = x_pass + 0.15 + k * pitch
        pen.box("Metal1", x - 0.08, top - 0.1, x + 0.08, 15.5)
    pen.box("Metal1", x_pass, 15.45, x_pass + 16.9, 16.45)
    pen.box("Metal2", *PASS_PORTS["VDDL"])
    pen.via_array(1, x_pass, 15.45, x_pass + 16.9, 16.45)

    # source fingers down to the VOUT strap on Metal2
    for k in range(1, fingers, 2):
        x = x_pass + 0.15 + k * pitch
        pen.box("Metal1", x - 0.105, y_pass, x + 0.105, y_pass + 1.35)
        pen.box("Metal2", x - 0.105, 3.5, x + 0.105, y_pass + 1.35)
        for row in range(3):
            y = y_pass + 0.1 + 0.48 * row
            pen.box("Via1", x - 0.095, y, x + 0.095, y + 0.19)
    pen.box("Metal2", *PASS_PORTS["VOUT"])

    # gate bar under the fingers
    pen.box("GatPoly", x_pass + 0.34, 4.0, x_pass + 16.56, 4.6)
    for k in range(fingers):
        x = x_pass + 0.565 + k * pitch
        pen.box("GatPoly", x - 0.225, 4.5, x + 0.225, y_pass - 0.1)
        pen.box("Cont", x - 0.08, 4.22, x + 0.08, 4.38)
    pen.box("Metal1", x_pass + 0.2, 4.05, 18.9, 4.55)
    pen.box("Metal2", *PASS_PORTS["vg"])
    pen.via_array(1, 18.0, 4.05, 18.9, 4.55)

    draw_clamp(pen, x_pass)

    # substrate ties on both sides and under the replica; the side strips start their
    # contacts above the bottom strip so that the two rows do not collide in the corners
    substrate_tie(pen, 0.3, 0.3, 25.2, 0.8)
    substrate_tie(pen, 0.3, 0.8, 0.8, 15.3, contacts=False)
    substrate_tie(pen, 19.4, 0.8, 19.9, 15.3, contacts=False)
    pen.cuts("Cont", 0.3, 0.9, 0.8, 15.3, 0.16, 0.3, 0.17)
    pen.cuts("Cont", 19.4, 0.9, 19.9, 15.3, 0.16, 0.3, 0.17)
    pen.box("Metal2", *PASS_PORTS["VSS"])
    pen.via_array(1, 0.3, 0.3, 25.2, 0.8)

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
    cc = draw_mim(layout, "satreg_cc", CC_SIDE, 39.3, 35.2)
    cout = draw_mim(layout, "satreg_cout", COUT_SIDE, 38.5, 3.4)
    drop_block_labels(layout, [generator, ota, output])

    place(top, generator, *GENERATOR_AT)
    place(top, ota, *OTA_AT)
    place(top, output, PASS_AT[0] + PASS_WIDTH, PASS_AT[1], mirror=True)
    cc_width = mim_size(CC_SIDE)[0]
    cout_width = mim_size(COUT_SIDE)[0]
    place(top, cc, CC_AT[0] + cc_width, CC_AT[1], mirror=True)
    place(top, cout, COUT_AT[0] + cout_width, COUT_AT[1], mirror=True)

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

    # vref under the core on Metal3, from the generator's stub to the OTA's inp
    pen.box("Metal3", 57.85, -1.3, 58.45, 0.0)
    pen.box("Metal3", 57.85, -1.3, 109.95, -0.7)
    pen.box("Metal3", 109.65, -1.3, 109.95, 0.0)

    # VDDL: OTA headroom, round the right edge on Metal5 and Metal4, to the pass drain strap
    pen.box("Metal3", 110.45, -2.75, 110.75, 0.0)
    pen.via(3, 110.6, -2.5, upper=5, pad=0.25, inner=0.25)
    pen.box("Metal5", 110.35, -2.75, 153.75, -2.25)
    pen.via(4, 153.5, -2.5, pad=0.25)
    pen.box("Metal4", 153.25, -2.75, 153.75, 54.35)
    pen.via(3, 153.5, 54.1, pad=0.25)
    pen.box("Metal3", 124.0, 53.85, 153.75, 54.35)
    pen.via_array(2, 124.0, 53.85, 131.4, 54.35)

    # itail from the generator's right edge over the pass cell, down to the OTA
    pen.box("Metal3", 100.35, 51.65, 151.05, 52.25)
    pen.via(3, 150.9, 51.95)
    pen.box("Metal4", 150.75, 0.2, 151.05, 52.2)
    pen.via(3, 150.9, 0.5)

    # VDDH from the generator's top edge to the OTA's supply strap
    pen.via(3, 80.0, 71.5, pad=0.25)
    pen.box("Metal4", 79.25, 71.2, 140.3, 71.8)
    pen.box("Metal4", 139.7, OTA_HEIGHT - 1.5, 140.3, 71.8)
    pen.via(2, 140.0, OTA_HEIGHT - 1.19, upper=4, pad=0.25, inner=0.25)

    # ilim over the top of Cout and down onto the pass cell's replica
    pen.via(3, 55.35, 64.0, pad=0.25)
    pen.box("Metal4", 55.05, 63.75, 112.15, 64.25)
    pen.box("Metal4", 111.85, 39.45, 112.15, 64.25)
    pen.via(2, 112.0, 39.65, upper=4, pad=0.2, inner=0.2)

    # vg: OTA output to the pass gate, and on to Cc's pad
    pen.box("Metal3", 108.85, OTA_HEIGHT - 1.0, 109.15, 42.55)
    pen.via(2, 109.0, 42.3, upper=4, pad=0.15, inner=0.15)
    pen.box("Metal4", 54.2, 42.05, 109.15, 42.55)

    # VOUT: pass source strap to Cout's pad and down the right edge to its pin
    pad = COUT_AT[0] + cout_width
    pen.box("Metal3", pad - MIM_PAD, 40.4, pad, 41.6)
    pen.via_array(2, pad - MIM_PAD, 40.4, pad, 41.6)
    pen.via_array(3, pad - MIM_PAD, 40.4, pad, 41.6)
    pen.box("Metal3", pad - MIM_PAD, 40.7, 152.55, 41.3)
    pen.via(3, 152.3, 41.0, pad=0.25)
    pen.box("Metal4", 152.05, -5.0, 152.55, 41.3)

    # VSENSE straight down from the OTA's inn, apart from VOUT up to the pins
    pen.box("Metal3", 151.55, -5.0, 151.85, 0.0)

    # pins and probe labels
    pen.pin("Metal4", "VDDH", 89.0, 71.2, 91.0, 72.62)
    pen.pin("Metal4", "VDDL", 153.25, 20.0, 154.0, 21.0)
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
