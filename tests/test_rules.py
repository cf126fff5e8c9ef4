import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scord.errors import MeasurementError
from scord.rules import measure

ROOT = Path(__file__).resolve().parent.parent

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5))]
NARROW_PAIR = [(M1, (20, 0, 20.2, 4)), (M1, (20.38, 0, 20.58, 4))]


def draw(tmp_path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("scord_try")
    for (layer, purpose), box in shapes:
        top.shapes(layout.layer(layer, purpose)).insert(db.DBox(*box))
    path = tmp_path / "scord_try.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("shapes, expected", [
    (TIE + [(ACTIV, (10, 0, 16, 1))], {"lub_distance_um": 15.0, "lub_places": 0}),
    (TIE + [(ACTIV, (10, 0, 26, 1))], {"lub_distance_um": 25.0, "lub_places": 1, "rule_places": 1}),
    (TIE + [(ACTIV, (13, 13, 16, 16))], {"lub_distance_um": 21.213, "lub_places": 1}),
    (TIE + [(ACTIV, (10, 0, 16, 1)), (ACTIV, (40, 0, 41, 1)), (NWELL, (38, -2, 43, 3))],
     {"lub_distance_um": 15.0, "lub_places": 0}),
    ([(ACTIV, (10, 0, 16, 1))], {"lub_distance_um": None, "lub_places": 1}),
    ([(M1, (0, 0, 0.5, 4)), (M1, (0.75, 1, 0.95, 3))] + NARROW_PAIR,
     {"m1_wide_space_um": 0.25, "wide_space_places": 0, "lub_distance_um": 0}),
    ([(M1, (0, 0, 0.5, 4)), (M1, (0.7, 1, 0.9, 3))] + NARROW_PAIR, {"m1_wide_space_um": 0.2, "wide_space_places": 1}),
    ([(M1, (0, 0, 0.5, 4)), (M1, (0.7, 1, 0.9, 1.8))], {"m1_wide_space_um": None, "wide_space_places": 0}),
    (NARROW_PAIR, {"m1_wide_space_um": None, "wide_space_places": 0}),
    ([(M2, (0, 0, 0.5, 4)), (M2, (0.74, 0, 1.24, 4))], {"mx_wide_space_um": 0.24, "wide_space_places": 0}),
    ([(M2, (0, 0, 0.5, 4)), (M2, (0.73, 0, 1.23, 4))], {"mx_wide_space_um": 0.23, "wide_space_places": 1}),
    ([(M3, (0, 0, 11, 11)), (M3, (11.65, 0, 22.65, 11))],
     {"mx_very_wide_space_um": 0.65, "mx_wide_space_um": None, "wide_space_places": 0}),
    ([(M3, (0, 0, 11, 11)), (M3, (11.5, 0, 22.5, 11))], {"mx_very_wide_space_um": 0.5, "wide_space_places": 1}),
    ([(TM2, (0, 0, 6, 60)), (TM2, (11.5, 0, 13.5, 60))], {"tm2_wide_space_um": 5.5, "wide_space_places": 0}),
    ([(TM2, (0, 0, 6, 60)), (TM2, (10, 0, 12, 60))], {"tm2_wide_space_um": 4.0, "rule_places": 1}),
])
def test_figures(tmp_path, shapes, expected):
    figures, _ = measure(draw(tmp_path, shapes))
    for name, value in expected.items():
        if value is None:
            assert name not in figures
        else:
            assert figures[name] == pytest.approx(value, abs=0.005)


@pytest.mark.parametrize("fault", ["unknown layer", "missing", "not a layout"])
def test_bad_layout_fails(tmp_path, fault):
    path = draw(tmp_path, TIE + [((200, 0), (0, 0, 1, 1))])
    if fault == "missing":
        path = tmp_path / "absent.gds"
    elif fault == "not a layout":
        path.write_text("not a layout\n")
    with pytest.raises(MeasurementError):
        measure(path)


def test_command(tmp_path):
    path = draw(tmp_path, TIE + [(ACTIV, (10, 0, 26, 1))])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt scord_try a b\n.ends\n")
    run = [sys.executable, "-m", "scord.rules", str(path), "--netlist", str(netlist)]
    done = subprocess.run(run, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert "lub_distance_um = 25.000" in done.stdout.splitlines()
    netlist.write_text(".subckt other a b\n.ends\n")
    assert subprocess.run(run, capture_output=True, text=True, cwd=ROOT).returncode != 0
