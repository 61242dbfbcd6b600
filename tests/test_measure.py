import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CHARGES = [1.6, 3.2, 4.8, 6.4, 8.0, 11.2, 14.4, 16.0]


def test_straight_line_has_no_inl():
    steps = [5.0 + 15.0 * charge for charge in CHARGES]
    assert measure.best_fit_inl(CHARGES, steps, 16.0) == pytest.approx(0.0, abs=1e-9)


def test_one_bent_point_is_found():
    steps = [15.0 * charge for charge in CHARGES]
    steps[3] += 2.4
    inl = measure.best_fit_inl(CHARGES, steps, 16.0)
    # The fit takes 1/8 of the bend and the line moves towards the point, so the residual is 2.4 * (1 - h),
    # with h the point's leverage.
    mean = sum(CHARGES) / len(CHARGES)
    leverage = 1 / len(CHARGES) + (6.4 - mean) ** 2 / sum((c - mean) ** 2 for c in CHARGES)
    assert inl == pytest.approx(100 * 2.4 * (1 - leverage) / 240.0, rel=1e-6)


def test_sign_of_the_bend_does_not_matter_and_full_scale_is_the_top_step():
    up = [15.0 * charge for charge in CHARGES]
    down = list(up)
    up[2] += 1.0
    down[2] -= 1.0
    assert measure.best_fit_inl(CHARGES, up, 16.0) == pytest.approx(measure.best_fit_inl(CHARGES, down, 16.0))
    doubled = [2 * step for step in up]
    assert measure.best_fit_inl(CHARGES, doubled, 16.0) == pytest.approx(measure.best_fit_inl(CHARGES, up, 16.0))


def test_worst_point_is_taken_in_either_order():
    steps = [15.0 * charge for charge in CHARGES]
    first = list(steps)
    first[1] += 2.0
    first[5] += 0.5
    second = list(steps)
    second[1] += 0.5
    second[5] += 2.0
    reversed_first = measure.best_fit_inl(CHARGES[::-1], first[::-1], 16.0)
    assert reversed_first == pytest.approx(measure.best_fit_inl(CHARGES, first, 16.0))
    assert measure.best_fit_inl(CHARGES, first, 16.0) > 0.6
    assert measure.best_fit_inl(CHARGES, second, 16.0) > 0.6


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        measure.best_fit_inl(CHARGES[:2], [1.0, 2.0], 1.6)
    with pytest.raises(ValueError):
        measure.best_fit_inl(CHARGES, [1.0] * 7, 16.0)
    with pytest.raises(ValueError):
        measure.best_fit_inl(CHARGES, [15.0 * c for c in CHARGES], 32.0)
    with pytest.raises(ValueError):
        measure.best_fit_inl(CHARGES, [-15.0 * c for c in CHARGES], 16.0)


def test_figures_are_read_and_gaps_fail():
    text = "Circuit: x\nout_peak            =  4.250000e-01\nt_sample1 = 8.1e-07 at=...\n"
    values = measure.read_figures(text, ["out_peak", "t_sample1"])
    assert values == {"out_peak": 0.425, "t_sample1": 8.1e-07}
    with pytest.raises(ValueError):
        measure.read_figures(text, ["out_peak", "aout1"])
    with pytest.raises(ValueError):
        measure.read_figures("aout1 = failed\n", ["aout1"])
    with pytest.raises(ValueError):
        measure.read_figures("aout1 = nan\n", ["aout1"])


def test_a_kit_cell_is_cut_from_its_library():
    library = ".subckt cell_a A Y\nX0 Y A 0 0 nfet\n.ends\n\n.subckt cell_b A Y\nX1 Y A 1 1 pfet\n.ends\n"
    assert measure.kit_cell(library, "cell_b") == ".subckt cell_b A Y\nX1 Y A 1 1 pfet\n.ends\n"
    with pytest.raises(ValueError):
        measure.kit_cell(library, "cell_c")
