# ============================================================================
# test_merge_fingers.py  known answers for merge_fingers.py
# ============================================================================

import pytest

from scripts import merge_fingers

HEADER = ["* ota, extracted by Magic", ".subckt ota A B C VDDA VSS"]
FOOTER = ["Cw0 A B 1.5e-15", ".ends ota"]


def finger(name, drain, gate, source, bulk, ad, as_, w="10u", length="0.5u", model="sg13_lv_nmos"):
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd=20u as={as_} ps=10u "
            f"w={w} l={length} pre_layout=0")


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], params)
    return found


def test_two_fingers_become_one():
    lines = HEADER + [finger("X0", "A", "B", "VSS", "VSS", "3p", "1p"),
                      finger("X1", "A", "B", "VSS", "VSS", "3p", "1p")] + FOOTER
    out = devices(merge_fingers.merge(lines))
    assert list(out) == ["X0"]
    nodes, params = out["X0"]
    assert nodes == ["A", "B", "VSS", "VSS"]
    assert float(params["w"]) == pytest.approx(20e-6)
    assert params["ng"] == "2"
    assert float(params["ad"]) == pytest.approx(6e-12)
    assert float(params["as"]) == pytest.approx(2e-12)
    assert float(params["pd"]) == pytest.approx(40e-6)


def test_reversed_finger_brings_its_areas_across():
    # the second finger has drain and source the other way round: its 1p drain
    # area sits on C, the first finger's source
    lines = HEADER + [finger("X0", "A", "B", "C", "VSS", "3p", "2p"),
                      finger("X1", "C", "B", "A", "VSS", "1p", "5p")] + FOOTER
    _, params = devices(merge_fingers.merge(lines))["X0"]
    assert float(params["ad"]) == pytest.approx(8e-12)
    assert float(params["as"]) == pytest.approx(3e-12)
    assert params["ng"] == "2"


def test_other_length_gate_or_model_stays_apart():
    lines = HEADER + [finger("X0", "A", "B", "VSS", "VSS", "3p", "1p"),
                      finger("X1", "A", "B", "VSS", "VSS", "3p", "1p", length="1u"),
                      finger("X2", "A", "C", "VSS", "VSS", "3p", "1p"),
                      finger("X3", "A", "B", "VSS", "VDDA", "3p", "1p", model="sg13_lv_pmos")] + FOOTER
    out = devices(merge_fingers.merge(lines))
    assert sorted(out) == ["X0", "X1", "X2", "X3"]
    assert all(params["ng"] == "1" for _, params in out.values())


def test_shorted_dummy_dropped_and_wiring_kept():
    lines = HEADER + [finger("X0", "A", "B", "VSS", "VSS", "3p", "1p"),
                      finger("X1", "C", "C", "C", "C", "3p", "1p")] + FOOTER
    merged = merge_fingers.merge(lines)
    assert list(devices(merged)) == ["X0"]
    assert "Cw0 A B 1.5e-15" in merged
    assert merged[-1] == ".ends ota"


def test_capacitor_passes_through():
    lines = HEADER + [finger("X0", "A", "B", "VSS", "VSS", "3p", "1p"),
                      "X9 A B cap_cmim l=5.1u w=5.1u"] + FOOTER
    assert "X9 A B cap_cmim l=5.1u w=5.1u" in merge_fingers.merge(lines)


def test_garbled_width_fails():
    lines = HEADER + [finger("X0", "A", "B", "VSS", "VSS", "3p", "1p", w="ten")] + FOOTER
    with pytest.raises(merge_fingers.BadNetlist):
        merge_fingers.merge(lines)


def test_missing_parameter_fails():
    lines = HEADER + ["X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u"] + FOOTER
    with pytest.raises(merge_fingers.BadNetlist):
        merge_fingers.merge(lines)


def test_no_device_or_no_end_fails():
    with pytest.raises(merge_fingers.BadNetlist):
        merge_fingers.merge(HEADER + FOOTER)
    with pytest.raises(merge_fingers.BadNetlist):
        merge_fingers.merge(HEADER + [finger("X0", "A", "B", "VSS", "VSS", "3p", "1p")])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
