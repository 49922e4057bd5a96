import os
import re
from dataclasses import dataclass
from pathlib import Path

from hulrx.errors import MeasurementError

try:
    import klayout.db as db
except ImportError:
    db = None

PREFIX = "sky130_fd_pr__"
MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")

LAYERS = {
    "diff": "diff.drawing",
    "diff_res": "diff.res",
    "tap": "tap.drawing",
    "nwell": "nwell.drawing",
    "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing",
    "lvtn": "lvtn.drawing",
    "hvtp": "hvtp.drawing",
    "hvtr": "hvtr.drawing",
    "hvi": "hvi.drawing",
    "core": "areaid.core",
    "standard_cell": "areaid.standardc",
    "poly": "poly.drawing",
    "poly_res": "poly.res",
    "licon": "licon1.drawing",
    "li": "li1.drawing",
    "li_res": "li1.res",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1_res": "met1.res",
    "via1": "via.drawing",
    "met2": "met2.drawing",
    "met2_res": "met2.res",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "met3_res": "met3.res",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "met4_res": "met4.res",
    "capm": "capm.drawing",
}

# markers under which Magic makes a device other than the four read here
FOREIGN = {"hvi": "hvi (thick oxide)", "hvtp": "hvtp", "hvtr": "hvtr", "core": "areaid.core",
           "standard_cell": "areaid.standardc", "diff_res": "diff.res"}

# conductors whose texts name nets, with the purposes that carry texts
LABELLED = ("diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4")
TEXT_PURPOSES = ("drawing", "pin", "label")


@dataclass(frozen=True)
class Finger:
    """One transistor finger as drawn, lengths in um.

    The source is the diffusion at the lower x (lower y for a gate that runs
    along x), so sa is measured left (down) and sb right (up).
    """

    model: str
    gate: str | None
    source: str | None
    drain: str | None
    w: float
    l: float
    sa: float
    sb: float
    sd: float
    x: float
    y: float


def kit_layers():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"the kit's layer table {path} is unreadable ({error})") from None
    found = {}
    for name, layer, datatype in re.findall(r"<name>\s*(\S+)\s+-\s+(\d+)/(\d+)\s*</name>", text):
        found.setdefault(name, (int(layer), int(datatype)))
    texts = {f"{layer}.{purpose}" for layer in LABELLED for purpose in TEXT_PURPOSES}
    missing = sorted(set(LAYERS.values()) - set(found))
    if missing:
        raise MeasurementError(f"{path} does not define {', '.join(missing)}")
    return {key: found[name] for key, name in LAYERS.items()}, {name: found[name] for name in texts if name in found}


def read_layout(path, cell_name):
    if db is None:
        raise MeasurementError("the klayout Python module is missing")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path} is unreadable ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasurementError(f"{path} has no cell {cell_name}")
    return layout, cell


def flatten_with_own_texts(layout, cell, text_layers):
    """Flatten the cell, keeping only the texts that the cell itself holds."""
    own = {}
    for index in text_layers:
        own[index] = [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts)]
    cell.flatten(True)
    for index, texts in own.items():
        shapes = cell.shapes(index)
        for shape in list(shapes.each(db.Shapes.STexts)):
            shapes.erase(shape)
        for text in texts:
            shapes.insert(text)


# nets

class Extraction:
    def __init__(self, layout, cell, layers, text_layers):
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}
        for key, (number, datatype) in layers.items():
            index = layout.find_layer(number, datatype)
            self.regions[key] = self.l2n.make_polygon_layer(index, key) if index is not None else self.l2n.make_layer(key)
        self.texts = []
        for name, (number, datatype) in text_layers.items():
            index = layout.find_layer(number, datatype)
            if index is not None:
                self.texts.append((name.split(".")[0], self.l2n.make_text_layer(index, name)))

    def derived(self, name, region):
        self.l2n.register(region, name)
        self.regions[name] = region
        return region


def device_regions(extraction):
    r = extraction.regions
    gate = extraction.derived("gate", r["diff"] & r["poly"])
    n_gate = (gate & r["nsdm"]) - r["psdm"] - r["nwell"]
    p_gate = (gate & r["psdm"] & r["nwell"]) - r["nsdm"]
    return gate, {
        PREFIX + "nfet_01v8": extraction.derived("nfet_01v8", n_gate - r["lvtn"]),
        PREFIX + "nfet_01v8_lvt": extraction.derived("nfet_01v8_lvt", n_gate & r["lvtn"]),
        PREFIX + "pfet_01v8": extraction.derived("pfet_01v8", p_gate - r["lvtn"]),
        PREFIX + "pfet_01v8_lvt": extraction.derived("pfet_01v8_lvt", p_gate & r["lvtn"]),
    }


def extract(extraction, devices):
    r = extraction.regions
    l2n = extraction.l2n
    source_drain = extraction.derived("source_drain", r["diff"] - r["poly"] - r["diff_res"])
    poly = extraction.derived("poly_wire", r["poly"] - r["poly_res"])
    li = extraction.derived("li_wire", r["li"] - r["li_res"])
    metals = [extraction.derived(f"{name}_wire", r[name] - r[f"{name}_res"]) for name in ("met1", "met2", "met3", "met4")]

    # the substrate is the chip outside the n-wells, tied through p taps
    outline = db.Region(extraction.cell.bbox().enlarged(1000, 1000))
    substrate = extraction.derived("substrate", outline - r["nwell"])
    p_tap = extraction.derived("p_tap", (r["tap"] & r["psdm"]) - r["nwell"])
    n_tap = extraction.derived("n_tap", r["tap"] & r["nsdm"] & r["nwell"])

    for model, region in devices.items():
        well = r["nwell"] if "pfet" in model else substrate
        extractor = db.DeviceExtractorMOS4Transistor(model)
        l2n.extract_devices(extractor, {"SD": source_drain, "G": region, "P": poly, "W": well})

    # a via3 on capm lands on the MIM's top plate, not on met3
    via3_plate = extraction.derived("via3_plate", r["via3"] & r["capm"])
    via3_wire = extraction.derived("via3_wire", r["via3"] - r["capm"])

    for layer in (source_drain, r["tap"], poly, r["licon"], li, r["mcon"], *metals, r["via1"], r["via2"],
                  via3_plate, via3_wire, r["capm"], substrate, r["nwell"]):
        l2n.connect(layer)
    met1, met2, met3, met4 = metals
    for lower, upper in ((source_drain, r["licon"]), (r["tap"], r["licon"]), (poly, r["licon"]), (r["licon"], li),
                         (li, r["mcon"]), (r["mcon"], met1), (met1, r["via1"]), (r["via1"], met2),
                         (met2, r["via2"]), (r["via2"], met3), (met3, via3_wire), (via3_wire, met4),
                         (r["capm"], via3_plate), (via3_plate, met4), (p_tap, substrate), (n_tap, r["nwell"])):
        l2n.connect(lower, upper)

    conductors = {"diff": source_drain, "tap": r["tap"], "poly": poly, "li1": li,
                  "met1": met1, "met2": met2, "met3": met3, "met4": met4}
    for layer, texts in extraction.texts:
        l2n.connect(conductors[layer], texts)
    l2n.extract_netlist()
    return source_drain


def net_name(net):
    """The net's label, lower case, or None for an unlabelled net."""
    if net is None or not net.name:
        return None
    names = {name.strip().lower() for name in net.name.split(",")}
    if len(names) != 1:
        raise MeasurementError(f"one net carries the labels {', '.join(sorted(names))}")
    return names.pop()


# distances along the channel

def _oriented(polygon, along_y):
    # mirror about the diagonal, so that the channel always runs along x
    return polygon.transformed(db.Trans(db.Trans.M45)) if along_y else polygon


def channel_direction(box, source_drain):
    """True where the channel runs along y, from the sides of the gate that meet source and drain."""
    def touches(side):
        return not (source_drain & db.Region(side)).is_empty()

    x_sides = touches(db.Box(box.left - 1, box.bottom, box.left, box.top)) and \
        touches(db.Box(box.right, box.bottom, box.right + 1, box.top))
    y_sides = touches(db.Box(box.left, box.bottom - 1, box.right, box.bottom)) and \
        touches(db.Box(box.left, box.top, box.right, box.top + 1))
    if x_sides == y_sides:
        return None
    return y_sides


def diffusion_spans(gate, active, along_y):
    """(width, left end, right end) of the diffusion through the gate, one slice at each corner of the diffusion."""
    gate = _oriented(db.Polygon(gate), along_y).bbox()
    active = db.Region(_oriented(active, along_y))
    corners = {point.y for polygon in active.each() for point in polygon.each_point_hull()}
    for polygon in active.each():
        for hole in range(polygon.holes()):
            corners |= {point.y for point in polygon.each_point_hole(hole)}
    cuts = sorted({gate.bottom, gate.top} | {y for y in corners if gate.bottom < y < gate.top})
    outline = active.bbox()
    spans = []
    for low, high in zip(cuts, cuts[1:]):
        slab = active & db.Region(db.Box(outline.left - 1, low, outline.right + 1, high))
        piece = slab.interacting(db.Region(db.Box(gate.left, low, gate.right, high)))
        if piece.count() != 1:
            raise MeasurementError(f"the diffusion under the gate at {gate.center()} is not one piece")
        box = piece.bbox()
        spans.append((high - low, box.left, box.right))
    return gate, spans


def edge_distances(gate, spans, length):
    """sa and sb in database units.

    Where the diffusion is not a plain rectangle across the gate's width, each
    slice of the width gives its own distance, and the two are taken as BSIM4
    takes an irregular diffusion: 1/(sa + l/2) is the width-weighted average
    of 1/(sa_i + l/2) over the slices, and likewise for sb.
    """
    width = sum(span[0] for span in spans)

    def effective(distances):
        if len(set(distances)) == 1:
            return float(distances[0])
        inverse = sum(slice_width / (distance + length / 2) for (slice_width, _, _), distance in zip(spans, distances))
        return width / inverse - length / 2

    return (effective([gate.left - left for _, left, _ in spans]),
            effective([right - gate.right for _, _, right in spans]))


def neighbour_spacing(gate, others, spans):
    """sd, the spacing to the nearest other gate on the same diffusion along the gate's centre line (0 with none).

    BSIM4 reads sd only for nf above 1, so a one-finger instance carries it
    for the record.
    """
    middle = (gate.bottom + gate.top) // 2
    low, high = None, None
    position = gate.bottom
    for slice_width, left, right in spans:
        if position <= middle <= position + slice_width:
            low, high = left, right
            break
        position += slice_width
    gaps = []
    for other in others:
        if other == gate or not (other.bottom < middle < other.top):
            continue
        if low <= other.left and other.right <= high:
            if other.left >= gate.right:
                gaps.append(other.left - gate.right)
            elif other.right <= gate.left:
                gaps.append(gate.left - other.right)
    return min(gaps) if gaps else 0


# the fingers of a cell

def read_fingers(path, cell_name):
    """Every transistor finger of the cell, with its nets, size and distances to the diffusion ends."""
    layout, cell = read_layout(path, cell_name)
    layers, text_layers = kit_layers()
    text_indexes = [layout.find_layer(*pair) for pair in text_layers.values()]
    flatten_with_own_texts(layout, cell, [index for index in text_indexes if index is not None])

    extraction = Extraction(layout, cell, layers, text_layers)
    gate, devices = device_regions(extraction)
    gates = list(gate.merged().each())
    if not gates:
        raise MeasurementError(f"{path}: cell {cell_name} holds no transistor")
    dbu = layout.dbu

    def where(polygon):
        centre = polygon.bbox().center()
        return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"

    r = extraction.regions
    for key, name in FOREIGN.items():
        under = gate & r[key]
        if not under.is_empty():
            raise MeasurementError(f"{path}: the gate at {where(next(under.each()))} lies under {name}, "
                                   f"which makes a device other than {', '.join(MODELS)}")
    for polygon in gates:
        region = db.Region(polygon)
        kinds = [model for model, devices_of in devices.items() if (region - devices_of).is_empty()]
        if len(kinds) != 1:
            raise MeasurementError(f"{path}: the gate at {where(polygon)} is not wholly one of {', '.join(MODELS)} "
                                   f"(implant, n-well and lvtn)")
        if not polygon.is_box():
            raise MeasurementError(f"{path}: the gate at {where(polygon)} is not a rectangle")

    source_drain = extract(extraction, devices)
    circuit = extraction.l2n.netlist().circuit_by_name(cell.name)
    active = (r["diff"] | r["tap"]).merged()
    by_gate = {}
    for device in circuit.each_device() if circuit else []:
        centre = device.trans.disp
        point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        owners = [polygon for polygon in gates if polygon.inside(point)]
        if len(owners) != 1:
            raise MeasurementError(f"{path}: device {device.expanded_name()} at {centre} is on no single gate")
        by_gate.setdefault(owners[0].bbox(), []).append(device)

    boxes = [polygon.bbox() for polygon in gates]
    fingers = []
    for box in boxes:
        found = by_gate.get(box, [])
        if len(found) != 1:
            raise MeasurementError(f"{path}: the gate at {where(db.Polygon(box))} was extracted as {len(found)} devices")
        device = found[0]
        along_y = channel_direction(box, source_drain)
        if along_y is None:
            raise MeasurementError(f"{path}: the gate at {where(db.Polygon(box))} has no source and drain "
                                   f"on two opposite sides")
        diffusion = active.interacting(db.Region(box))
        if diffusion.count() != 1:
            raise MeasurementError(f"{path}: the gate at {where(db.Polygon(box))} is on {diffusion.count()} diffusions")
        polygon = next(diffusion.each())
        if not polygon.is_rectilinear():
            raise MeasurementError(f"{path}: the diffusion under the gate at {where(db.Polygon(box))} is not Manhattan")

        oriented, spans = diffusion_spans(box, polygon, along_y)
        length = oriented.width()
        sa, sb = edge_distances(oriented, spans, length)
        others = [_oriented(db.Polygon(other), along_y).bbox() for other in boxes
                  if other != box and not diffusion.interacting(db.Region(other)).is_empty()]
        sd = neighbour_spacing(oriented, others, spans)

        sides = side_nets(extraction.l2n, source_drain, box, along_y, spans, oriented)
        terminals = {device.net_for_terminal(index).cluster_id for index in (0, 2)}
        if {net.cluster_id for net in sides} != terminals:
            raise MeasurementError(f"{path}: the source and drain of the gate at {where(db.Polygon(box))} "
                                   f"are not the extracted device's")
        fingers.append(Finger(
            model=device.device_class().name,
            gate=net_name(device.net_for_terminal(1)),
            source=net_name(sides[0]),
            drain=net_name(sides[1]),
            w=round(device.parameter("W"), 6),
            l=round(device.parameter("L"), 6),
            sa=round(sa * dbu, 6), sb=round(sb * dbu, 6), sd=round(sd * dbu, 6),
            x=round(box.center().x * dbu, 6), y=round(box.center().y * dbu, 6),
        ))
        if abs(fingers[-1].l - length * dbu) > 1e-6:
            raise MeasurementError(f"{path}: the gate at {where(db.Polygon(box))} is {fingers[-1].l} um long "
                                   f"to the extractor and {length * dbu} um across its diffusion edges")
    return sorted(fingers, key=lambda finger: (finger.x, finger.y))


def side_nets(l2n, source_drain, box, along_y, spans, oriented):
    """Nets of the diffusion just below and just above the gate along the channel."""
    position = oriented.bottom
    for slice_width, left, right in spans:
        if left < oriented.left and right > oriented.right:
            middle = position + slice_width // 2
            break
        position += slice_width
    else:
        raise MeasurementError(f"the gate at {box.center()} has no slice with diffusion on both sides")
    if along_y:
        points = (db.Point(middle, box.bottom - 1), db.Point(middle, box.top + 1))
    else:
        points = (db.Point(box.left - 1, middle), db.Point(box.right + 1, middle))
    nets = tuple(l2n.probe_net(source_drain, point) for point in points)
    if None in nets:
        raise MeasurementError(f"the gate at {box.center()} has no source or drain net")
    return nets


# the extracted netlist

@dataclass(frozen=True)
class Instance:
    """One MOS line of an extracted subcircuit, its nets as the drawing's labels know them."""

    name: str
    number: int
    model: str
    gate: str | None
    source: str | None
    drain: str | None
    w: float
    l: float
    line: str


def group_key(model, gate, source, drain, w, l):
    # unnamed sorts first, so that None never meets a string in a comparison
    channel = tuple(sorted((source, drain), key=lambda net: (net is not None, net or "")))
    return (model, gate, channel, round(w * 1000), round(l * 1000))


def describe(key):
    model, gate, channel, w, l = key
    nets = " and ".join(net or "an unnamed net" for net in channel)
    return f"{model.removeprefix(PREFIX)} w={w / 1000:g} l={l / 1000:g} gate {gate or 'unnamed'} between {nets}"


def logical_lines(lines):
    """Each line with its continuation lines, as (first index, last index, joined text)."""
    joined = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and joined:
            first, _, text = joined[-1]
            joined[-1] = (first, index, text + " " + line.lstrip()[1:].strip())
        else:
            joined.append((index, index, line.strip()))
    return joined


def parse_instance(text, labels):
    """An Instance for a MOS line, or None for any other element."""
    tokens = text.split()
    words = [token for token in tokens if "=" not in token]
    parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    name = words[0].lower()
    model = words[-1].lower() if len(words) > 1 else ""
    if name[0] not in "xm" or "fet" not in model:
        return None
    if model.removeprefix(PREFIX) not in MODELS:
        raise MeasurementError(f"{words[0]} is a {model}, which has no place in the drawing's fingers")
    if not re.fullmatch(r"[xm]\d+", name):
        raise MeasurementError(f"{words[0]} is named as in the schematic, not as an extraction names its devices")
    if len(words) != 6:
        raise MeasurementError(f"{words[0]} has {len(words) - 2} nets, not a MOS's four")
    for key in ("sa", "sb", "sd"):
        if key in parameters:
            raise MeasurementError(f"{words[0]} already carries {key}")
    try:
        w, l = float(parameters["w"]), float(parameters["l"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{words[0]} has no plain w and l") from None

    # signoff names the nets of a matched extraction after the schematic, so a
    # net that the drawing leaves unlabelled can still carry a name here; a
    # name that no label of the drawing carries counts as unnamed, as Magic's
    # generated names do
    def known(net):
        net = net.lower()
        return net if net in labels else None

    drain, gate, source = (known(net) for net in words[1:4])
    model = PREFIX + model.removeprefix(PREFIX)
    return Instance(words[0], int(name[1:]), model, gate, source, drain, w, l, text)


def annotate(text, fingers, cell="lna_core"):
    """The netlist with every MOS line of the cell's subcircuit carrying its finger's sa, sb and sd.

    Devices meet fingers by group (model, gate, source and drain nets, w and l).
    Within a group the lines take the fingers in order: lines by their instance
    number, fingers from left to right and then from bottom to top. sa is put
    on the side of the line's own source where the nets tell the sides apart.
    """
    lines = text.splitlines()
    labels = {net for finger in fingers for net in (finger.gate, finger.source, finger.drain) if net}
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")

    instances = []
    for first, last, joined in logical_lines(lines[start + 1:end]):
        if joined and not joined.startswith("*"):
            try:
                instance = parse_instance(joined, labels)
            except MeasurementError as error:
                raise MeasurementError(f"subcircuit {cell}: {error}") from None
            if instance:
                instances.append((first + start + 1, last + start + 1, instance))
    if not instances:
        raise MeasurementError(f"subcircuit {cell} has no MOS line")

    groups = {}
    for finger in fingers:
        key = group_key(finger.model, finger.gate, finger.source, finger.drain, finger.w, finger.l)
        groups.setdefault(key, []).append(finger)
    lines_of = {}
    for entry in instances:
        instance = entry[2]
        key = group_key(instance.model, instance.gate, instance.source, instance.drain, instance.w, instance.l)
        lines_of.setdefault(key, []).append(entry)
    for key in sorted(set(groups) | set(lines_of), key=describe):
        drawn, listed = len(groups.get(key, [])), len(lines_of.get(key, []))
        if drawn != listed:
            example = f" (first {lines_of[key][0][2].name})" if listed else ""
            raise MeasurementError(f"{describe(key)}: {listed} lines in the netlist{example} and {drawn} fingers drawn")

    replaced = {}
    for key, entries in lines_of.items():
        ordered = sorted(groups[key], key=lambda finger: (finger.x, finger.y))
        for (first, last, instance), finger in zip(sorted(entries, key=lambda entry: entry[2].number), ordered):
            sa, sb = finger.sa, finger.sb
            if instance.source != finger.source and instance.source == finger.drain:
                sa, sb = sb, sa
            replaced[first] = (last, f"{instance.line} sa={sa:.6g} sb={sb:.6g} sd={finger.sd:.6g}")

    missing = [instance.name for first, _, instance in instances if first not in replaced]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} left without distances")

    out = lines[:start + 1]
    index = start + 1
    while index < len(lines):
        if index in replaced:
            last, line = replaced[index]
            out.append(line)
            index = last + 1
        else:
            out.append(lines[index])
            index += 1
    return "\n".join(out) + "\n"
