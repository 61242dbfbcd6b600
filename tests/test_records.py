import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import records  # noqa: E402


def test_dead_time_loss_known_points():
    assert records.dead_time_loss(0, 10.0) == 0.0
    # one hit per dead time on average: half of them are lost
    assert records.dead_time_loss(100, 10.0) == pytest.approx(0.5)
    assert records.dead_time_loss(50, 10.0) == pytest.approx(1 / 3)


def test_lost_fraction_and_its_bad_inputs():
    assert records.lost_fraction(75, 100) == pytest.approx(0.25)
    assert records.lost_fraction(100, 100) == 0.0
    for held, hits in ((101, 100), (-1, 100), (0, 0)):
        with pytest.raises(ValueError):
            records.lost_fraction(held, hits)
