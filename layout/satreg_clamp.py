# satreg_clamp: replica of the pass device and the vg pull-down, drawn into the pass cell

UNITS = 7
ROW_PITCH = 0.66
ILIM_PORT = (38.6, 10.8, 45.5, 11.2)
VG_PORT = (37.0, 4.3, 45.5, 4.8)


def draw_clamp(pen, x_replica, y_replica):
    """The replica's lower-left Activ corner is at (x_replica, y_replica), level with the pass device."""
    # XMR7 at the bottom up to XMR1 at the top, in the pass device's orientation.
    # The rows are pitched at the poly end caps, so the seven gates merge into one plate on vg.
    rows = [pen.mos("nmosHV", {"w": "0.3u", "l": "10u", "ng": 1}, x_replica, y_replica + ROW_PITCH * k)
            for k in range(UNITS)]
    pen.gate_bar(rows[0], "bottom", "vg")

    # serpentine: each pair of rows shares the end on alternating sides
    nets = ["VOUT"] + [f"r{k}" for k in range(UNITS - 1, 0, -1)] + ["ilim"]
    for k, row in enumerate(rows):
        left, right = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
        pen.strip(row, 0, left)
        pen.strip(row, 1, right)
        if k < UNITS - 1:
            side = 1 if k % 2 == 0 else 0
            upper = rows[k + 1].strips[side]
            pen.box("Metal1", upper.left, row.strips[side].bottom, upper.right, upper.top, nets[k + 1])

    # VOUT off the bottom row, down to the pass cell's VOUT strap
    strip = rows[0].strips[0]
    pen.box("Metal1", strip.left - 0.83, strip.bottom, strip.right, strip.top + 0.06, "VOUT")
    x_vout = strip.left - 0.57
    pen.box("Via1", x_vout - 0.095, strip.bottom + 0.085, x_vout + 0.095, strip.bottom + 0.275)
    pen.box("Metal2", x_vout - 0.2, 2.4, x_vout + 0.2, strip.top + 0.06, "VOUT")

    # vg port on Metal2 over a widened stretch of the gate line
    pen.box("Metal1", VG_PORT[0], VG_PORT[1], VG_PORT[2] - 0.3, VG_PORT[3], "vg")
    pen.box("Metal2", *VG_PORT, "vg")
    pen.via_array(1, VG_PORT[0], VG_PORT[1], VG_PORT[2] - 0.3, VG_PORT[3])

    # ilim off the top row, up to the port and to the gate of XMC
    strip = rows[-1].strips[1]
    pen.box("Metal1", strip.left, strip.bottom - 0.03, strip.right + 0.7, strip.top + 0.03, "ilim")
    x_ilim, y_ilim = strip.right + 0.45, strip.center().y
    pen.via(1, x_ilim, y_ilim, "ilim", pad=None)
    pen.box("Metal2", x_ilim - 0.2, y_ilim - 0.15, x_ilim + 0.2, ILIM_PORT[3], "ilim")
    pen.box("Metal2", *ILIM_PORT, "ilim")

    # clamp PMOS XMC over the replica, in its own well on vg
    x_clamp, y_clamp = 38.0, 11.6
    xmc = pen.mos("pmosHV", {"w": "1u", "l": "1u", "ng": 1}, x_clamp, y_clamp)
    pen.box("NWell", x_clamp - 1.7, y_clamp - 1.4, x_clamp + 2.3, y_clamp + 1.62)
    pen.box("Activ", x_clamp - 1.08, y_clamp, x_clamp - 0.48, y_clamp + 1.0)
    pen.cuts("Cont", x_clamp - 1.08, y_clamp, x_clamp - 0.48, y_clamp + 1.0, 0.16, 0.28, 0.2)

    # well tie and source share one Metal1 block, fed with vg from the port below
    pen.strip(xmc, 0, "vg")
    pen.box("Metal1", x_clamp - 0.93, y_clamp, x_clamp + 0.23, y_clamp + 1.0, "vg")
    x_vg = x_clamp - 0.5
    pen.via(1, x_vg, y_clamp + 0.5, "vg", pad=None)
    pen.box("Metal2", x_vg - 0.2, VG_PORT[1], x_vg + 0.2, y_clamp + 0.65, "vg")

    # gate contact below the channel, on ilim
    pen.box("GatPoly", x_clamp + 0.34, ILIM_PORT[1] + 0.05, x_clamp + 1.34, y_clamp - 0.1)
    pen.box("Cont", x_clamp + 0.76, ILIM_PORT[1] + 0.12, x_clamp + 0.92, ILIM_PORT[1] + 0.28)
    pen.box("Metal1", x_clamp + 0.6, ILIM_PORT[1] - 0.05, x_clamp + 1.08, ILIM_PORT[3] + 0.25, "ilim")
    pen.box("Via1", x_clamp + 0.745, ILIM_PORT[1] + 0.105, x_clamp + 0.935, ILIM_PORT[1] + 0.295)

    # drain up to the tie row over the cell
    strip = pen.strip(xmc, 1, "VSS")
    pen.box("Metal1", strip.left, strip.bottom, strip.right, 15.0, "VSS")
