import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import switch_stress  # noqa: E402

NETLIST = """* akips_bootsw
.subckt akips_bootsw vdd vss a b trk
xm1 top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 $ pull-up
xsw a gate b a sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ nf=1 ad=0.58 as=0.58
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends
"""
PORTS = {"vdd": "vdd", "vss": "0", "a": "store", "b": "hold", "trk": "trk"}
NAMES = ["time", "v(vdd)", "v(store)", "v(hold)", "v(x.top)", "v(x.gate)", "v(x.bot)"]


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "akips_bootsw.sp"
    path.write_text(NETLIST)
    return path


def columns(tmp_path, rows, names=NAMES):
    path = tmp_path / "waves.txt"
    lines = [" ".join(names)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return switch_stress.read_waveforms(path)


def test_every_terminal_pair_of_every_device(netlist):
    ports, devices = switch_stress.read_devices(netlist)
    assert ports == ["vdd", "vss", "a", "b", "trk"]
    pairs = {(device, t1[0] + t2[0]) for device, t1, t2 in switch_stress.terminal_pairs(devices)}
    # Terminals on one node are no pair: drain and body of xm1, drain and body of xsw.
    assert pairs == {
        ("xm1", "dg"), ("xm1", "ds"), ("xm1", "gs"), ("xm1", "gb"), ("xm1", "sb"),
        ("xsw", "dg"), ("xsw", "ds"), ("xsw", "gs"), ("xsw", "gb"), ("xsw", "sb"),
        ("xcb", "c0c1"),
    }


def test_known_answer(tmp_path, netlist):
    # Tracking at the fast corner: gate 2.30 V, a at 0.55 V, hold at 0.40 V. The switch's gate to
    # its source on the hold side, 1.90 V, beats the bootstrap capacitor's 1.70 V.
    data = columns(tmp_path, [[0.0, 1.98, 0.55, 0.40, 2.35, 2.30, 0.65]])
    vmax, device, pair, nodes, when = switch_stress.worst_pair(netlist, data, "x", PORTS)
    assert vmax == pytest.approx(1.90, abs=1e-9)
    assert (device, pair, nodes) == ("xsw", "gs", "gate-b")


def test_a_negative_difference_counts_by_its_size(tmp_path, netlist):
    # The bottom plate 1.95 V above the top plate, the largest pair, is negative in terminal order.
    # The largest positive difference is 1.8 V, on the pull-up's source to body.
    data = columns(tmp_path, [[0.0, 1.8, 0.3, 0.3, 0.0, 0.3, 1.95]])
    vmax, device, pair, nodes, when = switch_stress.worst_pair(netlist, data, "x", PORTS)
    assert vmax == pytest.approx(1.95, abs=1e-9)
    assert (device, pair) == ("xcb", "c0c1")


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_sample_wins_in_either_order(tmp_path, netlist, order):
    low = [1.98, 0.5, 0.5, 2.3, 2.2, 0.5]
    high = [1.98, 0.5, 0.5, 2.5, 2.45, 0.5]
    samples = [low, high] if order == 0 else [high, low]
    data = columns(tmp_path, [[1e-9] + samples[0], [2e-9] + samples[1]])
    vmax, device, pair, nodes, when = switch_stress.worst_pair(netlist, data, "x", PORTS)
    assert vmax == pytest.approx(2.0, abs=1e-9)
    assert when == pytest.approx(2e-9 if order == 0 else 1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_device_wins_in_either_order(tmp_path, netlist, order):
    # Either the capacitor (top to bot) or the switch (gate to a) carries the larger voltage.
    cap_worst = [0.0, 1.8, 0.4, 0.4, 2.2, 2.0, 0.0]
    switch_worst = [0.0, 1.8, 0.4, 0.4, 2.0, 2.3, 0.6]
    data = columns(tmp_path, [cap_worst if order == 0 else switch_worst])
    vmax, device, pair, nodes, when = switch_stress.worst_pair(netlist, data, "x", PORTS)
    if order == 0:
        assert (vmax, device) == (pytest.approx(2.2), "xcb")
    else:
        assert (vmax, device) == (pytest.approx(1.9), "xsw")


def test_missing_node_raises(tmp_path, netlist):
    data = columns(tmp_path, [[0.0, 1.8, 0.4, 0.4, 2.2, 2.0]], NAMES[:-1])
    with pytest.raises(switch_stress.StressError, match="x.bot"):
        switch_stress.worst_pair(netlist, data, "x", PORTS)


def test_missing_port_net_raises(tmp_path, netlist):
    data = columns(tmp_path, [[0.0, 1.8, 0.4, 0.4, 2.2, 2.0, 0.0]])
    ports = {key: value for key, value in PORTS.items() if key != "a"}
    with pytest.raises(switch_stress.StressError, match="port a"):
        switch_stress.worst_pair(netlist, data, "x", ports)


@pytest.mark.parametrize("text", [
    "",
    "time v(vdd)\n",
    "time v(vdd)\n0 1.8\n1e-9 oops\n",
    "time v(vdd)\n0 1.8\n1e-9\n",
    "time v(vdd)\n0 nan\n",
])
def test_garbled_waveforms_raise(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(switch_stress.StressError):
        switch_stress.read_waveforms(path)


def test_missing_files_and_cells_raise(tmp_path, netlist):
    with pytest.raises(switch_stress.StressError):
        switch_stress.read_waveforms(tmp_path / "absent.txt")
    with pytest.raises(switch_stress.StressError):
        switch_stress.read_devices(tmp_path / "absent.sp")
    with pytest.raises(switch_stress.StressError, match="no subcircuit"):
        switch_stress.read_devices(netlist, cell="akips_other")


def test_command_line_fails_on_bad_input(tmp_path, netlist, capsys):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vdd)\n0 1.8\n")
    status = switch_stress.main([str(path), "--netlist", str(netlist), "--instance", "x",
                                 "--port", "vdd=vdd", "--port", "a=store"])
    assert status == 1
    assert "switch_vmax_v" not in capsys.readouterr().out


def test_command_line_prints_the_figure(tmp_path, netlist, capsys):
    data_path = tmp_path / "waves.txt"
    rows = [[0.0, 1.98, 0.55, 0.40, 2.35, 2.30, 0.65]]
    data_path.write_text(" ".join(NAMES) + "\n" + " ".join(str(v) for v in rows[0]) + "\n")
    args = [str(data_path), "--netlist", str(netlist), "--instance", "x"]
    for port, net in PORTS.items():
        args += ["--port", f"{port}={net}"]
    assert switch_stress.main(args) == 0
    assert "switch_vmax_v = 1.9000" in capsys.readouterr().out


EXTRACTED = """* akips_bootsw extracted
.subckt akips_bootsw vdd vss a b trk
X0 a gate b a sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 top gate vdd top sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 gate vss 2.1f
C1 top bot 0.35f
.ends
"""


def test_extracted_capacitors_are_wiring(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED)
    ports, devices = switch_stress.read_devices(path)
    assert [name for name, _ in devices] == ["X0", "X1"]
    data = columns(tmp_path, [[0.0, 1.8, 0.55, 0.5, 2.1, 2.0, 0.6]])
    vmax, device, pair, nodes, when = switch_stress.worst_pair(path, data, "x", PORTS)
    assert vmax == pytest.approx(1.5, abs=1e-9)
    assert (device, pair) == ("X0", "gs")


def test_an_unknown_element_in_an_extracted_netlist_fails(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED.replace("C1 top bot 0.35f", "R0 top bot 12"))
    with pytest.raises(switch_stress.StressError, match="unexpected element"):
        switch_stress.read_devices(path)


def test_a_repeated_time_scale_is_read_once(tmp_path):
    path = tmp_path / "all.txt"
    path.write_text(" time v(a) time v(x.gate)\n 0 0.5 0 2.0\n 1e-9 0.6 1e-9 2.1\n")
    data = switch_stress.read_waveforms(path)
    assert data["time"] == [0.0, 1e-9]
    assert data["a"] == [0.5, 0.6] and data["x.gate"] == [2.0, 2.1]


@pytest.mark.parametrize("text", [
    " time v(a) time v(a)\n 0 0.5 0 0.6\n",
    " time v(a) time v(b)\n 0 0.5 1e-9 0.6\n",
])
def test_other_repeats_and_differing_scales_raise(tmp_path, text):
    path = tmp_path / "all.txt"
    path.write_text(text)
    with pytest.raises(switch_stress.StressError):
        switch_stress.read_waveforms(path)
