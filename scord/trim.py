import math
from dataclasses import dataclass
from pathlib import Path

from scord.errors import TrimError

CODE_BITS = 6
CODE_MAX = (1 << CODE_BITS) - 1
UNTRIMMED_CODE = 1 << (CODE_BITS - 1)
TARGET_FRACTION = 0.2
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
RECORD_HEADER = "part gain_code responsivity_v_per_mw code out_before_v out_after_v residual_mv\n"

# responsivity from two levels inside the square-law range; the target is the
# design centre, tt at gain code 32
LEVELS_DBM = (-25.0, -15.0)
TARGET_RESPONSIVITY = 2.39
GAIN_TOLERANCE_DB = 0.2


@dataclass(frozen=True)
class TrimResult:
    code: int
    target: float
    out_before: float
    out_after: float

    @property
    def residual(self):
        return self.out_after - self.target

    @property
    def untrimmed(self):
        return self.out_before - self.target


@dataclass(frozen=True)
class GainResult:
    code: int
    target: float
    before: float
    after: float

    @property
    def shift_db(self):
        return ratio_db(self.after, self.target)

    @property
    def untrimmed_db(self):
        return ratio_db(self.before, self.target)


def power_mw(dbm):
    return 10 ** (dbm / 10)


def responsivity(out_low, out_high, levels=LEVELS_DBM):
    return (out_high - out_low) / (power_mw(levels[1]) - power_mw(levels[0]))


def ratio_db(value, reference):
    if not value > 0 or not reference > 0:
        raise TrimError(f"responsivity {value:.6g} V/mW against {reference:.6g} V/mW has no ratio")
    return 10 * math.log10(value / reference)


def gain_search(measure, target=TARGET_RESPONSIVITY, tolerance_db=GAIN_TOLERANCE_DB):
    before = _read(measure, UNTRIMMED_CODE)

    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if _read(measure, trial) <= target:
            code = trial

    # on a monotonic curve the search leaves R(code) <= target < R(code + 1); the
    # neighbours are read too, so a code off by one at a major carry is still
    # found, and a part whose curve misleads the search further fails below
    readings = {candidate: _read(measure, candidate)
                for candidate in (code - 1, code, code + 1) if 0 <= candidate <= CODE_MAX}
    chosen = min(readings, key=lambda candidate: abs(ratio_db(readings[candidate], target)))
    after = readings[chosen]

    result = GainResult(chosen, target, before, after)
    if abs(result.shift_db) > tolerance_db:
        raise TrimError(f"responsivity not trimmed: gain code {chosen} reads {after:.5g} V/mW, "
                        f"{result.shift_db:+.3f} dB from the target {target:.5g} V/mW "
                        f"(code {UNTRIMMED_CODE} reads {before:.5g} V/mW)")
    return result


def trim_part(read_levels, read_zero, vdd=TRIM_VDD, target=TARGET_RESPONSIVITY):
    gain = gain_search(lambda gain_code: responsivity(*read_levels(gain_code)), target)
    zero = search(lambda code: read_zero(gain.code, code), vdd)
    return gain, zero


def search(measure, vdd):
    target = TARGET_FRACTION * vdd
    out_before = _read(measure, UNTRIMMED_CODE)

    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if _read(measure, trial) >= target:
            code = trial

    # the search leaves OUT(code) >= target > OUT(code + 1), so the nearer of the two is kept
    chosen, out_after = code, _read(measure, code)
    if code < CODE_MAX:
        out_next = _read(measure, code + 1)
        if abs(out_next - target) < abs(out_after - target):
            chosen, out_after = code + 1, out_next

    if chosen in (0, CODE_MAX):
        raise TrimError(f"offset beyond trim reach: code {chosen} chosen, OUT {out_after:.6f} V "
                        f"against target {target:.6f} V (untrimmed {out_before:.6f} V)")
    return TrimResult(chosen, target, out_before, out_after)


def record(path, part, gain, result):
    part = str(part)
    if not part or any(character.isspace() for character in part):
        raise ValueError(f"part id '{part}' must be one word")

    path = Path(path)
    line = (f"{part} {gain.code} {gain.after:.5f} {result.code} {result.out_before:.6f} "
            f"{result.out_after:.6f} {1e3 * result.residual:.3f}\n")
    with path.open("a") as handle:
        if handle.tell() == 0:
            handle.write(RECORD_HEADER)
        handle.write(line)


def read_records(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TrimError(f"{path}: no trim record") from None
    if not lines or lines[0] + "\n" != RECORD_HEADER:
        raise TrimError(f"{path}: not a trim record (header '{lines[0] if lines else ''}')")
    if len(lines) == 1:
        raise TrimError(f"{path}: header but no parts")

    records = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            part, gain_code, responsivity_read, code, before, after, residual = fields
            entry = {"part": part, "gain_code": int(gain_code),
                     "responsivity_v_per_mw": float(responsivity_read), "code": int(code),
                     "out_before_v": float(before), "out_after_v": float(after),
                     "residual_mv": float(residual)}
        except ValueError:
            raise TrimError(f"{path}: line {number} is garbled ('{line}')") from None
        for name in ("gain_code", "code"):
            if not 0 <= entry[name] <= CODE_MAX:
                raise TrimError(f"{path}: line {number} holds {name} {entry[name]}, outside 0 to {CODE_MAX}")
        if not (math.isfinite(entry["responsivity_v_per_mw"]) and entry["responsivity_v_per_mw"] > 0):
            raise TrimError(f"{path}: line {number} holds responsivity {entry['responsivity_v_per_mw']}")
        records.append(entry)
    return records


def _read(measure, code):
    try:
        value = float(measure(code))
    except Exception as error:
        raise TrimError(f"measurement at code {code} failed: {error}") from error
    if not math.isfinite(value):
        raise TrimError(f"measurement at code {code} returned {value}")
    return value
