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
TERM_STACK_COLUMNS = 3
TERM_TAP_GAP = 1.0
TERM_TAP_W = 0.78
TERM_VP_W = 1.0
TERM_PORT = 10.0

# gate lines rise to the top edge, where the detector takes each one straight on
TERM_LINE_X = {"GP": -3.95, "GRP": -2.0, "GRN": 2.0, "GN": 3.95}
TERM_LINE_W = {"GP": 0.9, "GRP": 0.7, "GRN": 0.7, "GN": 0.9}
TERM_PIN_H = 1.0
TERM_PIN_TAB = 3.6
TERM_PIN_VIAS = {"GP": (8, 2), "GRP": (8, 1), "GRN": (8, 1), "GN": (8, 2)}
TERM_STRAP_X = 2.95
TERM_STRAP_W = 0.3
TERM_SHIELD_W = 0.6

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


def term_row(sheet, base):
    for side in (-1, 1):
        centre, foot = term_half(sheet, side, base)
    sheet.via("Metal1", "Metal3", 0, centre, TERM_STACK_ROWS, 2)

    # ptap1 strips above and below the resistors
    span = 2 * (TERM_GAP - 0.6)
    below = foot - 0.2 - TERM_TAP_GAP - TERM_TAP_W
    above = foot + TERM_RES_W + 0.2 + TERM_TAP_GAP
    for y in (below, above):
        sheet.device("ptap1", -span / 2, y, w=f"{span:.2f}u", l=f"{TERM_TAP_W}u")
    return centre, below, above


def draw_term(sheet):
    replica = term_row(sheet, 0)
    pair = term_row(sheet, TERM_ROW_PITCH)
    top = TERM_ROW_PITCH + TERM_BLOCK + TERM_GATE_PLATE[1]

    # the replica's top plates down to the lower strip
    layer, overhang = TERM_TOP_PLATE
    tap_y = replica[1] + TERM_TAP_W / 2
    for side in (-1, 1):
        x = side * (TERM_GAP - 1.5)
        sheet.via("Metal1", layer, x, tap_y, 2, 3)
        sheet.box(layer, side * (TERM_GAP - overhang), tap_y - 0.82, x, tap_y + 0.82)

    # Every gate line leaves from the top corner of its couplers' bottom plate
    # on a Metal5 tab, so the pair's RF gate current crosses no long line and
    # the replica's lines start above their own row.
    layer, overhang = TERM_GATE_PLATE
    replica_top = TERM_BLOCK + overhang
    for name, x in TERM_LINE_X.items():
        half = TERM_LINE_W[name] / 2
        side = 1 if x > 0 else -1
        rows, columns = TERM_PIN_VIAS[name]
        plate_top = top if name in ("GP", "GN") else replica_top
        foot = plate_top - TERM_PIN_TAB
        sheet.box(layer, x - side * half, foot, side * (TERM_GAP + 0.6), plate_top)
        sheet.via("Metal2", layer, x, (foot + plate_top) / 2, rows, columns)
        sheet.box("Metal2", x - half, foot, x + half, top)
        sheet.port(name, "Metal2", x - half, top - TERM_PIN_H, x + half, top)

    # vss straps between the pair's and the replica's lines, and a Metal5 shield
    # where the two rows' gate plates face each other
    shield = (replica[0] + pair[0]) / 2
    for x in (-TERM_STRAP_X, TERM_STRAP_X):
        sheet.box("Metal2", x - TERM_STRAP_W / 2, replica[1], x + TERM_STRAP_W / 2, top)
        for y in (replica[1], replica[2], pair[1], pair[2]):
            sheet.via("Metal1", "Metal2", x, y + TERM_TAP_W / 2, 1, 1)
        sheet.via("Metal2", "Metal5", x, shield, 1, 2)
        # pads for the minimum-area rules
        for layer in ("Metal3", "Metal4"):
            sheet.box(layer, x - 0.4, shield - 0.15, x + 0.4, shield + 0.15)
    outer = TERM_GAP + TERM_CAP + TERM_GATE_PLATE[1]
    sheet.box("Metal5", -outer, shield - TERM_SHIELD_W / 2, outer, shield + TERM_SHIELD_W / 2)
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


# left column of rfnmos units from the bottom, A to D are M1 to M4 and '-' a
# dummy. The right column mirrors it with pair and replica swapped, so both
# share every row and both columns. M1 and M3 centre half a row below the
# middle and M2 and M4 half a row above, so a vertical gradient moves the pair
# and the replica alike.
DET_COLUMN = "-ADCB-"
DET_SWAP = {"A": "C", "B": "D", "C": "A", "D": "B", "-": "-"}
DET_GATES = {"A": "GP", "B": "GN", "C": "GRP", "D": "GRN"}
DET_DRAINS = {"A": "VS", "B": "VS", "C": "VR", "D": "VR"}

# two fingers of 27.5 um a device, one a unit; rows share their guard rings.
# Every finger is its own nqs device in simulation, and the rf benches' cpu time
# grows with their count.
DET_FINGER_W = 27.5
DET_UNIT = {"w": f"{DET_FINGER_W}u", "ws": f"{DET_FINGER_W}u", "l": "0.5u", "ng": 1}
DET_UNIT_W = DET_FINGER_W + 2.28
DET_ROW_PITCH = 3.30
DET_CHANNEL = 5.0
DET_ARRAY_Y = 5.0

# inside a unit, from its outer corner: strips, ring band, gate ring corner
DET_STRIP_Y = {"S": 1.40, "D": 2.28}
DET_STRIP_END = 1.5
DET_BAND_Y = 0.19
DET_RING_X = 0.19
DET_GATE_VIA = (DET_UNIT_W - 1.06, 0.86, 2.82)
DET_GATE_VIA_SHIFT = 0.45

# Each source strip is strapped on Metal3 along its finger and leaves on a
# wide Metal2 exit through 3 x 3 Via2, because the extracted netlist carries no
# wire resistance and a source return degenerates the pair unseen. The return
# is about 2.2 ohm a finger at typical sheet and via resistance.
DET_EXIT_Y = (0.60, 1.93)
DET_EXIT_VIAS = (3, 3)
DET_SOURCE_STRAP_X = (1.3, 26.8)
DET_SOURCE_STRAP_W = 0.5
DET_SOURCE_VIA_PITCH = 0.5

# gate trunks in the channel, under their pins on the bottom edge
DET_TRUNK_X = {"GP": -3.95, "GRP": -2.0, "GRN": 2.0, "GN": 3.95}
DET_TRUNK_W = 0.8
DET_PIN_W = 1.0
DET_STUB_W = 0.4

# outer lines beside each column, distance from the unit's outer edge
DET_LINE_DX = {"VS": 1.2, "VR": 2.4, "VSS": 3.9}
DET_LINE_W = {"VS": 0.6, "VR": 0.6, "VSS": 1.4}
DET_STRAP_W = 1.2
DET_HALF = max(25.2, DET_CHANNEL + DET_UNIT_W + DET_LINE_DX["VSS"] + DET_LINE_W["VSS"] / 2 + 0.5)

DET_CAP = 22.0
DET_CAP_GAP = 5.2
DET_CAP_TAB_X = 6.0
DET_CAP_TIE_X = 20.0
DET_RISER_X = 1.0
DET_RISER_W = 0.6

# loads at a 3 um pitch, a dummy at each end
DET_RES_ORDER = "- VS VR VR VS -"
DET_RES_PITCH = 3.0
DET_RES_W = 2.0
DET_RES_L = 17.0
DET_RES_LINE_W = 0.5
DET_VDD_W = 1.5


def det_unit(sheet, side, y0, name):
    """One rfnmos unit, outer corner at x = side * (channel + unit width), y0."""
    outer = side * (DET_CHANNEL + DET_UNIT_W)

    def at(u):
        return outer - side * u

    sheet.device("rfnmos", outer, y0, 0 if side < 0 else 180, side > 0, **DET_UNIT)

    # drain strip out to its line
    drains = "VSS" if name == "-" else DET_DRAINS[name]
    y = y0 + DET_STRIP_Y["D"]
    line = at(-DET_LINE_DX[drains])
    sheet.box("Metal2", at(DET_STRIP_END), y - 0.1, line, y + 0.1)
    sheet.via("Metal2", "Metal3", line, y, 1, 2)

    # source strip strapped on Metal3, then out wide to the source line
    y = y0 + DET_STRIP_Y["S"]
    first, last = DET_SOURCE_STRAP_X
    half = DET_SOURCE_STRAP_W / 2
    sheet.box("Metal3", at(first), y - half, at(last), y + half)
    u = first + 0.3
    while u < last - 0.2:
        sheet.box("Via2", at(u) - 0.095, y - 0.095, at(u) + 0.095, y + 0.095)
        u += DET_SOURCE_VIA_PITCH
    line = at(-DET_LINE_DX["VSS"])
    low, high = (y0 + edge for edge in DET_EXIT_Y)
    sheet.box("Metal2", at(DET_STRIP_END), low, at(-DET_LINE_DX["VSS"] - 0.6), high)
    sheet.via("Metal2", "Metal3", line, (low + high) / 2, *DET_EXIT_VIAS)

    if name == "-":
        # dummy gate ring onto the guard ring
        sheet.box("Metal1", at(0.03), y0 + 1.64, at(1.01), y0 + 2.04)
        return None

    # gate ring up to a stub on Metal3 along the ring's band, over to its
    # trunk; four vias a level, since the vias dominate the gate resistance
    u, low, high = DET_GATE_VIA
    x, y = at(u - DET_GATE_VIA_SHIFT), y0 + (low if side < 0 else high)
    trunk = DET_TRUNK_X[DET_GATES[name]]
    sheet.via("Metal1", "Metal3", x, y, 1, 4)
    sheet.box("Metal2", x - 0.75, y - 0.145, x + 0.75, y + 0.145)
    sheet.wire("Metal3", x, y, trunk, y, DET_STUB_W)
    sheet.via("Metal2", "Metal3", trunk, y, 2, 2)
    return DET_GATES[name], y


def draw_det(sheet):
    rows = len(DET_COLUMN)
    top = DET_ARRAY_Y + (rows - 1) * DET_ROW_PITCH + 3.68
    bands = [DET_ARRAY_Y + row * DET_ROW_PITCH + DET_BAND_Y for row in range(rows + 1)]
    lines = {net: DET_CHANNEL + DET_UNIT_W + dx for net, dx in DET_LINE_DX.items()}

    # two mirrored columns of units
    reach = {net: 0.0 for net in DET_TRUNK_X}
    for row, left in enumerate(DET_COLUMN):
        y0 = DET_ARRAY_Y + row * DET_ROW_PITCH
        for side, name in ((-1, left), (1, DET_SWAP[left])):
            stub = det_unit(sheet, side, y0, name)
            if stub:
                reach[stub[0]] = max(reach[stub[0]], stub[1])

    # guard rings tied to the source lines at every band
    for side in (-1, 1):
        for y in bands:
            sheet.wire("Metal1", side * (DET_CHANNEL + DET_UNIT_W - DET_RING_X), y, side * lines["VSS"], y, 0.32)
            sheet.via("Metal1", "Metal3", side * lines["VSS"], y, 1, 1)
            sheet.box("Metal2", side * lines["VSS"] - 0.3, y - 0.145, side * lines["VSS"] + 0.3, y + 0.145)

    # source lines, strapped below and above the array
    bottom_strap, top_strap = 2.4, top + 1.6
    for side in (-1, 1):
        x = side * lines["VSS"]
        sheet.wire("Metal3", x, bottom_strap, x, top_strap, DET_LINE_W["VSS"])
        for y in (bottom_strap, top_strap):
            sheet.via("Metal3", "Metal4", x, y, 3, 3)
    # fed at both ends of both straps, so the two columns see the same drop
    for y in (bottom_strap, top_strap):
        sheet.wire("Metal4", -DET_HALF, y, DET_HALF, y, DET_STRAP_W)
        for edge in (-DET_HALF, DET_HALF - 1.0):
            sheet.port("VSS", "Metal4", edge, y - DET_STRAP_W / 2, edge + 1.0, y + DET_STRAP_W / 2)

    # gate trunks from the bottom edge, pins there
    for net, x in DET_TRUNK_X.items():
        sheet.wire("Metal2", x, 0.5, x, reach[net], DET_TRUNK_W)
        sheet.port(net, "Metal2", x - DET_PIN_W / 2, 0, x + DET_PIN_W / 2, 1.0)

    # drain lines, joined across above the top strap, ports at the edges
    joins = {"VS": top + 3.2, "VR": top + 4.6}
    first_drain = DET_ARRAY_Y + DET_ROW_PITCH + DET_STRIP_Y["D"]
    for net, y in joins.items():
        for side in (-1, 1):
            x = side * lines[net]
            sheet.wire("Metal3", x, first_drain, x, y, DET_LINE_W[net])
            sheet.via("Metal3", "Metal4", x, y, 2, 2)
        toward = -1 if net == "VS" else 1
        sheet.wire("Metal4", toward * DET_HALF, y, -toward * lines[net], y, 0.8)
        edge = toward * DET_HALF
        sheet.port(net, "Metal4", min(edge, edge - toward), y - 0.4, max(edge, edge - toward), y + 0.4)

    # filter caps, top plate down to its join, bottom plate to the top strap
    cap_y = top + 7.0
    for net, toward in (("VS", -1), ("VR", 1)):
        inner = toward * DET_CAP_GAP / 2
        sheet.device("cmim", min(inner, inner + toward * DET_CAP), cap_y, w=f"{DET_CAP}u", l=f"{DET_CAP}u")
        tab = toward * DET_CAP_TAB_X
        sheet.via("Metal4", "TopMetal1", tab, joins[net], 1, 1)
        sheet.box("TopMetal1", tab - 0.82, joins[net] - 0.82, tab + 0.82, cap_y + 1.0)
        tie = toward * DET_CAP_TIE_X
        sheet.via("Metal4", "Metal5", tie, top_strap, 2, 2)
        sheet.box("Metal5", tie - 0.5, top_strap - 0.3, tie + 0.5, cap_y)

    # risers between the caps up to the load lines
    res_y = cap_y + DET_CAP + 0.6 + 4.0
    load_lines = {"VS": res_y - 2.6, "VR": res_y - 1.5}
    for net, toward in (("VS", -1), ("VR", 1)):
        x = toward * DET_RISER_X
        sheet.wire("Metal3", x, joins[net], x, load_lines[net], DET_RISER_W)
        sheet.via("Metal3", "Metal4", x, joins[net], 2, 2)
        sheet.via("Metal2", "Metal3", x, load_lines[net], 1, 2)

    # loads, each head down to its line; dummies shorted over their bodies
    order = DET_RES_ORDER.split()
    first = -(DET_RES_PITCH * (len(order) - 1) + DET_RES_W) / 2
    spread = {"VS": 0.0, "VR": 0.0}
    for index, net in enumerate(order):
        x = first + DET_RES_PITCH * index
        middle = x + DET_RES_W / 2
        sheet.device("rppd", x, res_y, w=f"{DET_RES_W}u", l=f"{DET_RES_L}u")
        if net == "-":
            for y in (res_y - 0.28, res_y + DET_RES_L + 0.28):
                sheet.via("Metal1", "Metal2", middle, y, 1, 3)
            sheet.wire("Metal2", middle, res_y - 0.28, middle, res_y + DET_RES_L + 0.28, 0.5)
            continue
        y = load_lines[net]
        sheet.box("Metal1", middle - 0.25, y - 0.25, middle + 0.25, res_y - 0.13)
        sheet.via("Metal1", "Metal2", middle, y, 1, 2)
        spread[net] = max(spread[net], abs(middle))
    for net, y in load_lines.items():
        sheet.wire("Metal2", -spread[net], y, spread[net], y, DET_RES_LINE_W)

    # supply bar over the top heads, port along its whole length
    head = res_y + DET_RES_L + 0.13
    span = DET_RES_PITCH * (len(order) - 1) + DET_RES_W
    sheet.box("Metal1", first, head, first + span, head + 0.8)
    for index, net in enumerate(order):
        if net != "-":
            sheet.via("Metal1", "Metal2", first + DET_RES_PITCH * index + DET_RES_W / 2, head + 0.4, 1, 3)
    sheet.box("Metal2", first, head, first + span, head + DET_VDD_W)
    sheet.port("VDD", "Metal2", first, head, first + span, head + DET_VDD_W)


# sink units by bit, top row first (m is the fixed path to VS, d the gate
# diode, . a dummy)
DAC_UNITS = [
    "d5m45m54m5d",
    "m35m4m4m53m",
    "5m45m2m54m5",
    "45m35153m54",
    "m52m505m25m",
    "45m35153m54",
    "5m45m2m54m5",
    "m35m4m4m53m",
    "d5m45m54m5d",
]
DAC_TAILS = "012345m"

DAC_TILE = (12.4, 4.0)
DAC_FINGER_W = 2.0
DAC_CASCODE_PITCH = 5.5 + 0.38
DAC_TRACK = 0.9
DAC_BUS_PITCH = 0.8
DAC_X0 = 3.0
DAC_WIDTH = 193.0
DAC_RING = 0.78

# cascode rows from the bottom, and the switch row from the left
DAC_CASCODE_ROWS = [(16.5, "04321"), (21.3, "5"), (26.1, "m")]
DAC_SWITCH_ORDER = "0453m21"
DAC_SWITCH_Y = 12.5
DAC_LINES = {"VR": 10.4, "VS": 9.6, "VDD": 8.8}
DAC_INVERTER_Y = 2.0
DAC_SEPARATOR_Y = 30.0
DAC_ARRAY_Y = 31.5

# gate generator over the array: devices from the left, and their foot above the array's ring
DAC_GENERATOR_X = {"xcd": 3.0, "xmr": 18.0, "xmrc": 23.0, "xpr": 30.0, "xps": 37.0, "xpc": 44.0}
DAC_GENERATOR_FOOT = 2.2
DAC_GENERATOR_HEIGHT = 9.0
DAC_VBC_X = DAC_X0 - 0.45
DAC_VDD_X = 1.9


def dac_stack(sheet, bottom, top, x, y):
    # pads on the metals passed through, for the minimum-area rules
    metals = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    sheet.via(bottom, top, x, y, 1, 1)
    for layer in metals[metals.index(bottom) + 1:metals.index(top)]:
        sheet.box(layer, x - 0.17, y - 0.22, x + 0.17, y + 0.22)


def dac_length(ng, l):
    return ng * (l + 0.38) + 0.3


def dac_top(width):
    """Height of the even strips' M2 bar over the foot of a row of fingers."""
    return width + 1.0


def dac_fingers(sheet, x, y, ng, l, contact=True, width=0.5):
    """Fingers with even strips up to an M2 bar at y + dac_top(width) and odd strips down to y - 0.8."""
    pitch = l + 0.38
    top = y + dac_top(width)
    sheet.device("nmos", x, y, w=f"{ng * width:g}u", l=f"{l}u", ng=ng)
    for strip in range(ng + 1):
        sx = x + 0.15 + strip * pitch
        end = top if strip % 2 == 0 else y - 0.8
        sheet.wire("Metal1", sx, y + 0.25, sx, end, 0.16)
        sheet.via("Metal1", "Metal2", sx, end, 1, 1)
    last_even, last_odd = ng - ng % 2, ng - 1 + ng % 2
    sheet.wire("Metal2", x - 0.05, top, x + 0.35 + last_even * pitch, top, 0.3)
    sheet.wire("Metal2", x - 0.05 + pitch, y - 0.8, x + 0.35 + last_odd * pitch, y - 0.8, 0.3)

    # gate fingers joined by a poly bar, contact at the left end
    sheet.box("GatPoly", x - 0.6, y + width + 0.1, x + dac_length(ng, l) - 0.34, y + width + 0.4)
    if contact:
        sheet.via("GatPoly", "Metal1", x - 0.45, y + width + 0.25, 1, 1)
    return x + dac_length(ng, l)


def dac_unit(sheet, x, y, track=None, line=None, diode=False):
    """One sink unit in its tile, from the VSS rail at y to the gate rail at y + 3.55."""
    gate = y + 0.95 + DAC_FINGER_W
    sheet.device("nmos", x, y + 0.7, w=f"{DAC_FINGER_W:g}u", l="11u", ng=1)
    sheet.box("Metal1", x + 0.07, y + 0.2, x + 0.23, y + 0.8)
    sheet.via("GatPoly", "Metal1", x + 0.6, gate, 1, 1)
    if track is None and not diode:
        sheet.box("Metal1", x + 11.45, y + 0.2, x + 11.61, y + 0.8)
        sheet.box("Metal1", x + 0.07, gate - 0.4, x + 0.73, gate + 0.08)
        return
    sheet.box("Metal1", x + 0.47, gate - 0.08, x + 0.73, y + 3.5)
    if diode:
        sheet.box("Metal1", x + 11.45, y + 2.6, x + 11.61, y + 3.5)
        return
    sheet.box("Metal1", x + track - 0.15, y + 0.8, x + 11.61, y + 1.1)
    sheet.via("Metal1", "Metal2", x + track, y + 0.95, 1, 1)
    low, high = sorted((y + 0.95, line))
    sheet.box("Metal2", x + track - 0.15, low - 0.25, x + track + 0.15, high + 0.25)
    sheet.via("Metal2", "Metal3", x + track, line, 1, 1)


def dac_ptap(sheet, x1, y1, x2, y2):
    sheet.device("ptap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")


def dac_strip(sheet, x, y, end, via=None):
    """A source or drain strip run on in Metal1 from the device to end, with a via stack there."""
    sheet.wire("Metal1", x, y, x, end, 0.16)
    if via:
        dac_stack(sheet, "Metal1", via, x, end)


def dac_generator(sheet, base):
    """The sinks' diode current and the cascodes' gate, from a copy of the bias unit."""
    y = base + DAC_GENERATOR_FOOT
    x = DAC_GENERATOR_X
    sizes = {"xcd": ("nmos", 0.5, 9.2, 1), "xmr": ("nmos", 0.45, 2.0, 1), "xmrc": ("nmos", 0.9, 1.0, 1),
             "xpr": ("pmos", 8.0, 2.0, 2), "xps": ("pmos", 8.0, 2.0, 2), "xpc": ("pmos", 4.0, 2.0, 1)}
    strips = {}
    for name, (pcell, w, l, ng) in sizes.items():
        sheet.device(pcell, x[name], y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        strips[name] = [x[name] + 0.15 + k * (l + 0.38) for k in range(ng + 1)]
    ring = base - DAC_RING / 2
    low, lower = y - 0.8, y - 1.6

    # xcd, a diode onto the vbc line, which runs down to the cascodes on Metal5
    sheet.via("GatPoly", "Metal1", x["xcd"] + 0.6, y + 0.75, 1, 1)
    sheet.box("Metal1", DAC_VBC_X - 0.13, y + 0.35, x["xcd"] + 0.73, y + 0.83)
    sheet.wire("Metal1", DAC_VBC_X, lower, DAC_VBC_X, y + 0.6, 0.26)
    dac_stack(sheet, "Metal1", "Metal5", DAC_VBC_X, lower)
    dac_strip(sheet, strips["xcd"][1], y + 0.25, ring)

    # bias pins up through the top ring on Metal2
    ceiling = base + DAC_GENERATOR_HEIGHT + DAC_RING + 1.6
    for name, at, pin in (("xmr", y + 0.7, "VBN"), ("xmrc", y + 1.15, "VBNC")):
        column = x[name] + 0.6
        sheet.box("Metal1", column - 0.15, at - 0.17, column + 0.15, at + 0.17)
        sheet.via("Metal1", "Metal2", column, at, 1, 1)
        sheet.wire("Metal2", column, at, column, ceiling, 0.3)
        sheet.port(pin, "Metal2", column - 0.15, ceiling - 0.5, column + 0.15, ceiling)

    # xmr on VBN and xmrc on VBNC, joined at nr on Metal1
    sheet.via("GatPoly", "Metal1", x["xmr"] + 0.6, y + 0.7, 1, 1)
    sheet.via("GatPoly", "Metal1", x["xmrc"] + 0.6, y + 1.15, 1, 1)
    dac_strip(sheet, strips["xmr"][1], y + 0.2, ring)
    dac_strip(sheet, strips["xmr"][0], y + 0.2, y + 1.8)
    dac_strip(sheet, strips["xmrc"][0], y + 0.2, y + 1.8)
    sheet.wire("Metal1", strips["xmr"][0], y + 1.8, strips["xmrc"][0], y + 1.8, 0.26)
    dac_strip(sheet, strips["xmrc"][1], y + 0.2, low, "Metal2")

    # pmos mirror in one well, gates on one poly bar, sources on a Metal2 bar
    gate = x["xpr"] - 0.45
    sheet.box("GatPoly", x["xpr"] - 0.6, y + 4.1, strips["xpc"][1] - 0.19, y + 4.4)
    sheet.via("GatPoly", "Metal1", gate, y + 4.25, 1, 1)
    sheet.wire("Metal1", gate, low, gate, y + 4.25, 0.26)
    sheet.via("Metal1", "Metal2", gate, low, 1, 1)
    dac_strip(sheet, strips["xpr"][1], y + 0.2, low, "Metal2")
    sheet.wire("Metal2", strips["xmrc"][1], low, strips["xpr"][1], low, 0.3)
    dac_strip(sheet, strips["xps"][1], y + 0.2, low, "Metal3")
    dac_strip(sheet, strips["xpc"][1], y + 0.2, lower, "Metal4")
    sheet.wire("Metal4", DAC_VBC_X, lower, strips["xpc"][1], lower, 0.3)
    supply = y + 5.0
    tap = strips["xpc"][1] + 3.0
    for name in ("xpr", "xps", "xpc"):
        for strip in strips[name][::2]:
            dac_strip(sheet, strip, y + 3.8, supply, "Metal2")
    sheet.box("NWell", x["xpr"] - 0.8, y - 0.6, tap + 1.6, y + 4.9)
    sheet.device("ntap1", tap, y, w="1u", l="4u")
    dac_strip(sheet, tap + 0.5, y + 3.8, supply, "Metal2")
    sheet.wire("Metal2", strips["xpr"][0], supply, tap + 0.5, supply, 0.3)

    # VDD up from its line on Metal5
    dac_stack(sheet, "Metal2", "Metal5", strips["xpr"][0], supply)
    sheet.wire("Metal5", DAC_VDD_X, DAC_LINES["VDD"], DAC_VDD_X, supply, 0.3)
    sheet.wire("Metal5", DAC_VDD_X, supply, strips["xpr"][0], supply, 0.3)
    dac_stack(sheet, "Metal4", "Metal5", DAC_VDD_X, DAC_LINES["VDD"])

    return strips["xps"][1], low, lower


def draw_dac(sheet):
    tile_x, tile_y = DAC_TILE
    columns, rows = len(DAC_UNITS[0]) + 2, len(DAC_UNITS) + 2
    array_width = (columns - 1) * tile_x + 11.68
    ax = (DAC_WIDTH - array_width) / 2
    centre = DAC_ARRAY_Y + rows * tile_y / 2
    bus = {bit: centre + (index - 3) * DAC_BUS_PITCH for index, bit in enumerate(DAC_TAILS)}
    top = DAC_ARRAY_Y + rows * tile_y + 0.5
    roof = top + DAC_RING + DAC_GENERATOR_HEIGHT
    spines = (ax - 1.0, ax + array_width + 1.0)

    # guard ring, with strips between the array and the switches and under the generator
    dac_ptap(sheet, 0, 0, DAC_WIDTH, DAC_RING)
    dac_ptap(sheet, 0, top, DAC_WIDTH, top + DAC_RING)
    dac_ptap(sheet, 0, roof, DAC_WIDTH, roof + DAC_RING)
    for x in (0, DAC_WIDTH - DAC_RING):
        dac_ptap(sheet, x, DAC_RING, x + DAC_RING, top)
        dac_ptap(sheet, x, top + DAC_RING, x + DAC_RING, roof)
    dac_ptap(sheet, DAC_RING, DAC_SEPARATOR_Y, DAC_WIDTH - DAC_RING, DAC_SEPARATOR_Y + DAC_RING)
    middle = DAC_RING / 2
    for y in (middle, DAC_SEPARATOR_Y + middle, top + middle, roof + middle):
        sheet.wire("Metal1", middle, y, DAC_WIDTH - middle, y, 0.5)
    for x in (middle, DAC_WIDTH - middle):
        sheet.wire("Metal1", x, middle, x, roof + middle, 0.5)

    # gate generator, its vbs drain over to the left spine on Metal3
    drain, level, vbc_level = dac_generator(sheet, top + DAC_RING)
    dac_stack(sheet, "Metal2", "Metal3", spines[0], level)
    sheet.wire("Metal3", spines[0], level, drain, level, 0.3)

    # unit array inside a ring of dummies, row 0 of the table on top
    table = ["." * columns] + ["." + row + "." for row in DAC_UNITS] + ["." * columns]
    rail = tile_y - 0.45
    for row, units in enumerate(table):
        y = DAC_ARRAY_Y + (rows - 1 - row) * tile_y
        sheet.wire("Metal1", 0.3, y + 0.15, DAC_WIDTH - 0.3, y + 0.15, 0.3)
        dac_ptap(sheet, 1.5, y, DAC_WIDTH - 1.5, y + 0.3)
        sheet.wire("Metal1", spines[0] - 0.15, y + rail, spines[1] + 0.15, y + rail, 0.3)
        for spine in spines:
            sheet.via("Metal1", "Metal2", spine, y + rail, 1, 1)
        for column, bit in enumerate(units):
            x = ax + column * tile_x
            if bit in ".d":
                dac_unit(sheet, x, y, diode=bit == "d")
            else:
                sheet.finger(bit, x + 5.8, y + 0.95)
                dac_unit(sheet, x, y, 1.4 + (row - 1) * DAC_TRACK, bus[bit])
    sheet.wire("Metal2", spines[0], DAC_ARRAY_Y + rail, spines[0], level, 0.3)
    sheet.wire("Metal2", spines[1], DAC_ARRAY_Y + rail, spines[1], top, 0.3)
    for y in bus.values():
        sheet.wire("Metal3", 1.5, y, DAC_WIDTH - 1.5, y, 0.36)

    # cascodes with tails up to the bus on Metal4, gates on one poly bar a row
    cascodes = {}
    for y, bits in DAC_CASCODE_ROWS:
        x = DAC_X0
        for bit in bits:
            ng = 32 if bit == "m" else 2 ** int(bit)
            cascodes[bit] = (x, y, ng)
            end = dac_fingers(sheet, x, y, ng, DAC_CASCODE_PITCH - 0.38, x == DAC_X0, DAC_FINGER_W)
            # xc5 and xcm tap a few fingers in, clear of the tails rising from the rows below
            tail = x + 0.15 + {"5": 2, "m": 4}.get(bit, 0) * DAC_CASCODE_PITCH
            dac_stack(sheet, "Metal2", "Metal4", tail, y + dac_top(DAC_FINGER_W))
            sheet.wire("Metal4", tail, y + dac_top(DAC_FINGER_W), tail, bus[bit], 0.3)
            dac_stack(sheet, "Metal3", "Metal4", tail, bus[bit])
            x = end + 1.0
        sheet.box("GatPoly", DAC_X0, y + DAC_FINGER_W + 0.1, end - 0.34, y + DAC_FINGER_W + 0.4)
    contact = DAC_FINGER_W + 0.25
    sheet.wire("Metal1", DAC_VBC_X, DAC_CASCODE_ROWS[0][0] + contact,
             DAC_VBC_X, DAC_CASCODE_ROWS[-1][0] + contact, 0.26)
    vbc_y = DAC_CASCODE_ROWS[1][0] + 0.75
    dac_stack(sheet, "Metal1", "Metal5", DAC_VBC_X, vbc_y)
    sheet.wire("Metal5", DAC_VBC_X, vbc_y, DAC_VBC_X, vbc_level, 0.3)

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
