import klayout.db as db
import pytest

from yolt import pcells
from yolt.pcells import NFET, PFET, Canvas, LayoutError


@pytest.fixture
def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, "probe")


def boxes(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


# mos

def test_two_finger_nfet(canvas):
    device = pcells.mos(canvas, NFET, [480, 960], 235, 420)

    length = 150                          # poly.1a
    end = length // 2 + 55 + 170 // 2     # licon.11 gap plus half of L and half a licon, 0.215 um
    columns = [480 - end, (480 + 960) // 2, 960 + end]
    gates = [(x - length // 2, 235, x + length // 2, 235 + 420) for x in (480, 960)]
    diffusion = (columns[0] - 85 - 40, 235, columns[-1] + 85 + 40, 235 + 420)   # licon.5a

    channels = (canvas.region("poly.drawing") & canvas.region("diff.drawing")).merged()
    assert channels.count() == 2
    assert boxes(channels) == gates
    assert sorted(polygon.bbox().center().x for polygon in channels.each()) == [480, 960]
    assert device.gates == [480, 960]
    assert device.contacts == columns == [265, 720, 1175]
    assert boxes(canvas.region("diff.drawing")) == [diffusion]
    assert device.licons == [235 + (420 - 170) // 2]   # one licon, centred on the finger


def test_least_lvt_width(canvas):
    pcells.mos(canvas, NFET, [480], 235, 420)
    with pytest.raises(LayoutError, match=r"0\.41"):
        pcells.mos(canvas, NFET, [480], 235, 410)


def test_least_length(canvas):
    pcells.mos(canvas, PFET, [480], 1985, 1110, length=150)
    with pytest.raises(LayoutError, match=r"0\.14"):
        pcells.mos(canvas, PFET, [480], 1985, 1110, length=140)


def test_contacted_pitch(canvas):
    pitch = 150 + 2 * 55 + 170     # licon.11 on both sides of a contacted column
    pcells.mos(canvas, NFET, [480, 480 + pitch], 235, 420)
    with pytest.raises(LayoutError, match=str(pitch)):
        pcells.mos(canvas, NFET, [480, 480 + pitch - 5], 235, 420)


@pytest.mark.parametrize("change, message", [
    ({"model": "sky130_fd_pr__pfet_01v8_lvt"}, "pfet_01v8_lvt"),
    ({"width": 0.42}, "width"),
    ({"width": "420"}, "width"),
    ({"width": True}, "width"),
    ({"gates": []}, "at least one gate"),
    ({"gates": [480, 960], "contacted": [True, True]}, "contacted"),
])
def test_garbled_parameters(canvas, change, message):
    arguments = {"model": NFET, "gates": [480], "bottom": 235, "width": 420} | change
    with pytest.raises(LayoutError, match=message):
        pcells.mos(canvas, **arguments)


# poly contact, tap and via stack

def test_poly_contact_vertical(canvas):
    pcells.poly_contact(canvas, 350, 1295, enclosure="vertical")
    licon = (350 - 85, 1295 - 85, 350 + 85, 1295 + 85)
    assert boxes(canvas.region("licon1.drawing")) == [licon]
    assert boxes(canvas.region("li1.drawing").merged()) == [(licon[0], licon[1] - 80, licon[2], licon[3] + 80)]   # li.5


def test_poly_contact_bad_enclosure(canvas):
    with pytest.raises(LayoutError, match="diagonal"):
        pcells.poly_contact(canvas, 350, 1295, enclosure="diagonal")


def test_ptap_one_licon(canvas):
    rows = pcells.tap(canvas, "ptap", 240, 0, 410)
    assert rows == [120]
    (tap,) = boxes(canvas.region("tap.drawing"))
    (licon,) = boxes(canvas.region("licon1.drawing"))
    assert licon[1] - tap[1] == tap[3] - licon[3] == 120    # licon.7


def test_tap_bad_kind(canvas):
    with pytest.raises(LayoutError, match="xtap"):
        pcells.tap(canvas, "xtap", 240, 0, 410)


def test_via_stack_to_met1(canvas):
    pcells.via_stack(canvas, 240, 1295)
    mcon = (240 - 85, 1295 - 85, 240 + 85, 1295 + 85)
    assert boxes(canvas.region("mcon.drawing")) == [mcon]
    assert boxes(canvas.region("met1.drawing")) == [(mcon[0] - 30, mcon[1] - 60, mcon[2] + 30, mcon[3] + 60)]   # m1.4, m1.5
    assert canvas.region("via.drawing").is_empty()


def test_via_stack_bad_top(canvas):
    with pytest.raises(LayoutError, match="met3"):
        pcells.via_stack(canvas, 240, 1295, top="met3")
