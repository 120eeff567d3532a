# satreg_startup: injector, hold capacitor and leak, drawn into the generator cell

NGATE_COLUMN = 91.45
ISU_TRACK = 97.7


def draw_startup(pen, plan):
    ngate_line, ngate_row, isu_row = plan.ngate_line, plan.ngate_row, plan.isu_row

    # leak: drains joined above, sources down onto the gate bar
    xleak = pen.mos("nmosHV", {"w": "50u", "l": "0.45u", "ng": 5}, 2.4, 30.0)
    leak_bar = pen.gate_bar(xleak, "bottom", "VSS")
    pen.box("Metal1", 0.5, leak_bar.bottom, leak_bar.left, leak_bar.top, "VSS")
    top = xleak.activ.top
    for index in range(6):
        if index % 2 == 0:
            strip = pen.strip(xleak, index, "VSS")
            pen.box("Metal1", strip.left, leak_bar.center().y, strip.right, strip.bottom + 0.05, "VSS")
        else:
            strip = pen.strip(xleak, index, "isu")
            pen.box("Metal1", strip.left, strip.top - 0.05, strip.right, top + 0.56, "isu")
    isu_x = xleak.strips[1].center().x
    pen.box("Metal1", xleak.strips[1].left, top + 0.26, xleak.strips[5].right, top + 0.56, "isu")
    pen.via(1, isu_x, top + 0.41, "isu", 3)

    # injector XINJ under the bias block's shield XPS1, in the cascode column's well
    xinj = pen.mos("pmosHV", {"w": "1u", "l": "10u", "ng": 1}, plan.column_x, 34.2)
    strip = pen.strip(xinj, 1, "VDDH")
    pen.box("Metal1", strip.left, strip.bottom, plan.ntap_x + 0.1, strip.top, "VDDH")

    # ngate: injector drain up the ngate column, which XPS1 shares, and along the ngate row
    _, injector_drain = pen.strip_via(xinj, 0, 34.7, "ngate")
    pen.via(2, NGATE_COLUMN, ngate_row, "ngate")
    pen.vertical("Metal2", NGATE_COLUMN, injector_drain, ngate_row, "ngate")
    pen.horizontal("Metal3", ngate_line, NGATE_COLUMN, ngate_row, "ngate")

    # isu: the injector gate and the leak, along one Metal3 row over the mirror
    injector_bar = pen.gate_bar(xinj, "top", "isu")
    pen.via(1, ISU_TRACK, injector_bar.center().y, "isu")
    pen.vertical("Metal2", ISU_TRACK, injector_bar.center().y, isu_row, "isu")
    pen.via(2, ISU_TRACK, isu_row, "isu")
    pen.horizontal("Metal3", isu_x, ISU_TRACK, isu_row, "isu")
    pen.vertical("Metal3", isu_x, top + 0.41, isu_row, "isu")

    # XCHOLD over the mirror row: top plate (isu) to the isu row through a pad beside it, bottom plate (VSS) to the ring
    pen.pcell("cmim", {"w": "8u", "l": "8u"}, 33.0, 61.0)
    pen.box("Metal5", 30.0, 60.0, 31.9, 61.0, "isu")
    pen.box("TopVia1", 31.19, isu_row - 0.21, 31.61, isu_row + 0.21, "isu")
    pen.box("TopMetal1", 30.7, 59.8, 35.2, 63.2, "isu")
    pen.via(3, 30.4, isu_row, "isu", 5)
    pen.via(4, 37.0, 69.3, "VSS")
    pen.vertical("Metal4", 37.0, 69.3, 72.12, "VSS")
    pen.via(1, 37.0, 72.12, "VSS", 4)

    # small inner pins, so that the top level can label ngate and isu
    pen.pin("Metal2", "ngate", NGATE_COLUMN - 0.15, 38.2, NGATE_COLUMN + 0.15, 39.6)
    pen.pin("Metal2", "isu", ISU_TRACK - 0.15, 57.0, ISU_TRACK + 0.15, 58.4)
