import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LIBRARY = "SG13_dev"

DRAWING = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Substrate": (40, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25


class Sheet:
    """One top cell drawn from the kit's PCells, in micrometres."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.fingers = []

    def layer(self, name, purpose=0):
        number, _ = DRAWING[name]
        return self.layout.layer(number, purpose)

    def device(self, pcell, x, y, rotation=0, mirror=False, **params):
        # sizes go in as strings with units ('2u'); counts stay integers
        cell = self.layout.create_cell(pcell, LIBRARY, params)
        if cell is None:
            raise ValueError(f"{pcell}: no such PCell in {LIBRARY}")
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def finger(self, device, x, y, weight=1.0):
        """Records a gate finger's centre, for the matching test."""
        self.fingers.append((device, x, y, weight))

    def shapes(self, instance, layer, purpose=0):
        """Merged shapes of one layer of a placed instance, as DBoxes in the top's frame."""
        region = db.Region(instance.cell.begin_shapes_rec(self.layer(layer, purpose)))
        region.transform(instance.cplx_trans)
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each_merged()),
                      key=lambda box: (box.left, box.bottom))

    def box(self, layer, x1, y1, x2, y2, purpose=0):
        self.top.shapes(self.layer(layer, purpose)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire, horizontal or vertical, centred on its end points."""
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, bottom, top, x, y, rows=2, columns=2, **upper):
        # upper takes the counts of the top vias (vt1_rows, vt1_columns, ...)
        return self.device("via_stack", x, y, b_layer=bottom, t_layer=top,
                           vn_rows=rows, vn_columns=columns, **upper)

    def port(self, name, layer, x1, y1, x2, y2):
        """A port as signoff's LVS reads it: metal, the same shape as pin, and a text on it."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, x1, y1, x2, y2, PIN_PURPOSE)
        text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layer(layer, TEXT_PURPOSE)).insert(text)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


# x from the differential axis, y from the foot of a row
TERM_CAP = 68.0
TERM_CAPS = 2
TERM_SEAM = 1.2
TERM_BLOCK = TERM_CAPS * TERM_CAP + (TERM_CAPS - 1) * TERM_SEAM
TERM_GAP = 6.0
TERM_ROW_PITCH = TERM_BLOCK + 3.0
TERM_RES_W = 8.0
TERM_RES_L = 1.3
TERM_RES_HEAD = 0.5
TERM_STACK_X = 3.95
TERM_STACK_ROWS = 19
TERM_STACK_COLUMNS = 5
TERM_TAP_GAP = 1.0
TERM_TAP_W = 0.78
TERM_STRAP_X = 1.65
TERM_VP_W = 1.0
TERM_PORT = 10.0

# every gate on a bottom plate, the replica's as the pair's, for the same parasitics;
# plate layers with their overhang beyond the MIM
TERM_GATE_PLATE = ("Metal5", 0.6)
TERM_TOP_PLATE = ("TopMetal1", 0.02)


def term_half(sheet, side, base):
    """One coupler and its 50 ohm half, left of the axis for side -1, mirrored for +1."""
    centre = base + TERM_BLOCK / 2
    foot = centre - TERM_RES_W / 2
    mirror = side > 0

    # coupler caps stacked, mirrored as a whole so the via arrays match too
    edge = side * (TERM_GAP + TERM_CAP)
    for index in range(TERM_CAPS):
        sheet.device("cmim", edge, base + index * (TERM_CAP + TERM_SEAM), 180 if mirror else 0, mirror,
                     w=f"{TERM_CAP}u", l=f"{TERM_CAP}u")

    # top plates bridged across each seam, bottom plates meet there already
    for index in range(1, TERM_CAPS):
        seam = base + index * (TERM_CAP + TERM_SEAM)
        sheet.box("TopMetal1", side * (TERM_GAP - 0.02), seam - TERM_SEAM, edge + side * 0.02, seam)

    # rppd with its current along x, inner head toward the axis
    shift = TERM_RES_HEAD + 0.43
    resistor = sheet.device("rppd", side * shift, foot, 90, mirror,
                            w=f"{TERM_RES_W}u", l=f"{TERM_RES_L}u")
    heads = sheet.shapes(resistor, "Metal1")
    inner, outer = sorted(heads, key=lambda box: abs(box.center().x))

    # gate stack beside the outer head, on to the gate's plate
    stack = side * TERM_STACK_X
    sheet.box("Metal1", outer.center().x, outer.bottom, stack, outer.top)
    layer, overhang = TERM_GATE_PLATE
    sheet.via("Metal1", layer, stack, centre, TERM_STACK_ROWS, TERM_STACK_COLUMNS, vt1_rows=8, vt1_columns=2)
    sheet.box(layer, side * (TERM_GAP - overhang), outer.bottom, stack, outer.top)

    # inner head onto the vp bar
    sheet.box("Metal1", inner.center().x, inner.bottom, 0, inner.top)
    return centre, foot


def term_row(sheet, base, gates):
    for side, gate in zip((-1, 1), gates):
        centre, foot = term_half(sheet, side, base)
        stack = side * TERM_STACK_X
        sheet.port(gate, "Metal2", stack - 0.3, centre - 1.0, stack + 0.3, centre + 1.0)
    sheet.via("Metal1", "Metal3", 0, centre, TERM_STACK_ROWS, 2)

    # ptap1 strips above and below the resistors
    span = 2 * (TERM_GAP - 0.6)
    below = foot - 0.2 - TERM_TAP_GAP - TERM_TAP_W
    above = foot + TERM_RES_W + 0.2 + TERM_TAP_GAP
    for y in (below, above):
        sheet.device("ptap1", -span / 2, y, w=f"{span:.2f}u", l=f"{TERM_TAP_W}u")
        for x in (-TERM_STRAP_X, TERM_STRAP_X):
            sheet.via("Metal1", "Metal2", x, y + TERM_TAP_W / 2, 1, 1)
    return centre, below, above


def draw_term(sheet):
    replica = term_row(sheet, 0, ("GRP", "GRN"))
    pair = term_row(sheet, TERM_ROW_PITCH, ("GP", "GN"))

    # the replica's top plates down to the lower strip
    layer, overhang = TERM_TOP_PLATE
    tap_y = replica[1] + TERM_TAP_W / 2
    for side in (-1, 1):
        x = side * (TERM_GAP - 1.5)
        sheet.via("Metal1", layer, x, tap_y, 2, 3)
        sheet.box(layer, side * (TERM_GAP - overhang), tap_y - 0.82, x, tap_y + 0.82)

    # vss straps across both rows, vp strap on the axis
    for x in (-TERM_STRAP_X, TERM_STRAP_X):
        sheet.box("Metal2", x - 0.15, replica[1], x + 0.15, pair[2] + TERM_TAP_W)
    sheet.box("Metal3", -TERM_VP_W / 2, replica[0], TERM_VP_W / 2, pair[0])
    middle = (replica[0] + pair[0]) / 2
    sheet.port("VP", "Metal3", -TERM_VP_W / 2, middle - 1.0, TERM_VP_W / 2, middle + 1.0)
    sheet.port("VSS", "Metal1", -3.8, replica[1] + 0.09, -2.4, replica[1] + TERM_TAP_W - 0.09)

    # rf ports on the pair's top plates, at the outer edges
    outer = TERM_GAP + TERM_CAP
    for side, name in ((-1, "RFP"), (1, "RFN")):
        x1, x2 = side * (outer - 1.0), side * (outer - 1.0 - TERM_PORT)
        sheet.port(name, "TopMetal1", min(x1, x2), pair[0] - TERM_PORT / 2,
                   max(x1, x2), pair[0] + TERM_PORT / 2)


# fingers left to right, A to D are M1 to M4
# fingers go in twos around a shared drain, so each two is all pair or all replica;
# eleven twos a side cannot share one centroid exactly, so the pair's sits 0.16 um
# left of the replica's.
DET_ROW = "ABCDDCBAABCDDCBAABCDABDCDCBAABCDDCBAABCDDCBA"
DET_GATES = {"A": "GP", "B": "GN", "C": "GRP", "D": "GRN"}
DET_DRAINS = {"A": "VS", "B": "VS", "C": "VR", "D": "VR"}

DET_PITCH = 0.88
DET_FINGER_W = 5.0
DET_GATE_X = 0.59
DET_STRIP_X = 0.15
DET_STRAP_Y = {"VS": 1.5, "VR": 3.5}
DET_STRAP_W = 0.5
DET_CONTACT_Y = 5.45
DET_BUS_Y = {"GRP": 6.3, "GP": 7.0, "GN": 7.7, "GRN": 8.4}
DET_BUS_W = 0.3
DET_STUB_W = 0.21
DET_RING_GAP = 1.0
DET_RING_W = 0.78
DET_RING_TOP = 9.2

DET_RISER_DX = 7.5
DET_RISER_W = 0.5
DET_RISER_BOTTOM = 1.2
DET_CAP_JOIN_Y = 13.0
DET_LINE_Y = {"VS": 12.3, "VR": 11.4}
DET_LINE_W = 0.5
DET_RES_PITCH = 3.0
DET_RES_W = 2.0
DET_RES_L = 17.0
DET_RES_Y = 13.8
DET_RES_ORDER = "VS VR VR VS"
DET_CAP = 22.0
DET_CAP_Y = 12.0
DET_CAP_GAP = 9.6
DET_CAP_TAP_DX = 16.0


def draw_det(sheet):
    fingers = "-" + DET_ROW + "-"
    width = DET_PITCH * len(fingers) + 2 * DET_STRIP_X
    centre = width / 2
    strip = [DET_PITCH * k + DET_STRIP_X for k in range(len(fingers) + 1)]

    # fingers on one shared diffusion, dummies at the ends
    for index, name in enumerate(fingers):
        x = DET_PITCH * index
        sheet.device("nmos", x, 0, w=f"{DET_FINGER_W}u", l="0.5u", ng=1)
        gate = x + DET_GATE_X
        sheet.box("GatPoly", gate - 0.25, DET_FINGER_W, gate + 0.25, DET_CONTACT_Y + 0.2)
        sheet.box("Cont", gate - 0.08, DET_CONTACT_Y - 0.08, gate + 0.08, DET_CONTACT_Y + 0.08)
        if name == "-":
            outer = strip[0] if index == 0 else strip[-1]
            sheet.box("Metal1", outer - 0.08, DET_FINGER_W, outer + 0.08, DET_CONTACT_Y + 0.13)
            sheet.box("Metal1", min(outer, gate) - 0.105, DET_CONTACT_Y - 0.13,
                      max(outer, gate) + 0.105, DET_CONTACT_Y + 0.13)
            continue
        sheet.finger(name, gate, DET_FINGER_W / 2)
        bus = DET_BUS_Y[DET_GATES[name]]
        sheet.box("Metal1", gate - DET_STUB_W / 2, DET_CONTACT_Y - 0.13,
                  gate + DET_STUB_W / 2, bus + 0.145)
        sheet.via("Metal1", "Metal2", gate, bus, rows=1, columns=1)

    # sources down to the ring, drains up to their straps
    bottom = -DET_RING_GAP - DET_RING_W
    for k, x in enumerate(strip):
        if k % 2 == 1 or k in (0, len(fingers)):
            sheet.box("Metal1", x - 0.08, bottom + 0.3, x + 0.08, 0)
            continue
        net = DET_DRAINS[fingers[k]]
        sheet.box("Metal1", x - 0.105, DET_STRAP_Y[net] - 0.145, x + 0.105, DET_STRAP_Y[net] + 0.145)
        sheet.via("Metal1", "Metal2", x, DET_STRAP_Y[net], rows=1, columns=1)
    for net, y in DET_STRAP_Y.items():
        sheet.wire("Metal2", strip[2] - 0.2, y, strip[-3] + 0.2, y, DET_STRAP_W)

    # gate buses, ports at the left
    left = -DET_RING_GAP - DET_RING_W - 1.2
    for net, y in DET_BUS_Y.items():
        sheet.wire("Metal2", left, y, width - left, y, DET_BUS_W)
        sheet.port(net, "Metal2", left, y - DET_BUS_W / 2, left + 0.6, y + DET_BUS_W / 2)

    # ptap1 guard ring tied to VSS
    ring_left, ring_right = -DET_RING_GAP - DET_RING_W, width + DET_RING_GAP
    span = ring_right + DET_RING_W - ring_left
    for y in (bottom, DET_RING_TOP):
        sheet.device("ptap1", ring_left, y, w=f"{span:.2f}u", l=f"{DET_RING_W}u")
        sheet.box("Metal1", ring_left + 0.14, y + 0.14, ring_left + span - 0.14, y + DET_RING_W - 0.14)
    side = DET_RING_TOP - (bottom + DET_RING_W)
    for x in (ring_left, ring_right):
        sheet.device("ptap1", x, bottom + DET_RING_W, w=f"{DET_RING_W}u", l=f"{side:.2f}u")
        sheet.box("Metal1", x + 0.14, bottom + 0.14, x + DET_RING_W - 0.14, DET_RING_TOP + DET_RING_W - 0.14)
    sheet.port("VSS", "Metal1", ring_left + 0.14, bottom + 0.14, ring_left + 2.0, bottom + DET_RING_W - 0.14)

    # risers to the loads and caps, mirrored about the centre
    risers = {"VS": centre - DET_RISER_DX, "VR": centre + DET_RISER_DX}
    for net, x in risers.items():
        sheet.wire("Metal3", x, DET_RISER_BOTTOM, x, DET_CAP_JOIN_Y, DET_RISER_W)
        sheet.via("Metal2", "Metal3", x, DET_STRAP_Y[net], rows=1, columns=2)
        sheet.via("Metal2", "Metal3", x, DET_LINE_Y[net], rows=1, columns=2)
        sheet.port(net, "Metal3", x - DET_RISER_W / 2, DET_CAP_JOIN_Y - 2.5,
                   x + DET_RISER_W / 2, DET_CAP_JOIN_Y - 1.5)

    # loads interleaved, each as two parallel halves
    first = centre - (DET_RES_PITCH * 3 + DET_RES_W) / 2
    for index, net in enumerate(DET_RES_ORDER.split()):
        x = first + DET_RES_PITCH * index
        sheet.device("rppd", x, DET_RES_Y, w=f"{DET_RES_W}u", l=f"{DET_RES_L}u")
        middle = x + DET_RES_W / 2
        sheet.box("Metal1", middle - 0.25, DET_LINE_Y[net] - 0.25, middle + 0.25, DET_RES_Y - 0.13)
        sheet.via("Metal1", "Metal2", middle, DET_LINE_Y[net], rows=1, columns=2)
    for net, x in risers.items():
        reach = centre + (DET_RES_PITCH * 1.5) * (1 if net == "VS" else -1)
        sheet.wire("Metal2", x, DET_LINE_Y[net], reach, DET_LINE_Y[net], DET_LINE_W)
    top = DET_RES_Y + DET_RES_L
    sheet.port("VDD", "Metal1", first, top + 0.13, first + DET_RES_PITCH * 3 + DET_RES_W, top + 0.6)

    # filter caps, top plate to the riser, bottom plate down to the ring
    for net, x in risers.items():
        toward = 1 if net == "VS" else -1
        edge = centre - toward * DET_CAP_GAP
        origin = edge - DET_CAP if net == "VS" else edge
        sheet.device("cmim", origin, DET_CAP_Y, w=f"{DET_CAP}u", l=f"{DET_CAP}u")
        sheet.via("Metal3", "TopMetal1", x, DET_CAP_JOIN_Y, rows=2, columns=2)
        plate = edge - toward * 0.29
        sheet.box("TopMetal1", plate, DET_CAP_JOIN_Y - 1.0, x + toward * 1.0, DET_CAP_JOIN_Y + 1.0)
        tap = centre - toward * DET_CAP_TAP_DX
        tap_y = DET_RING_TOP + DET_RING_W / 2
        sheet.via("Metal1", "Metal5", tap, tap_y, rows=2, columns=2)
        sheet.box("Metal5", tap - 0.5, tap_y - 0.3, tap + 0.5, DET_CAP_Y)


# sink units by bit, top row first (m is the fixed path to VS, . a dummy)
DAC_UNITS = [
    ".5m45m54m5.",
    "m35m4m4m53m",
    "5m45m2m54m5",
    "45m35153m54",
    "m52m505m25m",
    "45m35153m54",
    "5m45m2m54m5",
    "m35m4m4m53m",
    ".5m45m54m5.",
]
DAC_TAILS = "012345m"

DAC_TILE = (12.4, 2.5)
DAC_CASCODE_PITCH = 5.5 + 0.38
DAC_TRACK = 0.9
DAC_BUS_PITCH = 0.8
DAC_X0 = 3.0
DAC_WIDTH = 193.0
DAC_RING = 0.78

# cascode rows from the bottom, and the switch row from the left
DAC_CASCODE_ROWS = [(16.5, "04321"), (19.8, "5"), (23.1, "m")]
DAC_SWITCH_ORDER = "0453m21"
DAC_SWITCH_Y = 12.5
DAC_LINES = {"VR": 10.4, "VS": 9.6, "VDD": 8.8}
DAC_INVERTER_Y = 2.0
DAC_SEPARATOR_Y = 25.8
DAC_ARRAY_Y = 27.3


def dac_stack(sheet, bottom, top, x, y):
    # pads on the metals passed through, for the minimum-area rules
    metals = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    sheet.via(bottom, top, x, y, 1, 1)
    for layer in metals[metals.index(bottom) + 1:metals.index(top)]:
        sheet.box(layer, x - 0.17, y - 0.22, x + 0.17, y + 0.22)


def dac_length(ng, l):
    return ng * (l + 0.38) + 0.3


def dac_fingers(sheet, x, y, ng, l, contact=True):
    """Fingers of 0.5 um with even strips up to an M2 bar at y + 1.5 and odd strips down to y - 0.8."""
    pitch = l + 0.38
    sheet.device("nmos", x, y, w=f"{ng * 0.5}u", l=f"{l}u", ng=ng)
    for strip in range(ng + 1):
        sx = x + 0.15 + strip * pitch
        end = y + 1.5 if strip % 2 == 0 else y - 0.8
        sheet.wire("Metal1", sx, y + 0.25, sx, end, 0.16)
        sheet.via("Metal1", "Metal2", sx, end, 1, 1)
    last_even, last_odd = ng - ng % 2, ng - 1 + ng % 2
    sheet.wire("Metal2", x - 0.05, y + 1.5, x + 0.35 + last_even * pitch, y + 1.5, 0.3)
    sheet.wire("Metal2", x - 0.05 + pitch, y - 0.8, x + 0.35 + last_odd * pitch, y - 0.8, 0.3)

    # gate fingers joined by a poly bar, contact at the left end
    sheet.box("GatPoly", x - 0.6, y + 0.6, x + dac_length(ng, l) - 0.34, y + 0.9)
    if contact:
        sheet.via("GatPoly", "Metal1", x - 0.45, y + 0.75, 1, 1)
    return x + dac_length(ng, l)


def dac_unit(sheet, x, y, track=None, line=None):
    """One sink unit in its tile, from the VSS rail at y to the VBN rail at y + 1.9."""
    sheet.device("nmos", x, y + 0.7, w="0.5u", l="11u", ng=1)
    sheet.box("Metal1", x + 0.07, y + 0.2, x + 0.23, y + 0.8)
    sheet.via("GatPoly", "Metal1", x + 0.6, y + 1.45, 1, 1)
    if track is None:
        sheet.box("Metal1", x + 11.45, y + 0.2, x + 11.61, y + 0.8)
        sheet.box("Metal1", x + 0.07, y + 0.7, x + 0.73, y + 1.53)
        return
    sheet.box("Metal1", x + 0.47, y + 1.37, x + 0.73, y + 2.0)
    sheet.box("Metal1", x + track - 0.15, y + 0.8, x + 11.61, y + 1.1)
    sheet.via("Metal1", "Metal2", x + track, y + 0.95, 1, 1)
    low, high = sorted((y + 0.95, line))
    sheet.box("Metal2", x + track - 0.15, low - 0.25, x + track + 0.15, high + 0.25)
    sheet.via("Metal2", "Metal3", x + track, line, 1, 1)


def dac_ptap(sheet, x1, y1, x2, y2):
    sheet.device("ptap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")


def draw_dac(sheet):
    tile_x, tile_y = DAC_TILE
    columns, rows = len(DAC_UNITS[0]) + 2, len(DAC_UNITS) + 2
    array_width = (columns - 1) * tile_x + 11.68
    ax = (DAC_WIDTH - array_width) / 2
    centre = DAC_ARRAY_Y + rows * tile_y / 2
    bus = {bit: centre + (index - 3) * DAC_BUS_PITCH for index, bit in enumerate(DAC_TAILS)}
    top = DAC_ARRAY_Y + rows * tile_y + 0.5
    spines = (ax - 1.0, ax + array_width + 1.0)

    # guard ring, with a strip between the array and the switches
    dac_ptap(sheet, 0, 0, DAC_WIDTH, DAC_RING)
    dac_ptap(sheet, 0, top, DAC_WIDTH, top + DAC_RING)
    dac_ptap(sheet, 0, DAC_RING, DAC_RING, top)
    dac_ptap(sheet, DAC_WIDTH - DAC_RING, DAC_RING, DAC_WIDTH, top)
    dac_ptap(sheet, DAC_RING, DAC_SEPARATOR_Y, DAC_WIDTH - DAC_RING, DAC_SEPARATOR_Y + DAC_RING)
    middle = DAC_RING / 2
    for y in (middle, DAC_SEPARATOR_Y + middle, top + middle):
        sheet.wire("Metal1", middle, y, DAC_WIDTH - middle, y, 0.5)
    for x in (middle, DAC_WIDTH - middle):
        sheet.wire("Metal1", x, middle, x, top + middle, 0.5)

    # unit array inside a ring of dummies, row 0 of the table on top
    table = ["." * columns] + ["." + row + "." for row in DAC_UNITS] + ["." * columns]
    for row, units in enumerate(table):
        y = DAC_ARRAY_Y + (rows - 1 - row) * tile_y
        sheet.wire("Metal1", 0.3, y + 0.15, DAC_WIDTH - 0.3, y + 0.15, 0.3)
        sheet.wire("Metal1", spines[0] - 0.15, y + 2.05, spines[1] + 0.15, y + 2.05, 0.3)
        for spine in spines:
            sheet.via("Metal1", "Metal2", spine, y + 2.05, 1, 1)
        for column, bit in enumerate(units):
            x = ax + column * tile_x
            if bit == ".":
                dac_unit(sheet, x, y)
            else:
                sheet.finger(bit, x + 5.8, y + 0.95)
                dac_unit(sheet, x, y, 1.4 + (row - 1) * DAC_TRACK, bus[bit])
    # the left spine runs on out through the ring to the VBN port
    sheet.wire("Metal2", spines[0], DAC_ARRAY_Y + 2.05, spines[0], top + 1.6, 0.3)
    sheet.wire("Metal2", spines[1], DAC_ARRAY_Y + 2.05, spines[1], top, 0.3)
    for y in bus.values():
        sheet.wire("Metal3", 1.5, y, DAC_WIDTH - 1.5, y, 0.36)

    # cascodes with tails up to the bus on Metal4, gates on one poly bar a row
    cascodes = {}
    for y, bits in DAC_CASCODE_ROWS:
        x = DAC_X0
        for bit in bits:
            ng = 32 if bit == "m" else 2 ** int(bit)
            cascodes[bit] = (x, y, ng)
            end = dac_fingers(sheet, x, y, ng, DAC_CASCODE_PITCH - 0.38, x == DAC_X0)
            # xc5 and xcm tap a few fingers in, clear of the tails rising from the rows below
            tail = x + 0.15 + {"5": 2, "m": 4}.get(bit, 0) * DAC_CASCODE_PITCH
            dac_stack(sheet, "Metal2", "Metal4", tail, y + 1.5)
            sheet.wire("Metal4", tail, y + 1.5, tail, bus[bit], 0.3)
            dac_stack(sheet, "Metal3", "Metal4", tail, bus[bit])
            x = end + 1.0
        sheet.box("GatPoly", DAC_X0, y + 0.6, end - 0.34, y + 0.9)
    sheet.wire("Metal1", DAC_X0 - 0.45, DAC_CASCODE_ROWS[0][0] + 0.75,
             DAC_X0 - 0.45, DAC_CASCODE_ROWS[-1][0] + 0.75, 0.26)
    vbnc_y = DAC_CASCODE_ROWS[1][0] + 0.75
    dac_stack(sheet, "Metal1", "Metal2", DAC_X0 - 0.45, vbnc_y)
    sheet.wire("Metal2", DAC_X0 - 0.45, vbnc_y, -1.0, vbnc_y, 0.3)
    sheet.port("VBNC", "Metal2", -1.0, vbnc_y - 0.15, -0.5, vbnc_y + 0.15)

    # switches under their cascodes, each drain on one Metal3 drop
    y = DAC_SWITCH_Y
    low, high = DAC_INVERTER_Y, DAC_INVERTER_Y + 2.5
    cursor = DAC_X0 + 2.0
    for bit in DAC_SWITCH_ORDER:
        cx, cy, ng = cascodes[bit]
        x = cursor if bit in "5m" else max(cursor, cx + DAC_CASCODE_PITCH)
        drop = x + 0.15
        dac_stack(sheet, "Metal2", "Metal3", drop, cy - 0.8)
        sheet.wire("Metal3", drop, cy - 0.8, drop, y + 1.5, 0.3)
        dac_stack(sheet, "Metal2", "Metal3", drop, y + 1.5)
        end = dac_fingers(sheet, x, y, ng, 0.5, False)
        gates = [x - 0.45]
        sheet.wire("Metal2", x + 1.03, y - 0.8, x + 1.03, DAC_LINES["VS" if bit == "m" else "VR"], 0.3)
        dac_stack(sheet, "Metal2", "Metal4", x + 1.03, DAC_LINES["VS" if bit == "m" else "VR"])
        if bit != "m":
            dump = end + 2.0
            end = dac_fingers(sheet, dump, y, ng, 0.5, False)
            sheet.wire("Metal2", x + 0.15, y + 1.5, dump + 0.15, y + 1.5, 0.3)
            sheet.wire("Metal2", dump + 1.03, y - 0.8, dump + 1.03, DAC_LINES["VDD"], 0.3)
            dac_stack(sheet, "Metal2", "Metal4", dump + 1.03, DAC_LINES["VDD"])
            gates.append(dump - 0.45)
        for gate in gates:
            dac_stack(sheet, "GatPoly", "Metal3", gate, y + 0.75)
        cursor = end + 2.0
        if bit == "m":
            sheet.wire("Metal3", gates[0], y + 0.75, gates[0], DAC_LINES["VDD"], 0.3)
            dac_stack(sheet, "Metal3", "Metal4", gates[0], DAC_LINES["VDD"])
            continue

        # pin inverter under the switch, input on the Tk drop, output over to the dump gate
        xi = gates[0] - 0.55
        sheet.device("nmos", xi, low, w="0.5u", l="0.5u", ng=1)
        sheet.device("pmos", xi, high, w="1u", l="0.5u", ng=1)
        sheet.box("GatPoly", xi + 0.34, low + 0.5, xi + 0.84, high)
        dac_stack(sheet, "GatPoly", "Metal3", gates[0], low + 1.4)
        sheet.box("Metal1", xi + 0.95, low, xi + 1.11, high + 1.0)
        sheet.box("Metal1", xi + 0.07, 0.5, xi + 0.23, low + 0.1)
        sheet.box("Metal1", xi + 0.07, high + 0.9, xi + 0.23, high + 2.1)
        sheet.via("Metal1", "Metal2", xi + 1.03, high - 0.4, 1, 1)
        sheet.wire("Metal2", xi + 1.03, high - 0.4, gates[1], high - 0.4, 0.3)
        dac_stack(sheet, "Metal2", "Metal3", gates[1], high - 0.4)
        sheet.wire("Metal3", gates[1], y + 0.75, gates[1], high - 0.4, 0.3)
        sheet.wire("Metal3", gates[0], y + 0.75, gates[0], -1.0, 0.3)
        sheet.port(f"T{bit}", "Metal3", gates[0] - 0.15, -1.0, gates[0] + 0.15, -0.5)

    # inverter well and its tap, 1 um wide for NBL.a
    well_end = DAC_X0 + 186.0
    sheet.box("NWell", DAC_X0 + 1.0, high - 0.6, well_end, high + 3.4)
    sheet.device("ntap1", DAC_X0 + 1.5, high + 1.9, w=f"{well_end - DAC_X0 - 2.0:.2f}u", l="1u")
    dac_stack(sheet, "Metal1", "Metal3", DAC_X0 + 2.0, high + 2.4)
    sheet.wire("Metal3", DAC_X0 + 2.0, high + 2.4, DAC_X0 + 2.0, DAC_LINES["VDD"], 0.3)
    dac_stack(sheet, "Metal3", "Metal4", DAC_X0 + 2.0, DAC_LINES["VDD"])

    # supply and output lines, ports on the right edge
    for name, y in DAC_LINES.items():
        sheet.wire("Metal4", 1.5, y, DAC_WIDTH + 1.0, y, 0.4)
        sheet.port(name, "Metal4", DAC_WIDTH + 0.5, y - 0.2, DAC_WIDTH + 1.0, y + 0.2)
    sheet.port("VSS", "Metal1", DAC_WIDTH - 3.0, 0.09, DAC_WIDTH - 1.0, 0.69)
    sheet.port("VBN", "Metal2", spines[0] - 0.15, top + 1.1, spines[0] + 0.15, top + 1.6)


CELLS = {"scord_term": draw_term, "scord_det": draw_det, "scord_dac": draw_dac}


def draw(name):
    sheet = Sheet(name)
    CELLS[name](sheet)
    return sheet


def main(folder, names):
    for name in names or CELLS:
        if name not in CELLS:
            raise SystemExit(f"no drawing for {name}")
        draw(name).write(os.path.join(folder, f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
