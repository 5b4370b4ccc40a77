import pytest

from hushqa.draw.canvas import Canvas, DrawError
from hushqa.draw.devices import device, licon_count, stack, well_tap
from hushqa.draw.layers import LAYERS

# least L of each device, as the combined models bin it
FIVE = {
    "nfet_01v8": 0.15,
    "nfet_01v8_lvt": 0.15,
    "pfet_01v8": 0.15,
    "pfet_01v8_lvt": 0.35,
    "pfet_01v8_hvt": 0.15,
}
NFETS = ["nfet_01v8", "nfet_01v8_lvt"]


# device sizes

@pytest.mark.parametrize("name", NFETS)
def test_nfet_below_standardc_width(name):
    with pytest.raises(DrawError, match="areaid.sc"):
        device(name, 0.355, 0.15)


@pytest.mark.parametrize("name", FIVE)
def test_width_below_model_bins(name):
    with pytest.raises(DrawError, match="no model"):
        device(name, 0.415, FIVE[name])


@pytest.mark.parametrize("name", FIVE)
def test_least_model_width_accepted(name):
    assert device(name, 0.42, FIVE[name]).name == name


@pytest.mark.parametrize("name", FIVE)
def test_width_above_model_bins(name):
    with pytest.raises(DrawError, match="no model"):
        device(name, 7.005, FIVE[name])
    assert device(name, 7.0, FIVE[name]).name == name


def test_lvt_pfet_length():
    with pytest.raises(DrawError, match="L = 0.345"):
        device("pfet_01v8_lvt", 1.0, 0.345)
    assert device("pfet_01v8_lvt", 1.0, 0.35).name == "pfet_01v8_lvt"


@pytest.mark.parametrize("name", [name for name in FIVE if FIVE[name] == 0.15])
def test_short_length(name):
    with pytest.raises(DrawError, match="L = 0.145"):
        device(name, 1.0, 0.145)
    assert device(name, 1.0, 0.15).name == name


@pytest.mark.parametrize("name", FIVE)
def test_long_length(name):
    with pytest.raises(DrawError, match="L = 8.005"):
        device(name, 1.0, 8.005)
    assert device(name, 1.0, 8.0).name == name


def test_device_the_kit_lacks():
    with pytest.raises(DrawError, match="no device 'nfet_01v8_hvt'"):
        device("nfet_01v8_hvt", 1.0, 0.15)


@pytest.mark.parametrize("w, l", [(0.4225, 0.15), (1.0, 0.4225)], ids=["w", "l"])
def test_size_off_grid(w, l):
    with pytest.raises(DrawError, match="off the 0.005 um grid"):
        device("nfet_01v8", w, l)


# canvas

@pytest.mark.parametrize("corner", range(4))
def test_rect_off_grid(corner):
    box = [0.1, 0.2, 0.5, 0.6]
    box[corner] += 0.0025
    with pytest.raises(DrawError, match="off the"):
        Canvas("grid").rect("li1", *box)


@pytest.mark.parametrize("box", [(0.1, 0.2, 0.1, 0.6), (0.1, 0.2, 0.5, 0.2), (0.5, 0.2, 0.1, 0.6)],
                         ids=["no width", "no height", "reversed"])
def test_empty_rect(box):
    with pytest.raises(DrawError, match="empty li1"):
        Canvas("empty").rect("li1", *box)


# contacts in a diffusion span
#
# A column of k licons needs k * 0.17 + (k - 1) * 0.17 of room, plus the 0.06 end enclosure at each end:
#   0.29  = 0.06 + 0.17 + 0.06                    -> 1
#   0.285 < 0.29                                  -> none
#   0.63  = 0.06 + 0.17 + 0.17 + 0.17 + 0.06      -> 2
#   0.625 < 0.63 but above 0.29                   -> 1

@pytest.mark.parametrize("span, count", [(0.29, 1), (0.63, 2), (0.625, 1)])
def test_licon_count(span, count):
    assert licon_count(span) == count


def test_span_without_contact():
    with pytest.raises(DrawError, match="holds no contact"):
        licon_count(0.285)


# stack terminal pitch
#
# The least pitch is licon + 2 x licon-to-gate + L:
#   0.17 + 2 x 0.055 + 0.15 = 0.43 for a 0.15 gate
#   0.17 + 2 x 0.055 + 0.35 = 0.63 for the lvt pfet

@pytest.mark.parametrize("name, l, pitch", [("nfet_01v8", 0.15, 0.43), ("pfet_01v8_lvt", 0.35, 0.63)])
def test_stack_pitch(name, l, pitch):
    stack(Canvas("at_pitch"), [0.26, round(0.26 + pitch, 3)], 0.0, 0.42, [(name, l)])
    with pytest.raises(DrawError, match="too close"):
        stack(Canvas("tight"), [0.26, round(0.26 + pitch - 0.005, 3)], 0.0, 0.42, [(name, l)])


# well taps
#
# A 0.34 by 0.29 tap holds one licon (0.06 + 0.17 + 0.06), centred at (0.17, 0.145). Its implant reaches 0.125
# past the tap on every side, and the li1 over the licon 0.08 past its ends.

def drawn(canvas):
    names = {number: name for name, number in LAYERS.items()}
    shapes = {}
    for polygon in canvas.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = tuple(round(value, 3) for value in (x0, y0, x1, y1))
        shapes.setdefault(names[(polygon.layer, polygon.datatype)], []).append(box)
    return shapes


@pytest.mark.parametrize("polarity, implant", [("n", "nsdm"), ("p", "psdm")])
def test_tap_polarity_accepted(polarity, implant):
    canvas = Canvas("tap")
    well_tap(canvas, polarity, 0.0, 0.0, 0.34, 0.29)
    assert drawn(canvas) == {
        "tap": [(0.0, 0.0, 0.34, 0.29)],
        implant: [(-0.125, -0.125, 0.465, 0.415)],
        "licon1": [(0.085, 0.06, 0.255, 0.23)],
        "li1": [(0.085, -0.02, 0.255, 0.31)],
    }


@pytest.mark.parametrize("polarity", ["x", "", "N", "np"])
def test_tap_polarity_refused(polarity):
    with pytest.raises(DrawError, match="n or p"):
        well_tap(Canvas("tap"), polarity, 0.0, 0.0, 0.34, 0.29)
