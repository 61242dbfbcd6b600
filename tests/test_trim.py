import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402


# BISECTION

def test_bisection_brackets_a_known_threshold():
    low, high = trim.bisect(lambda electrons: electrons >= 2345.6, 0.0, 8000.0, 8)
    assert low < 2345.6 <= high
    assert high - low == pytest.approx(8000.0 / 256)


def test_bisection_follows_a_higher_threshold():
    low, high = trim.bisect(lambda electrons: electrons >= 5100.0, 0.0, 8000.0, 8)
    assert 0.5 * (low + high) == pytest.approx(5100.0, abs=16.0)


def test_bisection_needs_a_bracket():
    with pytest.raises(ValueError):
        trim.bisect(lambda electrons: True, 100.0, 100.0, 5)
    with pytest.raises(ValueError):
        trim.bisect(lambda electrons: True, 0.0, 100.0, 0)


def test_threshold_at_either_edge_of_the_window_fails():
    always = trim.bisect(lambda electrons: True, 0.0, 8000.0, 8)
    never = trim.bisect(lambda electrons: False, 0.0, 8000.0, 8)
    with pytest.raises(trim.SimulationError):
        trim.inside(always, (0.0, 8000.0))
    with pytest.raises(trim.SimulationError):
        trim.inside(never, (0.0, 8000.0))
    assert trim.inside((2000.0, 2031.25), (0.0, 8000.0)) == pytest.approx(2015.625)


# LSB AND CODE

def test_lsb_from_two_codes_in_either_order():
    assert trim.lsb_between(32, 3000.0, 48, 5240.0) == pytest.approx(140.0)
    assert trim.lsb_between(48, 5240.0, 32, 3000.0) == pytest.approx(140.0)
    assert trim.lsb_between(32, 3000.0, 16, 1080.0) == pytest.approx(120.0)


def test_lsb_that_falls_with_the_code_fails():
    with pytest.raises(ValueError):
        trim.lsb_between(32, 3000.0, 48, 2000.0)
    with pytest.raises(ValueError):
        trim.lsb_between(32, 3000.0, 32, 3100.0)


def test_second_code_lies_toward_the_target():
    assert trim.second_code(2400.0) == 48
    assert trim.second_code(3600.0) == 16


def test_code_for_the_target_on_both_sides():
    assert trim.code_for(32, 2300.0, 140.0) == 37
    assert trim.code_for(32, 3700.0, 140.0) == 27
    assert trim.code_for(32, 3000.0, 140.0) == 32


def test_code_is_clipped_to_the_dac():
    assert trim.code_for(32, -9000.0, 140.0) == 63
    assert trim.code_for(32, 20000.0, 140.0) == 0


def test_threshold_after_a_full_scale_hit():
    gain = 2.4e-6
    assert trim.after_full_scale(3000.0, 1e-3, gain) == pytest.approx(2583.33, abs=0.01)
    assert trim.after_full_scale(3000.0, -1e-3, gain) == pytest.approx(3416.67, abs=0.01)
    with pytest.raises(ValueError):
        trim.after_full_scale(3000.0, 1e-3, 0.0)


# NGSPICE OUTPUT

OUTPUT = """ngspice 12 -> meas tran hit_max max v(hit)
hit_max             =  1.799871e+00 at=  3.412000e-08
ngspice 13 -> echo trim_block_3_done
"""


def test_a_measure_is_read():
    assert trim.measured(OUTPUT, "hit_max") == pytest.approx(1.799871)


def test_a_missing_measure_fails():
    with pytest.raises(trim.SimulationError):
        trim.measured(OUTPUT, "out_peak")


def test_a_failed_measure_fails():
    failed = "Error: measure  hit_max  max : out of interval\n meas tran hit_max max v(hit) failed!\n"
    with pytest.raises(trim.SimulationError):
        trim.measured(failed, "hit_max")


def test_a_garbled_measure_fails():
    with pytest.raises(trim.SimulationError):
        trim.measured("hit_max = 1.8e+0x0\n", "hit_max")
    with pytest.raises(trim.SimulationError):
        trim.measured("hit_max = nan\n", "hit_max")


def test_an_ngspice_error_voids_the_block():
    trim.check_output(OUTPUT)
    with pytest.raises(trim.SimulationError):
        trim.check_output("doAnalyses: TRAN:  Timestep too small; time = 2.1e-08\n")
    with pytest.raises(trim.SimulationError):
        trim.check_output("Error: unknown subckt: xbhit hit_core 0 0 vdd vdd hit sky130_fd_sc_hd__buf_2\n")


# FULL-SCALE HIT

def test_a_level_in_electrons():
    assert trim.electrons(2.34e-3, 2.34e-6) == pytest.approx(1000.0)
    assert trim.electrons(-0.117e-3, 2.34e-6) == pytest.approx(-50.0)


def test_a_level_needs_a_positive_gain():
    with pytest.raises(ValueError):
        trim.electrons(1e-3, 0.0)
    with pytest.raises(ValueError):
        trim.electrons(1e-3, -2.34e-6)


def test_dead_time_of_a_hit():
    assert trim.dead_time(3.1e-8, 5.231e-6) == pytest.approx(5.2e-6)


def test_dead_time_with_edges_swapped_fails():
    with pytest.raises(ValueError):
        trim.dead_time(5.231e-6, 3.1e-8)
    with pytest.raises(ValueError):
        trim.dead_time(3.1e-8, 3.1e-8)


def test_a_latched_discriminator_fails_its_release():
    latched = " meas tran release find margin when v(hit)=0.9 fall=1 failed!\n"
    with pytest.raises(trim.SimulationError):
        trim.measured(latched, "release")
    assert trim.measured("release             =  2.312000e-03\n", "release") == pytest.approx(2.312e-3)


# SEARCH SOURCES

def test_code_levels_put_the_most_significant_bit_first():
    assert trim.code_levels(32, 1.8) == [1.8, 0, 0, 0, 0, 0]
    assert trim.code_levels(45, 1.62) == [1.62, 0, 1.62, 1.62, 0, 1.62]
    assert trim.code_levels(0, 1.8) == [0] * 6
    assert trim.code_levels(63, 1.98) == [1.98] * 6


def test_code_levels_refuse_a_code_outside_the_dac():
    for code in (-1, 64):
        with pytest.raises(ValueError):
            trim.code_levels(code, 1.8)


def test_nodesets_take_node_voltages_only():
    printed = "\n".join([
        "b5 = 1.8000000000e+00",
        "xdisc.ref = 5.7730880000e-01",
        "vd#branch = -2.1000000000e-04",
        "m.xbhit.x0.msky130_fd_pr__nfet_01v8#body = 0.0000000000e+00",
        "@m.xpre[vth] = 4.1e-01",
        "ngspice 3 -> print all",
    ])
    assert trim.nodesets(printed) == ".nodeset v(b5)=1.8000000000e+00\n.nodeset v(xdisc.ref)=5.7730880000e-01\n"


def test_nodesets_fail_without_an_operating_point():
    with pytest.raises(trim.SimulationError):
        trim.nodesets("Error: no such vector\n")
