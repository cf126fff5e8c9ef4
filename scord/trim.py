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
RECORD_HEADER = "part code out_before_v out_after_v residual_mv\n"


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


def record(path, part, result):
    part = str(part)
    if not part or any(character.isspace() for character in part):
        raise ValueError(f"part id '{part}' must be one word")

    path = Path(path)
    line = (f"{part} {result.code} {result.out_before:.6f} {result.out_after:.6f} "
            f"{1e3 * result.residual:.3f}\n")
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
            part, code, before, after, residual = fields
            entry = {"part": part, "code": int(code), "out_before_v": float(before),
                     "out_after_v": float(after), "residual_mv": float(residual)}
        except ValueError:
            raise TrimError(f"{path}: line {number} is garbled ('{line}')") from None
        if not 0 <= entry["code"] <= 63:
            raise TrimError(f"{path}: line {number} holds code {entry['code']}, outside 0 to 63")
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
