import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

SCHEMATIC = """* cell
.subckt cell vdd vss a b
xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 $ one device of three fingers
xu1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 $ two units with draws of their own
xu2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
"""


def extracted(fingers):
    return "* cell, extracted\n.subckt cell vdd vss a b\n" + "\n".join(fingers) + "\nC1 a vss 1.5f\n.ends\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "fet" in line]


def test_fingers_of_one_schematic_device_become_that_device():
    text = extracted([
        "X1 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15",
        "X2 vss a b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15",
        "X3 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15",
    ])
    merged = merge_fingers.merge(text, merge_fingers.schematic_devices(SCHEMATIC, "cell"))
    [device] = devices(merged)
    assert device[1:5] == ["b", "a", "vss", "vss"]
    assert "m=3" in device
    assert "ad=0.58" in device and "as=0.386667" in device
    assert "C1 a vss 1.5f" in merged and "X" in merged


def test_units_of_separate_schematic_devices_stay_apart():
    text = extracted([
        "X4 b a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2",
        "X5 b a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2",
    ])
    merged = merge_fingers.merge(text, merge_fingers.schematic_devices(SCHEMATIC, "cell"))
    assert len(devices(merged)) == 2
    assert all("m=" not in " ".join(device) for device in devices(merged))


def test_a_count_unlike_the_schematic_keeps_the_fingers():
    text = extracted([
        "X1 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15",
        "X2 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15",
    ])
    merged = merge_fingers.merge(text, merge_fingers.schematic_devices(SCHEMATIC, "cell"))
    assert len(devices(merged)) == 2


def test_shorted_dummies_become_one():
    text = extracted([
        "X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=3.0 ps=20 w=1 l=1",
        "X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1",
    ])
    [device] = devices(merge_fingers.merge(text, merge_fingers.schematic_devices(SCHEMATIC, "cell")))
    assert "m=2" in device


def test_flattened_names_follow_the_extraction():
    inner = ".subckt pair vss g\nxm1 inside g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3\n.ends\n"
    top = inner + ".subckt top vss in\nx1 vss in pair\n.ends\n"
    found = merge_fingers.schematic_devices(top, "top")
    assert found[(("vss", "x1_inside"), "in", "vss", "sky130_fd_pr__nfet_01v8", 2.0, 0.15)] == [3.0]


def test_scaled_values_and_garbled_lines():
    assert merge_fingers.value("1.334k") == pytest.approx(1334.0)
    assert merge_fingers.value("2u") == pytest.approx(2e-6)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.value("wide")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.parse_mos("X1 a b c d sky130_fd_pr__nfet_01v8 w=1")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.schematic_devices(SCHEMATIC, "nokit")
