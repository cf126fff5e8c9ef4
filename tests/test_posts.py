import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_post(script, case, tmp_path, remove=None, swap=None):
    run_dir = tmp_path / case
    shutil.copytree(CASES / case, run_dir)
    if remove:
        (run_dir / remove).unlink()
    if swap:
        first, second = (run_dir / name for name in swap)
        first.rename(run_dir / "swap")
        second.rename(first)
        (run_dir / "swap").rename(second)
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    found = {}
    for line in completed.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_sqlaw_compressing(tmp_path):
    # alpha2 = 4 and alpha4 = -24 give e(-8) = -0.911 dB and e(-6) = -1.553 dB.
    # The noise level of 158.1 uV (50 uV rms) lies between 126.8 uV at -38 and 200.9 uV at -36.
    completed = run_post("sqlaw_post.py", "sqlaw_compressing", tmp_path)
    found = figures(completed)
    expected = {
        "p_hi_dbm": -7.7224, "p_lo_dbm": -37.0401, "range_db": 29.3177,
        "error_db": 0.54996, "e_m10_db": -0.54996, "rise_m10_mv": 70.4, "out_m10_v": 0.3104,
        "vs_zero_v": 0.48, "noise_uv": 50.0, "alpha2": 4.0, "alpha4": -24.0,
        "alpha_ratio": -6.0, "v1db_mv": 213.787,
    }
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=2e-4, rel=1e-5), name
    assert "note: p_lo_dbm is set by the noise level" in completed.stdout
    assert "lower bound" not in completed.stdout

    table = (tmp_path / "sqlaw_compressing" / "sqlaw_table.csv").read_text().splitlines()
    assert table[0] == "p_dbm,dv_v,e_db"
    assert len(table) == 22


def test_sqlaw_expanding_reports_bounds(tmp_path):
    # alpha4 = +2 stays under 1 dB to 0 dBm (e = 0.413 dB), and 1 uV noise is far below the sweep
    completed = run_post("sqlaw_post.py", "sqlaw_expanding", tmp_path)
    found = figures(completed)
    assert found["p_hi_dbm"] == 0.0
    assert found["p_lo_dbm"] == -40.0
    assert found["range_db"] == 40.0
    assert found["error_db"] == pytest.approx(0.04278, abs=1e-4)
    assert found["alpha_ratio"] == pytest.approx(0.5, rel=1e-5)
    assert found["v1db_mv"] == pytest.approx(740.579, rel=1e-5)
    notes = [line for line in completed.stdout.splitlines() if line.startswith("note:")]
    assert len(notes) == 2
    assert all("lower bound" in note for note in notes)


def test_envelope(tmp_path):
    # OUT = zero + 2 mV (1 + 0.8 cos(15 MHz)) + 0.3 mV cos(30 MHz), so 20 log10(0.8)
    found = figures(run_post("envelope_post.py", "envelope", tmp_path))
    assert found["gain_15mhz_db"] == pytest.approx(-1.938, abs=0.01)


def test_twotone(tmp_path):
    # 3 mV at 2 MHz over 0.1 mV at 4 MHz, with a 6 MHz product beside them, and
    # 0.125 mV at 4 MHz at half the step
    found = figures(run_post("twotone_post.py", "twotone", tmp_path))
    assert found["im4_rejection_db"] == pytest.approx(29.542, abs=0.01)
    assert found["v2fm_mv"] == pytest.approx(3.0, rel=1e-3)
    assert found["v4fm_mv"] == pytest.approx(0.1, rel=1e-3)
    assert found["step_ps"] == pytest.approx(25)
    assert found["im4_rejection_half_step_db"] == pytest.approx(27.604, abs=0.01)
    assert found["v4fm_half_step_mv"] == pytest.approx(0.125, rel=1e-3)
    assert found["im4_step_change_db"] == pytest.approx(1.938, abs=0.01)


def test_twotone_step_change_is_a_magnitude(tmp_path):
    found = figures(run_post("twotone_post.py", "twotone", tmp_path,
                             swap=("twotone_out.txt", "twotone_half_out.txt")))
    assert found["im4_rejection_db"] == pytest.approx(27.604, abs=0.01)
    assert found["im4_step_change_db"] == pytest.approx(1.938, abs=0.01)


@pytest.mark.parametrize("script, case, remove", [
    ("sqlaw_post.py", "sqlaw_compressing", "sqlaw_steps.txt"),
    ("sqlaw_post.py", "sqlaw_compressing", "sqlaw_zero.txt"),
    ("sqlaw_post.py", "sqlaw_compressing", "sqlaw_noise.txt"),
    ("envelope_post.py", "envelope", "envelope_out.txt"),
    ("envelope_post.py", "envelope", "envelope_window.txt"),
    ("envelope_post.py", "envelope", "envelope_zero.txt"),
    ("twotone_post.py", "twotone", "twotone_out.txt"),
    ("twotone_post.py", "twotone", "twotone_window.txt"),
    ("twotone_post.py", "twotone", "twotone_half_out.txt"),
])
def test_missing_file_fails(script, case, remove, tmp_path):
    completed = run_post(script, case, tmp_path, remove)
    assert completed.returncode != 0
    assert remove in completed.stderr
    assert "missing" in completed.stderr
    assert not any(FIGURE.match(line) for line in completed.stdout.splitlines())


def test_unset_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, "benches/twotone_post.py"], cwd=ROOT,
                               env=environment, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr


def test_envelope_of_an_ideal_squarer_reads_zero_db(tmp_path):
    # two equal tones at 1.9 GHz -+ 7.5 MHz squared without any filter, over 400 ns,
    # which holds whole periods of every product (multiples of 2.5 MHz)
    time = np.arange(0, 400e-9 + 1e-13, 1 / (32 * 1.9e9))
    tones = np.cos(2 * np.pi * 1892.5e6 * time) + np.cos(2 * np.pi * 1907.5e6 * time)
    out = 0.24 + 5e-3 * tones ** 2
    run_dir = tmp_path / "ideal"
    run_dir.mkdir()
    np.savetxt(run_dir / "envelope_out.txt", np.column_stack([time, out]), fmt="% .10e",
               header="time v(out)", comments="")
    (run_dir / "envelope_window.txt").write_text("idx t0 t1\n0 0 4e-07\n")
    (run_dir / "envelope_zero.txt").write_text("idx out_v\n0 0.24\n")

    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    completed = subprocess.run([sys.executable, "benches/envelope_post.py"], cwd=ROOT,
                               env=environment, capture_output=True, text=True, timeout=60)
    assert figures(completed)["gain_15mhz_db"] == pytest.approx(0.0, abs=0.01)
