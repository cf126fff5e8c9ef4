import re
import sys
from pathlib import Path

from scord.errors import ScordError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")

# junction area and perimeter follow the drain and source they belong to
SIDES = (("ad", "as"), ("pd", "ps"))


class NetlistError(ScordError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        name, sep, text = word.partition("=")
        if not sep:
            raise NetlistError(f"parameter without a value in {line!r}")
        params[name.lower()] = text
    for name in ("w", "l"):
        if name not in params:
            raise NetlistError(f"no {name} in {line!r}")
    return {"name": words[0], "nets": words[1:5], "model": words[5], "params": params}


def merge(text):
    """Magic's finger-by-finger netlist with parallel fingers joined into one
    device (w and junctions summed, ng counted) and dummies dropped; RF
    fingers (rfmode=1) are kept one by one."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups, order, kept = {}, [], []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        drain, gate, source, body = device["nets"]
        if drain == gate == source == body:
            continue

        # The kit's RF model depends on ng beyond scaling (charge length and
        # gate resistance), so RF fingers stay as Magic writes them.
        if value(device["params"].get("rfmode", "0")) != 0:
            kept.append(line)
            continue
        key = (device["model"], gate, body, frozenset((drain, source)), device["params"]["l"])
        if key not in groups:
            groups[key] = {"device": device, "w": 0.0, "ng": 0, "sides": {}}
            order.append(key)
            kept.append(key)
        group = groups[key]
        params = device["params"]
        group["w"] += value(params["w"])
        group["ng"] += int(value(params.get("ng", "1")))
        swapped = drain != group["device"]["nets"][0]
        for pair in SIDES:
            for own, other in (pair, pair[::-1]):
                name = other if swapped else own
                group["sides"][own] = group["sides"].get(own, 0.0) + value(params.get(name, "0"))

    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        group = groups[entry]
        device = group["device"]
        params = dict(device["params"])
        params["w"] = f"{group['w']:.6g}"
        params["ng"] = str(group["ng"])
        for name, total in group["sides"].items():
            params[name] = f"{total:.6g}"
        words = [device["name"], *device["nets"], device["model"]]
        words += [f"{name}={text}" for name, text in params.items()]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m scord.netlist EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"netlist merge failed: {error}", file=sys.stderr)
        return 1
    target.write_text("* parallel fingers joined by scord.netlist, from " + source.name + "\n" + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
