# ==============================================================================
# test_build.py    build checks on a missing kit
# ==============================================================================

import os
import subprocess

from conftest import ROOT


def test_missing_kit_stops_the_build(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    completed = subprocess.run(["make", "-s", "-C", str(ROOT), "kit"], env=environment,
                               capture_output=True, text=True)
    assert completed.returncode != 0
    assert "no sky130A kit at PDK_ROOT=" in completed.stderr
    assert "nokit" in completed.stderr
