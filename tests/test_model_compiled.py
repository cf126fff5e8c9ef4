import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "scord.va"
FAULTS = ROOT / "tests" / "faults"

CARRIER = 1.9e9
VDD = 1.2
VDD_HIGH = 1.32
LOAD = 2e-12

# alpha4 gives a tenth of the mean at MEAN_AMPLITUDE: a4 A^4 = (a2 A^2) / 9
ALPHA2 = 10.0
MEAN_AMPLITUDE = 0.1
ALPHA4 = ALPHA2 / (9 * MEAN_AMPLITUDE ** 2)

# the law above holds at OUT at GAIN_CODE, where the gain is 4 (1 + 0.0125 * 20) = 5
GAIN_CODE = 20
GAIN_RATIO = 1.25

CARD = {
    "alpha2": ALPHA2 / 5,
    "alpha4": ALPHA4 / 5,
    "gain": 4.0,
    "gain_slope": 0.0125,
    "gain_code": GAIN_CODE,
    "out_zero": 0.25,
    "supply": VDD,
    "zero_ratio": 0.2,
    "cc": 20e-12,
    "input_pole": 1e15,
    "fref": CARRIER,
    "carrier_pole": 1e9,
    "ro": 1000.0,
    "co": 2e-12,
    "co_slope": 0.05e-12,
    "headroom": 0.03,
    "headroom_slope": 0.001,
    "knee": 0.01,
}

STEP_AMPLITUDE = 0.05
STEP_AT = 20e-9
CLIP_AMPLITUDE = 0.3
DC_VOLTS = 0.1
# 95 carrier periods, well after the 5 ns output pole has settled
WINDOW = (60e-9, 60e-9 + 95 / CARRIER)


def law(amplitude):
    return ALPHA2 * amplitude ** 2 + ALPHA4 * amplitude ** 4


def zero(vdd):
    return CARD["out_zero"] + CARD["zero_ratio"] * (vdd - CARD["supply"])


def source(index, positive, negative, supply, model="synthetic"):
    return [
        f"bp{index} sp{index} 0 v = {positive}",
        f"bn{index} sn{index} 0 v = {negative}",
        f"rp{index} sp{index} p{index} 50",
        f"rn{index} sn{index} n{index} 50",
        f"n{index} p{index} n{index} out{index} {supply} 0 {model}",
        f"cl{index} out{index} 0 {LOAD:g}",
    ]


def deck(osdi):
    tone = f"sin(2*pi*{CARRIER:g}*time)"
    step = f"(time > {STEP_AT:g} ? {STEP_AMPLITUDE:g} : 0)"
    card = " ".join(f"{name}={value:.10g}" for name, value in CARD.items())
    lines = [
        "synthetic model checks",
        f".model synthetic scord {card}",
        f".model synthetic0 scord {card.replace(f'gain_code={GAIN_CODE}', 'gain_code=0')}",
        ".option method=trap reltol=1e-6",
        f"vdd vdd 0 {VDD:g}",
        f"vddh vddh 0 {VDD_HIGH:g}",
        *source(1, f"{MEAN_AMPLITUDE:g}*{tone}", f"-{MEAN_AMPLITUDE:g}*{tone}", "vdd"),
        *source(2, f"{CLIP_AMPLITUDE:g}*{tone}", f"-{CLIP_AMPLITUDE:g}*{tone}", "vdd"),
        *source(3, f"{step}*{tone}", f"-{step}*{tone}", "vdd"),
        *source(4, f"{DC_VOLTS:g}", f"-{DC_VOLTS:g}", "vddh"),
        *source(5, f"{MEAN_AMPLITUDE:g}*{tone}", f"-{MEAN_AMPLITUDE:g}*{tone}", "vdd", "synthetic0"),
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "save v(out1) v(out2) v(out3) v(out4) v(out5)",
        f"tran {1 / (40 * CARRIER):.4g} {WINDOW[1]:.6g} 0 {1 / (40 * CARRIER):.4g}",
        f"meas tran mean_out avg v(out1) from={WINDOW[0]:.6g} to={WINDOW[1]:.6g}",
        f"meas tran clip_out avg v(out2) from={WINDOW[0]:.6g} to={WINDOW[1]:.6g}",
        f"meas tran blocked_out avg v(out4) from={WINDOW[0]:.6g} to={WINDOW[1]:.6g}",
        f"meas tran code0_out avg v(out5) from={WINDOW[0]:.6g} to={WINDOW[1]:.6g}",
        f"meas tran step_zero avg v(out3) from={STEP_AT / 2:.6g} to={STEP_AT:.6g}",
        f"let half = step_zero + {0.5 * law(STEP_AMPLITUDE):.10g}",
        f"let most = step_zero + {0.8 * law(STEP_AMPLITUDE):.10g}",
        "meas tran step_half when v(out3)=half rise=1",
        "meas tran step_most when v(out3)=most rise=1",
        "set numdgt=10",
        "print mean_out clip_out blocked_out code0_out step_zero step_half step_most",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(log):
    values = {}
    for name in ("mean_out", "clip_out", "blocked_out", "code0_out", "step_zero", "step_half",
                 "step_most"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        assert len(found) >= 1, f"no {name} in the ngspice log:\n{log[-2000:]}"
        value = float(found[-1])
        assert math.isfinite(value), f"{name} is {value}"
        values[name] = value
    return values


def simulate(source_file, folder):
    osdi = folder / "scord.osdi"
    compiled = subprocess.run(["openvaf", str(source_file), "-o", str(osdi)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    (folder / "synthetic.sp").write_text(deck(osdi))
    run = subprocess.run(["ngspice", "-b", "synthetic.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert not re.search(r"error|too small|aborted", log, re.IGNORECASE), log[-2000:]
    return figures(log)


def check(values):
    # mean of the law at MEAN_AMPLITUDE, the a4 term a tenth of it
    assert values["mean_out"] - zero(VDD) == pytest.approx(law(MEAN_AMPLITUDE), rel=0.01)

    # the gain law: code 0 gives the mean over GAIN_RATIO
    assert values["code0_out"] - zero(VDD) == pytest.approx(law(MEAN_AMPLITUDE) / GAIN_RATIO,
                                                            rel=0.01)

    # far past full scale the output sits at VDD less the headroom at the code
    headroom = CARD["headroom"] + CARD["headroom_slope"] * GAIN_CODE
    assert values["clip_out"] == pytest.approx(VDD - headroom, abs=2e-3)

    # one pole of ro (co + load) at the code: 50 % to 80 % of the step takes tau ln 2.5
    tau = CARD["ro"] * (CARD["co"] + CARD["co_slope"] * GAIN_CODE + LOAD)
    assert values["step_zero"] == pytest.approx(zero(VDD), abs=1e-4)
    assert values["step_most"] - values["step_half"] == pytest.approx(tau * math.log(2.5),
                                                                      rel=0.03)

    # DC across the pins is blocked, and the zero follows its own supply
    assert values["blocked_out"] == pytest.approx(zero(VDD_HIGH), abs=1e-4)


def test_compiled_model_meets_hand_values(tmp_path):
    check(simulate(SOURCE, tmp_path))


def patched_source(tmp_path, name):
    (tmp_path / "model").mkdir()
    shutil.copy(SOURCE, tmp_path / "model" / "scord.va")
    with open(FAULTS / name) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=tmp_path, check=True)
    return tmp_path / "model" / "scord.va"


@pytest.mark.parametrize("name", ["model_alpha4_factor_inverted.patch",
                                  "model_swing_limit_above_vdd.patch",
                                  "model_output_capacitor_dropped.patch"])
def test_compiled_model_slip_is_caught(tmp_path, name):
    source_file = patched_source(tmp_path, name)
    assert source_file.read_text() != SOURCE.read_text()
    values = simulate(source_file, tmp_path)
    with pytest.raises(AssertionError):
        check(values)
