import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from scord.errors import ScordError
from scord.model import read_parameters

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*)\s*=\s*(?P<value>[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# generated blocks in markdown and reStructuredText
MARKS = {
    ".md": (re.compile(r"^<!-- table (?P<name>\w+) -->$"), "<!-- end of table -->"),
    ".rst": (re.compile(r"^\.\. table (?P<name>\w+)$"), ".. end of table"),
}


STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<word>met|missed)\b")


class PublishError(ScordError):
    pass


def number(value, digits=None):
    """A figure as the documents print it, with a true minus sign."""
    if value is None:
        return ""
    if not math.isfinite(value):
        raise PublishError(f"figure {value} is not a number")
    size = abs(value)
    if digits is None:
        digits = 0 if size >= 1000 or value == int(value) and size < 1e6 else 1 if size >= 100 else 2 if size >= 1 else 3
    text = f"{value:,.{digits}f}" if size >= 1000 else f"{value:.{digits}f}"
    if digits > 0 and size < 1 and size > 0 and float(text) == 0:
        text = f"{value:.2g}"
    return text.replace("-", "−")


UNITS = {"deg": "°", "us": "µs", "uV": "µV", "uA": "µA", "um": "µm"}


def plain(value):
    return f"{value:g}".replace("-", "−")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {plain(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {plain(row['max'])}")
    if not parts:
        return "reported"
    text = " and ".join(parts)
    if "min" in row and "max" in row:
        text = f"{plain(row['min'])} to {plain(row['max'])}"
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    return f"{text} {unit}".strip()


def load_config(path):
    """Every [[spec]] row of a configuration and the files that it includes, in order."""
    path = Path(path)
    if not path.is_file():
        raise PublishError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows, corners = [], []
    for name in included:
        inner = load_config(ROOT / name)
        rows += inner["spec"]
        corners += inner["corner"]
    return {"spec": rows + data.get("spec", []), "corner": corners + data.get("corner", []),
            "locked": [row["name"] for row in rows]}


class Run:
    """The report files of one whole run of every configuration, under build/signoff."""

    def __init__(self, folder):
        self.folder = Path(folder)
        stamp = self.folder / "commit.txt"
        if not stamp.is_file():
            raise PublishError(f"{stamp}: no commit stamp, so the run cannot be named")
        self.commit = stamp.read_text().strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", self.commit):
            raise PublishError(f"{stamp}: garbled commit stamp {self.commit!r}")

    def report(self, config):
        path = self.folder / config / "report.json"
        if not path.is_file():
            raise PublishError(f"{path}: no report")
        try:
            report = json.loads(path.read_text())
            report["checks"], report["figures"], report["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise PublishError(f"{path}: garbled report ({error})") from None
        return report

    def values(self, config):
        """{row: {corner: [values]}} and {row: netlist kinds}, from the run's values.csv."""
        path = self.folder / config / "spec" / "values.csv"
        if not path.is_file():
            raise PublishError(f"{path}: no values")
        values, kinds = {}, {}
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise PublishError(f"{path}: no header row, where, value, netlist")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise PublishError(f"{path}: unreadable value in {line}") from None
                corner = line["where"].split(",")[0].split()[0]
                values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
                kinds.setdefault(line["row"], set()).add(line["netlist"])
        return values, kinds

    def values_where(self, config, name):
        """{place: [values]} of one row, where a place is the corner with its 'at' settings."""
        path = self.folder / config / "spec" / "values.csv"
        if not path.is_file():
            raise PublishError(f"{path}: no values")
        found = {}
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                if line.get("row") != name:
                    continue
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise PublishError(f"{path}: unreadable value in {line}") from None
                place = re.sub(r"\s*\bsample\s+\S+", "", line["where"]).strip(" ,")
                found.setdefault(place, []).append(value)
        if not found:
            raise PublishError(f"{path}: no values of {name}")
        return found

    def statuses(self, config):
        """Each row's status; stretch rows are judged in the spec check's notes."""
        spec = self.report(config)["checks"].get("spec", {})
        found = {item["name"]: item["status"] for item in spec.get("items", [])}
        for note in spec.get("notes", []):
            match = STRETCH.match(note)
            if match:
                found[match["name"]] = "pass" if match["word"] == "met" else "fail"
        return found

    def log(self, config, bench, corner):
        """What a bench printed at one corner: the deck's log, then its post script's or its command's."""
        folder = self.folder / config / "spec" / bench / corner
        paths = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
        if not paths:
            raise PublishError(f"{folder}: no run log")
        return [line for path in paths for line in path.read_text().splitlines()]

    def figures(self, config, bench, corner):
        figures = {}
        for line in self.log(config, bench, corner):
            match = FIGURE.match(line.strip())
            if match:
                figures[match["name"]] = float(match["value"])
        return figures

    def figure(self, config, bench, corner, name):
        figures = self.figures(config, bench, corner)
        if name not in figures:
            raise PublishError(f"{config}: {bench} at {corner} printed no {name}")
        return figures[name]

    def echo(self, config, bench, corner, prefix):
        for line in self.log(config, bench, corner):
            if line.startswith(prefix):
                return line[len(prefix):].strip()
        raise PublishError(f"{config}: {bench} at {corner} printed no line '{prefix}'")


def shown(row, values):
    """A row's figure at one corner: the worst against its limit, or the span of its samples."""
    if not values:
        return ""
    if len(values) == 1:
        return number(values[0])
    if "max" in row and "min" not in row:
        return number(max(values))
    if "min" in row and "max" not in row:
        return number(min(values))
    return f"{number(min(values))} to {number(max(values))}"


STATUS = {"pass": "met", "fail": "missed", "pending": "pending", "open": "pending"}


def pending_rows():
    """Keys of signoff/pending, the rows that may fail."""
    path = ROOT / "signoff" / "pending"
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()} if path.is_file() else set()


def status(row, statuses, config="scord"):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "reported"
    word = STATUS.get(statuses.get(row["name"], ""), statuses.get(row["name"], "not run"))
    if word == "missed" and f"{config}:spec:{row['name']}" in pending_rows():
        word = "missed, in the pending list"
    return f"{word} (stretch)" if row.get("stretch") else word


def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


def list_table(header, lines, title=None):
    out = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if str(cell) else "     -" for cell in line[1:]]
    return out


def kind(kinds):
    names = sorted(kinds)
    return {"layout": "extracted", "schematic": "schematic"}.get(names[0], names[0]) if len(names) == 1 else ", ".join(names)


# blocks

def spec_rows(run, config, names, corners=CORNERS):
    rows = load_config(ROOT / "signoff" / f"{config}.toml")["spec"]
    values, kinds = run.values(config)
    statuses = run.statuses(config)
    lines = []
    for row in rows:
        if row["name"] not in names:
            continue
        at = values.get(row["name"], {})
        lines.append([row["name"], limit_text(row)] + [shown(row, at.get(corner, [])) for corner in corners]
                     + [kind(kinds.get(row["name"], {"not run"})), status(row, statuses, config)])
    return lines


def results(run):
    config = load_config(ROOT / "signoff" / "scord.toml")
    lines = spec_rows(run, "scord", config["locked"])
    return markdown(["row", "limit", *CORNERS, "netlist", "status"], lines)


def project_rows(run):
    config = load_config(ROOT / "signoff" / "scord.toml")
    names = [row["name"] for row in config["spec"] if row["name"] not in config["locked"]]
    return markdown(["row", "limit", *CORNERS, "netlist", "status"], spec_rows(run, "scord", names))


def corner_table(name):
    """Every row of a configuration whose corners are its own, a column each."""
    def table(run):
        config = load_config(ROOT / "signoff" / f"{name}.toml")
        corners = [corner["name"] for corner in config["corner"]]
        lines = spec_rows(run, name, [row["name"] for row in config["spec"]], corners)
        return markdown(["row", "limit", *corners, "netlist", "status"], lines)
    return table


# responsivity after both trims, for firmware: (conditions, configuration, row,
# the corner or the 'at' setting that picks the row's values)
FIRMWARE = (
    ("tt, 27 °C, 1.2 V, 20 samples", "scord", "responsivity_trimmed", "tt"),
    ("ss transistors, wcs passives, 27 °C, 1.2 V", "scord_trim", "responsivity_trimmed_process", "ss_wcs_trim"),
    ("ff transistors, bcs passives, 27 °C, 1.2 V", "scord_trim", "responsivity_trimmed_process", "ff_bcs_trim"),
    ("ss_cold: ss, wcs, −40 °C, 1.08 V, 20 samples", "scord", "responsivity_trimmed_corners", "ss_cold"),
    ("ff_hot: ff, bcs, 85 °C, 1.32 V, 20 samples", "scord", "responsivity_trimmed_corners", "ff_hot"),
    ("tt, 27 °C, 1.08 V", "scord", "responsivity_trimmed_supply", "vdd=1.08"),
    ("tt, 27 °C, 1.32 V", "scord", "responsivity_trimmed_supply", "vdd=1.32"),
)


def span(low, high, digits=None):
    return number(low, digits) if low == high else f"{number(low, digits)} to {number(high, digits)}"


def firmware(run):
    from scord.trim import TARGET_RESPONSIVITY

    lines = []
    for label, config, name, place in FIRMWARE:
        found = run.values_where(config, name)
        values = [value for where, group in found.items() for value in group
                  if place in re.split(r"[\s,]+", where)]
        if not values:
            raise PublishError(f"{config}: no values of {name} at {place}")
        low, high = min(values), max(values)
        lines.append([label, span(low, high),
                      span(TARGET_RESPONSIVITY * 10 ** (low / 10), TARGET_RESPONSIVITY * 10 ** (high / 10), 3),
                      len(values)])
    return markdown(["conditions", "against the target (dB)", "responsivity (V/mW)", "parts"], lines)


DRAWN = ("scord_term", "scord_det", "scord_dac")


def cells(run):
    lines = []
    for cell in DRAWN:
        report = run.report(cell)
        checks = report["checks"]
        area = report["figures"].get(f"{cell}.area_um2")
        if area is None:
            raise PublishError(f"{cell}: no area in its report")
        drc = checks.get("drc", {}).get("items", [{}])[0].get("text", "not run")
        lvs = checks.get("lvs", {}).get("items", [{}])[0].get("text", "not run")
        rows = load_config(ROOT / "signoff" / f"{cell}.toml")["spec"]
        values, _ = run.values(cell)
        figures = []
        for row in rows:
            at = values.get(row["name"], {})
            spread = [value for corner in at for value in at[corner]]
            if not spread:
                figures.append(f"{row['name']}: not run")
                continue
            low, high = min(spread), max(spread)
            span = number(low) if low == high else f"{number(low)} to {number(high)}"
            figures.append(f"{row['name']} {span} ({limit_text(row)})")
        lines.append([cell, number(area, 0), drc, lvs, "; ".join(figures), report["verdict"]])
    return markdown(["cell", "area (µm²)", "DRC", "LVS", "rows, all corners and samples", "verdict"], lines)


def headroom_places():
    """(configuration, corner, supply) of every corner and crossing that runs the headroom bench."""
    places = []
    for config in ("scord", "scord_crossings"):
        corners = {corner["name"]: corner for corner in load_config(ROOT / "signoff" / f"{config}.toml")["corner"]}
        names = CORNERS if config == "scord" else list(corners)
        for name in names:
            if name not in corners:
                raise PublishError(f"{config}: no corner {name}")
            places.append((config, name, corners[name]["vdd"]))
    return places


def headroom(run):
    lines = []
    dac = run.values("scord_dac")[0].get("dac_compliance", {})
    dac_crossings = run.values("scord_crossings")[0].get("dac_compliance", {})
    for config, corner, _ in headroom_places():
        figures = run.figures(config, "headroom", corner)
        for name in ("sat_margin_zero_mv", "sat_margin_top_mv", "out_top_v", "vs_top_v"):
            if name not in figures:
                raise PublishError(f"{config}: headroom at {corner} printed no {name}")
        zero = run.echo(config, "headroom", corner, "least margin at zero input:")
        top = run.echo(config, "headroom", corner, "least margin at the top:")
        compliance = (dac if config == "scord" else dac_crossings).get(corner, [])
        lines.append([corner, number(figures["sat_margin_zero_mv"]), number(figures["sat_margin_top_mv"]),
                      f"{zero} / {top}", number(figures["out_top_v"]), number(figures["vs_top_v"]),
                      number(compliance[0]) if compliance else "not run"])
    return markdown(["corner or crossing", "zero input (mV)", "top point (mV)", "device (zero / top)",
                     "OUT at the top (V)", "VS at the top (V)", "DAC compliance (V)"], lines)


def reference(run):
    """The IREF pin's level at zero input and the room that it leaves the reference source."""
    lines = []
    for config, corner, vdd in headroom_places():
        figures = run.figures(config, "headroom", corner)
        for name in ("iref_pin_v", "iref_room_v"):
            if name not in figures:
                raise PublishError(f"{config}: headroom at {corner} printed no {name}")
        lines.append([corner, number(vdd), number(figures["iref_pin_v"]), number(figures["iref_room_v"])])
    return markdown(["corner or crossing", "VDD (V)", "IREF pin (V)", "room below VDD (V)"], lines)


SQLAW = (
    ("top of the range P_hi, law error passes 1 dB", "p_hi_dbm", "dBm"),
    ("bottom of the range P_lo, rise 10 dB over the output noise", "p_lo_dbm", "dBm"),
    ("output rise at −10 dBm", "rise_m10_mv", "mV"),
    ("OUT at −10 dBm", "out_m10_v", "V"),
    ("VS at zero input", "vs_zero_v", "V"),
    ("rms output noise, 1 kHz to 1 GHz", "noise_uv", "µV"),
    ("of which the pair's channels", "noise_pair_uv", "µV"),
    ("of which the OTA", "noise_ota_uv", "µV"),
    ("of which the gate networks and routes", "noise_gate_networks_uv", "µV"),
    ("of which R1, R2 and the divider", "noise_gain_resistors_uv", "µV"),
    ("of which the loads", "noise_load_uv", "µV"),
    ("α4/α2, referred to EMF/2 of the source", "alpha_ratio", "V⁻²"),
)


def sqlaw(run):
    figures = {corner: run.figures("scord", "sqlaw", corner) for corner in CORNERS}
    lines = []
    for label, name, unit in SQLAW:
        row = [label, unit]
        for corner in CORNERS:
            if name not in figures[corner]:
                raise PublishError(f"scord: sqlaw at {corner} printed no {name}")
            row.append(number(figures[corner][name]))
        lines.append(row)
    return markdown(["figure", "unit", *CORNERS], lines)


# datasheet: minimum, typical (tt) and maximum over the three corners, in
# groups; a row is (label, configuration, row name), the same with a unit for a
# row that has none, or (label, configuration, bench, figure, unit) for a
# figure that a bench prints beside its rows
CHARACTERISTICS = {
    "detector": (
        ("Square-law input range", "scord", "range"),
        ("Bottom of the range, rise 10 dB over the output noise", "scord", "range_bottom"),
        ("Top of the range, law error passes 1 dB", "scord", "sqlaw", "p_hi_dbm", "dBm"),
        ("Law error, −30 to −10 dBm", "scord", "sqlaw_error"),
        ("Output rise at −20 dBm", "scord", "sqlaw", "rise_m20_mv", "mV"),
        ("Output rise at −10 dBm", "scord", "sqlaw", "rise_m10_mv", "mV"),
        ("Output noise, zero input, 1 kHz to 1 GHz", "scord", "sqlaw", "noise_uv", "µV rms"),
        ("Envelope response at 15 MHz, −20 dBm", "scord", "envelope_bw"),
        ("2fm over 4fm, two tones of −20 dBm, fm = 1 MHz", "scord", "im4_rejection"),
        ("Response drop at 10.5 GHz against 1.9 GHz, −20 dBm", "scord", "response_10g5"),
        ("Output pole with 2 pF, from VS to OUT", "scord", "output_pole"),
        ("Return loss at 1.9 GHz against 100 Ω", "scord_term", "term_match"),
        ("VS − VR at zero input, detector core alone, mean ± 3σ of 20 samples", "scord_det", "det_balance"),
    ),
    "zero_trim": (
        ("Zero-input output less 0.2·VDD, code 32, no mismatch", "scord", "divider_balance"),
        ("Change of that from 1.08 to 1.32 V", "scord", "divider_supply_shift"),
        ("Zero-input output before trim, σ of 20 samples", "scord", "zero_untrimmed_sigma", "mV"),
        ("Zero-input output after trim, 20 samples, worst", "scord", "zero_trimmed"),
        ("After trim at 27 °C and 1.2 V, read at ss_cold and ff_hot, 20 samples", "scord", "zero_trimmed_corners", "mV"),
        ("Trim step at OUT around code 32", "scord", "trim_step"),
        ("Largest |DNL| of the trim DAC, worst of 20 mismatch samples", "scord_dac", "dac_dnl"),
        ("Smallest step of the trim DAC, worst of 20 mismatch samples", "scord_dac", "dac_monotonic"),
        ("Lowest VS and VR for the DAC's full-scale current within 1 %", "scord_dac", "dac_compliance"),
        ("Trim step with the register in d_cosim, code 32 to 31", "scord", "register_trim_step"),
        ("Code on T0 to T5 after reset, register in d_cosim", "scord", "register_reset_code"),
        ("Code on T0 to T5 after loading 31, register in d_cosim", "scord", "register_load_code"),
    ),
    "gain_trim": (
        ("Largest step of the rise for one gain code, −20 dBm", "scord", "gain_step"),
        ("Smallest step of the rise for one gain code, −20 dBm", "scord", "gain_monotonic"),
        ("Rise at gain code 0 against code 32", "scord", "gain_range_low"),
        ("Rise at gain code 63 against code 32", "scord", "gain_range_high"),
        ("Responsivity after both trims against 2.39 V/mW, 27 °C, 1.2 V, 20 samples", "scord",
         "responsivity_trimmed"),
        ("Responsivity before the trim against 2.39 V/mW, 27 °C, 1.2 V, 20 samples", "scord",
         "responsivity_untrimmed", "dB"),
        ("Gain step with the register in d_cosim, code 32 to 33, trim code 40", "scord",
         "register_gain_step"),
        ("Code on G0 to G5 after reset, register in d_cosim", "scord", "register_gain_reset_code"),
        ("Code on G0 to G5 after loading 33, register in d_cosim", "scord", "register_gain_load_code"),
    ),
    "supply": (
        ("Supply current, zero input, IREF excluded", "scord", "supply_current"),
        ("Phase margin of the amplifier loop, 2 pF", "scord", "ota_phase_margin"),
        ("Start-up from a 1 µs supply ramp to a settled output", "scord", "startup"),
        ("Least Vds − vdss of the bias and the OTA, diodes excluded", "scord", "saturation_margin"),
    ),
    "model_register": (
        ("Model rise against transistors at −20 dBm", "scord", "model_agreement"),
        ("Register bench, failed checks", "scord", "logic_bench"),
        ("Reset test, unknown or wrong output bits", "scord", "logic_reset"),
        ("Setup slack, slow and fast corners, 5 % derate", "scord", "flow_setup_slack"),
        ("Hold slack, slow and fast corners, 5 % derate", "scord", "flow_hold_slack"),
        ("Route and antenna violations", "scord", "flow_violations"),
    ),
}

TITLES = {
    "detector": "Detector",
    "zero_trim": "Zero-input output and trim",
    "gain_trim": "Responsivity trim",
    "supply": "Supply, stability and start-up",
    "model_register": "Model and register",
}


def worst(row, values):
    """A row's values at one corner as the low and high ends that the datasheet shows."""
    if "max" in row and "min" not in row:
        return max(values), max(values)
    if "min" in row and "max" not in row:
        return min(values), min(values)
    return min(values), max(values)


def characteristic(run, entry):
    """One line of a datasheet table: label, min, typ, max, unit, limit, source."""
    label, config = entry[0], entry[1]
    rows = {row["name"]: row for row in load_config(ROOT / "signoff" / f"{config}.toml")["spec"]}
    values, kinds = run.values(config)
    if len(entry) in (3, 4):
        name = entry[2]
        if name not in rows:
            raise PublishError(f"{config}: no row {name}")
        row = rows[name]
        found = {corner: worst(row, values[name][corner])
                 for corner in CORNERS if corner in values.get(name, {})}
        unit = UNITS.get(row.get("unit", ""), row.get("unit", "")) or (entry[3] if len(entry) == 4 else "")
        limit, origin = limit_text(row), kind(kinds.get(name, {"not run"}))
        if unit and limit.endswith(" " + unit):
            limit = limit[: -len(unit) - 1]
    else:
        bench, name, unit = entry[2:]
        found = {corner: (run.figure(config, bench, corner, name),) * 2 for corner in CORNERS}
        limit, origin = "", kind(set().union(*kinds.values())) if kinds else "not run"
    if not found:
        raise PublishError(f"{config}: no figure for {entry[2]}")
    low = min(pair[0] for pair in found.values())
    high = max(pair[1] for pair in found.values())
    typical = ""
    if "tt" in found:
        typical = number(found["tt"][0]) if found["tt"][0] == found["tt"][1] else ""
    if len(found) == 1 and typical:
        low = high = None
    return [label, number(low), typical, number(high), unit, limit, origin]


def characteristics_table(group):
    def table(run):
        lines = [characteristic(run, entry) for entry in CHARACTERISTICS[group]]
        return list_table(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source"], lines, TITLES[group])
    return table


MODEL = (
    ("alpha2", "fall of VS − VR over A², V/V²"),
    ("alpha4", "fall of VS − VR over A⁴, V/V⁴"),
    ("gain", "amplifier gain at gain code 0, V/V"),
    ("gain_slope", "share of that gain added per code"),
    ("out_zero", "zero-input output, V"),
    ("supply", "supply of the fit, V"),
    ("cc", "coupler each side, F"),
    ("input_pole", "gate network roll-off, Hz"),
    ("carrier_pole", "detector node, Hz"),
    ("ro", "output resistance, Ω"),
    ("co", "on-chip output capacitance at gain code 0, F"),
    ("co_slope", "output capacitance added per code, F"),
    ("headroom", "top of the swing below VDD at gain code 0, V"),
    ("headroom_slope", "headroom added per code, V"),
)


def model_parameters(run):
    parameters = {}
    for corner in CORNERS:
        path = run.folder / "scord" / "spec" / "model" / corner / "model_params.txt"
        if not path.is_file():
            raise PublishError(f"{path}: no model parameters")
        parameters[corner] = read_parameters(path)
    lines = []
    for name, meaning in MODEL:
        row = [name, meaning]
        for corner in CORNERS:
            if name not in parameters[corner]:
                raise PublishError(f"model parameters at {corner}: no {name}")
            row.append(f"{parameters[corner][name]:.4g}".replace("-", "−"))
        lines.append(row)
    return list_table(["Parameter", "Meaning", *CORNERS], lines)


RF_BENCHES = ("sqlaw", "twotone", "envelope", "highband")
TIMING = re.compile(r"^Transient (?P<name>analysis time|timepoints) = *(?P<value>[0-9.]+)\s*$")


def cputime(run):
    """ngspice's own analysis time of each RF bench at each corner of the whole run, one figure a transient."""
    lines = []
    for bench in RF_BENCHES:
        row = [bench]
        for corner in CORNERS:
            found = {"analysis time": [], "timepoints": []}
            for line in run.log("scord", bench, corner):
                match = TIMING.match(line.strip())
                if match:
                    found[match["name"]].append(float(match["value"]))
            seconds, points = found["analysis time"], found["timepoints"]
            if not seconds or len(seconds) != len(points):
                raise PublishError(f"scord: {bench} at {corner} logged {len(seconds)} analysis times "
                                   f"and {len(points)} counts of time points")
            row.append(f"{' + '.join(number(value, 0) for value in seconds)} s, "
                       f"{' + '.join(number(value, 0) for value in points)} points")
        lines.append(row)
    return markdown(["bench", *CORNERS], lines)


RECORDS = (
    ("Top of the range, −40 to +5 dBm in 0.5 dB steps", "p_hi_dbm", "dBm", ("sqlaw", "p_hi_dbm")),
    ("2fm over 4fm, spectrum to 10·fm", "im4_rejection_db", "dB", ("twotone", "im4_rejection_db")),
    ("Response drop at 10.5 GHz, sweep from 0.5 to 12 GHz", "response_drop_10g5_db", "dB",
     ("highband", "response_drop_db")),
)


def read_records(folder):
    """The model's records at each corner and the commit of the tree that made them."""
    folder = Path(folder)
    stamp = folder / "commit.txt"
    if not stamp.is_file():
        raise PublishError(f"{stamp}: no commit stamp, so the records cannot be named")
    figures = {}
    for corner in CORNERS:
        path = folder / corner / "summary.txt"
        if not path.is_file():
            raise PublishError(f"{path}: no records")
        figures[corner] = {}
        for line in path.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                raise PublishError(f"{path}: unreadable line {line!r}")
            figures[corner][match["name"]] = float(match["value"])
    return stamp.read_text().strip(), figures


def records(run, folder):
    commit, figures = read_records(folder)
    lines = []
    for label, name, unit, (bench, printed) in RECORDS:
        row = [label]
        for corner in CORNERS:
            if name not in figures[corner]:
                raise PublishError(f"records at {corner}: no {name}")
            row.append(f"{number(figures[corner][name])} {unit}")
        transistors = [number(run.figure("scord", bench, corner, printed)) for corner in CORNERS]
        row.append(", ".join(transistors) + f" {unit}")
        lines.append(row)
    return commit, list_table(["Record", *CORNERS, "transistors (tt, ss_cold, ff_hot)"], lines)


CONFIGS = ("scord", "scord_crossings", "scord_term", "scord_det", "scord_dac")


def moved(run, before):
    """Every row whose figure at some corner differs between two whole runs, as printed."""
    lines = []
    for config in CONFIGS:
        rows = load_config(ROOT / "signoff" / f"{config}.toml")["spec"]
        now, _ = run.values(config)
        then, _ = before.values(config)
        for row in rows:
            name = row["name"]
            corners = list(dict.fromkeys([*then.get(name, {}), *now.get(name, {})]))
            changes = []
            for corner in corners:
                old = shown(row, then.get(name, {}).get(corner, [])) or "not run"
                new = shown(row, now.get(name, {}).get(corner, [])) or "not run"
                if old != new:
                    changes.append(f"{corner} {old} → {new}")
            if changes:
                lines.append([config, name, limit_text(row), "; ".join(changes)])
    return markdown(["configuration", "row", "limit", "before → after"], lines)


BLOCKS = {
    "results": results,
    "project_rows": project_rows,
    "crossings": corner_table("scord_crossings"),
    "trim_corners": corner_table("scord_trim"),
    "firmware": firmware,
    "cells": cells,
    "headroom": headroom,
    "reference": reference,
    "sqlaw": sqlaw,
    **{f"characteristics_{group}": characteristics_table(group) for group in CHARACTERISTICS},
    "model_parameters": model_parameters,
    "cputime": cputime,
}


def as_list_table(lines):
    """A markdown table of this module as a reStructuredText list-table."""
    rows = [[cell.strip() for cell in line.strip("|").split(" | ")] for line in lines if not line.startswith("|---")]
    return list_table(rows[0], rows[1:])


def fill(path, run, before=None, records_folder=None):
    """Rewrite every generated block of a document from the run (and the run before, for moved)."""
    path = Path(path)
    start, end = MARKS[path.suffix]
    source = path.read_text().splitlines()
    out, index, seen = [], 0, []
    while index < len(source):
        line = source[index]
        out.append(line)
        match = start.match(line)
        index += 1
        if not match:
            continue
        name = match["name"]
        if name not in BLOCKS and name not in ("moved", "records"):
            raise PublishError(f"{path}: unknown table {name}")
        try:
            index = source.index(end, index) + 1
        except ValueError:
            raise PublishError(f"{path}: table {name} has no end mark") from None
        if name == "moved":
            if before is None:
                raise PublishError(f"{path}: table moved needs the run before (BEFORE)")
            stamp = (f"Written by make tables (scord/publish.py) from the whole runs on commit "
                     f"{before.commit} (before) and {run.commit} (after).")
            table = moved(run, before)
        elif name == "records":
            if records_folder is None:
                raise PublishError(f"{path}: table records needs the model's records (RECORDS)")
            commit, table = records(run, records_folder)
            stamp = (f"Written by make tables (scord/publish.py) from make records on commit {commit} "
                     f"and the whole run on commit {run.commit}.")
        else:
            stamp = f"Written by make tables (scord/publish.py) from the whole run on commit {run.commit}."
            table = BLOCKS[name](run)
        if path.suffix == ".rst" and table and table[0].startswith("|"):
            table = as_list_table(table)
        out += ["", stamp, ""] + table + ["", end]
        seen.append(name)
    if not seen:
        raise PublishError(f"{path}: no generated table")
    path.write_text("\n".join(out) + "\n")
    return seen


def main(arguments):
    usage = "usage: python3 -m scord.publish [--before RUN] [--records FOLDER] RUN DOCUMENT..."
    before = records_folder = None
    while arguments[:1] in (["--before"], ["--records"]):
        if len(arguments) < 2:
            raise SystemExit(usage)
        if arguments[0] == "--before":
            before = Run(arguments[1])
        else:
            records_folder = arguments[1]
        arguments = arguments[2:]
    if len(arguments) < 2:
        raise SystemExit(usage)
    run = Run(arguments[0])
    for document in arguments[1:]:
        names = fill(document, run, before, records_folder)
        print(f"{document}: {', '.join(names)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ScordError as error:
        raise SystemExit(f"error: {error}")
