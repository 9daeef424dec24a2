import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

FINGERS = [
    ".subckt cell a b c vss",
    "X0 a g b vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0",
    "X1 b g a vss sg13_lv_nmos ad=0.2p pd=2u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0",
    "X2 a h b vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0",
    "X3 c c c vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0",
    "X4 a b vss rppd l=3.5u w=1u b=0",
    "C0 a vss 1.5f",
    ".ends cell",
]


def test_swapped_fingers_merge_with_their_junctions():
    merged = merge_fingers.merge(FINGERS)
    first = merged[1].split()
    assert first[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    fields = dict(field.split("=") for field in first[6:])
    assert float(fields["w"]) == pytest.approx(1e-6)
    assert fields["ng"] == "2"
    # X1 is drawn the other way round, so its source area is a's drain area
    assert float(fields["ad"]) == pytest.approx(95e-15 + 95e-15)
    assert float(fields["as"]) == pytest.approx(0.17e-12 + 0.2e-12)
    assert float(fields["pd"]) == pytest.approx(0.88e-6 + 0.88e-6)
    assert float(fields["ps"]) == pytest.approx(1.68e-6 + 2e-6)


def test_other_gates_shorted_devices_and_other_lines_stay():
    merged = merge_fingers.merge(FINGERS)
    assert len(merged) == len(FINGERS) - 1
    assert merged[2].startswith("X2 a h b vss")
    assert merged[3] == FINGERS[4]
    assert merged[4:] == FINGERS[5:]


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=0.5u l=fast"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=0.5u"])
