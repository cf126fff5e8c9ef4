import math
import re
from pathlib import Path

from scord.errors import TableError

# ngspice lists a device's total beside its parts (thermal, flicker, ...), for
# plain elements and OSDI devices alike, and an OSDI total is not the sum of
# its parts. Only the parts are added; a line with parts of its own is a total.
_LINE = re.compile(r"^onoise_total(?:_(?P<part>\S.*?))?\s*=\s*(?P<value>\S+)\s*$")
_INSTANCE = re.compile(r"^(?P<instance>.*?\.(?:nr1|n\w*mos))(?P<component>[_ ].+)$")

# by device kind inside a block, since an extracted block renumbers its devices
GROUPS = (
    ("gate_networks", r"\.xterm\.|\.xroute\."),
    ("source", r"^rs[pn](_|$)"),
    ("pair", r"\.xdet\.\w+\.n\w*mos$"),
    ("load", r"\.xdet\.\w+\.nr1$"),
    ("gain_resistors", r"\.xamp\.xr(1|2|top|bot)"),
    ("output_resistor", r"\.xamp\.xro"),
    ("ota", r"\.xota\."),
    ("dac", r"\.xdac\."),
    ("bias", r"\.xbias\."),
)


def read_parts(path):
    """{contributor: rms volts} and the circuit total from ngspice's noise2 listing."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    total, values = None, []
    for line in path.read_text().splitlines():
        match = _LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise TableError(f"{path}: unreadable noise value in {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise TableError(f"{path}: noise value {value} in {line.strip()!r}")
        if match["part"] is None:
            total = value
        else:
            values.append((match["part"], value))

    totals = _device_totals(part for part, _ in values)
    squares = {}
    for part, value in values:
        if part in totals:
            continue
        name = _instance(part, totals)
        squares[name] = squares.get(name, 0.0) + value * value
    if total is None:
        raise TableError(f"{path}: no onoise_total")
    if not squares:
        raise TableError(f"{path}: no noise contributors")
    added = math.sqrt(sum(squares.values()))
    if abs(added - total) > 5e-3 * total:
        raise TableError(f"{path}: parts add up to {added:g} V against the listed total of {total:g} V")
    return {name: math.sqrt(square) for name, square in squares.items()}, total


def _device_totals(parts):
    """The listed names that are followed by parts of their own ('NAME_...' or 'NAME ...')."""
    names = sorted(set(parts))
    totals = set()
    for index, name in enumerate(names):
        for other in names[index + 1:]:
            if not other.startswith(name):
                break
            if other[len(name)] in "_ ":
                totals.add(name)
                break
    return totals


def _instance(part, totals):
    """The device that a part belongs to: its listed total, or a name cut from the part."""
    owners = [total for total in totals if part.startswith(total) and part[len(total)] in "_ "]
    if owners:
        return max(owners, key=len)
    instance = _INSTANCE.match(part)
    return instance["instance"] if instance else part.split("_")[0]


def by_group(parts):
    """Contributors gathered into the blocks of the noise budget, rms volts; 'other' takes the rest."""
    squares = {}
    for name, value in parts.items():
        group = next((group for group, pattern in GROUPS if re.search(pattern, name)), "other")
        squares[group] = squares.get(group, 0.0) + value * value
    return {group: math.sqrt(square) for group, square in squares.items()}
