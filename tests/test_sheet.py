# ==============================================================================
# test_sheet.py    reading a sign-off run for the datasheet plots
# ==============================================================================

import numpy as np
import pytest

from wolvane import sheet
from wolvane.waveform import MeasurementError, print_figures


def test_run_figures_takes_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = 1.5\nnoise line\noffset_mv = -2.25e+00\ngain_at_pl = 3\n")
    assert sheet.run_figures(log) == {"offset_mv": -2.25, "gain_at_pl": 3.0}


def test_run_figures_refuse_a_log_without_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice-45 done\n")
    with pytest.raises(MeasurementError):
        sheet.run_figures(log)


def test_run_figures_refuse_a_missing_log(tmp_path):
    with pytest.raises(MeasurementError):
        sheet.run_figures(tmp_path / "run.log")


def test_samples_in_sample_order(tmp_path):
    for n, value in [(1, 0.5), (2, -1.0), (10, 2.0)]:
        folder = tmp_path / "offset" / f"ss_cold_sample_{n}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {value}\n")
    assert np.array_equal(sheet.samples(tmp_path, "offset", "ss_cold", "offset_mv"),
                          [0.5, -1.0, 2.0])


def test_samples_refuse_a_sample_without_the_figure(tmp_path):
    folder = tmp_path / "offset" / "ss_cold_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("gain_at_pl = 3\n")
    with pytest.raises(MeasurementError, match="offset_mv"):
        sheet.samples(tmp_path, "offset", "ss_cold", "offset_mv")


def test_print_figures_exit_status(capsys):
    assert print_figures(lambda: ["a = 1"]) == 0
    assert capsys.readouterr().out == "a = 1\n"

    def refuse():
        raise MeasurementError("garbled")
    assert print_figures(refuse) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "garbled" in captured.err
