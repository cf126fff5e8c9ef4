import math

import numpy as np
import pytest

from scord.errors import TrimError
from scord.trim import (CODE_MAX, GainResult, gain_search, power_mw, ratio_db, read_records, record,
                        responsivity, search, trim_part)

VDD = 1.2
TARGET = 0.24
LSB = 2e-3


class Dac:
    def __init__(self, levels):
        self.levels = list(levels)
        self.codes = []

    def __call__(self, code):
        assert 0 <= code <= 63
        self.codes.append(code)
        return self.levels[code]


def linear_dac(offset, steps=None):
    steps = np.full(63, LSB) if steps is None else steps
    return Dac(TARGET + offset - np.concatenate([[0.0], np.cumsum(steps)]))


def brute_force(dac):
    return int(np.argmin([abs(level - TARGET) for level in dac.levels]))


@pytest.mark.parametrize("seed", range(5))
def test_monotonic_dac_finds_the_best_code(seed):
    rng = np.random.default_rng(seed)
    steps = LSB * (0.4 + 1.2 * rng.random(63))
    for offset in rng.uniform(5e-3, 0.95 * steps.sum(), 40):
        dac = linear_dac(offset, steps)
        best = brute_force(dac)
        if best in (0, 63):
            continue
        result = search(dac, VDD)
        assert result.code == best
        assert result.out_after == dac.levels[best]


def test_result_fields():
    dac = linear_dac(offset=41.3e-3)
    result = search(dac, VDD)
    assert result.code == 21
    assert result.target == pytest.approx(TARGET)
    assert result.out_before == dac.levels[32]
    assert result.untrimmed == pytest.approx(41.3e-3 - 32 * LSB)
    assert result.residual == pytest.approx(41.3e-3 - 21 * LSB)
    assert dac.codes[0] == 32


def major_step_dac(offset_lsb):
    # code 32 reads half an LSB above code 31
    steps = np.full(63, LSB)
    steps[31] = -0.5 * LSB
    dac = linear_dac(offset_lsb * LSB, steps)
    assert dac.levels[32] > dac.levels[31]
    return dac


@pytest.mark.parametrize("offset_lsb, code, best", [(30.7, 32, 32), (30.8, 32, 31), (30.3, 30, 32)])
def test_non_monotonic_major_step(offset_lsb, code, best):
    # the search stops at a local crossing, which need not be the brute-force best
    dac = major_step_dac(offset_lsb)
    result = search(dac, VDD)
    assert brute_force(dac) == best
    assert result.code == code
    assert abs(result.residual) <= 0.5 * LSB


@pytest.mark.parametrize("offset", [-5e-3, 140e-3])
def test_offset_beyond_reach(offset):
    with pytest.raises(TrimError, match="beyond trim reach"):
        search(linear_dac(offset), VDD)


def test_failing_measurement():
    dac = linear_dac(offset=41.3e-3)

    def measure(code):
        if code == 16:
            raise RuntimeError("ngspice: timestep too small")
        return dac(code)

    with pytest.raises(TrimError, match="code 16 failed: ngspice: timestep too small"):
        search(measure, VDD)


def test_nan_measurement():
    with pytest.raises(TrimError, match="code 32 returned nan"):
        search(lambda code: math.nan, VDD)


GAIN = GainResult(code=37, target=2.39, before=2.31, after=2.3912)


def test_record(tmp_path):
    path = tmp_path / "trim.txt"
    dac = linear_dac(offset=41.3e-3)
    result = search(dac, VDD)
    record(path, "s01", GAIN, result)
    record(path, "s02", GAIN, result)
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["part", "gain_code", "responsivity_v_per_mw", "code", "out_before_v",
                                "out_after_v", "residual_mv"]
    assert lines[1].split() == ["s01", "37", "2.39120", "21", "0.217300", "0.239300", "-0.700"]
    assert lines[2].split()[0] == "s02"
    assert len(lines) == 3


def test_record_wants_one_word_part(tmp_path):
    with pytest.raises(ValueError):
        record(tmp_path / "trim.txt", "sample 1", GAIN, search(linear_dac(offset=41.3e-3), VDD))


def test_records_read_back(tmp_path):
    path = tmp_path / "trim.txt"
    result = search(linear_dac(offset=41.3e-3), VDD)
    record(path, "s01", GAIN, result)
    record(path, "s02", GAIN, search(linear_dac(offset=80e-3), VDD))
    first, second = read_records(path)
    assert (first["part"], first["code"], first["residual_mv"]) == ("s01", 21, -0.7)
    assert (first["gain_code"], first["responsivity_v_per_mw"]) == (37, 2.3912)
    assert (second["part"], second["code"]) == ("s02", 40)


def test_records_missing_or_garbled(tmp_path):
    with pytest.raises(TrimError, match="no trim record"):
        read_records(tmp_path / "none.txt")

    path = tmp_path / "trim.txt"
    record(path, "s01", GAIN, search(linear_dac(offset=41.3e-3), VDD))
    text = path.read_text()
    header, line = text.splitlines()
    path.write_text(text.replace(" 21 ", " 2x1 ", 1))
    with pytest.raises(TrimError, match="line 2 is garbled"):
        read_records(path)

    path.write_text(header + "\n" + " ".join(line.split()[:-1]) + "\n")
    with pytest.raises(TrimError, match="line 2 is garbled"):
        read_records(path)

    path.write_text(text.replace(" 37 ", " 64 ", 1))
    with pytest.raises(TrimError, match="gain_code 64, outside 0 to 63"):
        read_records(path)

    path.write_text(text.replace(" 2.39120 ", " -2.39120 ", 1))
    with pytest.raises(TrimError, match="responsivity"):
        read_records(path)

    path.write_text("part code out_before_v out_after_v residual_mv\ns01 21 0.2173 0.2393 -0.700\n")
    with pytest.raises(TrimError, match="not a trim record"):
        read_records(path)

    path.write_text(text.splitlines()[0] + "\n")
    with pytest.raises(TrimError, match="no parts"):
        read_records(path)

    path.write_text("code residual\n21 0.7\n")
    with pytest.raises(TrimError, match="not a trim record"):
        read_records(path)


# responsivity trim: rise(code) = rise(0) * (1 + k * code), as the gain shunt gives
TARGET_R = 2.39
K = 0.0137


class GainCurve:
    def __init__(self, values):
        self.values = list(values)
        self.codes = []

    def __call__(self, code):
        assert 0 <= code <= CODE_MAX
        self.codes.append(code)
        return self.values[code]


def linear_gain(mid, k=K):
    start = mid / (1 + 32 * k)
    return GainCurve(start * (1 + k * np.arange(64)))


def nearest_db(curve):
    return int(np.argmin([abs(ratio_db(value, TARGET_R)) for value in curve.values]))


def test_responsivity_from_two_levels():
    assert power_mw(-15) - power_mw(-25) == pytest.approx(0.0284605, rel=1e-5)
    assert responsivity(0.2478, 0.3158) == pytest.approx(0.068 / 0.0284605, rel=1e-6)


@pytest.mark.parametrize("mid", [2.06, 2.25, 2.39, 2.52, 2.75])
def test_gain_search_on_a_monotonic_curve(mid):
    curve = linear_gain(mid)
    result = gain_search(curve, TARGET_R)
    assert result.code == nearest_db(curve)
    assert result.before == pytest.approx(mid)
    assert abs(result.shift_db) <= 0.5 * 10 * np.log10(1 + K)
    assert len(set(curve.codes)) <= 9


def test_gain_search_on_a_non_monotonic_major_carry():
    # code 32 reads below code 31, by about three steps: a mismatched MSB branch
    values = linear_gain(2.39).values
    for code in range(32, 64):
        values[code] -= 3 * K * values[0]
    curve = GainCurve(values)
    assert curve.values[32] < curve.values[31]
    result = gain_search(curve, TARGET_R)
    assert abs(result.shift_db) <= 0.2
    assert abs(result.shift_db) <= abs(ratio_db(values[nearest_db(curve)], TARGET_R)) + 0.15


def test_gain_search_fails_where_the_curve_misleads_it():
    # a dead MSB: codes 32 to 63 read as codes 0 to 31, so the target at the
    # curve's top half is never reached
    values = linear_gain(2.39, k=2 * K).values
    values[32:] = values[:32]
    curve = GainCurve(values)
    with pytest.raises(TrimError, match="responsivity not trimmed"):
        gain_search(curve, max(values) * 1.1)


@pytest.mark.parametrize("mid", [1.5, 3.6])
def test_gain_beyond_reach(mid):
    with pytest.raises(TrimError, match="responsivity not trimmed"):
        gain_search(linear_gain(mid), TARGET_R)


def test_gain_search_failing_measurement():
    with pytest.raises(TrimError, match="code 32 failed"):
        gain_search(lambda code: 1 / 0, TARGET_R)


def test_trim_part_trims_gain_then_zero():
    # the part's gain code scales the DAC's offset, so the zero search must run at the chosen gain
    curve = linear_gain(2.6)
    order = []

    def read_levels(gain_code):
        order.append(("gain", gain_code))
        return 0.24, 0.24 + curve(gain_code) * (power_mw(-15) - power_mw(-25))

    def read_zero(gain_code, code):
        order.append(("zero", gain_code))
        scale = curve.values[gain_code] / curve.values[32]
        return TARGET + scale * (41.3e-3 - LSB * code)

    gain, zero = trim_part(read_levels, read_zero, VDD, TARGET_R)
    assert gain.code == nearest_db(curve)
    assert all(step == ("zero", gain.code) for step in order if step[0] == "zero")
    assert order.index(("zero", gain.code)) > max(i for i, step in enumerate(order) if step[0] == "gain")
    assert abs(zero.residual) <= 0.5 * LSB * curve.values[gain.code] / curve.values[32]
