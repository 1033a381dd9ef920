"""The hold bench's figures from a grid of runs with known values."""
import pytest

from sylrosc import hold, macro


def grid(idd):
    """Runs at 4 MHz on every grid point, with the VDD current idd(t, v)."""
    return {(t, v): macro.Run(30, t, v, 4.0, idd(t, v), 0.9, 100.0) for t in hold.TEMPS for v in hold.VDDS}


@pytest.mark.parametrize("hot", [(70.0, 1.98), (0.0, 1.62)])
def test_largest_current_wherever_it_is(hot):
    runs = grid(lambda t, v: 4.5 if (t, v) == hot else 3.0)
    assert hold.figures(30, runs)["idd_max_ua"] == 4.5


def test_flat_grid():
    out = hold.figures(30, grid(lambda t, v: 3.2))
    assert out["idd_max_ua"] == 3.2
    assert out["line_pct"] == 0 and out["drift_pct"] == 0


def test_missing_point_fails():
    runs = grid(lambda t, v: 3.0)
    del runs[(27.0, 1.80)]
    with pytest.raises(KeyError):
        hold.figures(30, runs)
