# ==============================================================================
# test_cosim_build.py    encoder library build without its tools
# ==============================================================================

import os
import shutil
import subprocess

import pytest

from conftest import ROOT


@pytest.mark.parametrize("missing", ["verilator", "g++", "ngspice"])
def test_missing_tool_stops_the_library(tmp_path, missing):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in {"ngspice", "verilator", "g++"} - {missing}:
        found = shutil.which(tool)
        assert found, f"{tool} is not installed"
        (tools / tool).symlink_to(found)

    library = tmp_path / "cosim" / "encoder_cosim.so"
    environment = dict(os.environ, PATH=str(tools))
    completed = subprocess.run([shutil.which("make"), "-s", "-C", str(ROOT), f"COSIM={library}",
                                "cosim"], env=environment, capture_output=True, text=True)
    assert completed.returncode != 0
    assert f"make: {missing} is not installed" in completed.stderr
    assert not library.parent.exists()
