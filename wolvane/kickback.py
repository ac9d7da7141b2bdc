# ==============================================================================
# kickback.py    ladder tap disturbance from the clocked latch
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from wolvane.waveform import MeasurementError


@dataclass
class KickResult:
    kick: float
    tap:  str
    time: float


def _tap_columns(clocked, held, taps):
    if taps is None:
        clocked_taps = [name.lower() for name in clocked.names[1:]]
        held_taps = [name.lower() for name in held.names[1:]]
        if sorted(clocked_taps) != sorted(held_taps):
            raise MeasurementError(
                f"tap columns differ: {clocked.source} has {', '.join(clocked_taps)}, "
                f"{held.source} has {', '.join(held_taps)}")
        return clocked_taps

    taps = list(taps)
    if not taps:
        raise MeasurementError("no tap columns given")
    for wave in (clocked, held):
        missing = [name for name in taps if name not in wave]
        if missing:
            raise MeasurementError(f"{wave.source}: tap columns missing: {', '.join(missing)}")
    return taps


def tap_kick(clocked, held, t_from, t_to, taps=None):
    if not t_to > t_from:
        raise MeasurementError(f"empty window: from {t_from:g} s to {t_to:g} s")
    for wave in (clocked, held):
        if t_from < wave.time[0] or t_to > wave.time[-1]:
            raise MeasurementError(
                f"{wave.source}: window {t_from:g} s to {t_to:g} s is not covered by the data "
                f"({wave.time[0]:g} s to {wave.time[-1]:g} s)")
    taps = _tap_columns(clocked, held, taps)

    # Both traces are piecewise linear, so their difference peaks on a sample
    # of one of them. The union of both time grids is the exact fine grid.
    inside = [wave.time[(wave.time > t_from) & (wave.time < t_to)] for wave in (clocked, held)]
    grid = np.unique(np.concatenate([[t_from, t_to], *inside]))

    worst = KickResult(kick=-1.0, tap="", time=0.0)
    for tap in taps:
        difference = np.abs(np.interp(grid, clocked.time, clocked[tap])
                            - np.interp(grid, held.time, held[tap]))
        peak = int(np.argmax(difference))
        if difference[peak] > worst.kick:
            worst = KickResult(kick=float(difference[peak]), tap=tap, time=float(grid[peak]))
    return worst
