import pytest

from scord.netlist import NetlistError, main, merge, value

EXTRACTED = """\
* scord_dac, extracted by Magic
.subckt scord_dac VDD VSS VR
X0 drain VBN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=11u pre_layout=0
X1 VSS VBN drain VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.5u l=11u pre_layout=0
X2 drain VBN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=5.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=88p ps=0.5m w=0.5u l=11u pre_layout=0
X4 VR VDD VSS rppd l=17u w=2u b=0
Cw0 drain VSS 1.5e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def param(line, name):
    return value(dict(word.split("=") for word in line.split()[6:])[name])


def test_parallel_fingers_join_and_dummies_go():
    merged = devices(merge(EXTRACTED))
    assert sorted(merged) == ["X0", "X2", "X4"]
    assert param(merged["X0"], "w") == pytest.approx(1e-6)
    assert param(merged["X0"], "ng") == 2
    assert param(merged["X2"], "ng") == 1


RF_FINGERS = """\
.subckt scord_det VS VSS GP
X0 VS GP VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 rfmode=1
X1 VSS GP VS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 rfmode=1
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 rfmode=1
.ends
"""


def test_rf_fingers_stay_apart():
    merged = devices(merge(RF_FINGERS))
    assert sorted(merged) == ["X0", "X1"]
    assert all(param(line, "rfmode") == 1 and "ng=" not in line for line in merged.values())
    assert param(merged["X0"], "w") == pytest.approx(5e-6)


def test_junctions_follow_swapped_fingers():
    sink = devices(merge(EXTRACTED))["X0"]
    assert param(sink, "ad") == pytest.approx(0.17e-12 + 0.1e-12)
    assert param(sink, "as") == pytest.approx(95e-15 + 0.2e-12)
    assert param(sink, "pd") == pytest.approx(1.68e-6 + 1e-6)
    assert param(sink, "ps") == pytest.approx(0.88e-6 + 2e-6)


def test_capacitors_and_resistors_stay():
    text = merge(EXTRACTED)
    assert "Cw0 drain VSS 1.5e-15" in text
    assert "X4 VR VDD VSS rppd l=17u w=2u b=0" in text


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("w=0.5u l=11u pre_layout=0\nX1", "w=0.5x l=11u pre_layout=0\nX1"),
    EXTRACTED.replace(".subckt", "*"),
    EXTRACTED.replace("X1 VSS", "+ X1 VSS"),
    EXTRACTED.replace(" l=5.5u", ""),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_missing_netlist_fails(tmp_path):
    assert main(["netlist", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
