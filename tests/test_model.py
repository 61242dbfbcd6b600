import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

CHARGES = model.CHARGES_FC


def steps(gain):
    return {charge: gain * charge for charge in CHARGES}


def test_equal_steps_agree():
    assert model.agreement(steps(14e-3), steps(14e-3)) == pytest.approx(0.0)


def test_a_model_twice_too_large_is_off_by_one_hundred_percent():
    assert model.agreement(steps(28e-3), steps(14e-3)) == pytest.approx(100.0)
    assert model.agreement(steps(7e-3), steps(14e-3)) == pytest.approx(-50.0)


def test_the_worst_charge_is_found_in_either_order_and_keeps_its_sign():
    transistors = steps(14e-3)
    first = dict(transistors)
    first[CHARGES[0]] *= 1.03
    first[CHARGES[-1]] *= 0.99
    second = dict(transistors)
    second[CHARGES[0]] *= 0.99
    second[CHARGES[-1]] *= 0.97
    assert model.agreement(first, transistors) == pytest.approx(3.0)
    assert model.agreement(second, transistors) == pytest.approx(-3.0)
    reordered = {charge: first[charge] for charge in reversed(CHARGES)}
    assert model.agreement(reordered, transistors) == pytest.approx(3.0)


def test_missing_charge_or_dead_transistor_step_fails():
    partial = steps(14e-3)
    del partial[CHARGES[2]]
    with pytest.raises(ValueError):
        model.agreement(partial, steps(14e-3))
    dead = steps(14e-3)
    dead[CHARGES[0]] = 0.0
    with pytest.raises(ValueError):
        model.agreement(steps(14e-3), dead)


def chain(charge, peak_step, captured):
    return {
        "out0": 0.58, "ref0": 0.58, "store0": 0.581, "hold0": 0.5805, "fol0": 0.9,
        "out_peak": 0.58 + peak_step, "t10": 1.0e-6, "t90": 1.0045e-6, "t80": 1.2e-6, "t60": 1.4e-6,
        "t_fall": 1.1e-6 + 1.2e-6 * (1 - math.log(1 / 0.9)), "t90_fall": 1.1e-6, "t_cross": 1.003e-6, "t_hit": 1.005e-6, "t_open": 1.14e-6,
        "store_held": 0.581 + captured, "hold_before": 0.5805 + captured, "hold_after": 0.5805 + captured - 0.3e-3,
        "hold_sample": 0.5805 + captured - 0.4e-3,
        "hold_early": 0.5805 + captured, "hold_late": 0.5805 + captured - 1.8e-6,
        "store_early": 0.581 + captured, "store_late": 0.581 + captured - 3.6e-6,
        "t_rd": 1.2e-6, "aout_final": 0.9 + 0.98 * captured, "fol_final": 0.9 + 0.98 * captured,
        "hold_final": 0.5805 + captured, "t_in10": 1.22e-6, "t_in1": 1.22e-6 + 10e-9 * math.log(10),
        "park": 0.2 if charge >= 8 else 1.5,
    }


def ramps():
    return {32: {"trip": 7.0e-3, "release": 3.0e-3, "t_rise": 5e-6, "t_release": 15e-6},
            40: {"trip": 8.6e-3, "release": 4.6e-3, "t_rise": 6e-6, "t_release": 14e-6}}


def test_parameters_from_known_block_figures():
    figures = {1.6: chain(1.6, 23e-3, 21.5e-3), 16.0: chain(16.0, 230e-3, 224e-3)}
    parameters = model.model_parameters(figures, ramps())
    assert parameters["GAIN_MV_FC"] == pytest.approx(23e-3 / 1.6 * 1e3)
    assert parameters["FULL_SCALE_MV"] == pytest.approx(230.0)
    assert parameters["RISE_NS"] == pytest.approx(4.5)
    assert parameters["FALL_US"] == pytest.approx(1.2)
    assert parameters["THRESHOLD_MV"] == pytest.approx(7.0)
    assert parameters["LSB_MV"] == pytest.approx(0.2)
    assert parameters["HYSTERESIS_MV"] == pytest.approx(4.0)
    assert parameters["DISC_DELAY_NS"] == pytest.approx(2.0)
    assert parameters["PD_OFFSET_MV"] == pytest.approx(1.0)
    # captured = gain * peak - deficit through both points
    gain = (224e-3 - 21.5e-3) / (230e-3 - 23e-3)
    assert parameters["PD_GAIN"] == pytest.approx(gain)
    assert parameters["PD_DEFICIT_MV"] == pytest.approx(1e3 * (gain * 23e-3 - 21.5e-3))
    assert parameters["PEDESTAL_MV"] == pytest.approx(-0.4)
    assert parameters["PEDESTAL_SLOPE"] == pytest.approx(0.0, abs=1e-12)
    assert parameters["DROOP_V_S"] == pytest.approx(1.0)
    assert parameters["PD_SAG_V_S"] == pytest.approx(2.0)
    assert parameters["FOL_GAIN"] == pytest.approx(0.98)
    assert parameters["SETTLE_NS"] == pytest.approx(10.0)


def test_missing_or_garbled_block_figure_fails():
    figures = {1.6: chain(1.6, 23e-3, 21.5e-3), 16.0: chain(16.0, 230e-3, 224e-3)}
    del figures[16.0]["t_in1"]
    with pytest.raises(KeyError):
        model.model_parameters(figures, ramps())
    figures = {1.6: chain(1.6, 23e-3, 21.5e-3), 16.0: chain(16.0, 230e-3, 224e-3)}
    figures[1.6]["t90"] = figures[1.6]["t10"] - 1e-9
    with pytest.raises(ValueError):
        model.model_parameters(figures, ramps())


def test_pedestal_growing_with_the_held_step():
    figures = {1.6: chain(1.6, 23e-3, 20e-3), 16.0: chain(16.0, 230e-3, 220e-3)}
    figures[16.0]["hold_sample"] -= 0.2e-3
    parameters = model.model_parameters(figures, ramps())
    assert parameters["PEDESTAL_SLOPE"] == pytest.approx(-0.2e-3 / 200e-3)
    assert parameters["PEDESTAL_MV"] == pytest.approx(-0.4 + 1e3 * (1e-3 * 20e-3))
