import math

import numpy as np
import pytest

from scord.errors import TrimError
from scord.trim import read_records, record, search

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


def test_record(tmp_path):
    path = tmp_path / "trim.txt"
    dac = linear_dac(offset=41.3e-3)
    result = search(dac, VDD)
    record(path, "s01", result)
    record(path, "s02", result)
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["part", "code", "out_before_v", "out_after_v", "residual_mv"]
    assert lines[1].split() == ["s01", "21", "0.217300", "0.239300", "-0.700"]
    assert lines[2].split()[0] == "s02"
    assert len(lines) == 3


def test_record_wants_one_word_part(tmp_path):
    with pytest.raises(ValueError):
        record(tmp_path / "trim.txt", "sample 1", search(linear_dac(offset=41.3e-3), VDD))


def test_records_read_back(tmp_path):
    path = tmp_path / "trim.txt"
    result = search(linear_dac(offset=41.3e-3), VDD)
    record(path, "s01", result)
    record(path, "s02", search(linear_dac(offset=80e-3), VDD))
    first, second = read_records(path)
    assert (first["part"], first["code"], first["residual_mv"]) == ("s01", 21, -0.7)
    assert (second["part"], second["code"]) == ("s02", 40)


def test_records_missing_or_garbled(tmp_path):
    with pytest.raises(TrimError, match="no trim record"):
        read_records(tmp_path / "none.txt")

    path = tmp_path / "trim.txt"
    record(path, "s01", search(linear_dac(offset=41.3e-3), VDD))
    text = path.read_text()
    path.write_text(text.replace("21", "2x1", 1))
    with pytest.raises(TrimError, match="line 2 is garbled"):
        read_records(path)

    path.write_text(text.splitlines()[0] + "\n")
    with pytest.raises(TrimError, match="no parts"):
        read_records(path)

    path.write_text("code residual\n21 0.7\n")
    with pytest.raises(TrimError, match="not a trim record"):
        read_records(path)
