import pytest

from yolt import template as t


# sites

@pytest.mark.parametrize("width", [0, -480, 500, 720])
def test_sites_rejects(width):
    with pytest.raises(ValueError, match=str(width)):
        t.sites(width)


def test_sites_accepts_two():
    assert t.sites(960) == 2


# tracks

def test_met1_tracks():
    tracks = t.met1_tracks()
    assert len(tracks) == 9
    assert tracks == [185 + 370 * k for k in range(9)]


def test_vertical_tracks():
    assert t.vertical_tracks(960) == [240, 720]
    assert t.vertical_tracks(4 * 480) == [240 + 480 * k for k in range(4)]


def test_crossings():
    assert len(t.crossings(960)) == 2 * 9


# consistency

def test_nwell_edge():
    pfet_bottom = t.HEIGHT - 235 - t.PFET_WIDTH
    nfet_top = 235 + t.NFET_WIDTH
    assert pfet_bottom - t.NWELL_BOTTOM >= 180     # difftap.8
    assert t.NWELL_BOTTOM - nfet_top >= 340        # difftap.9


def test_poly_rows_on_tracks():
    assert t.POLY_ROWS[1] in t.met1_tracks()
    assert t.POLY_ROWS[2] in t.met1_tracks()


def test_end_contact():
    assert t.END_CONTACT == t.GATE_LENGTH // 2 + 55 + t.LICON // 2


def test_diffusion_edges():
    assert t.NDIFF_BOTTOM == 130 + 105             # poly.8 plus half of poly.2
    assert t.PDIFF_TOP == t.HEIGHT - t.NDIFF_BOTTOM
