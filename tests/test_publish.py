import json

import pytest

from scord import publish
from scord.publish import PublishError, Run, fill, limit_text, number, shown


def make_run(tmp_path, values=None, log=None, report=None, commit="1a2b3c4"):
    folder = tmp_path / "signoff"
    (folder / "scord" / "spec" / "sqlaw" / "tt").mkdir(parents=True)
    (folder / "commit.txt").write_text(commit + "\n")
    report = report if report is not None else {
        "verdict": "PASS", "figures": {},
        "checks": {"spec": {"items": [{"name": "range", "status": "pass"}, {"name": "noise", "status": "fail"}]}}}
    (folder / "scord" / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    (folder / "scord" / "spec" / "values.csv").write_text(values if values is not None else (
        "row,where,value,unit,netlist\n"
        "range,tt,29.3,dB,layout\n"
        "range,ss_cold,29.1,dB,layout\n"
        'zero,"tt, 3sigma of 20 samples",-5.9,mV,layout\n'
        'zero,"tt, 3sigma of 20 samples",6.3,mV,layout\n'))
    (folder / "scord" / "spec" / "sqlaw" / "tt" / "run.log").write_text(log if log is not None else (
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "p_hi_dbm = -3.1\n"
        "noise_uv = 4.3041e+02\n"
        "least margin at zero input: xota.xm1\n"))
    return Run(folder)


def test_numbers_print_as_the_documents_do():
    assert number(29.3456) == "29.35"
    assert number(-32.51) == "−32.51"
    assert number(430.41) == "430.4"
    assert number(41567.12) == "41,567"
    assert number(0.2406) == "0.241"
    assert number(0) == "0"
    assert number(32) == "32"
    with pytest.raises(PublishError):
        number(float("nan"))


def test_limits_read_from_a_row():
    assert limit_text({"min": 20, "unit": "dB"}) == "≥ 20 dB"
    assert limit_text({"max": 2.0, "unit": "mV"}) == "≤ 2 mV"
    assert limit_text({"min": -4, "max": 4, "unit": "mV"}) == "−4 to 4 mV"
    assert limit_text({"stretch": True}) == "reported"


def test_worst_against_the_limit_in_both_orders():
    assert shown({"max": 2}, [0.5, 1.8]) == "1.80"
    assert shown({"max": 2}, [1.8, 0.5]) == "1.80"
    assert shown({"min": 60}, [70.2, 63.9]) == "63.90"
    assert shown({"min": 60}, [63.9, 70.2]) == "63.90"
    assert shown({"min": -4, "max": 4}, [1.5, -2.5]) == "−2.50 to 1.50"
    assert shown({"max": 2}, []) == ""


def test_run_reads_values_statuses_and_logs(tmp_path):
    run = make_run(tmp_path)
    values, kinds = run.values("scord")
    assert values["range"] == {"tt": [29.3], "ss_cold": [29.1]}
    assert values["zero"]["tt"] == [-5.9, 6.3]
    assert kinds["range"] == {"layout"}
    assert run.statuses("scord") == {"range": "pass", "noise": "fail"}
    assert run.figure("scord", "sqlaw", "tt", "noise_uv") == pytest.approx(430.41)
    assert run.echo("scord", "sqlaw", "tt", "least margin at zero input:") == "xota.xm1"
    assert run.commit == "1a2b3c4"


def test_missing_or_garbled_inputs_fail(tmp_path):
    run = make_run(tmp_path / "a", report="{not json")
    with pytest.raises(PublishError):
        run.report("scord")
    with pytest.raises(PublishError):
        run.report("scord_dac")
    with pytest.raises(PublishError):
        make_run(tmp_path / "b", values="row,where,value,unit,netlist\nrange,tt,abc,dB,layout\n").values("scord")
    with pytest.raises(PublishError):
        make_run(tmp_path / "c", values="name,value\n").values("scord")
    run = make_run(tmp_path / "d")
    with pytest.raises(PublishError):
        run.figure("scord", "sqlaw", "tt", "p_lo_dbm")
    with pytest.raises(PublishError):
        run.figures("scord", "sqlaw", "ff_hot")
    with pytest.raises(PublishError):
        make_run(tmp_path / "e", commit="not a commit")
    (tmp_path / "d" / "signoff" / "commit.txt").unlink()
    with pytest.raises(PublishError):
        Run(tmp_path / "d" / "signoff")


def test_fill_rewrites_only_the_generated_block(tmp_path, monkeypatch):
    run = make_run(tmp_path)
    monkeypatch.setitem(publish.BLOCKS, "demo", lambda run: ["| a |", "|---|", "| 1 |"])
    document = tmp_path / "notes.md"
    document.write_text("text before\n<!-- table demo -->\nold line\n<!-- end of table -->\ntext after\n")
    assert fill(document, run) == ["demo"]
    text = document.read_text()
    assert "old line" not in text and "| 1 |" in text
    assert text.startswith("text before\n") and text.endswith("text after\n")
    assert "commit 1a2b3c4" in text
    first = text
    fill(document, run)
    assert document.read_text() == first


@pytest.mark.parametrize("text", [
    "<!-- table demo -->\nno end\n",
    "<!-- table nothing -->\n<!-- end of table -->\n",
    "no table at all\n",
])
def test_fill_refuses_broken_documents(tmp_path, monkeypatch, text):
    run = make_run(tmp_path)
    monkeypatch.setitem(publish.BLOCKS, "demo", lambda run: ["x"])
    document = tmp_path / "notes.md"
    document.write_text(text)
    with pytest.raises(PublishError):
        fill(document, run)


def test_worst_ends_follow_the_limit():
    assert publish.worst({"max": 2}, [0.5, 1.8]) == (1.8, 1.8)
    assert publish.worst({"min": 60}, [70.2, 63.9]) == (63.9, 63.9)
    assert publish.worst({"min": -4, "max": 4}, [1.5, -2.5]) == (-2.5, 1.5)


def test_moved_lists_only_rows_that_changed(tmp_path, monkeypatch):
    before = make_run(tmp_path / "before", commit="aaaaaaa")
    after = make_run(tmp_path / "after", commit="bbbbbbb", values=(
        "row,where,value,unit,netlist\n"
        "range,tt,29.3,dB,layout\n"
        "range,ss_cold,28.9,dB,layout\n"))
    monkeypatch.setattr(publish, "CONFIGS", ("scord",))
    lines = publish.moved(after, before)
    assert len(lines) == 3
    assert "ss_cold 29.10 → 28.90" in lines[2] and "tt" not in lines[2].split("|")[4]


def test_records_need_a_stamp_and_readable_lines(tmp_path):
    folder = tmp_path / "records"
    for corner in publish.CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "summary.txt").write_text("p_hi_dbm = -3.0\n")
    with pytest.raises(PublishError):
        publish.read_records(folder)
    (folder / "commit.txt").write_text("1a2b3c4\n")
    commit, figures = publish.read_records(folder)
    assert commit == "1a2b3c4" and figures["tt"]["p_hi_dbm"] == -3.0
    (folder / "tt" / "summary.txt").write_text("p_hi_dbm: -3.0\n")
    with pytest.raises(PublishError):
        publish.read_records(folder)


def test_characteristic_spans_the_corners(tmp_path):
    run = make_run(tmp_path)
    line = publish.characteristic(run, ("Square-law input range", "scord", "range"))
    assert line == ["Square-law input range", "29.10", "29.30", "29.30", "dB", "≥ 20", "extracted"]
    with pytest.raises(PublishError):
        publish.characteristic(run, ("Envelope", "scord", "envelope_bw"))


def test_reference_reads_every_corner_and_crossing(tmp_path):
    run = make_run(tmp_path)
    places = publish.headroom_places()
    assert ("scord", "ss_cold", 1.08) in places and len(places) == 10
    for index, (config, corner, vdd) in enumerate(places):
        folder = run.folder / config / "spec" / "headroom" / corner
        folder.mkdir(parents=True, exist_ok=True)
        level = 0.70 + 0.01 * index
        (folder / "run.log").write_text(f"iref_pin_v = {level}\niref_room_v = {vdd - level:.4f}\n")
    lines = publish.reference(run)
    assert lines[0] == "| corner or crossing | VDD (V) | IREF pin (V) | room below VDD (V) |"
    assert lines[3] == "| ss_cold | 1.08 | 0.710 | 0.370 |"
    assert len(lines) == 2 + len(places)

    (run.folder / "scord_crossings" / "spec" / "headroom" / places[-1][1] / "run.log").write_text(
        "iref_pin_v = 0.75\n")
    with pytest.raises(PublishError):
        publish.reference(run)


def test_cputime_lists_each_transient(tmp_path, monkeypatch):
    run = make_run(tmp_path)
    monkeypatch.setattr(publish, "RF_BENCHES", ("twotone",))
    for corner in publish.CORNERS:
        folder = run.folder / "scord" / "spec" / "twotone" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(
            "Transient analysis time = 245.2\nTransient timepoints = 161000\n"
            "Transient analysis time = 490.7\nTransient timepoints = 323000\n")
    lines = publish.cputime(run)
    assert lines[2] == ("| twotone | 245 + 491 s, 161,000 + 323,000 points | "
                        "245 + 491 s, 161,000 + 323,000 points | 245 + 491 s, 161,000 + 323,000 points |")
    (run.folder / "scord" / "spec" / "twotone" / "ff_hot" / "run.log").write_text(
        "Transient analysis time = 245.2\nTransient timepoints = 161000\nTransient analysis time = 490.7\n")
    with pytest.raises(PublishError):
        publish.cputime(run)
