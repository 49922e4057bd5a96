import klayout.db as db
import pytest

from conftest import CASES
from hulrx import diffusion
from hulrx.errors import MeasurementError

# GDS numbers of sky130A
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
NSDM, PSDM, LVTN, HVI = (93, 44), (94, 20), (125, 44), (75, 20)
POLY, LICON, LI, MCON, MET1 = (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)
DIFF_TEXT, POLY_TEXT, LI_TEXT, MET1_TEXT = (65, 6), (66, 5), (67, 5), (68, 5)

NFET = "sky130_fd_pr__nfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"


class Drawing:
    def __init__(self, name="strip"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu)
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(name, x, y))

    def contact(self, x, y, label=None):
        self.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(LI, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        if label:
            self.text(LI_TEXT, label, x, y)

    def write(self, path):
        self.layout.write(str(path))
        return path


def strip(drawing):
    """Three n gates on one diffusion from x = 0 to 4 um, 2 um wide."""
    drawing.rect(DIFF, 0.0, 0.0, 4.0, 2.0)
    drawing.rect(NSDM, -0.125, -0.125, 4.125, 2.125)
    for left, right in ((0.5, 0.65), (1.2, 1.35), (3.0, 3.5)):
        drawing.rect(POLY, left, -0.3, right, 2.3)
    drawing.text(POLY_TEXT, "ga", 0.575, 2.2)
    drawing.text(POLY_TEXT, "gb", 1.275, -0.2)

    # gate c labelled on met1 through licon, li and mcon
    drawing.rect(POLY, 3.0, 2.3, 3.5, 2.8)
    drawing.contact(3.25, 2.55)
    drawing.rect(MCON, 3.165, 2.465, 3.335, 2.635)
    drawing.rect(MET1, 3.05, 2.35, 3.45, 2.75)
    drawing.text(MET1_TEXT, "gc", 3.25, 2.55)

    drawing.contact(0.25, 1.0, "left")
    drawing.contact(0.925, 1.0, "mid")
    drawing.contact(2.2, 1.0)
    drawing.contact(3.75, 1.0)
    drawing.text(DIFF_TEXT, "right", 3.75, 0.3)


def pfet(drawing):
    """An lvt pfet whose gate runs along x, 1 um wide and 0.35 um long, 1.0 um above and 1.65 um below the ends."""
    drawing.rect(NWELL, 9.5, -0.5, 11.5, 3.5)
    drawing.rect(DIFF, 10.0, 0.0, 11.0, 3.0)
    drawing.rect(PSDM, 9.875, -0.125, 11.125, 3.125)
    drawing.rect(LVTN, 9.8, -0.2, 11.2, 3.2)
    drawing.rect(POLY, 9.7, 1.0, 11.3, 1.35)
    drawing.text(POLY_TEXT, "gp", 9.8, 1.17)
    drawing.contact(10.5, 0.5, "pl")
    drawing.contact(10.5, 2.3)


@pytest.fixture
def drawn(tmp_path):
    drawing = Drawing()
    strip(drawing)
    pfet(drawing)
    return drawing.write(tmp_path / "strip.gds")


@pytest.fixture
def fingers(drawn):
    return diffusion.read_fingers(drawn, "strip")


def by_gate(fingers):
    return {finger.gate: finger for finger in fingers}


def test_strip_fingers(fingers):
    found = by_gate(fingers)
    assert sorted(found) == ["ga", "gb", "gc", "gp"]

    # sa to the left end through the gates before, sb to the right end, sd to the nearer gate
    expected = {
        "ga": (NFET, "left", "mid", 2.0, 0.15, 0.5, 3.35, 0.55),
        "gb": (NFET, "mid", None, 2.0, 0.15, 1.2, 2.65, 0.55),
        "gc": (NFET, None, "right", 2.0, 0.5, 3.0, 0.5, 1.65),
        "gp": (PFET_LVT, "pl", None, 1.0, 0.35, 1.0, 1.65, 0.0),
    }
    for gate, (model, source, drain, w, l, sa, sb, sd) in expected.items():
        finger = found[gate]
        assert (finger.model, finger.source, finger.drain) == (model, source, drain), gate
        assert (finger.w, finger.l) == pytest.approx((w, l), abs=1e-6), gate
        assert (finger.sa, finger.sb, finger.sd) == pytest.approx((sa, sb, sd), abs=1e-6), gate


def test_fingers_from_left_to_right(fingers):
    assert [finger.gate for finger in fingers] == ["ga", "gb", "gc", "gp"]


def test_irregular_diffusion_takes_the_bsim4_average(tmp_path):
    # the diffusion reaches 1 um further left under the lower half of the gate
    drawing = Drawing()
    drawing.rect(DIFF, 0.0, 0.0, 2.0, 2.0)
    drawing.rect(DIFF, -1.0, 0.0, 0.0, 1.0)
    drawing.rect(NSDM, -1.125, -0.125, 2.125, 2.125)
    drawing.rect(POLY, 0.5, -0.3, 0.65, 2.3)
    found = diffusion.read_fingers(drawing.write(tmp_path / "notch.gds"), "strip")

    half = 0.075
    sa = 1.0 / (0.5 / (1.5 + half) + 0.5 / (0.5 + half)) - half
    assert len(found) == 1
    assert found[0].sa == pytest.approx(sa, abs=1e-6)
    assert found[0].sb == pytest.approx(1.35, abs=1e-6)


def test_only_the_top_cell_names_nets(tmp_path):
    drawing = Drawing()
    strip(drawing)
    inner = drawing.layout.create_cell("inner")
    inner.shapes(drawing.layout.layer(*LI_TEXT)).insert(db.DText("inner_net", 2.2, 1.0))
    drawing.cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    found = by_gate(diffusion.read_fingers(drawing.write(tmp_path / "nested.gds"), "strip"))
    assert found["gb"].drain is None


def test_two_labels_on_one_net_fail(tmp_path):
    drawing = Drawing()
    strip(drawing)
    drawing.text(LI_TEXT, "other", 0.25, 1.1)
    with pytest.raises(MeasurementError, match="carries the labels left, other"):
        diffusion.read_fingers(drawing.write(tmp_path / "short.gds"), "strip")


def test_thick_oxide_gate_fails(tmp_path):
    drawing = Drawing()
    strip(drawing)
    drawing.rect(HVI, 2.9, -0.5, 3.6, 2.5)
    with pytest.raises(MeasurementError, match="hvi"):
        diffusion.read_fingers(drawing.write(tmp_path / "hvi.gds"), "strip")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        diffusion.read_fingers(tmp_path / "absent.gds", "strip")


def test_garbled_gds_fails(drawn, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(drawn.read_bytes()[:100])
    with pytest.raises(MeasurementError, match="unreadable"):
        diffusion.read_fingers(garbled, "strip")


def test_missing_cell_fails(drawn):
    with pytest.raises(MeasurementError, match="no cell lna_core"):
        diffusion.read_fingers(drawn, "lna_core")


def test_layout_without_transistor_fails(tmp_path):
    drawing = Drawing()
    drawing.rect(MET1, 0.0, 0.0, 2.0, 2.0)
    drawing.text(MET1_TEXT, "vss", 1.0, 1.0)
    with pytest.raises(MeasurementError, match="no transistor"):
        diffusion.read_fingers(drawing.write(tmp_path / "metal.gds"), "strip")


# the extracted netlist

def distances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            parameters = dict(token.split("=") for token in line.split() if "=" in token)
            found[line.split()[0]] = tuple(float(parameters[key]) for key in ("sa", "sb", "sd"))
    return found


def test_matching_netlist(fingers):
    text = diffusion.annotate((CASES / "diffusion_match.spice").read_text(), fingers, "strip")

    # X0 names mid its source, so sa is taken on the side of mid
    assert distances(text) == {
        "X0": pytest.approx((3.35, 0.5, 0.55)),
        "X1": pytest.approx((1.2, 2.65, 0.55)),
        "X2": pytest.approx((3.0, 0.5, 1.65)),
        "X3": pytest.approx((1.0, 1.65, 0.0)),
    }
    assert "Cw0 mid vss 1.2e-16" in text.splitlines()
    assert text.splitlines()[-1] == ".ends strip"


@pytest.mark.parametrize("case, message", [
    ("diffusion_extra_device.spice", r"w=3 l=0.15 gate gb between left and mid: 1 lines in the netlist \(first X4\) and 0"),
    ("diffusion_count.spice", r"gate gb between an unnamed net and mid: 2 lines in the netlist \(first X1\) and 1"),
])
def test_netlist_unlike_the_drawing_fails(case, message, fingers):
    with pytest.raises(MeasurementError, match=message):
        diffusion.annotate((CASES / case).read_text(), fingers, "strip")


def test_group_order(fingers):
    # two parallel fingers: the lower instance number takes the left finger
    left = diffusion.Finger(NFET, "g", "a", "b", 1.0, 0.15, 0.3, 2.0, 0.4, 1.0, 0.0)
    right = diffusion.Finger(NFET, "g", "a", "b", 1.0, 0.15, 1.6, 0.7, 0.4, 2.0, 0.0)
    text = (".subckt pair a b g vss\n"
            "X7 b g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "X3 b g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            ".ends pair\n")
    assert distances(diffusion.annotate(text, [right, left], "pair")) == {
        "X3": pytest.approx((0.3, 2.0, 0.4)),
        "X7": pytest.approx((1.6, 0.7, 0.4)),
    }


def test_schematic_fails(fingers):
    text = ".subckt strip left mid right vss\nxm1_01 left ga mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n"
    with pytest.raises(MeasurementError, match="named as in the schematic"):
        diffusion.annotate(text, fingers, "strip")


def test_unknown_transistor_fails(fingers):
    text = ".subckt strip left mid right vss\nX9 left ga mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n.ends\n"
    with pytest.raises(MeasurementError, match="nfet_g5v0d10v5"):
        diffusion.annotate(text, fingers, "strip")


def test_missing_subcircuit_fails(fingers):
    with pytest.raises(MeasurementError, match="no subcircuit lna_core"):
        diffusion.annotate((CASES / "diffusion_match.spice").read_text(), fingers)


def test_annotated_netlist_fails(fingers):
    text = diffusion.annotate((CASES / "diffusion_match.spice").read_text(), fingers, "strip")
    with pytest.raises(MeasurementError, match="already carries sa"):
        diffusion.annotate(text, fingers, "strip")
