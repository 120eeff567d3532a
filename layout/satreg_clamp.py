# satreg_clamp: replica of the pass device and the vg pull-down, drawn into the pass cell

from drawing import place

ILIM_PORT = (18.35, 1.45, 25.5, 1.85)


def draw_clamp(pen, x_pass):
    """x_pass is the left edge of the pass device, which the replica lines up with."""
    # replica XMR2 (source VOUT) and XMR1 (drain ilim) share their middle diffusion and
    # take their gates straight off the pass device's gate bar, in the same orientation
    y_replica = 1.5
    replica = pen.master("nmosHV", {"w": "0.3u", "l": "8u", "ng": 1})
    place(pen.cell, replica, x_pass, y_replica)
    place(pen.cell, replica, x_pass + 8.38, y_replica)
    for x in (x_pass + 4.34, x_pass + 8.38 + 4.34):
        pen.box("GatPoly", x - 0.25, y_replica + 0.4, x + 0.25, 4.1)

    # VOUT end of XMR2 up to the strap
    pen.box("Metal1", x_pass + 0.02, y_replica, x_pass + 0.28, 3.55)
    for y in (2.5, 2.98):
        pen.box("Via1", x_pass + 0.055, y, x_pass + 0.245, y + 0.19)

    # rmid is only the shared diffusion; its Metal1 is grown to the minimum area
    pen.box("Metal1", x_pass + 8.45, 1.2, x_pass + 8.61, 2.1)

    # ilim off the far end of XMR1
    pen.box("Metal1", 18.4, 1.45, 18.7, 1.85)
    pen.box("Via1", 18.455, 1.555, 18.645, 1.745)
    pen.box("Metal2", *ILIM_PORT)

    # clamp PMOS XMC in its own well on vg
    x_clamp, y_clamp = 22.4, 3.0
    place(pen.cell, pen.master("pmosHV", {"w": "1u", "l": "1u", "ng": 1}), x_clamp, y_clamp)
    pen.box("NWell", 20.7, 1.6, 24.7, 4.62)
    pen.box("Activ", 21.32, y_clamp, 21.92, y_clamp + 1.0)
    pen.cuts("Cont", 21.32, y_clamp, 21.92, y_clamp + 1.0, 0.16, 0.28, 0.2)

    # well tie and source share one Metal1 block on vg
    pen.box("Metal1", 21.47, y_clamp, x_clamp + 0.23, y_clamp + 1.0)
    pen.box("Metal2", 21.47, y_clamp, x_clamp + 0.23, 4.55)
    pen.via_array(1, 21.47, y_clamp, x_clamp + 0.23, y_clamp + 1.0)

    # gate contact below the channel, fed with ilim
    pen.box("GatPoly", x_clamp + 0.34, 2.25, x_clamp + 1.34, y_clamp - 0.1)
    pen.box("Cont", x_clamp + 0.76, 2.4, x_clamp + 0.92, 2.56)
    pen.box("Metal1", 23.0, 1.9, 23.48, 2.75)
    pen.box("Metal2", 23.0, 1.45, 23.48, 2.3)
    pen.box("Via1", 23.145, 2.0, 23.335, 2.19)

    # drain down to the substrate tie
    pen.box("Metal1", x_clamp + 1.45, 0.3, x_clamp + 1.75, y_clamp + 1.0)
