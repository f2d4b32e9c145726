"""Row template of the YOLT library: every length in nm, with the kit rule or plan item that sets it."""

from dataclasses import dataclass

# Row and tracks
HEIGHT = 3330              # specification
SITE_WIDTH = 480           # ours: one vertical track per site
SITE_NAME = "yolt_site"
MET1_PITCH = 370           # specification, nine tracks per row
MET1_OFFSET = 185
VERTICAL_PITCH = 480       # li1 and met2, on the site grid
VERTICAL_OFFSET = 240

# Rails: met1 and li1 along the top (VPWR) and bottom (VGND) edges, centred on them
RAIL_MET1 = 480            # m1.1 and the met1 track below the rail; matches the kit's 0.48 um rail
RAIL_LI1 = 170             # li.1
RAIL_MCON_PITCH = 480      # ct.2 (0.19 um) is met at 0.31 um between mcons

# Diffusion
DIFF_MARGIN = 140          # half of difftap.3 (0.27 um), rounded up to the 5 nm grid
NDIFF_BOTTOM = 235         # poly.8 end cap (0.13 um) plus half of poly.2 (0.105 um) from the VGND edge
PDIFF_TOP = HEIGHT - 235   # the same from the VPWR edge
NFET_WIDTH = 420           # least lvt finger with an ngspice model bin
PFET_WIDTH = 1110          # fills the row above the three poly contact rows (licon.9 + psdm.5a)

# Gates and contacts
GATE_LENGTH = 150          # poly.1a
GATE_PITCH = 480           # one gate per site edge; two poly pads (poly.2) fit side by side
END_CONTACT = 215          # licon.11: 0.055 um from gate edge to contact, plus half a licon
POLY_ENDCAP = 130          # poly.8
LICON = 170                # licon.1
LICON_SPACE = 170          # licon.2
DIFF_LICON_SIDE = 40       # licon.5a
DIFF_LICON_END = 60        # licon.5c
LI_LICON_END = 80          # li.5
POLY_LICON_SIDE = 50       # licon.8
POLY_LICON_END = 80        # licon.8a
MCON = 170                 # ct.1
MET1_MCON_SIDE = 30        # m1.4
MET1_MCON_END = 60         # m1.5
LI_WIDTH = 170             # li.1, li.3
MET1_WIDTH = 140           # m1.1

# Poly contact rows in the band between the devices. Rows 1 and 2 lie on met1 tracks, so a pin there has its access point.
POLY_ROWS = (930, 1295, 1665)   # row 0: licon.14, 0.19 um from the lvt diffusion
HIGH_POLY_ROW = 2035            # a fourth row, on a met1 track, for cells with narrower pfets
NARROW_PFET_WIDTH = 740         # licon.9 + psdm.5a from the fourth row

# Wells, implants and markers
NWELL_BOTTOM = 1290        # difftap.8: 0.18 um around the pfet; difftap.9: 0.34 um from the nfet
NWELL_OVERHANG = 190       # the kit's overhang past the cell edges, so that abutting wells merge
IMPLANT_SPLIT = 1290       # nsdm below, psdm above, abutting (nsd.5a, psd.5a)
IMPLANT_OVERHANG = 190     # past the rail edge, shared with the flipped row
LVTN_TOP = 835             # lvtn.4b: 0.18 um above the lvt gate
NPC_BOTTOM = POLY_ROWS[0] - 185   # licon.6 enclosure of a poly contact
NPC_TOP = POLY_ROWS[-1] + 185

# Tap rules
TAP_DISTANCE = 15000       # LU.2 and LU.3, the kit's latch-up rule; signoff's tap_distance_um
TAP_LICON_END = 120        # licon.7

KIT_RULES = {
    "HEIGHT": "specification",
    "SITE_WIDTH": "ours, one vertical track per site",
    "MET1_PITCH": "specification",
    "RAIL_MET1": "m1.1, the kit's rail width",
    "DIFF_MARGIN": "difftap.3 across abutment",
    "NDIFF_BOTTOM": "poly.8 and poly.2 across the flipped row",
    "GATE_PITCH": "poly.2 between two poly pads",
    "END_CONTACT": "licon.11",
    "NWELL_BOTTOM": "difftap.8 and difftap.9",
    "LVTN_TOP": "lvtn.4b",
    "TAP_DISTANCE": "LU.2 and LU.3",
}


@dataclass(frozen=True)
class Track:
    x: int
    y: int


def vertical_tracks(width):
    return list(range(VERTICAL_OFFSET, width, VERTICAL_PITCH))


def met1_tracks():
    return list(range(MET1_OFFSET, HEIGHT, MET1_PITCH))


def crossings(width):
    return [Track(x, y) for x in vertical_tracks(width) for y in met1_tracks()]


def sites(width):
    if width <= 0 or width % SITE_WIDTH:
        raise ValueError(f"a cell width of {width} nm is no whole number of {SITE_WIDTH} nm sites")
    return width // SITE_WIDTH
