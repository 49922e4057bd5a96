import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("tank_capacitor.py: the klayout Python module is missing (run with $PYTHON_EXE)")

# ctune, square plate
PLATE_WIDTH = 32.1
PLATE_LENGTH = 32.1
STRIPS = 4
STRIP_WIDTH = 0.5

# rdamp, met1 body
DAMPING_WIDTH = 2.0
DAMPING_LENGTH = 8.0

OUTPUT = Path("build/layout/tank_capacitor.gds")

LAYERS = {
    "tap": "tap.drawing",
    "licon": "licon1.drawing",
    "psdm": "psdm.drawing",
    "li": "li1.drawing",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1res": "met1.res",
    "via1": "via.drawing",
    "met2": "met2.drawing",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "capm": "capm.drawing",
    "met1.label": "met1.label",
    "met1.pin": "met1.pin",
    "met3.label": "met3.label",
    "met4.label": "met4.label",
    "met4.pin": "met4.pin",
    "boundary": "prBoundary.boundary",
}

# cut size and spacing
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}
STACK = [("li", "mcon"), ("met1", "via1"), ("met2", "via2"), ("met3", "via3"), ("met4", None)]


def fail(message):
    sys.exit(f"tank_capacitor.py: {message}")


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


def tap_box(canvas, x1, y1, x2, y2):
    canvas.rect("tap", x1, y1, x2, y2)
    canvas.rect("ptap", x1, y1, x2, y2)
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
        tap_box(canvas, *side)
    canvas.rect("li", x1 + 0.04, y1 + 0.04, x1 + width - 0.04, y2 - 0.04)
    canvas.rect("li", x2 - width + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    canvas.rect("met1", x1, y1, x1 + width, y2)
    canvas.rect("met1", x2 - width, y1, x2, y2)


def draw(canvas):
    # ctune, bottom plate (met3) on tune_bottom
    canvas.rect("capm", 0.0, 0.0, PLATE_WIDTH, PLATE_LENGTH)
    canvas.rect("met3", -0.3, -0.3, PLATE_WIDTH + 0.3, PLATE_LENGTH + 0.3)

    # top plate on out through narrow met4 strips, joined by a bar off the plate
    # magic extracts met4 over the plate as wiring between the plates, about 6 ff
    # a strip, so four strips with one via3 column each cover only 6 % of it
    bar = (PLATE_LENGTH + 0.7, PLATE_LENGTH + 1.7)
    pitch = (PLATE_WIDTH - 2.0) / (STRIPS - 1)
    for index in range(STRIPS):
        middle = 1.0 + index * pitch
        left, right = middle - STRIP_WIDTH / 2, middle + STRIP_WIDTH / 2
        canvas.rect("met4", left, 0.3, right, bar[1])
        canvas.cuts("via3", middle - 0.1, 0.45, middle + 0.1, PLATE_LENGTH - 0.45)
    canvas.rect("met4", 1.0 - STRIP_WIDTH / 2, bar[0], PLATE_WIDTH - 1.0 + STRIP_WIDTH / 2, bar[1])
    canvas.label("met4.label", "out", PLATE_WIDTH / 2, sum(bar) / 2,
                 pin=(PLATE_WIDTH / 2 - 1.0, bar[0], PLATE_WIDTH / 2 + 1.0, bar[1]))

    # rdamp below the plate, from a tab of the bottom plate to the ring
    body_x = 2.5
    body = (-5.2, -5.2 + DAMPING_WIDTH)
    head = 1.6
    canvas.rect("met3", body_x - head, body[0], body_x, -0.3)
    stack(canvas, "met1", "met3", body_x - head, body[0], body_x, body[1])
    canvas.rect("met1", body_x, body[0], body_x + DAMPING_LENGTH + head, body[1])
    canvas.rect("met1res", body_x, body[0], body_x + DAMPING_LENGTH, body[1])
    canvas.label("met3.label", "tune_bottom", body_x - head / 2, -1.5)
    return body_x + DAMPING_LENGTH, body


def main():
    layers = kit_layers()
    canvas = Canvas()
    vss_head, body = draw(canvas)
    box = db.Region()
    for name in ("met1", "met3", "met4"):
        box += canvas.region(name)
    bounds = box.bbox()
    margin = 1.4
    ring = (bounds.left / 1000 - margin, bounds.bottom / 1000 - margin,
            bounds.right / 1000 + margin, bounds.top / 1000 + margin)
    tap_ring(canvas, *ring)

    # far head of rdamp straight down onto the ring
    canvas.rect("met1", vss_head + 0.2, ring[1], vss_head + 1.6, body[1])
    canvas.label("met1.label", "vss", ring[0] + 0.3, ring[1] + 0.3,
                 pin=(ring[0], ring[1], ring[0] + 2.0, ring[1] + 0.6))
    canvas.shapes["psdm"] = canvas.region("ptap").sized(nm(0.125)).merged()

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tank_capacitor")
    for key, region in canvas.shapes.items():
        if key in layers:
            cell.shapes(layout.layer(*layers[key])).insert(region.merged())
    for layer, text, x, y in canvas.labels:
        cell.shapes(layout.layer(*layers[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    outline = db.Box(nm(ring[0]), nm(ring[1]), nm(ring[2]), nm(ring[3]))
    cell.shapes(layout.layer(*layers["boundary"])).insert(outline)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"tank_capacitor.py: wrote {OUTPUT}, {outline.width() / 1000:.2f} x {outline.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
