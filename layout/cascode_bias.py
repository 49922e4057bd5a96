from pathlib import Path

from drawing import Canvas, Mos, implants, poly_resistor, stack, tap_box, vss_ring, write

# divider resistors, res_high_po 0.69 um wide
R1_LENGTH = 22.6
R2_LENGTH = 62.49
RESISTOR_WIDTH = 0.69

CCAS_SIDE = 31.5
PLATE_STRIPS = 4

OUTPUT = Path("build/layout/cascode_bias.gds")


def draw(canvas):
    side = CCAS_SIDE

    # ccas, bottom plate on vss
    canvas.rect("capm", 0.0, 0.0, side, side)
    canvas.rect("met3", -0.3, -0.3, side + 0.3, side + 0.3)

    # top plate taken up by narrow met4 strips, one via3 row each, because
    # met4 over the plate extracts as wiring capacitance on top of the device
    bus = (side + 0.9, side + 3.4)
    pitch = side / PLATE_STRIPS
    for index in range(PLATE_STRIPS):
        middle = (index + 0.5) * pitch
        canvas.rect("met4", 0.2, middle - 0.2, bus[0], middle + 0.2)
        canvas.cuts("via3", 0.3, middle - 0.1, side - 0.3, middle + 0.1)

    # r2 beside ccas, casg head under the met4 bus
    r2_x = bus[0] + 1.0
    r2_casg, r2_vss = poly_resistor(canvas, r2_x, 2.0, RESISTOR_WIDTH, R2_LENGTH)
    stack(canvas, "met1", "met4", *r2_casg)

    # r1 above ccas, casg head at the bottom
    r1_x = side - 2.5
    r1_y = side + 4.0
    r1_casg, r1_top = poly_resistor(canvas, r1_x, r1_y, RESISTOR_WIDTH, R1_LENGTH)
    stack(canvas, "met1", "met4", *r1_casg)

    # casg bus from the strips up to the head of r1, the port on it
    canvas.rect("met4", bus[0], r2_casg[1], bus[1], r1_casg[3])
    canvas.rect("met4", r1_casg[0], r1_casg[1], bus[0], r1_casg[3])
    middle = (bus[0] + bus[1]) / 2
    canvas.label("met4.label", "casg", middle, side / 2, pin=(bus[0], side / 2 - 1.0, bus[1], side / 2 + 1.0))

    # s_div over r1, drains down to the head of r1
    device_y = r1_top[3] + 2.0
    s_div = Mos(canvas, r1_x - 1.7, device_y, 4, 5.0, 0.5, kind="p")
    drain = s_div.band(s_div.odd(), 0.0, 0.5)
    canvas.rect("met2", r1_top[0], r1_top[1], r1_top[2], drain[1])
    canvas.cuts("via1", r1_top[0] + 0.1, r1_top[1] + 0.1, r1_top[2] - 0.1, r1_top[3] - 0.1)

    # gate column on the right
    s_div.gate_side(s_div.right + 0.3, s_div.right + 0.7)
    canvas.label("met1.label", "bias_en_b", s_div.right + 0.5, device_y + 2.5,
                 pin=(s_div.right + 0.3, device_y + 2.0, s_div.right + 0.7, device_y + 3.0))

    # n tap on the left, sources on it
    tap_x = s_div.left - 1.0
    tap_box(canvas, "n", tap_x, device_y, tap_x + 0.4, s_div.top)
    source = s_div.band(s_div.even(), 0.5, 1.0, extra_left=s_div.left - tap_x)
    canvas.cuts("via1", tap_x + 0.1, source[0] + 0.1, tap_x + 0.3, source[1] - 0.1)
    canvas.rect("nwell", tap_x - 0.2, device_y - 0.2, s_div.right + 0.2, s_div.top + 0.2)
    canvas.label("met1.label", "vdd", tap_x + 0.2, device_y + 1.0, pin=(tap_x, device_y + 0.5, tap_x + 0.4, device_y + 1.5))

    return r2_vss


def main():
    canvas = Canvas()
    r2_vss = draw(canvas)

    ring = vss_ring(canvas)

    # r2 to the ring at the top, the bottom plate of ccas to it at the bottom
    canvas.rect("met1", r2_vss[0], r2_vss[1], r2_vss[2], ring[3])
    stack(canvas, "met1", "met3", 0.0, ring[1], CCAS_SIDE, ring[1] + 0.6)
    canvas.rect("met3", 0.0, ring[1], CCAS_SIDE, 0.0)
    implants(canvas)

    write(canvas, "cascode_bias", ring, OUTPUT)


if __name__ == "__main__":
    main()
