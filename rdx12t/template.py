# database unit of the GDS and the LEF, um
DBU = 0.001

# rows and sites
SITE_NAME = "rdx12t_site"
SITE_WIDTH = 0.48
CELL_HEIGHT = 5.04
TRACK_PITCH = 0.42
TRACKS = 12

# supply rails on Metal1, centred on the bottom (VSS) and top (VDD) edges
RAIL_WIDTH = 0.44

# horizontal Metal1 pin tracks 2 to 10
PIN_TRACKS = tuple(round(TRACK_PITCH * index, 3) for index in range(2, 11))

# vertical Metal2 access tracks lie on the site centres
M2_OFFSET = 0.24
M2_PITCH = SITE_WIDTH

# NWell and pSD share one horizontal edge in every cell
WELL_EDGE = 2.22

# NWell runs past the top edge so that flipped rows merge their wells
NWELL_OVERHANG = 0.31

# signal metal stays this far inside the side edges (half of M1.b)
M1_SIDE_KEEPOUT = 0.09

# diffusion stays this far inside every edge (half of Act.b)
ACTIV_KEEPOUT = 0.105

# largest distance between the centres of two neighbouring rdx12t_tap in a row, 75 sites
TAP_PITCH = 36.0

# rule LU.a and LU.b of the kit, um
LATCHUP_REACH = 20.0

# the tie diffusion of rdx12t_tap is this wide
TAP_TIE_WIDTH = 0.64

TAP_CELL = "rdx12t_tap"
FILL_CELL = "rdx12t_fill_1"


def to_dbu(value):
    return int(round(value / DBU))


def sites(width):
    count = width / SITE_WIDTH
    if abs(count - round(count)) > 1e-9:
        raise ValueError(f"width {width} um is not a whole number of sites")
    return int(round(count))


def m2_tracks(width):
    """Metal2 access x positions inside a cell of the given width."""
    return tuple(round(M2_OFFSET + M2_PITCH * index, 3) for index in range(sites(width)))


def tap_reach():
    """Farthest distance from a device to the tie diffusion of the nearest tap in its row."""
    return TAP_PITCH / 2 - TAP_TIE_WIDTH / 2
