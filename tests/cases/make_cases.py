import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from scord.source import emf_half_volts

OUT_ZERO = 0.24


def write_table(path, names, rows):
    lines = ["".join(f" {name}".ljust(16) for name in names)]
    lines += ["".join(f"{value: .8e}".ljust(16) for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def square_law_case(folder, alpha2, alpha4, noise_rms):
    p_dbm = np.arange(-40.0, 1.0, 2.0)
    amplitude = emf_half_volts(p_dbm)
    out = OUT_ZERO + alpha2 * amplitude ** 2 + alpha4 * amplitude ** 4
    rows = [(index, power, half, value, 0.48 - 0.5 * (value - OUT_ZERO), 0.48)
            for index, (power, half, value) in enumerate(zip(p_dbm, amplitude, out))]
    write_table(folder / "sqlaw_steps.txt",
                ("idx", "p_dbm", "emf_half_v", "out_v", "vs_v", "vr_v"), rows)
    write_table(folder / "sqlaw_zero.txt",
                ("idx", "out_v", "vs_v", "vr_v"), [(0, OUT_ZERO, 0.48, 0.48)])
    write_table(folder / "sqlaw_noise.txt", ("idx", "onoise_v"), [(0, noise_rms)])
    write_noise_parts(folder / "sqlaw_noise_parts.txt", noise_rms)


def write_noise_parts(path, noise_rms):
    # two contributors of 0.6 and 0.8 of the total, in ngspice's noise2 listing
    lines = [f"onoise_total = {noise_rms:.10e}",
             f"onoise_total_n.xdut.xterm.xrbp.nr1_body thermal noise = {0.6 * noise_rms:.10e}",
             f"onoise_total_n.xdut.xdet.xm1.nsg13_lv_nmos_idid = {0.8 * noise_rms:.10e}"]
    path.write_text("\n".join(lines) + "\n")


def uneven_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[: np.searchsorted(time, stop) + 1]


def envelope_case(folder):
    time = uneven_time(300e-9, 0.5e-9, seed=1)
    beat = 2 * np.pi * 15e6 * time
    out = OUT_ZERO + 2e-3 * (1 + 0.8 * np.cos(beat + 0.4)) + 0.3e-3 * np.cos(2 * beat)
    write_table(folder / "envelope_out.txt", ("time", "v(out)"), zip(time, out))
    write_table(folder / "envelope_window.txt", ("idx", "t0", "t1"), [(0, 100e-9, 300e-9)])
    write_table(folder / "envelope_zero.txt", ("idx", "out_v"), [(0, OUT_ZERO)])


def twotone_case(folder):
    # the run at half the step reads a 4fm line a quarter larger
    for stem, fourth, seed in (("twotone_out", 0.1e-3, 2), ("twotone_half_out", 0.125e-3, 3)):
        time = uneven_time(1.5e-6, 2e-9, seed=seed)
        phase = 2 * np.pi * 1e6 * time
        out = (0.25 + 3e-3 * np.cos(2 * phase + 0.3) + fourth * np.cos(4 * phase + 1.1)
               + 0.05e-3 * np.cos(6 * phase))
        write_table(folder / f"{stem}.txt", ("time", "v(out)"), zip(time, out))
    write_table(folder / "twotone_window.txt", ("idx", "t0", "t1", "step", "half_step"),
                [(0, 0.5e-6, 1.5e-6, 25e-12, 12.5e-12)])


def table_cases(folder):
    folder.mkdir(parents=True, exist_ok=True)
    good = " idx             p_dbm           out_v\n"
    rows = [" 0.00000000e+00 -3.00000000e+01  2.40800000e-01\n",
            " 1.00000000e+00 -2.80000000e+01  2.41300000e-01\n",
            " 2.00000000e+00 -2.60000000e+01  2.42000000e-01\n"]
    (folder / "good.txt").write_text(good + "".join(rows))
    (folder / "empty.txt").write_text("")
    (folder / "header_only.txt").write_text(good)
    (folder / "truncated.txt").write_text(good + "".join(rows[:2]) + " 2.00000000e+00 -2.6000")
    (folder / "ragged.txt").write_text(good + rows[0] + rows[1].rstrip() + "  1.0\n" + rows[2])
    garbled = rows[1].replace("2.41300000e-01", "2.41#00000e-01")
    (folder / "garbled.txt").write_text(good + rows[0] + garbled + rows[2])
    not_finite = rows[1].replace("2.41300000e-01", "nan")
    (folder / "not_finite.txt").write_text(good + rows[0] + not_finite + rows[2])
    (folder / "no_header.txt").write_text("".join(rows))
    (folder / "repeated_scale.txt").write_text(
        " idx             idx             p_dbm\n"
        " 0.00000000e+00  0.00000000e+00 -3.00000000e+01\n"
        " 1.00000000e+00  1.00000000e+00 -2.80000000e+01\n")
    (folder / "clashing_columns.txt").write_text(
        " idx             idx             p_dbm\n"
        " 0.00000000e+00  5.00000000e+00 -3.00000000e+01\n")
    (folder / "time_backwards.txt").write_text(
        " time            v(out)\n"
        " 0.00000000e+00  2.40000000e-01\n"
        " 2.00000000e-09  2.40100000e-01\n"
        " 1.00000000e-09  2.40200000e-01\n")


if __name__ == "__main__":
    square_law_case(HERE / "sqlaw_compressing", alpha2=4.0, alpha4=-24.0, noise_rms=50e-6)
    square_law_case(HERE / "sqlaw_expanding", alpha2=4.0, alpha4=2.0, noise_rms=1e-6)
    envelope_case(HERE / "envelope")
    twotone_case(HERE / "twotone")
    table_cases(HERE / "tables")
