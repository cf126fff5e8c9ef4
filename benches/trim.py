import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scord.trim import (LEVELS_DBM, TARGET_FRACTION, TARGET_RESPONSIVITY, TRIM_TEMP,  # noqa: E402
                        TRIM_VDD, UNTRIMMED_CODE, GainResult, TrimError, gain_search, ratio_db,
                        record, responsivity, search)
from scord.spice import SimulationError, figure, run_deck, setting  # noqa: E402

ZERO_BODY = ROOT / "benches" / "trim_body.sp"
RF_BODY = ROOT / "benches" / "trim_rf.sp"
TOP = ROOT / "spice" / "scord.spice"

# the gain proxy's offset step: codes 24 and 40 move OUT by about +-16 mV at gain code 32
PROXY_CODES = (24, 40)

# an RF deck's operating point must repeat the zero deck's, or the two decks drew
# different mismatch
SAME_PART_V = 1e-6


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
    def __init__(self, folder, netlist):
        self.folder = folder
        self.netlist = netlist
        self.zero_body = ZERO_BODY.read_text()
        self.rf_body = RF_BODY.read_text()
        self.zeros = {}

    def simulate(self, stem, title, header, lines, body):
        # every deck of a part holds the same circuit, so each draws the same mismatch
        output = run_deck(self.folder, stem, "\n".join([
            title,
            f".include {header}",
            f".include {self.netlist}",
            f".include {TOP}",
            *lines,
            body,
        ]))
        return output, self.folder / f"{stem}.log"

    def zero(self, name, header, gain_code, code):
        key = (name, gain_code, code)
        if key not in self.zeros:
            output, log = self.simulate(f"{name}_gain{gain_code}_code{code}",
                                        f"scord trim bench, gain code {gain_code}, code {code}",
                                        header, [f".param gcode = {gain_code}", f".param code = {code}"],
                                        self.zero_body)
            self.zeros[key] = figure(output, "out_v", log)
        return self.zeros[key]

    def zero_reader(self, name, header, gain_code):
        return lambda code: self.zero(name, header, gain_code, code)

    def responsivity(self, name, header, gain_code, code):
        output, log = self.simulate(f"{name}_rf_gain{gain_code}_code{code}",
                                    f"scord trim bench, two levels, gain code {gain_code}, code {code}",
                                    header, [f".param gcode = {gain_code}", f".param code = {code}",
                                             f".param p_low = {LEVELS_DBM[0]:g}",
                                             f".param p_high = {LEVELS_DBM[1]:g}"],
                                    self.rf_body)
        zero = figure(output, "zero_v", log)
        expected = self.zero(name, header, gain_code, code)
        if abs(zero - expected) > SAME_PART_V:
            raise BenchError(f"{log}: zero-input OUT {zero:.7f} V against {expected:.7f} V from the "
                             f"zero deck, so the two decks are not the same part")
        return responsivity(figure(output, "out_low_v", log), figure(output, "out_high_v", log))

    def gain(self, name, header, gain_code):
        low, high = (self.zero(name, header, gain_code, code) for code in PROXY_CODES)
        return low - high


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
    part = Part(folder, netlist)

    # The tester reads two RF levels at each trial code. The bench reads them at
    # code 32 only, and scales by the amplifier's gain at each trial code, read
    # from the DAC's offset step at zero input: the DAC's current enters VS and
    # VR as the detector's does, so it sees the same gain.
    before = part.responsivity("trim", trim_conditions, UNTRIMMED_CODE, UNTRIMMED_CODE)
    mid_gain = part.gain("trim", trim_conditions, UNTRIMMED_CODE)
    gain = gain_search(lambda code: before * part.gain("trim", trim_conditions, code) / mid_gain)
    zero = search(part.zero_reader("trim", trim_conditions, gain.code), TRIM_VDD)
    predicted = gain.after

    # At the trim's own conditions the responsivity after both trims is read
    # with RF. Elsewhere the record keeps the predicted figure, and RF is read
    # at the corner's own conditions.
    trim_corner = temp == TRIM_TEMP and vdd == TRIM_VDD
    if trim_corner:
        after = part.responsivity("trim", trim_conditions, gain.code, zero.code)
        out_after, out_before, read = zero.out_after, zero.out_before, after
    else:
        after = predicted
        out_after = part.zero("corner", header, gain.code, zero.code)
        out_before = part.zero("corner", header, UNTRIMMED_CODE, UNTRIMMED_CODE)
        read = part.responsivity("corner", header, gain.code, zero.code)

    gain = GainResult(gain.code, TARGET_RESPONSIVITY, before, after)
    name = f"{corner}_sample_{seed}" if seed else corner
    record(folder / "trim_record.txt", name, gain, zero)

    target = TARGET_FRACTION * vdd
    residual = out_after - target
    print(f"residual_mv = {1e3 * abs(residual):.4f}")
    print(f"untrimmed_mv = {1e3 * (out_before - target):.4f}")
    print(f"code = {zero.code}")
    print(f"residual_signed_mv = {1e3 * residual:.4f}")
    print(f"gain_code = {gain.code}")
    print(f"responsivity_v_per_mw = {read:.5f}")
    print(f"resp_shift_db = {ratio_db(read, TARGET_RESPONSIVITY):.4f}")
    print(f"resp_untrimmed_db = {gain.untrimmed_db:.4f}")
    if trim_corner:
        print(f"resp_prediction_db = {ratio_db(after, predicted):.4f}")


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
