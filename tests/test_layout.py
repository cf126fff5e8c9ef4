import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from layout import scord_core

db = scord_core.db

ROOT = Path(__file__).resolve().parent.parent

# Common centroid to the layout grid. A quadratic Vt gradient that reaches 1 mV
# at 30 um from the centre turns a 1 % difference of second moments of some
# hundreds of um^2 into a few uV, far under the pair's 0.74 mV random sigma.
CENTROID_UM = 0.01
MOMENT_SHARE = 0.01

# The loads share a centroid, but VS takes the outer pair of the row and VR the
# inner, so their second moments in x differ (20.58 against 2.58 um^2 from the
# drawn bodies).
# A quadratic sheet-resistance gradient reaching 1 % at 30 um from the centre
# shifts the loads by 1 % x that difference / (30 um)^2, and VS less VR by that
# times the 0.47 V across a load at tt. The shift must stay within a tenth of
# the 1.8 mV (3 sigma) that the loads' random mismatch adds to the balance row.
LOAD_GRADIENT = 0.01
LOAD_GRADIENT_REACH_UM = 30.0
LOAD_DROP_V = 0.47
LOAD_OFFSET_MV = 0.18

PAIR, REPLICA = ("GP", "GN"), ("GRP", "GRN")
GATE_NETS = PAIR + REPLICA

# layers that carry the gate and drain nets up to the port labels
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
POLY_RES = (128, 0)


def layer(layout, name, purpose=0):
    number, _ = scord_core.DRAWING[name]
    return layout.layer(number, purpose)


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def built(core, name, folder):
    """The cell drawn by a layout script, written as GDS and read back."""
    path = Path(folder) / f"{name}.gds"
    core.draw(name).write(str(path))
    return read_gds(path)


def pcell_name(cell):
    if cell.is_pcell_variant():
        return cell.pcell_declaration().name()
    return cell.basic_name()


def polygon_moments(polygon):
    """Area, first and second moments about the origin of a simple polygon, in um."""
    points = list(polygon.each_point_hull())
    area = sx = sy = sxx = syy = 0.0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross / 2
        sx += (first.x + second.x) * cross / 6
        sy += (first.y + second.y) * cross / 6
        sxx += (first.x ** 2 + first.x * second.x + second.x ** 2) * cross / 12
        syy += (first.y ** 2 + first.y * second.y + second.y ** 2) * cross / 12
    sign = 1 if area > 0 else -1
    return tuple(sign * value for value in (area, sx, sy, sxx, syy))


def area_moments(shapes, centre):
    """Centroid offset and mean squared distance, in x and in y, of a group of
    shapes (their polygon moments) about a centre."""
    if not shapes:
        raise ValueError("no shapes in the group")
    x0, y0 = centre
    area, sx, sy, sxx, syy = (sum(values) for values in zip(*shapes))
    return {
        "x": sx / area - x0,
        "y": sy / area - y0,
        "xx": (sxx - 2 * x0 * sx + x0 * x0 * area) / area,
        "yy": (syy - 2 * y0 * sy + y0 * y0 * area) / area,
    }


def centre_of(shapes):
    area, sx, sy, *_ = (sum(values) for values in zip(*shapes))
    return sx / area, sy / area


def test_area_moments_of_known_shapes():
    # unit squares at x = 0 and x = 2, and a 1 x 2 bar at x = 4
    square = db.DPolygon(db.DBox(-0.5, -0.5, 0.5, 0.5))
    shapes = [polygon_moments(square.moved(dx, 0)) for dx in (0, 2)]
    assert shapes[1][:3] == pytest.approx((1, 2, 0))
    group = area_moments(shapes, (1, 0))
    assert group["x"] == pytest.approx(0)
    assert group["xx"] == pytest.approx(1 + 1 / 12)
    assert group["yy"] == pytest.approx(1 / 12)
    bar = polygon_moments(db.DPolygon(db.DBox(3.5, -1, 4.5, 1)))
    assert bar[0] == pytest.approx(2)
    assert area_moments([bar], (4, 0))["yy"] == pytest.approx(1 / 3)
    with pytest.raises(ValueError):
        area_moments([], (0, 0))


def extract(layout):
    """Flat net extraction of the top cell with the kit's conductors from
    poly to Metal5; port texts name the nets."""
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    poly = l2n.make_layer(layer(layout, "GatPoly"), "poly")
    activ = l2n.make_layer(layer(layout, "Activ"), "activ")
    psd = l2n.make_layer(layer(layout, "pSD"), "psd")
    contact = l2n.make_layer(layer(layout, "Cont"), "contact")
    gate = (poly & activ) - psd
    diffusion = activ - poly - psd
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")

    metals = [l2n.make_layer(layer(layout, name), name) for name in METALS]
    vias = [l2n.make_layer(layer(layout, name), name) for name in VIAS]
    texts = [l2n.make_text_layer(layer(layout, name, scord_core.TEXT_PURPOSE), f"{name}.text")
             for name in METALS]

    for region in (poly, gate, diffusion, contact, *metals, *vias):
        l2n.connect(region)
    l2n.connect(gate, poly)
    for region in (poly, diffusion):
        l2n.connect(region, contact)
    l2n.connect(contact, metals[0])
    for below, via, above in zip(metals, vias, metals[1:]):
        l2n.connect(below, via)
        l2n.connect(via, above)
    for metal, text in zip(metals, texts):
        l2n.connect(metal, text)
    l2n.extract_netlist()
    return l2n, {"poly": poly, "gate": gate, "diffusion": diffusion}


def nets_by_name(l2n):
    circuit = next(l2n.netlist().each_circuit_top_down())
    return {net.expanded_name(): net for net in circuit.each_net()}


def transistor_gates(layout):
    """Each transistor PCell placed in the top cell, with its own gate area in
    the top's frame."""
    top = layout.top_cell()
    gatpoly, activ, psd = (layer(layout, name) for name in ("GatPoly", "Activ", "pSD"))
    owners = []
    for instance in top.each_inst():
        name = pcell_name(instance.cell)
        if not name.endswith(("nmos", "pmos")):
            continue
        shapes = {index: db.Region(instance.cell.begin_shapes_rec(index)) for index in (gatpoly, activ, psd)}
        region = (shapes[gatpoly] & shapes[activ]) - shapes[psd]
        owners.append((name, region.transformed(instance.cplx_trans)))
    return owners


def owners_of(polygon, owners):
    piece = db.Region(polygon)
    return [name for name, region in owners if (piece - region).is_empty()]


def net_at(l2n, region, polygon, dbu):
    """Name of the net of a box-shaped polygon on an extracted layer."""
    point = polygon.bbox().center()
    if not polygon.inside(point):
        raise AssertionError(f"{polygon} is not a box")
    return l2n.probe_net(region, point.to_dtype(dbu)).expanded_name()


def read_detector(layout):
    """Gate shapes of the detector's devices by net, with the PCell each lies
    in and the nets of the diffusions beside it."""
    l2n, layers = extract(layout)
    owners = transistor_gates(layout)
    dbu = layout.dbu
    nets = nets_by_name(l2n)
    gates = {}
    for name in GATE_NETS:
        if name not in nets:
            raise AssertionError(f"no net {name} in the drawing")
        region = l2n.shapes_of_net(nets[name], layers["gate"], True)
        for polygon in region.each_merged():
            beside = set()
            for strip in layers["diffusion"].interacting(db.Region(polygon)).each_merged():
                beside.add(net_at(l2n, layers["diffusion"], strip, dbu))
            gates.setdefault(name, []).append({
                "moments": polygon_moments(polygon.to_dtype(dbu)),
                "pcells": owners_of(polygon, owners),
                "diffusions": beside,
            })
    return gates


def read_loads(layout):
    """Polysilicon resistor bodies by the net of their heads other than VDD."""
    l2n, layers = extract(layout)
    bodies = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*POLY_RES)))
    loads = {}
    for body in bodies.each_merged():
        heads = layers["poly"].interacting(db.Region(body))
        names = set()
        for head in heads.each_merged():
            names.add(net_at(l2n, layers["poly"], head, layout.dbu))
        ends = sorted(names - {"VDD"})
        if len(ends) > 1:
            raise AssertionError(f"load between {ends}")
        if ends:
            loads.setdefault(ends[0], []).append(polygon_moments(body.to_dtype(layout.dbu)))
    return loads


def gate_group(gates, names):
    return [finger["moments"] for name in names for finger in gates[name]]


def pair_and_replica(gates):
    centre = centre_of(gate_group(gates, GATE_NETS))
    return area_moments(gate_group(gates, PAIR), centre), area_moments(gate_group(gates, REPLICA), centre)


def share(first, second):
    return abs(first - second) / max(first, second)


def centroids_agree(first, second):
    return all(abs(first[axis] - second[axis]) <= CENTROID_UM for axis in "xy")


def moments_agree(first, second):
    return all(share(first[axis], second[axis]) <= MOMENT_SHARE
               for axis in ("xx", "yy") if max(first[axis], second[axis]) > 0)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("gds")


@pytest.fixture(scope="module")
def detector_layout(folder):
    return built(scord_core, "scord_det", folder)


@pytest.fixture(scope="module")
def detector(detector_layout):
    return read_detector(detector_layout)


def test_each_gate_net_has_two_fingers(detector):
    for name in GATE_NETS:
        assert len(detector[name]) == 2, name


def test_pair_and_replica_share_centroid(detector):
    pair, replica = pair_and_replica(detector)
    for axis in "xy":
        assert abs(pair[axis] - replica[axis]) <= CENTROID_UM, axis


def test_pair_and_replica_share_second_moment(detector):
    pair, replica = pair_and_replica(detector)
    for axis in ("xx", "yy"):
        if max(pair[axis], replica[axis]) > 0:
            assert share(pair[axis], replica[axis]) <= MOMENT_SHARE, axis


def test_pair_drains_into_vs_and_replica_into_vr(detector):
    for names, drain in ((PAIR, "VS"), (REPLICA, "VR")):
        for name in names:
            for finger in detector[name]:
                assert finger["diffusions"] == {drain, "VSS"}, (name, finger["diffusions"])


# The sign-off command gives the RF model to every extracted finger on a gate
# that is RF in the schematic, whatever PCell drew it, so this is the check
# that the drawn pair and replica are the kit's RF device.
def test_detector_gates_sit_in_rf_devices(detector):
    for name in GATE_NETS:
        for finger in detector[name]:
            assert finger["pcells"] == ["rfnmos"], (name, finger["pcells"])


def test_gate_owner_tells_plain_from_rf_device(folder):
    sheet = scord_core.Sheet("owners")
    sheet.device("rfnmos", 0, 0, **scord_core.DET_UNIT)
    sheet.device("nmos", 0, 10, w="5u", l="0.5u", ng=1)
    path = folder / "owners.gds"
    sheet.write(str(path))
    layout = read_gds(path)
    owners = transistor_gates(layout)
    top = layout.top_cell()
    gatpoly, activ, psd = (db.Region(top.begin_shapes_rec(layer(layout, name)))
                           for name in ("GatPoly", "Activ", "pSD"))
    found = []
    for polygon in ((gatpoly & activ) - psd).each_merged():
        found += owners_of(polygon, owners)
    assert sorted(found) == ["nmos", "rfnmos"]


def test_loads_share_centroid(detector_layout):
    loads = read_loads(detector_layout)
    assert sorted(loads) == ["VR", "VS"] and all(len(group) == 2 for group in loads.values())
    centre = centre_of(loads["VS"] + loads["VR"])
    vs, vr = (area_moments(loads[net], centre) for net in ("VS", "VR"))
    for axis in "xy":
        assert abs(vs[axis] - vr[axis]) <= CENTROID_UM, axis


def load_offset_mv(loads):
    centre = centre_of(loads["VS"] + loads["VR"])
    vs, vr = (area_moments(loads[net], centre) for net in ("VS", "VR"))
    spread = abs(vs["xx"] - vr["xx"]) + abs(vs["yy"] - vr["yy"])
    return 1e3 * LOAD_GRADIENT * spread / LOAD_GRADIENT_REACH_UM ** 2 * LOAD_DROP_V


def test_load_second_moments_within_gradient_budget(detector_layout):
    assert load_offset_mv(read_loads(detector_layout)) <= LOAD_OFFSET_MV


def pins(layout, names):
    """Metal2 pin boxes under the named port texts, in um."""
    top = layout.top_cell()
    pin_layer = layer(layout, "Metal2", scord_core.PIN_PURPOSE)
    boxes = [polygon.bbox().to_dtype(layout.dbu)
             for polygon in db.Region(top.begin_shapes_rec(pin_layer)).each_merged()]
    found = {}
    for shape in top.shapes(layer(layout, "Metal2", scord_core.TEXT_PURPOSE)).each():
        if not shape.is_text() or shape.text_string not in names:
            continue
        point = shape.dtext.trans.disp
        around = [box for box in boxes if box.contains(db.DPoint(point.x, point.y))]
        assert len(around) == 1, (shape.text_string, around)
        found[shape.text_string] = around[0]
    assert sorted(found) == sorted(names)
    return found


def test_gate_pins_face_each_other(folder, detector_layout):
    termination = built(scord_core, "scord_term", folder)
    upper = pins(termination, GATE_NETS)
    lower = pins(detector_layout, GATE_NETS)
    term_top = termination.top_cell().dbbox().top
    det_bottom = detector_layout.top_cell().dbbox().bottom
    for name in GATE_NETS:
        assert upper[name].top == pytest.approx(term_top, abs=1e-3), name
        assert lower[name].bottom == pytest.approx(det_bottom, abs=1e-3), name
        assert upper[name].center().x == pytest.approx(lower[name].center().x, abs=1e-3), name


def patched_core(tmp_path, name):
    """The layout script with one planted fault, imported from a copy."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    with open(ROOT / "tests" / "faults" / name) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location(name.split(".")[0], tmp_path / "layout" / "scord_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_det_unswapped_columns_fail_moment_test(tmp_path):
    core = patched_core(tmp_path, "det_columns_unswapped.patch")
    pair, replica = pair_and_replica(read_detector(built(core, "scord_det", tmp_path)))
    assert centroids_agree(pair, replica)
    assert not moments_agree(pair, replica)


def test_det_relabelled_pair_fails_centroid_test(tmp_path):
    core = patched_core(tmp_path, "det_pair_relabelled.patch")
    pair, replica = pair_and_replica(read_detector(built(core, "scord_det", tmp_path)))
    assert not centroids_agree(pair, replica)


# the dac's matching tests still read the layout script's own finger records
def moments(fingers, devices):
    """Centroid offset and mean squared distance, in x and in y, of the fingers
    of the named devices, about the centre of every recorded finger."""
    total = sum(weight for *_, weight in fingers)
    x0 = sum(x * weight for _, x, _, weight in fingers) / total
    y0 = sum(y * weight for _, _, y, weight in fingers) / total
    chosen = [(x - x0, y - y0, weight) for device, x, y, weight in fingers if device in devices]
    if not chosen:
        raise ValueError(f"no fingers of {devices}")
    mass = sum(weight for *_, weight in chosen)
    return {
        "x": sum(x * weight for x, _, weight in chosen) / mass,
        "y": sum(y * weight for _, y, weight in chosen) / mass,
        "xx": sum(x * x * weight for x, _, weight in chosen) / mass,
        "yy": sum(y * y * weight for _, y, weight in chosen) / mass,
    }


def test_moments_of_a_known_row():
    fingers = [("A", 0, 0, 1), ("B", 1, 0, 1), ("B", 2, 0, 1), ("A", 3, 0, 1), ("C", 1.5, 2, 2)]
    a = moments(fingers, "A")
    assert a["x"] == pytest.approx(0) and a["y"] == pytest.approx(-2 / 3)
    assert a["xx"] == pytest.approx(2.25)
    b = moments(fingers, "B")
    assert b["xx"] == pytest.approx(0.25)
    with pytest.raises(ValueError):
        moments(fingers, "D")


@pytest.fixture(scope="module")
def dac():
    return scord_core.draw("scord_dac").fingers


@pytest.mark.parametrize("bit", "012345")
def test_dac_bit_shares_centroid_with_fixed_units(dac, bit):
    unit, fixed = moments(dac, bit), moments(dac, "m")
    for axis in "xy":
        assert abs(unit[axis] - fixed[axis]) <= CENTROID_UM, axis


# A quadratic gradient of the sink current along x, y or both, reaching 1 % at
# the unit farthest from the centre (distance R), moves bit k of n_k units
# against the fixed units by at most 1 % x n_k x (|dxx| + |dyy|) / R^2 LSB.
# All six bits switch at the 31 to 32 carry, so the sum of the six must stay
# within a tenth of the 0.5 LSB DNL limit.
DAC_GRADIENT = 0.01
DAC_MOMENT_LSB = 0.05


def gradient_error_lsb(fingers, bit):
    """Worst shift of one bit against the fixed units under the gradient, in LSB."""
    total = sum(weight for *_, weight in fingers)
    x0 = sum(x * weight for _, x, _, weight in fingers) / total
    y0 = sum(y * weight for _, _, y, weight in fingers) / total
    reach = max((x - x0) ** 2 + (y - y0) ** 2 for _, x, y, _ in fingers)
    units = sum(weight for device, *_, weight in fingers if device == bit)
    unit, fixed = moments(fingers, bit), moments(fingers, "m")
    spread = abs(unit["xx"] - fixed["xx"]) + abs(unit["yy"] - fixed["yy"])
    return DAC_GRADIENT * units * spread / reach


def test_dac_gradient_error_of_a_known_array():
    # fixed units at x = -2 and 2, two units of bit 1 at the centre
    fingers = [("m", -2, 0, 1), ("1", 0, 0, 1), ("1", 0, 0, 1), ("m", 2, 0, 1)]
    assert gradient_error_lsb(fingers, "1") == pytest.approx(DAC_GRADIENT * 2 * 4 / 4)
    assert gradient_error_lsb(fingers, "m") == 0
    with pytest.raises(ValueError):
        gradient_error_lsb(fingers, "2")


@pytest.mark.parametrize("bit", "012345")
def test_dac_bit_second_moment_within_gradient_budget(dac, bit):
    assert gradient_error_lsb(dac, bit) <= DAC_MOMENT_LSB


def test_dac_moment_errors_at_worst_carry(dac):
    assert sum(gradient_error_lsb(dac, bit) for bit in "012345") <= DAC_MOMENT_LSB


def test_dac_scrambled_units_fail_moment_test(tmp_path):
    fingers = patched_core(tmp_path, "dac_units_scrambled.patch").draw("scord_dac").fingers
    unit, fixed = moments(fingers, "5"), moments(fingers, "m")
    assert abs(unit["x"] - fixed["x"]) > CENTROID_UM
    assert gradient_error_lsb(fingers, "5") > DAC_MOMENT_LSB
