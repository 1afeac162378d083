"""Layout of the LNTA core, drawn with gdstk."""

import sys
from pathlib import Path

import gdstk

# sizes, as in the schematic (um)
GATE_LENGTH = 0.15
CG_WIDTH = 85.0
CG_FINGERS = 10
CS_WIDTH = 800.0
CS_FINGERS = 50
CASCODE_WIDTH = 320.0
CASCODE_FINGERS = 20
LOAD_WIDTH = 5.73
CG_LOAD_UNITS = 4
CG_LOAD_LENGTH = 19.9
CS_LOAD_UNITS = 8
CS_LOAD_LENGTH = 9.31

# layers
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# cuts: size and space (nm)
CUT = {
    LICON: (170, 170),
    MCON: (170, 190),
    VIA1: (150, 170),
    VIA2: (200, 200),
    VIA3: (200, 200),
}

# transistor rows (nm)
SOURCE_DRAIN = 430
BAR_NEAR, BAR_FAR = 110, 440
STRAP_NEAR, STRAP_FAR = 60, 490
RISER_GAP, RISER_WIDTH = 200, 400
BUS = 1000
GAP = 300

# wells and taps (nm)
TAP_WIDTH = 410
TAP_MARGIN = 600
RING_WIDTH = 1600
DNWELL_INSIDE = 1100

# resistor heads (nm), as the kit draws res_high_po
HEAD = 2080
SLOT_LENGTH = 2000
SLOT_WIDTH, SLOT_PITCH, SLOT_MARGIN = 190, 710, 285
LOAD_SPACE = 480

TRACK = 800


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def cut_positions(x0, y0, x1, y1, size, space):
    """Corners of as many cuts as fit in the box, centred on the 5 nm grid."""
    columns = (x1 - x0 + space) // (size + space)
    rows = (y1 - y0 + space) // (size + space)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {size} nm cut in {x0} {y0} {x1} {y1}")
    left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) // 10 * 5
    bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) // 10 * 5
    return [(left + c * (size + space), bottom + r * (size + space)) for c in range(columns) for r in range(rows)]


class Pen:
    """Draws in local coordinates, mirrored in x, swapped in x and y, or both."""

    def __init__(self, cell, mirror=False, swap=False):
        self.cell = cell
        self.mirror = mirror
        self.swap = swap

    def point(self, x, y):
        if self.swap:
            x, y = y, x
        if self.mirror:
            x = -x
        return x, y

    def rect(self, layer, x0, y0, x1, y1):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        box = gdstk.rectangle(
            (min(ax, bx) / 1000, min(ay, by) / 1000),
            (max(ax, bx) / 1000, max(ay, by) / 1000),
            layer=layer[0],
            datatype=layer[1],
        )
        self.cell.add(box)

    def cuts(self, layer, x0, y0, x1, y1):
        size, space = CUT[layer]
        for x, y in cut_positions(x0, y0, x1, y1, size, space):
            self.rect(layer, x, y, x + size, y + size)

    def via_stack(self, x0, y0, x1, y1, low, high):
        """Vias from metal low to metal high over one box, with their landing metal."""
        metals = [MET1, MET2, MET3, MET4]
        vias = [VIA1, VIA2, VIA3]
        for level in range(low, high):
            self.rect(metals[level], x0, y0, x1, y1)
            self.rect(metals[level + 1], x0, y0, x1, y1)
            self.cuts(vias[level], x0 + 90, y0 + 90, x1 - 90, y1 - 90)

    def label(self, layer, text, x, y):
        px, py = self.point(x, y)
        self.cell.add(gdstk.Label(text, (px / 1000, py / 1000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


class Taps:
    """Tap walls; their cuts are placed last so that crossing walls never crowd them."""

    def __init__(self):
        self.walls = []

    def wall(self, x0, y0, x1, y1, kind="p"):
        self.walls.append((x0, y0, x1, y1, kind))

    def draw(self, pen):
        taken = {LICON: [], MCON: []}
        for x0, y0, x1, y1, kind in self.walls:
            pen.rect(TAP, x0, y0, x1, y1)
            pen.rect(PSDM if kind == "p" else NSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
            pen.rect(LI, x0, y0, x1, y1)
            pen.rect(MET1, x0, y0, x1, y1)
            for layer, margin in ((LICON, 120), (MCON, 120)):
                size, space = CUT[layer]
                for x, y in cut_positions(x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space):
                    clear = all(
                        x >= ox + size + space or ox >= x + size + space or y >= oy + size + space or oy >= y + size + space
                        for ox, oy in taken[layer]
                    )
                    if clear:
                        taken[layer].append((x, y))
                        pen.rect(layer, x, y, x + size, y + size)


class Transistor:
    """An nfet_01v8 row: vertical fingers, sources on even strips, gate bars top and bottom."""

    def __init__(self, finger, fingers):
        self.fingers = fingers
        self.finger = nm(finger)
        self.length = nm(GATE_LENGTH)
        self.pitch = SOURCE_DRAIN + self.length
        self.span = fingers * self.pitch + SOURCE_DRAIN

    def centres(self, x, kind):
        first = 0 if kind == "s" else 1
        return [x + i * self.pitch + SOURCE_DRAIN // 2 for i in range(first, self.fingers + 1, 2)]

    def draw(self, pen, x, y, up, up_to, down_to):
        """Diffusion from (x, y); strips of kind up rise to up_to, the others fall to down_to."""
        top = y + self.finger
        right = x + self.span
        down = "d" if up == "s" else "s"

        # diffusion and gates
        pen.rect(DIFF, x, y, right, top)
        pen.rect(NSDM, x - 125, y - 125, right + 125, top + 125)
        for i in range(self.fingers):
            gate = x + i * self.pitch + SOURCE_DRAIN
            pen.rect(POLY, gate, y - BAR_NEAR, gate + self.length, top + BAR_NEAR)

        # gate bars, strapped on metal2 through pads between the strips that cross them
        bar_left, bar_right = x + SOURCE_DRAIN, right - SOURCE_DRAIN
        for side, pads in ((1, down), (-1, up)):
            edge = top if side == 1 else y
            near, far = sorted((edge + side * BAR_NEAR, edge + side * BAR_FAR))
            pen.rect(POLY, bar_left, near, bar_right, far)
            pen.rect(NPC, bar_left - 50, near - 20, bar_right + 50, far + 20)
            pen.rect(LI, x, near, right, far)
            pen.cuts(LICON, bar_left + 50, near + 80, bar_right - 50, far - 80)
            for c in self.centres(x, pads):
                pen.rect(MCON, c - 85, near + 80, c + 85, far - 80)
                pen.rect(MET1, c - 145, near, c + 145, far)
                pen.rect(VIA1, c - 75, near + 90, c + 75, far - 90)
            strap_near, strap_far = sorted((edge + side * STRAP_NEAR, edge + side * STRAP_FAR))
            pen.rect(MET2, x - RISER_GAP - RISER_WIDTH, strap_near, right + RISER_GAP + RISER_WIDTH, strap_far)
        pen.rect(MET2, x - RISER_GAP - RISER_WIDTH, y - STRAP_FAR, x - RISER_GAP, top + STRAP_FAR)
        pen.rect(MET2, right + RISER_GAP, y - STRAP_FAR, right + RISER_GAP + RISER_WIDTH, top + STRAP_FAR)

        # source and drain strips
        for kind in "sd":
            for c in self.centres(x, kind):
                pen.rect(LI, c - 115, y + 80, c + 115, top - 80)
                pen.cuts(LICON, c - 85, y + 160, c + 85, top - 160)
                pen.cuts(MCON, c - 85, y + 160, c + 85, top - 160)
                if kind == up:
                    pen.rect(MET1, c - 145, y + 80, c + 145, up_to)
                else:
                    pen.rect(MET1, c - 145, down_to, c + 145, top - 80)

    def riser(self, x, side):
        """x range of the gate riser on the left (-1) or right (1) of a row drawn from x."""
        if side < 0:
            return x - RISER_GAP - RISER_WIDTH, x - RISER_GAP
        return x + self.span + RISER_GAP, x + self.span + RISER_GAP + RISER_WIDTH


def bus(pen, centres, y0, y1):
    """Metal2 bar across strips, one via column on each."""
    pen.rect(MET2, min(centres) - 145, y0, max(centres) + 145, y1)
    for c in centres:
        pen.cuts(VIA1, c - 75, y0 + 85, c + 75, y1 - 85)


def load_unit(pen, x, y, length):
    """One res_high_po unit, body from (x, y), heads below and above."""
    width = nm(LOAD_WIDTH)
    top = y + length
    pen.rect(POLYRES, x, y, x + width, top)
    pen.rect(POLY, x, y - HEAD, x + width, top + HEAD)
    pen.rect(NPC, x - 95, y - HEAD - 95, x + width + 95, top + HEAD + 95)
    slots = (width - 2 * SLOT_MARGIN + SLOT_PITCH - SLOT_WIDTH) // SLOT_PITCH
    left = x + (width - slots * SLOT_PITCH + SLOT_PITCH - SLOT_WIDTH) // 10 * 5
    for slot in range(slots):
        sx = left + slot * SLOT_PITCH
        pen.rect(LICON, sx, y - SLOT_LENGTH, sx + SLOT_WIDTH, y)
        pen.rect(LICON, sx, top, sx + SLOT_WIDTH, top + SLOT_LENGTH)
    for near, far in ((y - HEAD, y + 80), (top - 80, top + HEAD)):
        pen.rect(LI, x, near, x + width, far)
    for near, far in ((y - HEAD + 60, y + 25), (top - 25, top + HEAD - 60)):
        pen.rect(MET1, x + 20, near, x + width - 20, far)
        pen.cuts(MCON, x + 80, near + 60, x + width - 80, far - 60)
        pen.cuts(VIA1, x + 105, near + 85, x + width - 105, far - 85)
        pen.rect(MET2, x + 20, near, x + width - 20, far)


def load_group(pen, x, y, units, length):
    """Units side by side from (x, y) at the bottom of their lower heads."""
    width = nm(LOAD_WIDTH)
    right = x + units * width + (units - 1) * LOAD_SPACE
    for unit in range(units):
        load_unit(pen, x + unit * (width + LOAD_SPACE), y + HEAD, length)
    pen.rect(RPM, x - 200, y - 200, right + 200, y + length + 2 * HEAD + 200)
    pen.rect(MET2, x + 20, y + 60, right - 20, y + HEAD + 25)
    pen.rect(MET2, x + 20, y + length + HEAD - 25, right - 20, y + length + 2 * HEAD - 60)


def build():
    library = gdstk.Library("lnta_core", unit=1e-6, precision=1e-9)
    cell = library.new_cell("lnta_core")
    pen = Pen(cell)
    taps = Taps()

    if CS_FINGERS % 2 or CASCODE_FINGERS % 2 or CS_LOAD_UNITS % 2:
        raise ValueError("the CS device, its cascode and R_CS split into two equal halves")
    cg = Transistor(CG_WIDTH / CG_FINGERS, CG_FINGERS)
    cs = Transistor(CS_WIDTH / CS_FINGERS, CS_FINGERS // 2)
    cascode = Transistor(CASCODE_WIDTH / CASCODE_FINGERS, CASCODE_FINGERS // 2)
    cs_load_length = nm(CS_LOAD_LENGTH)
    cg_load_length = nm(CG_LOAD_LENGTH)
    load_width = nm(LOAD_WIDTH)
    per_side = CS_LOAD_UNITS // 2

    # CG column: device, rfin ring, n-well ring in the deep n-well
    well_inside = RISER_GAP + RISER_WIDTH + GAP
    hole = well_inside + TAP_WIDTH + GAP
    column_half = cg.span // 2 + hole + RING_WIDTH + TAP_MARGIN

    # one half: cascode outside, CS inside, gates falling to tracks below the outer ring
    cs_right = -(column_half + TAP_WIDTH + GAP + RISER_WIDTH + RISER_GAP)
    cs_left = cs_right - cs.span
    cascode_right = cs_left - 2 * (RISER_GAP + RISER_WIDTH) - GAP
    cascode_left = cascode_right - cascode.span
    half_outer = cascode_left - RISER_GAP - RISER_WIDTH - GAP - TAP_WIDTH

    # resistor row: R_CS lying on its side in each half, R_CG upright in the middle
    cg_loads_half = (CG_LOAD_UNITS * load_width + (CG_LOAD_UNITS - 1) * LOAD_SPACE) // 2
    cs_loads_length = cs_load_length + 2 * HEAD
    cs_loads_height = per_side * load_width + (per_side - 1) * LOAD_SPACE
    loads_outer = -(cg_loads_half + LOAD_SPACE + TAP_WIDTH + 2 * LOAD_SPACE + cs_loads_length + TAP_WIDTH)
    outer = min(half_outer, loads_outer)

    # heights
    casg_track = (0, TRACK)
    csg_track = (TRACK + GAP, 2 * TRACK + GAP)
    bottom_wall = csg_track[1] + GAP
    ncas_bus = (bottom_wall + TAP_WIDTH + GAP, bottom_wall + TAP_WIDTH + GAP + BUS)
    device_y = ncas_bus[1] + GAP + STRAP_FAR
    cascode_bus = (device_y + cascode.finger + STRAP_FAR + GAP, device_y + cascode.finger + STRAP_FAR + GAP + BUS)
    middle_wall = max(cascode_bus[1], device_y + cs.finger + STRAP_FAR) + GAP
    well_top = middle_wall - TAP_MARGIN
    cg_y = well_top - RING_WIDTH - GAP - TAP_WIDTH - GAP - BUS - GAP - STRAP_FAR - cg.finger
    if cg_y - STRAP_FAR - GAP - TAP_WIDTH - GAP - RING_WIDTH < bottom_wall + TAP_WIDTH + TAP_MARGIN:
        raise ValueError("the CG well does not fit under the middle wall")
    loads_y = middle_wall + TAP_WIDTH + LOAD_SPACE
    loads_top = loads_y + max(cg_load_length + 2 * HEAD, cs_loads_height)
    top_wall = loads_top + LOAD_SPACE

    # vdd bar on the R_CG heads, or above every unit when R_CS stands taller
    cg_heads = (loads_y + cg_load_length + HEAD - 25, loads_y + cg_load_length + 2 * HEAD - 60)
    vdd_bar = cg_heads
    if cg_heads[0] < loads_y + cs_loads_height + GAP:
        vdd_bar = (loads_top + GAP, loads_top + GAP + BUS)
        top_wall = vdd_bar[1] + GAP

    # substrate taps: outer ring, middle wall, columns
    taps.wall(outer, bottom_wall, -outer, bottom_wall + TAP_WIDTH)
    taps.wall(outer, top_wall, -outer, top_wall + TAP_WIDTH)
    taps.wall(outer, bottom_wall, outer + TAP_WIDTH, top_wall + TAP_WIDTH)
    taps.wall(-outer - TAP_WIDTH, bottom_wall, -outer, top_wall + TAP_WIDTH)
    taps.wall(outer, middle_wall, -outer, middle_wall + TAP_WIDTH)
    for side in (-1, 1):
        x = side * column_half
        taps.wall(min(x, x + side * TAP_WIDTH), bottom_wall, max(x, x + side * TAP_WIDTH), middle_wall)
        x = side * (cg_loads_half + LOAD_SPACE)
        taps.wall(min(x, x + side * TAP_WIDTH), middle_wall, max(x, x + side * TAP_WIDTH), top_wall)
    pen.rect(PSDM, outer - 125, middle_wall - 125, -outer + 125, top_wall + TAP_WIDTH + 125)

    # CG device
    cg_left = -cg.span // 2
    cg_top = cg_y + cg.finger
    rfin_ring = (cg_left - well_inside - TAP_WIDTH, cg_y - STRAP_FAR - GAP - TAP_WIDTH)
    dcg_bus = (cg_top + STRAP_FAR + GAP, cg_top + STRAP_FAR + GAP + BUS)
    cg.draw(pen, cg_left, cg_y, "d", dcg_bus[1], rfin_ring[1] + TAP_WIDTH // 2)
    bus(pen, cg.centres(cg_left, "d"), *dcg_bus)
    ring_left, ring_bottom = rfin_ring
    ring_right, ring_top = -ring_left, dcg_bus[1] + GAP + TAP_WIDTH
    taps.wall(ring_left, ring_bottom, ring_right, ring_bottom + TAP_WIDTH)
    taps.wall(ring_left, ring_top - TAP_WIDTH, ring_right, ring_top)
    taps.wall(ring_left, ring_bottom, ring_left + TAP_WIDTH, ring_top)
    taps.wall(ring_right - TAP_WIDTH, ring_bottom, ring_right, ring_top)

    # deep n-well, its n-well ring and the vdd taps in it
    hole_left, hole_bottom = ring_left - GAP, ring_bottom - GAP
    hole_right, hole_top = -hole_left, ring_top + GAP
    pen.rect(DNWELL, hole_left - DNWELL_INSIDE, hole_bottom - DNWELL_INSIDE, hole_right + DNWELL_INSIDE, hole_top + DNWELL_INSIDE)
    pen.rect(NWELL, hole_left - RING_WIDTH, hole_bottom - RING_WIDTH, hole_right + RING_WIDTH, hole_bottom)
    pen.rect(NWELL, hole_left - RING_WIDTH, hole_top, hole_right + RING_WIDTH, hole_top + RING_WIDTH)
    pen.rect(NWELL, hole_left - RING_WIDTH, hole_bottom, hole_left, hole_top)
    pen.rect(NWELL, hole_right, hole_bottom, hole_right + RING_WIDTH, hole_top)
    inset = (RING_WIDTH - TAP_WIDTH) // 2
    n_left, n_right = hole_left - RING_WIDTH + inset, hole_right + RING_WIDTH - inset
    n_bottom, n_top = hole_bottom - RING_WIDTH + inset, hole_top + RING_WIDTH - inset
    taps.wall(n_left, n_bottom, n_right, n_bottom + TAP_WIDTH, "n")
    taps.wall(n_left, n_top - TAP_WIDTH, n_right, n_top, "n")
    taps.wall(n_left, n_bottom, n_left + TAP_WIDTH, n_top, "n")
    taps.wall(n_right - TAP_WIDTH, n_bottom, n_right, n_top, "n")

    # where the cascode drains meet the dcs heads, and the ncas link under the CG well
    loads_left = outer + TAP_WIDTH + LOAD_SPACE
    drains = cascode.centres(cascode_left, "d")
    reach = (max(min(drains) - 145, loads_left + 20), min(max(drains) + 145, loads_left + HEAD - 20))
    if reach[1] - reach[0] < 600:
        raise ValueError("the cascode drains do not reach the dcs heads")
    ncas_end = max(cs.centres(cs_left, "d")) + 145
    ncas_link = (ncas_end - 1600, ncas_end)

    # CS halves with their cascodes
    for mirror in (False, True):
        half = Pen(cell, mirror=mirror)
        cs.draw(half, cs_left, device_y, "s", middle_wall + TAP_WIDTH, ncas_bus[0])
        cascode.draw(half, cascode_left, device_y, "d", cascode_bus[1], ncas_bus[0])
        bus(half, cs.centres(cs_left, "d") + cascode.centres(cascode_left, "s"), *ncas_bus)
        half.via_stack(ncas_link[0], ncas_bus[0], ncas_link[1], ncas_bus[1], 1, 2)
        bus(half, cascode.centres(cascode_left, "d"), *cascode_bus)

        # gates down to their tracks
        x0, x1 = cs.riser(cs_left, 1)
        half.rect(MET2, x0, csg_track[0], x1, device_y)
        half.via_stack((x0 + x1) // 2 - 400, csg_track[0], (x0 + x1) // 2 + 400, csg_track[1], 1, 2)
        x0, x1 = cascode.riser(cascode_left, -1)
        half.rect(MET2, x0, casg_track[0], x1, device_y)
        half.via_stack((x0 + x1) // 2 - 400, casg_track[0], (x0 + x1) // 2 + 400, casg_track[1], 1, 2)

        # R_CS on its side, dcs heads outside, vdd heads inside
        loads = Pen(cell, mirror=mirror, swap=True)
        load_group(loads, loads_y, loads_left, per_side, cs_load_length)

        # dcs up from the cascode drains
        half.rect(MET2, reach[0], cascode_bus[0], reach[1], loads_y + cs_loads_height)
        half.via_stack(reach[0], middle_wall - 200, reach[1], middle_wall + TAP_WIDTH + 200, 1, 2)

        # vdd heads up to the top bar
        heads = loads_left + cs_loads_length - HEAD
        half.rect(MET2, heads + 20, loads_y, heads + HEAD - 20, vdd_bar[1])

    # R_CG upright above the CG device
    load_group(pen, -cg_loads_half, loads_y, CG_LOAD_UNITS, cg_load_length)
    pen.rect(MET2, -500, dcg_bus[0], 500, loads_y + HEAD)
    pen.rect(MET2, -cg_loads_half + 20, cg_heads[0], cg_loads_half - 20, vdd_bar[1])
    pen.rect(MET2, outer + TAP_WIDTH, vdd_bar[0], -outer - TAP_WIDTH, vdd_bar[1])

    # nets between the halves
    pen.rect(MET3, reach[0], middle_wall - 200, -reach[0], middle_wall + TAP_WIDTH + 200)
    pen.rect(MET3, ncas_link[0], ncas_bus[0], -ncas_link[0], ncas_bus[1])
    x = cs.riser(cs_left, 1)[0] - 200
    pen.rect(MET3, x, csg_track[0], -x, csg_track[1])
    x = cascode.riser(cascode_left, -1)[0] - 200
    pen.rect(MET3, x, casg_track[0], -x, casg_track[1])

    # n-well ring to vdd on metal4, from the inner corners of its top side
    for side in (-1, 1):
        x0, x1 = sorted((side * (n_right - TAP_WIDTH), side * (n_right - TAP_WIDTH - 1000)))
        pen.via_stack(x0, n_top - TAP_WIDTH, x1, n_top, 0, 3)
        pen.via_stack(x0, vdd_bar[0], x1, vdd_bar[1], 1, 3)
        pen.rect(MET4, x0, n_top - TAP_WIDTH, x1, vdd_bar[1])

    taps.draw(pen)

    # ports
    pen.label(MET1, "rfin", 0, ring_bottom + TAP_WIDTH // 2)
    pen.label(MET2, "cgg", sum(cg.riser(cg_left, -1)) // 2, cg_y + cg.finger // 2)
    pen.label(MET3, "csg", 0, sum(csg_track) // 2)
    pen.label(MET3, "casg", 0, sum(casg_track) // 2)
    pen.label(MET2, "dcg", 0, loads_y + HEAD // 2)
    pen.label(MET3, "dcs", 0, middle_wall + TAP_WIDTH // 2)
    pen.label(MET2, "vdd", 0, sum(vdd_bar) // 2)
    pen.label(MET1, "vss", 0, bottom_wall + TAP_WIDTH // 2)
    return library


def picture(library, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {
        "deep n-well": (DNWELL, "#9090ff"),
        "n-well": (NWELL, "#c8c8ff"),
        "diffusion": (DIFF, "#50b050"),
        "tap": (TAP, "#2f7f2f"),
        "poly": (POLY, "#d04040"),
        "poly resistor": (POLYRES, "#ff8080"),
        "metal1": (MET1, "#4070ff"),
        "metal2": (MET2, "#f0a030"),
        "metal3": (MET3, "#20b0b0"),
        "metal4": (MET4, "#707070"),
    }
    cell = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(7, 5), dpi=110)
    for name, (layer, colour) in colours.items():
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            axes.add_patch(plt.Polygon(polygon.points, facecolor=colour, edgecolor="none", alpha=0.45))
        axes.plot([], [], "s", color=colour, alpha=0.6, label=name)
    for text in cell.labels:
        axes.annotate(text.text, text.origin, fontsize=7, ha="center", va="center", fontweight="bold")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"lnta_core, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path)


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lnta_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = build()
    library.write_gds(target)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"{target}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if len(sys.argv) > 2:
        picture(library, sys.argv[2])


if __name__ == "__main__":
    main()
