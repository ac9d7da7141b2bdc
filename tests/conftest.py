# ==============================================================================
# conftest.py    shared helpers for the measurement tests
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def wrdata_text(columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wrdata(tmp_path):
    def write(name, columns):
        path = tmp_path / name
        path.write_text(wrdata_text(columns))
        return path
    return write


@pytest.fixture
def run_post():
    def run(arguments, folder, vdd="1.8"):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_VDD", None)
        environment["SIGNOFF_DIR"] = str(folder)
        if vdd is not None:
            environment["SIGNOFF_VDD"] = vdd
        completed = subprocess.run([sys.executable, "-m", "wolvane.post", *arguments],
                                   cwd=ROOT, env=environment, capture_output=True, text=True,
                                   timeout=120)
        figures = {}
        for line in completed.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ", 1)
                figures[name.strip()] = float(value)
        return completed, figures
    return run


# ------------------------------------------------------------------------------
# Synthetic ramp bench
# ------------------------------------------------------------------------------
# Every signal is piecewise linear with 100 ps edges, sampled on the union of
# all breakpoints, so linear interpolation in the code under test is exact.

EDGE = 100e-12


def ramp_samples(widths, step):
    count = int(sum(widths))
    values = -count * step / 2 + (np.arange(count) + 0.5) * step
    thresholds = -count * step / 2 + step * np.cumsum(widths)[:-1]
    return values, thresholds


def ramp_bench(values, thresholds, lead=0, lead_code=None, vdd=1.8, period=10e-9,
               valid=(0.6, 1.1), pin_gain=0.95, pin_lag=-0.8e-3, register=1, output=None):
    values = np.asarray(values, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    bits = len(thresholds)
    lead_code = bits if lead_code is None else lead_code

    inputs = np.concatenate([np.full(lead, values[0]), values])
    codes = np.concatenate([np.full(lead, lead_code),
                            (values[:, None] >= thresholds[None, :]).sum(axis=1)])
    falls = (np.arange(len(inputs) + 1) + 1.5) * period
    end = falls[-1] + period
    signals = {}

    # clock, high first in every period
    points = [(0.0, vdd)]
    for fall in falls:
        points += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0),
                   (fall + period / 2 - EDGE / 2, 0.0), (fall + period / 2 + EDGE / 2, vdd)]
    signals["v(clk)"] = [points]

    # differential input around 0.9 V, linear between sampling edges, with
    # the pins inside the source by pin_gain and lagging by pin_lag
    slope = (inputs[-1] - inputs[-2]) / period if len(inputs) > 1 else 0.0
    points = [(0.0, inputs[0])] + list(zip(falls[:-1], inputs))
    points.append((end, inputs[-1] + slope * (end - falls[-2])))
    signals["v(vinp_s)"] = [[(t, 0.9 + v / 2) for t, v in points]]
    signals["v(vinn_s)"] = [[(t, 0.9 - v / 2) for t, v in points]]
    seen = [(t, pin_gain * v + pin_lag) for t, v in points]
    signals["v(vinp)"] = [[(t, 0.9 + v / 2) for t, v in seen]]
    signals["v(vinn)"] = [[(t, 0.9 - v / 2) for t, v in seen]]

    # thermometer valid from valid[0] to valid[1] periods after its sampling edge
    for k in range(1, bits + 1):
        points = [(0.0, 0.0)]
        for fall, code in zip(falls, codes):
            if code >= k:
                rise, drop = fall + valid[0] * period, fall + valid[1] * period
                points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                           (drop - EDGE / 2, vdd), (drop + EDGE / 2, 0.0)]
        points.append((end, 0.0))
        signals[f"v(t{k})"] = [points]

    # encoder output, registered at falling edge n + register and held to the
    # next, from reset at 0; output replaces the codes that it registers
    registered = codes if output is None else np.asarray(output)
    width = int(np.log2(bits + 1))
    for k in range(width):
        points = [(0.0, 0.0)]
        level = 0.0
        for fall, code in zip(falls[register:], registered):
            new = vdd * ((int(code) >> k) & 1)
            if new != level:
                points += [(fall + EDGE / 2, level), (fall + 3 * EDGE / 2, new)]
                level = new
        points.append((end, level))
        signals[f"v(d{k})"] = [points]

    # The core draws 1 mA plus a 10 mA latch pulse for 0.1 period in every kept
    # conversion and 50 mA outside them. The analog supply draws 0.5 mA.
    first, last = falls[lead], falls[-1]
    baseline = [(0.0, -50e-3), (first - 0.3 * period, -50e-3), (first - 0.2 * period, -1e-3),
                (last + 0.2 * period, -1e-3), (last + 0.3 * period, -50e-3), (end, -50e-3)]
    pulses = [(0.0, 0.0)]
    for fall in falls[lead:-1]:
        rise, drop = fall + 0.6 * period, fall + 0.7 * period
        pulses += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, -10e-3),
                   (drop - EDGE / 2, -10e-3), (drop + EDGE / 2, 0.0)]
    pulses.append((end, 0.0))
    signals["v(vdd)"] = [[(0.0, vdd), (end, vdd)]]
    signals["i(vdd)"] = [baseline, pulses]
    signals["v(vdda)"] = [[(0.0, vdd), (end, vdd)]]
    signals["i(vdda)"] = [[(0.0, -0.5e-3), (end, -0.5e-3)]]

    grid = np.unique(np.concatenate([[t for t, _ in part]
                                     for parts in signals.values() for part in parts]))
    columns = {"time": grid}
    for name, parts in signals.items():
        columns[name] = sum(np.interp(grid, [t for t, _ in part], [v for _, v in part])
                            for part in parts)
    expected = {"codes": codes[lead:], "inputs": inputs[lead:], "falls": falls,
                "power_mw": vdd * 2.0 + vdd * 0.5, "lead": lead}
    return columns, expected
