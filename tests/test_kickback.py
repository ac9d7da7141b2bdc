# ==============================================================================
# test_kickback.py    tap disturbance tests
# ==============================================================================

import numpy as np
import pytest

from wolvane.kickback import tap_kick
from wolvane.waveform import MeasurementError, Waveform

TAPS = [f"v(tap{k})" for k in range(1, 8)]


def taps_wave(grid, bumps=(), source="run"):
    # bumps are (tap index, time, height) triangles 0.2 ns wide at the base
    columns = {"time": grid}
    for k in range(7):
        level = 0.8 + 0.025 * (k + 1)
        columns[TAPS[k]] = np.full(len(grid), level)
    wave_grid = np.array(grid, dtype=float)
    for index, time, height in bumps:
        columns[TAPS[index]] = columns[TAPS[index]] + height * np.clip(
            1 - np.abs(wave_grid - time) / 0.1e-9, 0, None)
    return Waveform.from_columns(columns, source)


CLOCKED_GRID = np.round(np.arange(0, 10.001e-9, 0.05e-9), 15)
HELD_GRID = np.round(np.arange(0, 10.001e-9, 0.3e-9), 15)


def pair(bumps):
    return taps_wave(CLOCKED_GRID, bumps, "clocked"), taps_wave(HELD_GRID, (), "held")


@pytest.mark.parametrize("bumps", [
    [(0, 5.0e-9, 7e-3), (6, 6.0e-9, 2e-3)],
    [(0, 5.0e-9, 2e-3), (6, 6.0e-9, 7e-3)],
    [(2, 4.0e-9, -7e-3), (3, 6.0e-9, 3e-3)],
])
def test_largest_tap_difference(bumps):
    clocked, held = pair(bumps)
    result = tap_kick(clocked, held, 2e-9, 8e-9, TAPS)
    index, time, height = max(bumps, key=lambda bump: abs(bump[2]))
    assert result.kick == pytest.approx(7e-3, abs=1e-12)
    assert result.tap == TAPS[index]
    assert result.time == pytest.approx(time, abs=1e-15)


def test_peak_between_held_samples():
    # 5.05 ns lies between the 4.8 and 5.1 ns samples of the held run
    clocked, held = pair([(4, 5.05e-9, 4e-3)])
    assert tap_kick(clocked, held, 2e-9, 8e-9, TAPS).kick == pytest.approx(4e-3, abs=1e-12)


def test_window_excludes_outside_bumps():
    clocked, held = pair([(1, 1.0e-9, 20e-3), (1, 9.0e-9, -20e-3), (5, 5.0e-9, 3e-3)])
    result = tap_kick(clocked, held, 2e-9, 8e-9, TAPS)
    assert result.kick == pytest.approx(3e-3, abs=1e-12)
    assert result.tap == "v(tap6)"


def test_window_edge_is_interpolated():
    # the bump at 1.95 ns still reaches 1.5 mV at 2.0 ns
    clocked, held = pair([(3, 1.95e-9, 3e-3)])
    assert tap_kick(clocked, held, 2e-9, 8e-9, TAPS).kick == pytest.approx(1.5e-3, abs=1e-12)


def test_default_taps_are_all_columns():
    clocked, held = pair([(6, 3.0e-9, 5e-3)])
    assert tap_kick(clocked, held, 2e-9, 8e-9).kick == pytest.approx(5e-3, abs=1e-12)


def test_identical_runs_give_zero():
    clocked, held = pair([])
    assert tap_kick(clocked, held, 2e-9, 8e-9, TAPS).kick == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("window", [(-1e-9, 8e-9), (2e-9, 10.5e-9)])
def test_uncovered_window_fails(window):
    clocked, held = pair([(0, 5.0e-9, 7e-3)])
    with pytest.raises(MeasurementError, match="not covered"):
        tap_kick(clocked, held, *window, TAPS)


def test_short_held_run_fails():
    clocked = taps_wave(CLOCKED_GRID, [(0, 5.0e-9, 7e-3)], "clocked")
    held = taps_wave(HELD_GRID[HELD_GRID < 7e-9], (), "held")
    with pytest.raises(MeasurementError, match="held: window"):
        tap_kick(clocked, held, 2e-9, 8e-9, TAPS)


@pytest.mark.parametrize("window", [(5e-9, 5e-9), (6e-9, 3e-9)])
def test_empty_window_fails(window):
    clocked, held = pair([(0, 5.0e-9, 7e-3)])
    with pytest.raises(MeasurementError, match="empty window"):
        tap_kick(clocked, held, *window, TAPS)


def test_tap_missing_in_one_run_fails():
    clocked, _ = pair([(0, 5.0e-9, 7e-3)])
    columns = {"time": HELD_GRID, **{tap: np.full(len(HELD_GRID), 0.9) for tap in TAPS[:6]}}
    held = Waveform.from_columns(columns, "held")
    with pytest.raises(MeasurementError, match=r"held: tap columns missing: v\(tap7\)"):
        tap_kick(clocked, held, 2e-9, 8e-9, TAPS)
    with pytest.raises(MeasurementError, match="tap columns differ"):
        tap_kick(clocked, held, 2e-9, 8e-9)
