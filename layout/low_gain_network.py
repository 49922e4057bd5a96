from pathlib import Path

from drawing import Canvas, Mos, implants, poly_resistor, tap_ring, vss_ring, write

# xcs, square plate
PLATE_SIDE = 35.0
PLATE_STRIPS = 4
STRIP_PITCH = 10.0
STRIP_WIDTH = 0.6

# xs_cs and xs_sh, 5/0.15 fingers
FINGER_WIDTH = 5.0
FINGER_LENGTH = 0.15
CS_FINGERS = 60
SH_FINGERS = 4

# xrsh, res_high_po
SHUNT_WIDTH = 5.73
SHUNT_LENGTH = 2.25
SLOT_PITCH = 0.8
SLOTS = 7

GUARD_WIDTH = 0.6

OUTPUT = Path("build/layout/low_gain_network.gds")


def draw(canvas):
    # switches side by side on one row, gates joined by a column between them
    s_cs = Mos(canvas, 0.0, 0.0, CS_FINGERS, FINGER_WIDTH, FINGER_LENGTH)
    between = (s_cs.right + 0.3, s_cs.right + 0.7)
    s_sh = Mos(canvas, s_cs.right + 1.0, 0.0, SH_FINGERS, FINGER_WIDTH, FINGER_LENGTH)
    s_cs.gate_side(-0.7, -0.3)
    s_cs.gate_side(*between)
    s_sh.gate_side(*between)
    canvas.label("met1.label", "low_gain", -0.5, 2.5, pin=(-0.7, 2.0, -0.3, 3.0))

    # sources on the lower half of every switch, drains on the upper half
    source = s_cs.band(s_cs.even(), 0.0, 0.5)
    s_sh.band(s_sh.even(), 0.0, 0.5)
    drain = s_cs.band(s_cs.odd(), 0.5, 1.0)
    shunt_drain = s_sh.band(s_sh.odd(), 0.5, 1.0)

    # guard ring round both switches
    bars = (s_cs.bottom_bar()[0], s_cs.top_bar()[1])
    guard = (-1.8, bars[0] - 0.46 - GUARD_WIDTH, s_sh.right + 0.5 + GUARD_WIDTH, bars[1] + 0.46 + GUARD_WIDTH)
    tap_ring(canvas, *guard, width=GUARD_WIDTH)

    # xrsh right of the guard ring, sh_node head level with the drains of xs_sh
    shunt_x = guard[2] + 1.5
    shunt_y = shunt_drain[0] - SHUNT_LENGTH
    heads = poly_resistor(canvas, shunt_x, shunt_y, SHUNT_WIDTH, SHUNT_LENGTH)
    middle = shunt_x + SHUNT_WIDTH / 2

    # contact slots across the whole width of each head, as magic's generator draws them,
    # where the helper draws one
    for start in (shunt_y - 2.0, shunt_y + SHUNT_LENGTH):
        for index in range(SLOTS):
            centre = middle + (index - (SLOTS - 1) / 2) * SLOT_PITCH
            canvas.rect("licon", centre - 0.095, start, centre + 0.095, start + 2.0)
    in_head, sh_head = heads
    canvas.label("met1.label", "in", middle, (in_head[1] + in_head[3]) / 2,
                 pin=(middle - 1.0, in_head[1], middle + 1.0, in_head[3]))

    # sh_node from the drains of xs_sh across the guard ring to the head
    canvas.rect("met2", s_sh.left, shunt_drain[0], sh_head[2], shunt_drain[1])
    canvas.cuts("via1", sh_head[0] + 0.1, shunt_drain[0] + 0.1, sh_head[2] - 0.1, shunt_drain[1] - 0.1)
    canvas.label("met2.label", "sh_node", guard[2] + 0.5, sum(shunt_drain) / 2)

    # xcs above the row, bottom plate (met3) on cs_node, right edge with xrsh
    plate_x = shunt_x + SHUNT_WIDTH - 0.3 - PLATE_SIDE
    plate_y = guard[3] + 0.6
    canvas.rect("capm", plate_x, plate_y, plate_x + PLATE_SIDE, plate_y + PLATE_SIDE)
    canvas.rect("met3", plate_x - 0.3, plate_y - 0.3, plate_x + PLATE_SIDE + 0.3, plate_y + PLATE_SIDE + 0.3)

    # cs_node strap: the drains of xs_cs straight up into the bottom plate on met3
    canvas.cuts("via2", s_cs.left + 0.1, drain[0] + 0.1, s_cs.right - 0.1, drain[1] - 0.1)
    canvas.rect("met3", s_cs.left, drain[0], s_cs.right, plate_y)
    canvas.label("met3.label", "cs_node", s_cs.left + 1.0, plate_y - 1.0)

    # top plate on src through narrow met4 strips to a bar left of the plate, away from in
    # magic counts met4 over the plate as wiring between the plates, so the strips cover
    # about 7 % of it
    bar = (plate_x - 2.2, plate_x - 0.9)
    centres = [plate_y + PLATE_SIDE / 2 + (index - (PLATE_STRIPS - 1) / 2) * STRIP_PITCH
               for index in range(PLATE_STRIPS)]
    for centre in centres:
        canvas.rect("met4", bar[0], centre - STRIP_WIDTH / 2, plate_x + PLATE_SIDE - 0.2, centre + STRIP_WIDTH / 2)
        canvas.cuts("via3", plate_x + 0.45, centre - 0.1, plate_x + PLATE_SIDE - 0.45, centre + 0.1)
    canvas.rect("met4", bar[0], centres[0] - STRIP_WIDTH / 2, bar[1], centres[-1] + STRIP_WIDTH / 2)
    canvas.label("met4.label", "src", sum(bar) / 2, plate_y + PLATE_SIDE / 2,
                 pin=(bar[0], plate_y + PLATE_SIDE / 2 - 1.0, bar[1], plate_y + PLATE_SIDE / 2 + 1.0))

    return s_cs, s_sh, source, guard


def main():
    canvas = Canvas()
    s_cs, s_sh, source, guard = draw(canvas)
    ring = vss_ring(canvas)

    # sources of both switches on one met2 sheet down over the guard ring onto the vss ring,
    # with the gap between the two rings filled on met1
    canvas.rect("met1", s_cs.left, ring[1], s_sh.right, guard[1] + GUARD_WIDTH)
    canvas.rect("met2", s_cs.left, ring[1], s_sh.right, source[1])
    canvas.cuts("via1", s_cs.left + 0.1, ring[1] + 0.1, s_sh.right - 0.1, guard[1] + GUARD_WIDTH - 0.1)
    implants(canvas)

    write(canvas, "low_gain_network", ring, OUTPUT)


if __name__ == "__main__":
    main()
