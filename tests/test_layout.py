import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from layout import scord_core

ROOT = Path(__file__).resolve().parent.parent

# Common centroid to the layout grid. A quadratic Vt gradient that reaches 1 mV
# at 30 um from the centre turns a 1 % difference of second moments of some
# hundreds of um^2 into a few uV, far under the pair's 0.74 mV random sigma.
CENTROID_UM = 0.01
MOMENT_SHARE = 0.01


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


def share(first, second):
    return abs(first - second) / max(first, second)


@pytest.fixture(scope="module")
def detector():
    return scord_core.draw("scord_det").fingers


@pytest.fixture(scope="module")
def dac():
    return scord_core.draw("scord_dac").fingers


def test_pair_and_replica_share_centroid(detector):
    pair, replica = moments(detector, "AB"), moments(detector, "CD")
    for axis in "xy":
        assert abs(pair[axis] - replica[axis]) <= CENTROID_UM, axis


def test_pair_and_replica_share_second_moment(detector):
    pair, replica = moments(detector, "AB"), moments(detector, "CD")
    for axis in ("xx", "yy"):
        if max(pair[axis], replica[axis]) > 0:
            assert share(pair[axis], replica[axis]) <= MOMENT_SHARE, axis


# The sign-off command gives the RF model to every extracted finger on a gate
# that is RF in the schematic, whatever PCell drew it, so this is the check
# that the drawn pair and replica are the kit's RF device.
def test_detector_fingers_sit_in_rf_devices():
    sheet = scord_core.draw("scord_det")
    transistors = []
    for instance in sheet.top.each_inst():
        cell = instance.cell
        name = cell.pcell_declaration().name() if cell.is_pcell_variant() else cell.name
        if name.endswith(("nmos", "pmos")):
            transistors.append((name, instance.dbbox()))
    for device, x, y, _ in sheet.fingers:
        around = [name for name, box in transistors if box.contains(scord_core.db.DPoint(x, y))]
        assert around == ["rfnmos"], (device, x, y, around)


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
    fingers = patched_core(tmp_path, "det_columns_unswapped.patch").draw("scord_det").fingers
    pair, replica = moments(fingers, "AB"), moments(fingers, "CD")
    assert share(pair["yy"], replica["yy"]) > MOMENT_SHARE


def test_dac_scrambled_units_fail_moment_test(tmp_path):
    fingers = patched_core(tmp_path, "dac_units_scrambled.patch").draw("scord_dac").fingers
    unit, fixed = moments(fingers, "5"), moments(fingers, "m")
    assert abs(unit["x"] - fixed["x"]) > CENTROID_UM
    assert gradient_error_lsb(fingers, "5") > DAC_MOMENT_LSB
