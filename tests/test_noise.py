import math

import pytest

from scord.errors import TableError
from scord.noise import by_group, read_parts

LISTING = """\
onoise_total = 5.1478150705e-04
onoise_total_n.xdut.xterm.xrtp.nr1 = 9.9000000000e-03
onoise_total_n.xdut.xterm.xrtp.nr1_body thermal noise = 3.0000000000e-04
onoise_total_n.xdut.xterm.xrtp.nr1_end 1 resistance thermal noise = 0.0000000000e+00
onoise_total_n.xdut.xdet.xm1.nsg13_lv_nmos = 8.0000000000e-03
onoise_total_n.xdut.xdet.xm1.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_total_n.xdut.xdet.xm1.nsg13_lv_nmos_flicker = 3.0000000000e-04
onoise_total_n.xdut.xdet.xm1.nsg13_lv_nmos_idid = 2.0000000000e-04
onoise_total_rsp = 1.0000000000e-05
onoise_total_rsp_1overf = 0.0000000000e+00
onoise_total_rsp_thermal = 1.0000000000e-05
onoise_total_r.xdut.xloop.xroute.rwgrp = 2.0000000000e-04
onoise_total_r.xdut.xloop.xroute.rwgrp_1overf = 0.0000000000e+00
onoise_total_r.xdut.xloop.xroute.rwgrp_thermal = 2.0000000000e-04
onoise_total_r.xdut.xloop.xroute.rwgrp10 = 7.0000000000e-05
"""


def write(tmp_path, text):
    path = tmp_path / "parts.txt"
    path.write_text(text)
    return path


def test_parts_add_as_squares_and_skip_device_totals(tmp_path):
    parts, total = read_parts(write(tmp_path, LISTING))
    assert total == pytest.approx(5.1478e-4, rel=1e-4)
    assert parts["n.xdut.xterm.xrtp.nr1"] == pytest.approx(3e-4)
    assert parts["n.xdut.xdet.xm1.nsg13_lv_nmos"] == pytest.approx(math.hypot(3e-4, 2e-4))
    assert parts["rsp"] == pytest.approx(1e-5)
    assert parts["r.xdut.xloop.xroute.rwgrp"] == pytest.approx(2e-4)
    assert parts["r.xdut.xloop.xroute.rwgrp10"] == pytest.approx(7e-5)


def test_groups(tmp_path):
    groups = by_group(read_parts(write(tmp_path, LISTING))[0])
    assert groups["gate_networks"] == pytest.approx(math.hypot(3e-4, 2e-4, 7e-5))
    assert groups["pair"] == pytest.approx(math.hypot(3e-4, 2e-4))
    assert groups["source"] == pytest.approx(1e-5)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-4\n", LISTING.replace("3.0000000000e-04", "abc", 1)])
def test_bad_listing_fails(tmp_path, text):
    with pytest.raises(TableError):
        read_parts(write(tmp_path, text))


def test_parts_that_miss_the_total_fail(tmp_path):
    # a resistor's total counted beside its thermal part reads high
    doubled = LISTING.replace("xroute.rwgrp = ", "xroute.rwgrpx = ")
    with pytest.raises(TableError):
        read_parts(write(tmp_path, doubled))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(TableError):
        read_parts(tmp_path / "absent.txt")
