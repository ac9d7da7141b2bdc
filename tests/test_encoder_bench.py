# ==============================================================================
# test_encoder_bench.py    encoder bench output reading and summing
# ==============================================================================

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from wolvane.encoder_bench import BENCHES, read_output, run_bench, summary
from wolvane.waveform import MeasurementError

MAIN, RESET = BENCHES

MAIN_OUTPUT = """\
fail: 105000 ps, wrong code, T 0001111 mask 0000000 code 011
fail: 115000 ps, wrong code, T 0011111 mask 0000000 code 100
conversions = 5864
single_bubbles = 267
double_bubbles = 24
failures = 3
"""

RESET_OUTPUT = """\
resets = 201
reset_checks = 1616
failures = 2
"""


def test_known_outputs_are_summed():
    results = [(MAIN, read_output(MAIN_OUTPUT, MAIN.counts, "main")),
               (RESET, read_output(RESET_OUTPUT, RESET.counts, "reset"))]
    lines = summary(results)
    assert lines == ["conversions = 5864", "single_bubbles = 267", "double_bubbles = 24",
                     "resets = 201", "reset_checks = 1616", "failures = 5"]


def test_missing_failures_line_is_refused():
    text = MAIN_OUTPUT.replace("failures = 3\n", "")
    with pytest.raises(MeasurementError, match="failures line"):
        read_output(text, MAIN.counts, "main")


def test_failures_line_not_last_is_refused():
    text = RESET_OUTPUT.replace("failures = 2\n", "") + "failures = 2\nresets = 201\n"
    with pytest.raises(MeasurementError, match="failures line"):
        read_output(text, RESET.counts, "reset")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = ", "failures = -1",
                                  "failures: 3", "failures = 3.0"])
def test_garbled_failures_line_is_refused(line):
    text = MAIN_OUTPUT.replace("failures = 3", line)
    with pytest.raises(MeasurementError):
        read_output(text, MAIN.counts, "main")


def test_stray_line_is_refused():
    text = "VCD warning: something\n" + RESET_OUTPUT
    with pytest.raises(MeasurementError, match="unreadable line"):
        read_output(text, RESET.counts, "reset")


def test_missing_or_zero_count_is_refused():
    with pytest.raises(MeasurementError, match="double_bubbles was not printed"):
        read_output(MAIN_OUTPUT.replace("double_bubbles = 24\n", ""), MAIN.counts, "main")
    with pytest.raises(MeasurementError, match="conversions is zero"):
        read_output(MAIN_OUTPUT.replace("conversions = 5864", "conversions = 0"), MAIN.counts,
                    "main")


# ------------------------------------------------------------------------------
# Failed compile and run
# ------------------------------------------------------------------------------

def copy_sources(root):
    for source in RESET.sources:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, root / source)


def test_compile_error_is_refused(tmp_path):
    copy_sources(tmp_path)
    encoder = tmp_path / "rtl/encoder.sv"
    encoder.write_text(encoder.read_text().replace("endmodule", ""))
    with pytest.raises(MeasurementError, match="iverilog failed"):
        run_bench(RESET, tmp_path, root=tmp_path)


def test_fatal_run_is_refused(tmp_path):
    copy_sources(tmp_path)
    bench = tmp_path / "rtl/encoder_reset_tb.sv"
    bench.write_text(bench.read_text().replace("repeat (TRIALS) trial();",
                                               '$fatal(1, "stopped");'))
    with pytest.raises(MeasurementError, match="vvp failed"):
        run_bench(RESET, tmp_path, root=tmp_path)


def test_missing_tool_prints_no_figure(tmp_path):
    completed = subprocess.run([sys.executable, "-m", "wolvane.encoder_bench",
                                "--folder", str(tmp_path)],
                               cwd=ROOT, env={"PATH": str(tmp_path)}, capture_output=True,
                               text=True)
    assert completed.returncode != 0
    assert "iverilog is not installed" in completed.stderr
    assert "failures" not in completed.stdout
