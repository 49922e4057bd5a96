import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("lna_core.py: the klayout Python module is missing (run with $PYTHON_EXE)")

# mirror group
MIRROR_FINGERS = 4
REPLICA_FINGERS = 8
CUT_FINGERS = 8
MIRROR_MOST = 4
REPLICA_MOST = 8

OUTPUT = Path("build/layout/lna_core.gds")

LAYERS = {
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "nwell": "nwell.drawing",
    "poly": "poly.drawing",
    "polyres": "poly.res",
    "licon": "licon1.drawing",
    "npc": "npc.drawing",
    "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing",
    "lvtn": "lvtn.drawing",
    "rpm": "rpm.drawing",
    "li": "li1.drawing",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "via1": "via.drawing",
    "met2": "met2.drawing",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "capm": "capm.drawing",
    "met1.label": "met1.label",
    "met1.pin": "met1.pin",
    "met2.label": "met2.label",
    "met2.pin": "met2.pin",
    "met3.label": "met3.label",
    "met3.pin": "met3.pin",
    "met4.label": "met4.label",
    "met4.pin": "met4.pin",
    "boundary": "prBoundary.boundary",
}

# cut size, spacing and the enclosure used here by the metal below and above
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}
STACK = [("li", "mcon"), ("met1", "via1"), ("met2", "via2"), ("met3", "via3"), ("met4", None)]

SD = 0.29
GAP_ROWS = 1.5
RING_Y = -2.6


def fail(message):
    sys.exit(f"lna_core.py: {message}")


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not path.is_file():
        fail(f"the kit's layer table {path} is missing")
    found = {}
    for name, layer, datatype in re.findall(r"<name>\s*(\S+)\s+-\s+(\d+)/(\d+)\s*</name>", path.read_text()):
        found.setdefault(name, (int(layer), int(datatype)))
    missing = sorted(set(LAYERS.values()) - set(found))
    if missing:
        fail(f"{path} does not define {', '.join(missing)}")
    return {key: found[name] for key, name in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


class Canvas:
    def __init__(self):
        self.shapes = {}
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.shapes.setdefault(layer, db.Region()).insert(box)

    def region(self, layer):
        return self.shapes.get(layer, db.Region()).merged()

    def cuts(self, cut, x1, y1, x2, y2):
        size, space = CUTS[cut]
        for x in centred(x1, x2, size, space):
            for y in centred(y1, y2, size, space):
                self.rect(cut, x, y, x + size, y + size)

    # a port gets its text and a shape on the pin purpose, an inner net a text only
    def label(self, layer, text, x, y, pin=None):
        if pin:
            layer = layer.replace("label", "pin")
            self.rect(layer, *pin)
        self.labels.append((layer, text, x, y))


def centred(start, stop, size, space):
    count = int((stop - start - size + 1e-6) // (size + space)) + 1
    if count < 1:
        raise ValueError(f"no room for a cut between {start:.3f} and {stop:.3f}")
    used = count * size + (count - 1) * space
    first = nm(start + (stop - start - used) / 2) / 1000
    return [first + index * (size + space) for index in range(count)]


def stack(canvas, low, high, x1, y1, x2, y2):
    names = [layer for layer, _ in STACK]
    lower, upper = names.index(low), names.index(high)
    for index in range(lower, upper + 1):
        layer, cut = STACK[index]
        canvas.rect(layer, x1, y1, x2, y2)
        if index < upper:
            margin = 0.1 if cut != "mcon" else 0.06
            canvas.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


# multi-finger mos, shared diffusion, a contacted gate bar at both ends of the fingers
class Mos:
    def __init__(self, canvas, x, y, fingers, width, length, kind="n", lvt=False, metal=True):
        self.canvas, self.x, self.y = canvas, x, y
        self.fingers, self.width, self.length = fingers, width, length
        self.pitch = length + SD
        self.left, self.right = x, x + fingers * length + (fingers + 1) * SD
        self.top, self.bottom = y + width, y
        self.kind = kind

        canvas.rect("diff", self.left, y, self.right, self.top)
        canvas.rect("ndiff" if kind == "n" else "pdiff", self.left, y, self.right, self.top)
        if lvt:
            canvas.rect("lvtn", self.left - 0.18, y - 0.18, self.right + 0.18, self.top + 0.18)

        for index in range(fingers):
            gate = self.gate(index)
            canvas.rect("poly", gate, self.bottom_bar()[0] + 0.01, gate + length, self.top_bar()[1] - 0.01)
        for bar in (self.bottom_bar, self.top_bar):
            low = bar()[0] + 0.01
            canvas.rect("poly", self.left, low, self.right, low + 0.27)
            canvas.rect("npc", self.left, low - 0.05, self.right, low + 0.32)
            canvas.rect("li", self.left, low + 0.05, self.right, low + 0.22)
            if metal:
                canvas.rect("met1", self.left, bar()[0], self.right, bar()[1])
            for index in range(fingers):
                middle = self.gate(index) + length / 2
                canvas.rect("licon", middle - 0.085, low + 0.05, middle + 0.085, low + 0.22)
                if metal:
                    canvas.rect("mcon", middle - 0.085, low + 0.05, middle + 0.085, low + 0.22)

        for index in range(fingers + 1):
            middle = self.strip(index)
            rows = centred(y + 0.14, self.top - 0.14, *CUTS["licon"])
            for row in rows:
                canvas.rect("licon", middle - 0.085, row, middle + 0.085, row + 0.17)
            li_low, li_high = rows[0] - 0.08, rows[-1] + 0.25
            canvas.rect("li", middle - 0.085, li_low, middle + 0.085, li_high)
            if metal:
                rows = centred(li_low, li_high, *CUTS["mcon"])
                for row in rows:
                    canvas.rect("mcon", middle - 0.085, row, middle + 0.085, row + 0.17)
                self.metal = (rows[0] - 0.06, rows[-1] + 0.23)
                canvas.rect("met1", middle - 0.13, self.metal[0], middle + 0.13, self.metal[1])

    def gate(self, index):
        return self.left + SD + index * self.pitch

    def strip(self, index):
        return self.left + SD / 2 + index * self.pitch

    def bottom_bar(self):
        return self.y - 0.54, self.y - 0.25

    def top_bar(self):
        return self.top + 0.25, self.top + 0.54

    # via1 on the given strips, between two fractions of the finger width
    def vias(self, strips, low, high):
        y1 = max(self.metal[0] + 0.1, self.y + low * self.width + 0.25)
        y2 = min(self.metal[1] - 0.1, self.y + high * self.width - 0.25)
        for index in strips:
            middle = self.strip(index)
            self.canvas.cuts("via1", middle - 0.075, y1, middle + 0.075, y2)
        return y1 - 0.1, y2 + 0.1

    def band(self, strips, low, high, extra_left=0.0, extra_right=0.0):
        y1, y2 = self.vias(strips, low, high)
        self.canvas.rect("met2", self.left - extra_left, y1, self.right + extra_right, y2)
        return y1, y2

    def even(self):
        return range(0, self.fingers + 1, 2)

    def odd(self):
        return range(1, self.fingers + 1, 2)

    # met1 column from x1 to x2 that joins both gate bars
    def gate_side(self, x1, x2):
        for bar in (self.bottom_bar(), self.top_bar()):
            self.canvas.rect("met1", min(x1, self.left), bar[0], max(x2, self.right), bar[1])
        self.canvas.rect("met1", x1, self.bottom_bar()[0], x2, self.top_bar()[1])


# one finger with gate, source and drain joined on li
def dummy(canvas, x, y, width, length):
    device = Mos(canvas, x, y, 1, width, length, metal=False)
    for index in (0, 1):
        middle = device.strip(index)
        canvas.rect("li", middle - 0.085, device.bottom_bar()[0] + 0.06, middle + 0.085, device.top_bar()[1] - 0.06)
    return device


# cap_mim_m3_1, top plate to met4 through a via3 array; returns the met4 plate
def mim(canvas, x, y, side, bottom_margin=0.3):
    canvas.rect("capm", x, y, x + side, y + side)
    canvas.rect("met3", x - bottom_margin, y - bottom_margin, x + side + bottom_margin, y + side + bottom_margin)
    canvas.rect("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    canvas.cuts("via3", x + 0.45, y + 0.45, x + side - 0.45, y + side - 0.45)
    return x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2


# straight vertical res_high_po, body from y to y + length; returns the met1 of both heads
def poly_resistor(canvas, x, y, width, length):
    head = 2.0
    canvas.rect("poly", x, y - head - 0.08, x + width, y + length + head + 0.08)
    canvas.rect("polyres", x, y, x + width, y + length)
    canvas.rect("rpm", x - 0.29, y - head - 0.28, x + width + 0.29, y + length + head + 0.28)
    canvas.rect("psdm", x - 0.29, y - head - 0.28, x + width + 0.29, y + length + head + 0.28)
    canvas.rect("npc", x - 0.095, y - head - 0.175, x + width + 0.095, y + length + head + 0.175)
    middle = x + width / 2
    pads = []
    for start, stop in ((y - head, y), (y + length, y + length + head)):
        canvas.rect("licon", middle - 0.095, start, middle + 0.095, stop)
        low, high = (start - 0.08, stop + 0.08)
        canvas.rect("li", x, low, x + width, high)
        canvas.cuts("mcon", x + 0.08, low + 0.1, x + width - 0.08, high - 0.1)
        canvas.rect("met1", x + 0.05, low + 0.03, x + width - 0.05, high - 0.03)
        pads.append((x + 0.05, low + 0.03, x + width - 0.05, high - 0.03))
    return pads


def tap_box(canvas, kind, x1, y1, x2, y2, metal=True):
    canvas.rect("tap", x1, y1, x2, y2)
    canvas.rect("ptap" if kind == "p" else "ntap", x1, y1, x2, y2)
    tall = (y2 - y1) > (x2 - x1)
    across, along = 0.06, 0.12
    mx, my = (across, along) if tall else (along, across)
    canvas.cuts("licon", x1 + mx, y1 + my, x2 - mx, y2 - my)
    canvas.rect("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if metal:
        canvas.cuts("mcon", x1 + mx, y1 + my, x2 - mx, y2 - my)
        canvas.rect("met1", x1, y1, x2, y2)


def tap_ring(canvas, x1, y1, x2, y2, width=0.6):
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width),
        (x2 - width, y1 + width, x2, y2 - width),
    ]
    for side in sides:
        tap_box(canvas, "p", *side)
    canvas.rect("li", x1 + 0.04, y1 + 0.04, x1 + width - 0.04, y2 - 0.04)
    canvas.rect("li", x2 - width + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    canvas.rect("met1", x1, y1, x1 + width, y2)
    canvas.rect("met1", x2 - width, y1, x2, y2)


# implants from the marked diffusions, with gaps under the spacing rules filled
def implants(canvas):
    def grown(names, amount):
        region = db.Region()
        for name in names:
            region += canvas.region(name)
        return region.sized(nm(amount)).merged()

    def closed(region, gap):
        return region.sized(nm(gap / 2)).sized(-nm(gap / 2)).merged()

    psdm = closed(grown(["pdiff", "ptap"], 0.125) + canvas.region("psdm"), 0.38)
    nsdm = closed(grown(["ndiff", "ntap"], 0.125), 0.38) - psdm
    canvas.shapes["psdm"] = psdm
    canvas.shapes["nsdm"] = nsdm
    canvas.shapes["npc"] = closed(canvas.region("npc"), 0.27)
    canvas.shapes["lvtn"] = closed(canvas.region("lvtn"), 0.38)
    canvas.shapes["nwell"] = closed(canvas.region("nwell"), 1.27)


def draw(canvas):
    width, length = 5.0, 0.15

    # m1 and m2, cascode stack sharing the m1_drain band
    m1 = Mos(canvas, 0.0, 0.0, 40, width, length)
    m2_y = width + GAP_ROWS
    m2 = Mos(canvas, 0.0, m2_y, 40, width, length)

    source_band = m1.band(m1.even(), 0.0, 0.5)
    m1.vias(m1.odd(), 0.5, 1.0)
    m2.vias(m2.even(), 0.0, 0.5)
    drain_low = m1.vias(m1.odd(), 0.5, 1.0)[0]
    drain_high = m2.vias(m2.even(), 0.0, 0.5)[1]
    canvas.rect("met2", m1.left, drain_low, m1.right, drain_high)
    canvas.label("met2.label", "m1_drain", (m1.left + m1.right) / 2, (drain_low + drain_high) / 2)
    out_band = m2.band(m2.odd(), 0.5, 1.0)

    # rfg ring of m1, fed from the left, with the lower bar widened where there is room
    m1.gate_side(-1.9, -0.3)
    canvas.rect("met1", -1.9, m1.bottom_bar()[1] - 0.95, m1.right, m1.bottom_bar()[1])
    canvas.label("met1.label", "rfg", -1.1, 1.0)

    # casg ring of m2, fed from the right
    m2.gate_side(m2.right + 0.16, m2.right + 0.56)

    # wide straps on met3: src from cex, out at the top of m2
    canvas.rect("met3", m1.left - 3.3, source_band[0], m1.right, source_band[1])
    canvas.cuts("via2", m1.left + 0.1, source_band[0] + 0.085, m1.right - 0.1, source_band[1] - 0.085)
    canvas.rect("met3", m2.left, out_band[0], m2.right, out_band[1])
    canvas.cuts("via2", m2.left + 0.1, out_band[0] + 0.085, m2.right - 0.1, out_band[1] - 0.085)
    canvas.label("met3.label", "src", m1.left + 5.0, (source_band[0] + source_band[1]) / 2,
                 pin=(m1.left + 4.0, source_band[0], m1.left + 6.0, source_band[1]))
    canvas.label("met3.label", "out", m2.left + 5.0, (out_band[0] + out_band[1]) / 2,
                 pin=(m2.left + 4.0, out_band[0], m2.left + 6.0, out_band[1]))

    # cex beside m1, its bottom plate on src and its top plate on rfg
    cex_side = 13.0
    cex_x = -3.5 - cex_side
    plates_x = -19.0
    cex_top = mim(canvas, cex_x, -0.6, cex_side)
    stack(canvas, "met1", "met4", -1.8, 3.0, -0.6, 5.0)
    canvas.rect("met4", cex_top[2] - 1.0, 3.0, -0.6, 5.0)

    # cb, two plates on one met3 bottom plate (in)
    cb_side = 31.5
    cb_y = 17.0
    cb1_top = mim(canvas, plates_x, cb_y, cb_side)
    cb2_x = plates_x + cb_side + 2.0
    cb2_top = mim(canvas, cb2_x, cb_y, cb_side)
    canvas.rect("met3", plates_x, cb_y, cb2_x + cb_side, cb_y + cb_side)
    canvas.rect("met4", cb1_top[2] - 1.0, cb_y + 4.0, cb2_top[0] + 1.0, cb_y + cb_side - 4.0)
    canvas.rect("met4", cex_top[0], cex_top[3] - 1.0, cex_top[0] + 5.0, cb1_top[1] + 1.0)
    canvas.label("met3.label", "in", plates_x - 0.1, cb_y + cb_side / 2,
                 pin=(plates_x - 0.3, cb_y + 10.0, plates_x + 0.5, cb_y + 12.0))
    canvas.label("met4.label", "rfg", cex_top[0] + 2.5, cex_top[3] + 1.0)

    # mirror group beside m1: dummy, m3, dummy, with the replica above m3
    # the iref column and all to its right sit where the largest group still fits,
    # so that the finger counts can change without moving the rest
    if not (1 <= MIRROR_FINGERS <= MIRROR_MOST and 1 <= REPLICA_FINGERS <= REPLICA_MOST):
        fail(f"the mirror group holds up to {MIRROR_MOST} and {REPLICA_MOST} fingers")
    group_x = m1.right + 1.1
    dummy_left = dummy(canvas, group_x, 0.0, width, length)
    m3 = Mos(canvas, dummy_left.right + 0.5, 0.0, MIRROR_FINGERS, width, length)
    dummy_right = dummy(canvas, m3.right + 0.5, 0.0, width, length)
    replica = Mos(canvas, m3.left, m2_y, REPLICA_FINGERS, width, length)
    widest = max(MIRROR_MOST * (length + SD) + SD + 1.0 + 2 * (length + 2 * SD),
                 m3.left - group_x + REPLICA_MOST * (length + SD) + SD)
    iref_x = group_x + widest + 0.4

    # dummies tied to the ring on li
    for device in (dummy_left, dummy_right):
        middle = device.strip(0)
        canvas.rect("li", middle - 0.085, -2.3, middle + 0.085, 0.2)

    # m3 drain up to the replica source, m3 source out to s_cut
    m3_drain_low = m3.vias(m3.odd(), 0.5, 1.0)[0]
    m3_drain_high = replica.vias(replica.even(), 0.0, 0.5)[1]
    canvas.rect("met2", m3.left, m3_drain_low, max(m3.right, replica.right), m3_drain_high)
    canvas.label("met2.label", "m3_drain", m3.left + 0.3, (m3_drain_low + m3_drain_high) / 2)
    mirror_band = m3.band(m3.even(), 0.0, 0.5)

    # m3 gate (iref) ring, closed on the right beyond the group
    m3.gate_side(iref_x, iref_x + 0.4)
    canvas.rect("met1", iref_x, m3.bottom_bar()[0], iref_x + 0.4, m3.top_bar()[1])

    # replica drain on iref, its gate on the casg bars of m2
    replica_band = replica.band(replica.odd(), 0.5, 1.0, extra_right=iref_x + 0.4 - replica.right)
    for bar in (replica.bottom_bar(), replica.top_bar()):
        canvas.rect("met1", m2.right, bar[0], replica.right, bar[1])
    stack(canvas, "met1", "met2", iref_x, m3.top_bar()[1] - 0.4, iref_x + 0.4, m3.top_bar()[1])
    canvas.rect("met2", iref_x, m3.top_bar()[1] - 0.4, iref_x + 0.4, replica_band[1])

    # s_cut in 5 um fingers, sources outermost on vss, drains on mirror_source
    cut_x = iref_x + 1.4
    s_cut = Mos(canvas, cut_x, 0.0, CUT_FINGERS, width, length)
    cut_source = s_cut.band(s_cut.even(), 0.0, 0.5)
    cut_drain = s_cut.vias(s_cut.odd(), 0.5, 1.0)
    jog = cut_x - 0.7
    canvas.rect("met2", m3.left, mirror_band[0], jog + 0.4, mirror_band[1])
    canvas.rect("met2", jog, mirror_band[0], jog + 0.4, cut_drain[1])
    canvas.rect("met2", jog, cut_drain[0], s_cut.strip(CUT_FINGERS - 1) + 0.13, cut_drain[1])
    canvas.label("met2.label", "mirror_source", jog + 0.2, (mirror_band[0] + cut_drain[1]) / 2)
    s_cut.gate_side(s_cut.right + 0.3, s_cut.right + 0.7)
    canvas.label("met1.label", "bias_en", s_cut.right + 0.5, width / 2,
                 pin=(s_cut.right + 0.3, 1.0, s_cut.right + 0.7, 2.0))
    for index in s_cut.even():
        middle = s_cut.strip(index)
        canvas.rect("met2", middle - 0.13, RING_Y + 0.05, middle + 0.13, cut_source[1])
        canvas.cuts("via1", middle - 0.075, RING_Y + 0.1, middle + 0.075, RING_Y + 0.5)

    # power-down clamps, s_cc above s_gc with one bias_en_b column
    clamp_x = s_cut.right + 2.0
    s_gc = Mos(canvas, clamp_x, 3.0, 1, 1.0, length)
    s_cc = Mos(canvas, clamp_x, m2_y + 1.0, 1, 1.0, length)
    s_gc.gate_side(clamp_x - 0.7, clamp_x - 0.3)
    s_cc.gate_side(clamp_x - 0.7, clamp_x - 0.3)
    canvas.rect("met1", clamp_x - 0.7, s_gc.bottom_bar()[0], clamp_x - 0.3, s_cc.top_bar()[1])
    canvas.label("met1.label", "bias_en_b", clamp_x - 0.5, m2_y, pin=(clamp_x - 0.7, 5.0, clamp_x - 0.3, 6.0))
    clamp_source = s_gc.strip(0)
    s_gc.vias([0], 0.0, 1.0)
    s_cc.vias([0], 0.0, 1.0)
    canvas.rect("met2", clamp_source - 0.13, RING_Y + 0.05, clamp_source + 0.13, s_cc.top - 0.12)
    canvas.cuts("via1", clamp_source - 0.075, RING_Y + 0.1, clamp_source + 0.075, RING_Y + 0.5)

    # s_cc drain up to the casg bar, drawn on past the replica
    clamp_drain = s_cc.strip(1)
    s_cc.vias([1], 0.0, 1.0)
    casg_bar = replica.top_bar()
    canvas.rect("met1", replica.right, casg_bar[0], clamp_drain + 0.2, casg_bar[1])
    canvas.rect("met2", clamp_drain - 0.13, s_cc.y + 0.12, clamp_drain + 0.13, casg_bar[1])
    canvas.rect("met2", clamp_drain - 0.2, casg_bar[0], clamp_drain + 0.2, casg_bar[1])
    canvas.cuts("via1", clamp_drain - 0.075, casg_bar[0] + 0.05, clamp_drain + 0.075, casg_bar[1] - 0.05)
    canvas.label("met1.label", "casg", m2.right + 0.36, m2_y + width / 2,
                 pin=(m2.right + 0.16, m2_y + 1.0, m2.right + 0.56, m2_y + 2.0))

    # s_gc drain to the rfg spine
    gc_drain = s_gc.strip(1)
    s_gc.vias([1], 0.0, 1.0)
    spine_low = s_gc.y + 0.12
    canvas.rect("met2", gc_drain - 0.13, spine_low, gc_drain + 1.1, s_gc.top - 0.12)
    stack(canvas, "met2", "met4", gc_drain + 0.4, spine_low, gc_drain + 1.1, s_gc.top - 0.12)

    # fast-charge switch: lvt nfet, and lvt pfet in its own well
    n_x = clamp_x + 3.0
    switch_n = Mos(canvas, n_x, 0.5, 2, 4.0, 0.15, lvt=True)
    p_x = n_x + 3.0
    switch_p = Mos(canvas, p_x, 0.0, 4, 6.0, 0.35, kind="p", lvt=True)
    switch_n.gate_side(n_x - 0.7, n_x - 0.3)
    canvas.label("met1.label", "fast_charge", n_x - 0.5, 2.5, pin=(n_x - 0.7, 2.0, n_x - 0.3, 3.0))
    switch_p.gate_side(switch_p.right + 0.3, switch_p.right + 0.7)
    canvas.label("met1.label", "fast_charge_b", switch_p.right + 0.5, 3.0,
                 pin=(switch_p.right + 0.3, 2.5, switch_p.right + 0.7, 3.5))
    tap_x = switch_p.right + 1.3
    canvas.rect("nwell", p_x - 0.5, -0.5, tap_x + 0.9, 6.5)
    tap_box(canvas, "n", tap_x, 0.5, tap_x + 0.4, 5.5)
    canvas.label("met1.label", "vdd", tap_x + 0.2, 3.0, pin=(tap_x, 2.5, tap_x + 0.4, 3.5))

    # switch drains on iref (lower halves), sources on rfg (upper halves)
    n_iref = switch_n.band(switch_n.odd(), 0.0, 0.5)
    p_iref = switch_p.band(switch_p.odd(), 0.0, 0.5)
    n_rfg = switch_n.band(switch_n.even(), 0.5, 1.0)
    p_rfg = switch_p.band(switch_p.even(), 0.5, 1.0)
    between = (switch_n.right + 0.3, p_x - 0.3)
    canvas.rect("met2", switch_n.left, n_iref[0], switch_p.right, n_iref[1])
    canvas.rect("met2", switch_n.left, p_rfg[0], switch_p.right, n_rfg[1])
    canvas.cuts("via2", between[0] + 0.1, n_iref[0] + 0.1, between[1] - 0.1, n_iref[1] - 0.1)
    stack(canvas, "met2", "met4", between[0], p_rfg[0], between[1], n_rfg[1])

    # rfg spine on met4 from cb2 down to the clamp and the switch
    canvas.rect("met4", gc_drain + 0.4, spine_low, between[1], spine_low + 0.8)
    canvas.rect("met4", between[0], spine_low, between[1], cb_y + 1.0)

    # iref on met3, from the mirror column to the switch and rf
    bus = (n_iref[0], n_iref[1])
    stack(canvas, "met1", "met3", iref_x, 3.0, iref_x + 0.4, 4.5)
    canvas.rect("met3", iref_x - 0.1, bus[0], iref_x + 0.5, 4.5)

    # rf, straight res_high_po beside cb2
    rf_x = cb2_x + cb_side + 1.5
    heads = poly_resistor(canvas, rf_x, 2.0, 0.69, 41.3)
    bottom, top = heads
    canvas.rect("met3", iref_x - 0.1, bus[0], bottom[2], bus[1])
    stack(canvas, "met1", "met3", bottom[0], bus[0], bottom[2], bus[1])
    canvas.label("met3.label", "iref", iref_x + 3.0, (bus[0] + bus[1]) / 2,
                 pin=(iref_x + 2.5, bus[0], iref_x + 3.5, bus[1]))
    stack(canvas, "met1", "met4", top[0], top[1] + 0.3, top[2], top[3] - 0.3)
    canvas.rect("met4", cb2_top[2] - 1.0, top[1] + 0.3, top[2], top[3] - 0.3)

    # p tap between the m2 row and cb, for the latch-up distance
    tap_box(canvas, "p", -1.9, m2.top_bar()[1] + 0.6, tap_x, m2.top_bar()[1] + 1.0, metal=False)


def main():
    layers = kit_layers()
    canvas = Canvas()
    draw(canvas)
    box = db.Region()
    for name in ("diff", "poly", "met1", "met2", "met3", "met4"):
        box += canvas.region(name)
    bounds = box.bbox()
    margin = 1.4
    ring = (bounds.left / 1000 - margin, RING_Y, bounds.right / 1000 + margin, bounds.top / 1000 + margin)
    tap_ring(canvas, *ring)
    canvas.label("met1.label", "vss", ring[0] + 0.3, ring[1] + 0.3,
                 pin=(ring[0], ring[1], ring[0] + 2.0, ring[1] + 0.6))
    implants(canvas)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lna_core")
    for key, region in canvas.shapes.items():
        if key in layers:
            cell.shapes(layout.layer(*layers[key])).insert(region.merged())
    for layer, text, x, y in canvas.labels:
        cell.shapes(layout.layer(*layers[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    outline = db.Box(nm(ring[0]), nm(ring[1]), nm(ring[2]), nm(ring[3]))
    cell.shapes(layout.layer(*layers["boundary"])).insert(outline)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"lna_core.py: wrote {OUTPUT}, {outline.width() / 1000:.2f} x {outline.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
