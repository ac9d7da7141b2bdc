# ==============================================================================
# timing.py    comparator decision time from the latch clock
# ==============================================================================

import numpy as np

from wolvane.waveform import MeasurementError, crossings


def decision_time(t, pl, out, vdd, after=0.0, source="decision"):
    if not vdd > 0:
        raise MeasurementError(f"{source}: supply voltage must be positive (got {vdd})")

    clock_edges = crossings(t, pl, vdd / 2, "rise")
    clock_edges = clock_edges[clock_edges >= after]
    if len(clock_edges) == 0:
        raise MeasurementError(f"{source}: latch clock never rises through VDD/2 after {after:g} s")
    start = clock_edges[0]

    output_edges = crossings(t, out, vdd / 2, "either")
    output_edges = output_edges[output_edges > start]
    if len(output_edges) == 0:
        raise MeasurementError(
            f"{source}: output never crosses VDD/2 after the latch clock edge at {start:g} s")
    return float(output_edges[0] - start)


def worst_decision_time(cases, vdd, after=0.0):
    times = [decision_time(*case, vdd=vdd, after=after) for case in cases]
    if not times:
        raise MeasurementError("no decision cases given")
    return max(times), times
