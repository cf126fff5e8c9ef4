import math
import re
from pathlib import Path

from scord.errors import TableError

# ngspice's per-device total of an OSDI device is not the sum of its parts, so
# only the parts (a suffix after the instance name) are read and added here.
_LINE = re.compile(r"^onoise_total(?:_(?P<part>\S.*?))?\s*=\s*(?P<value>\S+)\s*$")
_INSTANCE = re.compile(r"^(?P<instance>.*?\.(?:nr1|n\w*mos))(?P<component>[_ ].+)$")

# by device kind inside a block, since an extracted block renumbers its devices
GROUPS = (
    ("gate_networks", r"\.xterm\.|\.xroute\."),
    ("source", r"^rs[pn]_"),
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
    total, squares = None, {}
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
        part = match["part"]
        if part is None:
            total = value
        elif not re.match(r"^n\..*\.(nr1|n\w*mos)$", part):
            instance = _INSTANCE.match(part)
            name = instance["instance"] if instance else part.split("_")[0] + "_"
            squares[name] = squares.get(name, 0.0) + value * value
    if total is None:
        raise TableError(f"{path}: no onoise_total")
    if not squares:
        raise TableError(f"{path}: no noise contributors")
    return {name: math.sqrt(square) for name, square in squares.items()}, total


def by_group(parts):
    """Contributors gathered into the blocks of the noise budget, rms volts; 'other' takes the rest."""
    squares = {}
    for name, value in parts.items():
        group = next((group for group, pattern in GROUPS if re.search(pattern, name)), "other")
        squares[group] = squares.get(group, 0.0) + value * value
    return {group: math.sqrt(square) for group, square in squares.items()}
