import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Sheet  # noqa: E402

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


def draw(sheet):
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


if __name__ == "__main__":
    sheet = Sheet("scord_dac")
    draw(sheet)
    sheet.write("build/gds/scord_dac.gds")
