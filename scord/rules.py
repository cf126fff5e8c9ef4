import math
import re
import sys
from pathlib import Path

import klayout.db as db

from scord.errors import MeasurementError

MEASURED = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0), "IND": (27, 0),
}
PASSED_OVER = {
    "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "PWell": (46, 0), "NBuLay": (32, 0),
    "ThickGateOx": (44, 0), "Substrate": (40, 0), "SalBlock": (28, 0), "PolyRes": (128, 0),
    "EXTBlock": (111, 0), "HeatTrans": (51, 0), "HeatRes": (52, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TEXT": (63, 0), "prBoundary": (189, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

# LU.b: every part of N+ Activ outside NWell and PWell block within this of a pSD tie
LU_B = 20.0

# name, layers, width above, run above, least space
WIDE_LINES = (
    ("m1_wide_space_um", ("Metal1",), 0.3, 1.0, 0.22),
    ("mx_wide_space_um", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    ("mx_very_wide_space_um", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    ("tm2_wide_space_um", ("TopMetal2",), 5.0, 50.0, 5.0),
)

# A neighbour is searched for out to twice the rule, so a figure well above the rule still
# shows how close the nearest line came.
SEARCH = 2.0

# Ties are grown by a polygon inscribed in the circle, so a covered point is truly within
# reach and the distance found is never short.
CIRCLE_POINTS = 128


def known_layers():
    known = set(MEASURED.values()) | set(PASSED_OVER.values())
    layers = {layer for layer, _ in known}
    return known | {(layer, purpose) for layer in layers for purpose in (PIN_PURPOSE, TEXT_PURPOSE)}


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasurementError(f"{path}: {len(tops)} top cells, where one is expected")
    top = tops[0]

    known = known_layers()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and not top.begin_shapes_rec(index).at_end():
            raise MeasurementError(f"{path}: layer {info.layer}/{info.datatype} is drawn, "
                                   "and the rules script can't read it")

    regions = {}
    for name, (layer, purpose) in MEASURED.items():
        index = layout.find_layer(layer, purpose)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return top.name, layout.dbu, regions


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    step = 2 * math.pi / CIRCLE_POINTS
    circle = db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                         for k in range(CIRCLE_POINTS)])
    return region.minkowski_sum(circle)


def latchup(regions, dbu):
    """LU.b distance in um (None without a tie), the N+ areas beyond LU_B, and notes."""
    wells = regions["NWell"] + regions["PWell.block"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - wells
    ties = (regions["Activ"] & regions["pSD"]) - wells
    if nplus.is_empty():
        return 0.0, 0, ["no N+ area outside NWell, so LU.b has nothing to measure"]
    if ties.is_empty():
        return None, nplus.count(), [f"no substrate tie, so all {nplus.count()} N+ areas break LU.b"]

    places = nplus.interacting(nplus - grown(ties, round(LU_B / dbu))).count()

    # bisection in database units: N+ is left over at low and covered at high
    extent = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    if not (nplus - grown(ties, high)).is_empty():
        raise MeasurementError("LU.b: ties grown across the whole cell still leave N+ uncovered")
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, places, []


def beside_wide(metal, wide_from, width, run, reach):
    """Edge pairs between the edges of wide parts and any metal edge facing them, closer than reach."""
    # Check edges, not regions. A region separation check against the wide part is shielded by
    # the wide part itself where two wide lines face each other, and misses that space.
    half = width // 2
    wide = wide_from.sized(-half).sized(half)
    wide_edges = wide.edges() & metal.edges()
    # the check keeps runs at or above min_projection, so one unit more makes it "above"
    return wide_edges.separation_check(metal.edges(), reach, False, db.Edges.Euclidian, None, run + 1, None)


def wide_spacing(regions, dbu):
    """{figure: least space in um} over every class with a neighbour, the places under the rule, and notes."""
    figures, places, notes = {}, 0, []
    for name, layers, width, run, space in WIDE_LINES:
        least = None
        for layer in layers:
            metal = regions[layer]
            wide_from = metal - regions["IND"] if layer == "TopMetal2" else metal
            pairs = beside_wide(metal, wide_from, round(width / dbu), round(run / dbu), round(SEARCH * space / dbu))
            markers = db.Region()
            for pair in pairs.each():
                distance = pair.distance()
                least = distance if least is None else min(least, distance)
                if distance < round(space / dbu):
                    markers.insert(pair.polygon(0))
            places += markers.merged().count()
        if least is None:
            notes.append(f"{name}: no line wider than {width:g} um with a neighbour "
                         f"within {SEARCH * space:g} um over a run above {run:g} um")
        else:
            figures[name] = least * dbu
    return figures, places, notes


def subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"))}


def measure(gds, netlist=None):
    """Figures {name: value} and notes of one cell."""
    top, dbu, regions = read_cell(gds)
    if netlist is not None and top.lower() not in subcircuits(netlist):
        raise MeasurementError(f"{netlist} has no subcircuit {top}, so it is not the netlist of {gds}")

    figures = {}
    distance, lub_places, notes = latchup(regions, dbu)
    if distance is not None:
        figures["lub_distance_um"] = distance
    figures["lub_places"] = lub_places

    spaces, space_places, space_notes = wide_spacing(regions, dbu)
    figures |= spaces
    figures["wide_space_places"] = space_places
    figures["rule_places"] = lub_places + space_places
    return figures, notes + space_notes


def main(argv):
    if len(argv) == 3 and argv[1] == "--netlist":
        gds, netlist = argv[0], argv[2]
    elif len(argv) == 1 and not argv[0].startswith("-"):
        gds, netlist = argv[0], None
    else:
        sys.exit("usage: python3 -m scord.rules GDS [--netlist SPICE]")
    try:
        figures, notes = measure(gds, netlist)
    except MeasurementError as error:
        sys.exit(f"rules: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if name.endswith("places") else f"{name} = {value:.3f}")
    for note in notes:
        print(f"note: {note}")


if __name__ == "__main__":
    main(sys.argv[1:])
