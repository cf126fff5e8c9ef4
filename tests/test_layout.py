import pytest

from layout import scord_core

# common centroid to the layout grid; a 1 % moment difference under a
# 1 mV/um^2 quadratic Vt gradient is well under the pair's random sigma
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


@pytest.mark.parametrize("bit", "012345")
def test_dac_bit_shares_centroid_with_fixed_units(dac, bit):
    unit, fixed = moments(dac, bit), moments(dac, "m")
    for axis in "xy":
        assert abs(unit[axis] - fixed[axis]) <= CENTROID_UM, axis
