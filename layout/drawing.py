import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit(f"{Path(sys.argv[0]).name}: the klayout Python module is missing (run with $PYTHON_EXE)")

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
    "li.label": "li1.label",
    "met1res": "met1.res",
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


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).name}: {message}")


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
    def __init__(self, canvas, x, y, fingers, width, length, kind="n", lvt=False):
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
            canvas.rect("met1", self.left, bar()[0], self.right, bar()[1])
            for index in range(fingers):
                middle = self.gate(index) + length / 2
                canvas.rect("licon", middle - 0.085, low + 0.05, middle + 0.085, low + 0.22)
                canvas.rect("mcon", middle - 0.085, low + 0.05, middle + 0.085, low + 0.22)

        for index in range(fingers + 1):
            middle = self.strip(index)
            rows = centred(y + 0.14, self.top - 0.14, *CUTS["licon"])
            for row in rows:
                canvas.rect("licon", middle - 0.085, row, middle + 0.085, row + 0.17)
            li_low, li_high = rows[0] - 0.08, rows[-1] + 0.25
            canvas.rect("li", middle - 0.085, li_low, middle + 0.085, li_high)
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


def tap_box(canvas, kind, x1, y1, x2, y2):
    canvas.rect("tap", x1, y1, x2, y2)
    canvas.rect("ptap" if kind == "p" else "ntap", x1, y1, x2, y2)
    tall = (y2 - y1) > (x2 - x1)
    across, along = 0.06, 0.12
    mx, my = (across, along) if tall else (along, across)
    canvas.cuts("licon", x1 + mx, y1 + my, x2 - mx, y2 - my)
    canvas.rect("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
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


# p tap ring 1.4 um outside every drawn shape, or with its bottom at bottom, and the vss port on it
def vss_ring(canvas, bottom=None, margin=1.4):
    box = db.Region()
    for name in ("diff", "poly", "met1", "met2", "met3", "met4"):
        box += canvas.region(name)
    bounds = box.bbox()
    low = bounds.bottom / 1000 - margin if bottom is None else bottom
    ring = (bounds.left / 1000 - margin, low, bounds.right / 1000 + margin, bounds.top / 1000 + margin)
    tap_ring(canvas, *ring)
    canvas.label("met1.label", "vss", ring[0] + 0.3, ring[1] + 0.3, pin=(ring[0], ring[1], ring[0] + 2.0, ring[1] + 0.6))
    return ring

# the cell with its shapes, labels and outline, written as GDS
def write(canvas, name, ring, output):
    layers = kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for key, region in canvas.shapes.items():
        if key in layers:
            cell.shapes(layout.layer(*layers[key])).insert(region.merged())
    for layer, text, x, y in canvas.labels:
        cell.shapes(layout.layer(*layers[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    outline = db.Box(nm(ring[0]), nm(ring[1]), nm(ring[2]), nm(ring[3]))
    cell.shapes(layout.layer(*layers["boundary"])).insert(outline)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"{name}.py: wrote {output}, {outline.width() / 1000:.2f} x {outline.height() / 1000:.2f} um")
