"""Layout of the LNTA core, drawn with gdstk."""

import sys
from pathlib import Path

import gdstk

# sizes, as in the schematic (um)
GATE_LENGTH = 0.15
CG_WIDTH = 85.0
CG_FINGERS = 10
CS_WIDTH = 800.0
CS_FINGERS = 160
REPLICA_FINGERS = 2
CASCODE_WIDTH = 320.0
CASCODE_FINGERS = 64
ROWS = 4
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
# The source strips that return the CS, cascode and CG currents hold two columns of licons,
# which halves their contact resistance (185 ohm a licon on diffusion in the extraction).
WIDE_SOURCE = 620
STRIP = {SOURCE_DRAIN: (115, 145), WIDE_SOURCE: (270, 295)}
BAR_NEAR, BAR_FAR = 110, 440
STRAP_NEAR, STRAP_FAR = 60, 490
RISER_GAP, RISER_WIDTH = 200, 400
CS_RISER, CASCODE_RISER = 1200, 800
# rails 280 nm from the gate straps, the spacing of metal2 wider than 3 um (the CG rails)
RAIL_INSET, RAIL_END, RAIL_GAP = 220, 80, 400
SPINE_GAP = 1200
WIDE_SPACE = 400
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
    """nfet_01v8 rows of vertical fingers, sources on even strips unless the outer strips are
    drains; rows share the gate bars between them."""

    def __init__(self, finger, fingers, rows=1, riser=RISER_WIDTH, source=SOURCE_DRAIN, outer="s"):
        self.fingers = fingers
        self.outer = outer
        self.rows = rows
        self.riser_width = riser
        self.source = source
        self.finger = nm(finger)
        self.length = nm(GATE_LENGTH)
        self.span = self.strips(0)[-1][2]
        self.row_pitch = self.finger + BAR_NEAR + BAR_FAR
        self.height = rows * self.row_pitch - BAR_NEAR - BAR_FAR
        self.rail = (self.finger - 2 * RAIL_INSET - RAIL_GAP) // 10 * 5

    def strips(self, x):
        """Kind, left and right of each strip of a row drawn from x."""
        found = []
        for i in range(self.fingers + 1):
            kind = "d" if (i % 2) == (self.outer == "s") else "s"
            width = self.source if kind == "s" else SOURCE_DRAIN
            found.append((kind, x, x + width))
            x += width + self.length
        return found

    def centres(self, x, kind):
        return [(left + right) // 2 for found, left, right in self.strips(x) if found == kind]

    def half_widths(self, kind):
        """Half widths of the local interconnect and metal1 on strips of one kind."""
        return STRIP[self.source if kind == "s" else SOURCE_DRAIN]

    def bottoms(self, y):
        return [y + row * self.row_pitch for row in range(self.rows)]

    def rail_spans(self, y, level):
        """y ranges of the metal2 rails across each row, in its lower or upper half."""
        if level == "low":
            return [(b + RAIL_INSET, b + RAIL_INSET + self.rail) for b in self.bottoms(y)]
        return [(b + self.finger - RAIL_INSET - self.rail, b + self.finger - RAIL_INSET) for b in self.bottoms(y)]

    def riser(self, x, side):
        """x range of the gate riser on the left (-1) or right (1) of rows drawn from x."""
        if side < 0:
            return x - RISER_GAP - self.riser_width, x - RISER_GAP
        return x + self.span + RISER_GAP, x + self.span + RISER_GAP + self.riser_width

    def draw(self, pen, x, y, risers, through=None, down_to=None, up_to=None):
        """Rows from (x, y). Metal1 of the through strips runs across every row, and past the
        outer gate bars down to down_to or up to up_to; the other strips stay in their row."""
        top = y + self.height
        right = x + self.span
        bottoms = self.bottoms(y)

        # diffusion and gates
        pen.rect(NSDM, x - 125, y - 125, right + 125, top + 125)
        for b in bottoms:
            pen.rect(DIFF, x, b, right, b + self.finger)
            for _, _, gate in self.strips(x)[:-1]:
                pen.rect(POLY, gate, b - BAR_NEAR, gate + self.length, b + self.finger + BAR_NEAR)

        # gate bars below each row and above the last, strapped on metal2
        bar_left, bar_right = self.strips(x)[0][2], self.strips(x)[-1][1]
        strap_left = self.riser(x, -1)[0] if -1 in risers else x
        strap_right = self.riser(x, 1)[1] if 1 in risers else right
        pads = "d" if through == "s" else "s"
        for level in range(self.rows + 1):
            side = -1 if level < self.rows else 1
            edge = bottoms[level] if level < self.rows else top
            near, far = sorted((edge + side * BAR_NEAR, edge + side * BAR_FAR))
            pen.rect(POLY, bar_left, near, bar_right, far)
            pen.rect(NPC, bar_left - 50, near - 20, bar_right + 50, far + 20)
            pen.rect(LI, x, near, right, far)
            pen.cuts(LICON, bar_left + 50, near + 80, bar_right - 50, far - 80)
            outer = (level == 0 and down_to is None) or (level == self.rows and up_to is None)
            if through is None or outer:
                pen.rect(MET1, x, near, right, far)
                pen.cuts(MCON, x + 60, near + 80, right - 60, far - 80)
                pen.cuts(VIA1, x + 60, near + 90, right - 60, far - 90)
            else:
                for c in self.centres(x, pads):
                    pen.rect(MCON, c - 85, near + 80, c + 85, far - 80)
                    pen.rect(MET1, c - 145, near, c + 145, far)
                    pen.rect(VIA1, c - 75, near + 90, c + 75, far - 90)
            strap_near, strap_far = sorted((edge + side * STRAP_NEAR, edge + side * STRAP_FAR))
            pen.rect(MET2, strap_left, strap_near, strap_right, strap_far)
        for side in risers:
            x0, x1 = self.riser(x, side)
            pen.rect(MET2, x0, y - STRAP_FAR, x1, top + STRAP_FAR)

        # source and drain strips
        for kind in "sd":
            li, metal = self.half_widths(kind)
            for c in self.centres(x, kind):
                for b in bottoms:
                    pen.rect(LI, c - li, b + 80, c + li, b + self.finger - 80)
                    pen.cuts(LICON, c - li + 15, b + 160, c + li - 15, b + self.finger - 160)
                    pen.cuts(MCON, c - metal + 30, b + 160, c + metal - 30, b + self.finger - 160)
                    if kind != through:
                        pen.rect(MET1, c - metal, b + 80, c + metal, b + self.finger - 80)
                if kind == through:
                    low = y + 80 if down_to is None else down_to
                    high = top - 80 if up_to is None else up_to
                    pen.rect(MET1, c - metal, low, c + metal, high)

    def rails(self, pen, x, y, level):
        for y0, y1 in self.rail_spans(y, level):
            pen.rect(MET2, x + RAIL_END, y0, x + self.span - RAIL_END, y1)

    def strip_vias(self, pen, x, y, level, kind):
        """Via1 from every strip of one kind to the rails of one level."""
        metal = self.half_widths(kind)[1]
        first, last = x + RAIL_END + 55, x + self.span - RAIL_END - 55
        for y0, y1 in self.rail_spans(y, level):
            for c in self.centres(x, kind):
                pen.cuts(VIA1, max(c - metal + 55, first), y0 + 85, min(c + metal - 55, last), y1 - 85)


def rail_vias(pen, layer, x0, x1, spans):
    """Cuts over the rails between x0 and x1, to the metal above."""
    for y0, y1 in spans:
        pen.cuts(layer, x0 + 90, y0 + 90, x1 - 90, y1 - 90)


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

    if CS_FINGERS % (2 * ROWS) or CASCODE_FINGERS % (2 * ROWS) or CS_LOAD_UNITS % 2:
        raise ValueError("the CS device, its cascode and R_CS split into two equal halves of equal rows")
    cg = Transistor(CG_WIDTH / CG_FINGERS, CG_FINGERS, source=WIDE_SOURCE)
    cs = Transistor(CS_WIDTH / CS_FINGERS, CS_FINGERS // 2 // ROWS, ROWS, CS_RISER, WIDE_SOURCE)
    cascode = Transistor(CASCODE_WIDTH / CASCODE_FINGERS, CASCODE_FINGERS // 2 // ROWS, ROWS, CASCODE_RISER, WIDE_SOURCE)
    if cs.height != cascode.height:
        raise ValueError("the CS device and its cascode share their rows")
    cs_load_length = nm(CS_LOAD_LENGTH)
    cg_load_length = nm(CG_LOAD_LENGTH)
    load_width = nm(LOAD_WIDTH)
    per_side = CS_LOAD_UNITS // 2

    # CG column: device, rfin ring, n-well ring in the deep n-well
    well_inside = RISER_GAP + RISER_WIDTH + GAP
    column_tie = 1000
    hole = well_inside + TAP_WIDTH + GAP
    column_half = cg.span // 2 + hole + RING_WIDTH + TAP_MARGIN

    # one half: cascode outside, CS inside, gates falling to tracks below the outer ring
    cs_right = -(column_half + TAP_WIDTH + GAP + cs.riser_width + RISER_GAP)
    cs_left = cs_right - cs.span
    cascode_right = cs_left - SPINE_GAP
    cascode_left = cascode_right - cascode.span
    half_outer = cascode_left - RISER_GAP - cascode.riser_width - GAP - TAP_WIDTH
    spine = (cascode_right + GAP, cs_left - GAP)

    # resistor row: R_CS lying on its side in each half, R_CG upright in the middle
    cg_loads_half = (CG_LOAD_UNITS * load_width + (CG_LOAD_UNITS - 1) * LOAD_SPACE) // 2
    cs_loads_length = cs_load_length + 2 * HEAD
    cs_loads_height = per_side * load_width + (per_side - 1) * LOAD_SPACE
    loads_outer = -(cg_loads_half + LOAD_SPACE + TAP_WIDTH + 2 * LOAD_SPACE + cs_loads_length + TAP_WIDTH)
    outer = min(half_outer, loads_outer)

    # heights
    casg_track = (0, TRACK)
    csg_track = (TRACK + GAP, 2 * TRACK + GAP)
    ncas_track = (2 * (TRACK + GAP), 3 * TRACK + 2 * GAP)
    bottom_wall = ncas_track[1] + GAP
    device_y = bottom_wall + TAP_WIDTH + GAP + STRAP_FAR
    device_top = device_y + cs.height
    middle_wall = device_top + STRAP_FAR + GAP
    well_top = middle_wall - TAP_MARGIN
    cg_y = well_top - RING_WIDTH - GAP - TAP_WIDTH - GAP - STRAP_FAR - cg.finger
    if cg_y - STRAP_FAR - GAP - TAP_WIDTH - GAP - RING_WIDTH < bottom_wall + TAP_WIDTH + TAP_MARGIN:
        raise ValueError("the CG well does not fit under the middle wall")
    loads_y = middle_wall + TAP_WIDTH + LOAD_SPACE
    loads_top = loads_y + max(cg_load_length + 2 * HEAD, cs_loads_height)
    top_wall = loads_top + LOAD_SPACE

    # metal4: vss over the devices, the dcs link along the middle wall, vdd over the loads
    dcs_band = (middle_wall - 500, middle_wall + TAP_WIDTH + 500)
    vss_plate = (bottom_wall, dcs_band[0] - WIDE_SPACE)
    vdd_plate = (dcs_band[1] + WIDE_SPACE, top_wall + TAP_WIDTH)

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

    # CG device: rfin rail below, dcg rail above
    cg_left = -cg.span // 2
    cg_right = cg_left + cg.span
    cg_top = cg_y + cg.finger
    rfin_ring = (cg_left - well_inside - TAP_WIDTH, cg_y - STRAP_FAR - GAP - TAP_WIDTH)
    cg.draw(pen, cg_left, cg_y, (-1, 1), "s", down_to=rfin_ring[1] + TAP_WIDTH // 2)
    for level, kind in (("low", "s"), ("high", "d")):
        cg.rails(pen, cg_left, cg_y, level)
        cg.strip_vias(pen, cg_left, cg_y, level, kind)
        rail_vias(pen, VIA2, cg_left + RAIL_END, cg_right - RAIL_END, cg.rail_spans(cg_y, level))
    rfin_rail = cg.rail_spans(cg_y, "low")[0]
    dcg_rail = cg.rail_spans(cg_y, "high")[0]
    pen.rect(MET3, cg_left, rfin_rail[0], cg_right, rfin_rail[1])
    ring_left, ring_bottom = rfin_ring
    ring_right, ring_top = -ring_left, cg_top + STRAP_FAR + GAP + TAP_WIDTH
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

    # CS halves with their cascodes
    loads_left = outer + TAP_WIDTH + LOAD_SPACE
    dcs_heads = (loads_left + 60, loads_left + HEAD + 25)
    vdd_heads = (loads_left + cs_load_length + HEAD - 25, loads_left + cs_load_length + 2 * HEAD - 60)
    vss_bus = (cs_left + RAIL_END, cs.riser(cs_left, 1)[0] - WIDE_SPACE)
    dcs_bus = (dcs_heads[0], cascode_right)
    for mirror in (False, True):
        half = Pen(cell, mirror=mirror)
        cs.draw(half, cs_left, device_y, (1,), "s", up_to=middle_wall + TAP_WIDTH)
        cascode.draw(half, cascode_left, device_y, (-1,))

        # ncas: CS drains to cascode sources across each row, the spine down to its track
        cs.rails(half, cs_left, device_y, "high")
        cs.strip_vias(half, cs_left, device_y, "high", "d")
        cascode.rails(half, cascode_left, device_y, "high")
        cascode.strip_vias(half, cascode_left, device_y, "high", "s")
        for y0, y1 in cs.rail_spans(device_y, "high"):
            half.rect(MET2, cascode_right - 200, y0, cs_left + 200, y1)
        half.rect(MET2, spine[0], ncas_track[0], spine[1], cs.rail_spans(device_y, "high")[-1][1])
        half.via_stack(spine[0], ncas_track[0], spine[1], ncas_track[1], 1, 2)

        # source bus: metal2 rails in every row, metal3 over the half, metal4 above
        cs.rails(half, cs_left, device_y, "low")
        half.rect(MET3, vss_bus[0], device_y, vss_bus[1], device_top)
        cs.strip_vias(half, cs_left, device_y, "low", "s")
        rail_vias(half, VIA2, *vss_bus, cs.rail_spans(device_y, "low"))
        rail_vias(half, VIA3, *vss_bus, cs.rail_spans(device_y, "low"))
        middle = (vss_bus[0] + vss_bus[1]) // 2
        half.via_stack(middle - 1000, bottom_wall, middle + 1000, bottom_wall + TAP_WIDTH, 0, 3)

        # dcs: cascode drains up a metal3 plate to the R_CS heads, metal4 across at the middle wall
        cascode.rails(half, cascode_left, device_y, "low")
        cascode.strip_vias(half, cascode_left, device_y, "low", "d")
        half.rect(MET3, dcs_bus[0], device_y, dcs_bus[1], loads_y + cs_loads_height - 20)
        rail_vias(half, VIA2, cascode_left + RAIL_END, cascode_right - RAIL_END, cascode.rail_spans(device_y, "low"))
        half.cuts(VIA2, dcs_heads[0] + 90, loads_y + 110, dcs_heads[1] - 90, loads_y + cs_loads_height - 110)
        half.cuts(VIA3, dcs_bus[0] + 90, dcs_band[0] + 90, dcs_bus[1] - 90, dcs_band[1] - 90)

        # gates down to their tracks, the CS riser doubled on metal3
        x0, x1 = cs.riser(cs_left, 1)
        half.rect(MET2, x0, csg_track[0], x1, device_y)
        half.rect(MET3, x0, device_y - STRAP_FAR, x1, device_top + STRAP_FAR)
        half.cuts(VIA2, x0 + 90, device_y - STRAP_FAR + 90, x1 - 90, device_top + STRAP_FAR - 90)
        half.via_stack((x0 + x1) // 2 - 400, csg_track[0], (x0 + x1) // 2 + 400, csg_track[1], 1, 2)
        x0, x1 = cascode.riser(cascode_left, -1)
        half.rect(MET2, x0, casg_track[0], x1, device_y)
        half.via_stack((x0 + x1) // 2 - 400, casg_track[0], (x0 + x1) // 2 + 400, casg_track[1], 1, 2)

        # R_CS on its side, dcs heads outside, vdd heads inside up to metal4
        loads = Pen(cell, mirror=mirror, swap=True)
        load_group(loads, loads_y, loads_left, per_side, cs_load_length)
        half.via_stack(vdd_heads[0], vdd_plate[0], vdd_heads[1], loads_y + cs_loads_height - 20, 1, 3)

    # R_CG upright above the CG device, dcg heads below on a metal3 riser, vdd heads above
    load_group(pen, -cg_loads_half, loads_y, CG_LOAD_UNITS, cg_load_length)
    pen.rect(MET3, cg_left, dcg_rail[0], cg_right, loads_y + HEAD + 25)
    pen.cuts(VIA2, cg_left + 90, loads_y + 150, cg_right - 90, loads_y + HEAD - 65)
    cg_heads = (loads_y + cg_load_length + HEAD - 25, loads_y + cg_load_length + 2 * HEAD - 60)
    pen.via_stack(-cg_loads_half + 20, cg_heads[0], cg_loads_half - 20, cg_heads[1], 1, 3)

    # CS bias replica under the CG column, gate riser and drain dropping to the bottom edge
    # Its two fingers share one source strip, as all but the end fingers of the CS rows do, so
    # that the extraction gives its source the same diffusion and licon resistance per finger.
    replica = Transistor(CS_WIDTH / CS_FINGERS, REPLICA_FINGERS, source=WIDE_SOURCE, outer="d")
    replica_left = RISER_GAP - column_tie - GAP
    replica_right = replica_left + replica.span
    replica.draw(pen, replica_left, device_y, (-1,))
    for level, kind in (("low", "s"), ("high", "d")):
        replica.rails(pen, replica_left, device_y, level)
        replica.strip_vias(pen, replica_left, device_y, level, kind)
    source_rails = replica.rail_spans(device_y, "low")
    for y0, y1 in source_rails:
        pen.rect(MET3, replica_left + RAIL_END, y0, replica_right - RAIL_END, y1)
    rail_vias(pen, VIA2, replica_left + RAIL_END, replica_right - RAIL_END, source_rails)
    rail_vias(pen, VIA3, replica_left + RAIL_END, replica_right - RAIL_END, source_rails)
    replica_gate = replica.riser(replica_left, -1)
    replica_drain = (-replica_gate[1], -replica_gate[0])
    pen.rect(MET2, replica_gate[0], casg_track[0], replica_gate[1], device_y)
    drain_rail = replica.rail_spans(device_y, "high")[0]
    pen.rect(MET2, replica_right - RAIL_END, drain_rail[0], replica_drain[1], drain_rail[1])
    pen.rect(MET2, replica_drain[0], casg_track[0], replica_drain[1], drain_rail[1])

    # nets between the halves
    pen.rect(MET3, spine[0], ncas_track[0], -spine[0], ncas_track[1])
    x = cs.riser(cs_left, 1)[0] - 200
    pen.rect(MET3, x, csg_track[0], -x, csg_track[1])
    x = cascode.riser(cascode_left, -1)[0] - 200
    pen.rect(MET3, x, casg_track[0], -x, casg_track[1])
    pen.rect(MET4, dcs_bus[0], dcs_band[0], -dcs_bus[0], dcs_band[1])

    # vss and vdd planes, the vss one also on the bottom wall under the CG column
    pen.rect(MET4, outer, vss_plate[0], -outer, vss_plate[1])
    pen.via_stack(-column_tie, bottom_wall, column_tie, bottom_wall + TAP_WIDTH, 0, 3)
    pen.rect(MET4, outer, vdd_plate[0], -outer, vdd_plate[1])

    # n-well ring to vdd on metal3, from the inner corners of its top side
    for side in (-1, 1):
        x0, x1 = sorted((side * (n_right - TAP_WIDTH), side * (n_right - TAP_WIDTH - 1000)))
        pen.via_stack(x0, n_top - TAP_WIDTH, x1, n_top, 0, 2)
        pen.rect(MET3, x0, n_top - TAP_WIDTH, x1, vdd_plate[0] + 1000)
        pen.cuts(VIA3, x0 + 90, vdd_plate[0] + 90, x1 - 90, vdd_plate[0] + 910)

    taps.draw(pen)

    # ports
    # An extraction with resistance ties each port to its first label, so vss is labelled
    # first midway between the CS halves and then at both ends of its plane.
    vss_y = (vss_plate[0] + vss_plate[1]) // 2
    pen.label(MET4, "vss", 0, vss_y)
    pen.label(MET4, "vss", outer + 1000, vss_y)
    pen.label(MET4, "vss", -outer - 1000, vss_y)
    pen.label(MET3, "rfin", 0, sum(rfin_rail) // 2)
    pen.label(MET2, "cgg", sum(cg.riser(cg_left, -1)) // 2, cg_y + cg.finger // 2)
    pen.label(MET3, "csg", 0, sum(csg_track) // 2)
    pen.label(MET3, "casg", 0, sum(casg_track) // 2)
    pen.label(MET2, "csrep", sum(replica_gate) // 2, sum(casg_track) // 2)
    pen.label(MET2, "csrepd", sum(replica_drain) // 2, sum(casg_track) // 2)
    pen.label(MET3, "dcg", 0, loads_y + HEAD // 2)
    pen.label(MET4, "dcs", 0, sum(dcs_band) // 2)
    pen.label(MET4, "vdd", 0, (vdd_plate[0] + vdd_plate[1]) // 2)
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
    figure, axes = plt.subplots(figsize=(8, 6), dpi=110)
    for name, (layer, colour) in colours.items():
        polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])

        # the planes on metal3 and metal4 would hide the devices, so they are outlined
        if layer in (MET3, MET4):
            for polygon in gdstk.boolean(polygons, [], "or"):
                axes.add_patch(plt.Polygon(polygon.points, facecolor=colour, edgecolor=colour, alpha=0.12 if layer == MET3 else 0, linewidth=1.2, linestyle="-" if layer == MET3 else "--"))
                axes.add_patch(plt.Polygon(polygon.points, facecolor="none", edgecolor=colour, linewidth=1.2, linestyle="-" if layer == MET3 else "--"))
            axes.plot([], [], "s", markerfacecolor="none", color=colour, label=name)
            continue
        for polygon in polygons:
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
