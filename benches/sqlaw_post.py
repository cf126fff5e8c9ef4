import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scord.errors import ScordError
from scord.fit import fit_law
from scord.noise import by_group, read_parts
from scord.post import print_figures, run, run_folder
from scord.source import emf_half_volts
from scord.sqlaw import ERROR_TOP_DBM, analyse, point_at
from scord.tables import read_row, read_table

STEP_COLUMNS = ("p_dbm", "emf_half_v", "out_v")


def main():
    run_dir = run_folder()
    steps = read_table(run_dir / "sqlaw_steps.txt", STEP_COLUMNS)
    zero = read_row(run_dir / "sqlaw_zero.txt", ("out_v", "vs_v"))
    noise = read_row(run_dir / "sqlaw_noise.txt", ("onoise_v",))["onoise_v"]

    p_dbm = steps["p_dbm"]
    amplitude = steps["emf_half_v"]
    check_source(p_dbm, amplitude)
    rise = steps["out_v"] - zero["out_v"]

    # law error, range and fit
    law = analyse(p_dbm, rise, noise)
    fit = fit_law(p_dbm, amplitude, rise)
    top = point_at(law.p_dbm, ERROR_TOP_DBM)
    top_row = point_at(p_dbm, ERROR_TOP_DBM)

    figures = {
        "range_db": law.range_db,
        "error_db": law.worst_error_db,
        "p_lo_dbm": law.p_lo_dbm,
        "p_hi_dbm": law.p_hi_dbm,
        "e_m10_db": law.error_db[top],
        "rise_m10_mv": 1e3 * law.rise[top],
        "rise_m20_mv": 1e3 * law.rise[point_at(law.p_dbm, -20.0)],
        "out_m10_v": steps["out_v"][top_row],
        "vs_zero_v": zero["vs_v"],
        "noise_uv": 1e6 * noise,
        "alpha2": fit.alpha2,
        "alpha4": fit.alpha4,
        "alpha_ratio": fit.ratio,
    }
    if fit.alpha4 != 0:
        figures["v1db_mv"] = 1e3 * fit.v1db
    print_figures(figures)
    print_noise(run_dir / "sqlaw_noise_parts.txt", noise)

    # notes, table and plot data
    for note in notes(law, fit):
        print(f"note: {note}")
    print_table(law)
    write_csv(run_dir / "sqlaw_table.csv", law)


def print_noise(path, total):
    parts, listed_total = read_parts(path)
    if abs(listed_total - total) > 1e-3 * total:
        raise ScordError(f"{path}: total {listed_total:g} V differs from the noise file's {total:g} V")
    groups = by_group(parts)
    resistors = [value for name, value in parts.items() if name.endswith(".nr1")]
    figures = {f"noise_{group}_uv": 1e6 * value for group, value in sorted(groups.items())}
    figures["noise_rppd_uv"] = 1e6 * sum(value * value for value in resistors) ** 0.5
    print_figures(figures)
    for name, value in sorted(parts.items(), key=lambda item: -item[1])[:6]:
        print(f"noise contributor {name}: {1e6 * value:.1f} uV")


def check_source(p_dbm, amplitude):
    expected = emf_half_volts(p_dbm)
    worst = np.max(np.abs(amplitude / expected - 1))
    if worst > 1e-3:
        raise ScordError(f"emf_half_v departs from the 100 ohm source power by {100 * worst:.2g} %")


def notes(law, fit):
    if law.p_hi_bound:
        yield (f"the law error stays within 1 dB up to the sweep top ({law.p_hi_dbm:g} dBm), "
               f"so p_hi_dbm and range_db are lower bounds")
    if law.p_lo_bound:
        yield (f"dV stays above the noise level down to the sweep bottom ({law.p_lo_dbm:g} dBm), "
               f"so p_lo_dbm is a bound and range_db a lower bound")
    elif law.p_lo_source == "law error":
        yield "p_lo_dbm is set by the law error, which passes 1 dB above the noise point"
    else:
        yield "p_lo_dbm is set by the noise level"
    if fit.alpha4 == 0:
        yield "alpha4 is zero, so v1db_mv is not printed"


def print_table(law):
    print(f"{'p_dbm':>8} {'dv_mv':>12} {'e_db':>8}")
    for power, rise, error in zip(law.p_dbm, law.rise, law.error_db):
        print(f"{power:8.2f} {1e3 * rise:12.6f} {error:8.3f}")


def write_csv(path, law):
    lines = ["p_dbm,dv_v,e_db"]
    lines += [f"{power:.6g},{rise:.9g},{error:.6g}"
              for power, rise, error in zip(law.p_dbm, law.rise, law.error_db)]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    run(main, "sqlaw_post")
