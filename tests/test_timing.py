# ==============================================================================
# test_timing.py    decision time tests
# ==============================================================================

import numpy as np
import pytest

from wolvane.timing import decision_time, worst_decision_time
from wolvane.waveform import MeasurementError

VDD = 1.8


def pwl(grid, points):
    return np.interp(grid, [t for t, _ in points], [v for _, v in points])


def latch_case(delay, falling=True):
    # PL falls at 1 ns and rises at 2 ns, crossing VDD/2 at 2.05 ns. The output
    # leaves reset at 1.5 ns and resolves the given delay after that crossing.
    pl_points = [(0, VDD), (0.95e-9, VDD), (1.05e-9, 0), (2.0e-9, 0), (2.1e-9, VDD), (6e-9, VDD)]
    armed = VDD if falling else 0.0
    settle = 2.05e-9 + delay
    out_points = [(0, VDD - armed), (1.4e-9, VDD - armed), (1.6e-9, armed),
                  (settle - 0.1e-9, armed), (settle + 0.1e-9, VDD - armed), (6e-9, VDD - armed)]
    knots = {t for t, _ in pl_points + out_points} | set(np.linspace(0, 6e-9, 61))
    knots = sorted({round(knot, 15) for knot in knots})
    t = np.array(knots)
    return t, pwl(t, pl_points), pwl(t, out_points)


@pytest.mark.parametrize("falling", [True, False])
def test_decision_time_known(falling):
    t, pl, out = latch_case(0.35e-9, falling)
    assert decision_time(t, pl, out, VDD) == pytest.approx(0.35e-9, abs=1e-15)


def test_after_selects_later_pl_edge():
    t, pl, out = latch_case(0.35e-9)
    pl = pl.copy()
    pl[(t > 0.2e-9) & (t < 0.8e-9)] = 0.0
    assert decision_time(t, pl, out, VDD, after=0.0) == pytest.approx(0.75e-9, abs=1e-15)
    assert decision_time(t, pl, out, VDD, after=1.0e-9) == pytest.approx(0.35e-9, abs=1e-15)


@pytest.mark.parametrize("order", [(0.35e-9, 0.6e-9), (0.6e-9, 0.35e-9)])
def test_worst_of_cases(order):
    cases = [latch_case(delay) for delay in order]
    worst, times = worst_decision_time(cases, VDD)
    assert worst == pytest.approx(0.6e-9, abs=1e-15)
    np.testing.assert_allclose(times, order, rtol=0, atol=1e-15)


def test_no_pl_edge_fails():
    t, pl, out = latch_case(0.35e-9)
    with pytest.raises(MeasurementError, match="latch clock never rises"):
        decision_time(t, pl, out, VDD, after=3e-9)


def test_output_that_never_resolves_fails():
    t, pl, _ = latch_case(0.35e-9)
    stuck = np.where(t < 1.5e-9, 0.0, VDD)
    with pytest.raises(MeasurementError, match="output never crosses"):
        decision_time(t, pl, stuck, VDD)


def test_no_cases_fails():
    with pytest.raises(MeasurementError):
        worst_decision_time([], VDD)
