import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scord.trim import (TARGET_FRACTION, TRIM_TEMP, TRIM_VDD, UNTRIMMED_CODE,  # noqa: E402
                        TrimError, record, search)
from scord.spice import SimulationError, run_deck, setting  # noqa: E402

BODY = ROOT / "benches" / "trim_body.sp"
TOP = ROOT / "spice" / "scord.spice"

READING = re.compile(r"^out_v\s*=\s*(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def trim_header(text):
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {TRIM_TEMP:g}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TRIM_VDD:g}", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    if temps != 1 or supplies != 1:
        raise BenchError(f"header holds {temps} .temp and {supplies} .param vdd lines, expected one each")
    return text


class Part:
    def __init__(self, folder, netlist, body):
        self.folder = folder
        self.netlist = netlist
        self.body = body
        self.readings = {}

    def reader(self, name, header):
        def measure(code):
            key = (name, code)
            if key not in self.readings:
                self.readings[key] = self.simulate(f"{name}_code{code}", header, code)
            return self.readings[key]
        return measure

    def simulate(self, stem, header, code):
        # every deck of a part is the same but for the code line, so each draws the same mismatch
        output = run_deck(self.folder, stem, "\n".join([
            f"scord trim bench, code {code}",
            f".include {header}",
            f".include {self.netlist}",
            f".include {TOP}",
            f".param code = {code}",
            self.body,
        ]))
        log = self.folder / f"{stem}.log"

        readings = READING.findall(output)
        if len(readings) != 1:
            raise BenchError(f"{log}: expected one out_v reading, found {len(readings)}")
        value = float(readings[0])
        if not math.isfinite(value):
            raise BenchError(f"{log}: out_v is {value}")
        return value


def run():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    corner = setting("SIGNOFF_CORNER")
    temp = float(setting("SIGNOFF_TEMP"))
    vdd = float(setting("SIGNOFF_VDD"))
    seed = os.environ.get("SIGNOFF_SEED", "")

    trim_conditions = folder / "trim_header.spice"
    trim_conditions.write_text(trim_header(header.read_text()))

    part = Part(folder, netlist, BODY.read_text())
    result = search(part.reader("trim", trim_conditions), TRIM_VDD)
    name = f"{corner}_sample_{seed}" if seed else corner
    record(folder / "trim_record.txt", name, result)

    if temp == TRIM_TEMP and vdd == TRIM_VDD:
        out_after = result.out_after
        out_before = result.out_before
    else:
        corner_reading = part.reader("corner", header)
        out_after = corner_reading(result.code)
        out_before = corner_reading(UNTRIMMED_CODE)

    target = TARGET_FRACTION * vdd
    residual = out_after - target
    print(f"residual_mv = {1e3 * abs(residual):.4f}")
    print(f"untrimmed_mv = {1e3 * (out_before - target):.4f}")
    print(f"code = {result.code}")
    print(f"residual_signed_mv = {1e3 * residual:.4f}")


def main():
    try:
        run()
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    except (BenchError, SimulationError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
