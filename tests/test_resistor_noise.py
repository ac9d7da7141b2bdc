# ==============================================================================
# test_resistor_noise.py    kit poly resistor noise in ngspice
# ==============================================================================

import subprocess

from conftest import CASES, ROOT


def test_res_high_po_makes_thermal_noise():
    completed = subprocess.run(["ngspice", "-b", str(CASES / "res_high_po_noise.sp")],
                               cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    figures = {}
    for line in completed.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = value.strip()

    # The noise bench counts on the preamplifier loads and the ladder being
    # noisy, which a model marked isnoisy=no would silently undo.
    assert 6e3 < float(figures["resistance"]) < 9e3
    assert abs(float(figures["ratio"]) - 1) < 0.01
