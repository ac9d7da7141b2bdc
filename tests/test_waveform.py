# ==============================================================================
# test_waveform.py    reader and crossing tests
# ==============================================================================

import numpy as np
import pytest

from conftest import CASES
from wolvane.waveform import MeasurementError, Waveform, crossings, read

HEADER = " time            v(a)            v(b)           \n"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_read_wrdata_file():
    wave = read(CASES / "basic.txt")
    assert wave.names == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert wave.data.shape == (5, 4)
    np.testing.assert_allclose(wave.time, [0, 1e-10, 2e-10, 3e-10, 4e-10], rtol=0, atol=1e-22)
    np.testing.assert_allclose(wave["v(a)"], [0, 0, 1.8, 1.8, 0])
    np.testing.assert_allclose(wave["i(vdd)"], [-1.8e-3, -1.8e-3, -3.6e-3, -1.8e-3, -1.8e-3])


def test_lookup_ignores_case():
    wave = read(CASES / "basic.txt")
    np.testing.assert_array_equal(wave["V(B)"], wave["v(b)"])
    np.testing.assert_array_equal(wave["TIME"], wave.time)
    assert "I(VDD)" in wave


def test_missing_column():
    wave = read(CASES / "basic.txt")
    with pytest.raises(MeasurementError, match=r"v\(c\)"):
        wave["v(c)"]
    with pytest.raises(MeasurementError, match=r"v\(c\), v\(d\)"):
        wave.columns(["v(a)", "v(c)", "v(d)"])


BAD_FILES = {
    "empty":          ("",                                                   "empty file"),
    "blank":          ("\n  \n",                                            "empty file"),
    "no header":      (" 0.0 1.0 2.0\n 1.0 1.0 2.0\n",                      "no header"),
    "header only":    (HEADER,                                               "fewer than two rows"),
    "one row":        (HEADER + " 0.0 1.0 2.0\n",                            "fewer than two rows"),
    "non-numeric":    (HEADER + " 0.0 1.0 2.0\n 1.0 1.0x 2.0\n",            "non-numeric"),
    "nan":            (HEADER + " 0.0 1.0 2.0\n 1.0 nan 2.0\n",             "non-finite"),
    "short row":      (HEADER + " 0.0 1.0 2.0\n 1.0 1.0\n 2.0 1.0 2.0\n",   "2 fields"),
    "long row":       (HEADER + " 0.0 1.0 2.0\n 1.0 1.0 2.0 3.0\n",         "4 fields"),
    "duplicate":      (" time v(a) V(A)\n 0.0 1.0 2.0\n 1.0 1.0 2.0\n",     "duplicated"),
    "time repeats":   (HEADER + " 0.0 1.0 2.0\n 1.0 1.0 2.0\n 1.0 1.0 2.0\n", "not strictly"),
    "time falls":     (HEADER + " 0.0 1.0 2.0\n 2.0 1.0 2.0\n 1.0 1.0 2.0\n", "not strictly"),
    "no time column": (" v(a) v(b)\n 0.0 1.0\n 1.0 1.0\n",                 "first column"),
    "second header":  (HEADER + " 0.0 1.0 2.0\n" + HEADER + " 1.0 1.0 2.0\n", "non-numeric"),
}


@pytest.mark.parametrize("case", list(BAD_FILES))
def test_bad_file_fails(tmp_path, case):
    text, message = BAD_FILES[case]
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read(tmp_path / "absent.txt")


def test_bad_field_is_located(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(BAD_FILES["non-numeric"][0])
    with pytest.raises(MeasurementError, match=r"bad.txt:3: non-numeric field '1.0x'"):
        read(path)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 3.0, 3.0, 1.0, 0.0])
    return t, v


def test_rising_crossing_is_interpolated():
    t, v = triangle()
    np.testing.assert_allclose(crossings(t, v, 2.0, "rise"), [1.5])
    np.testing.assert_allclose(crossings(t, v, 0.5, "rise"), [0.5])


def test_falling_crossing_is_interpolated():
    t, v = triangle()
    np.testing.assert_allclose(crossings(t, v, 2.0, "fall"), [3.5])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [4.75])


def test_either_direction_in_time_order():
    t, v = triangle()
    np.testing.assert_allclose(crossings(t, v, 2.0, "either"), [1.5, 3.5])


def test_sample_on_level_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 1.0, 1.0, 2.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 1.0, "rise"), [1.0])
    np.testing.assert_allclose(crossings(t, v, 1.0, "fall"), [4.0])


def test_many_edges_of_a_sine():
    t = np.linspace(0, 2.9e-9, 29001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    np.testing.assert_allclose(crossings(t, v, 0.9, "fall"), [0.5e-9, 1.5e-9, 2.5e-9],
                               rtol=0, atol=1e-15)
    np.testing.assert_allclose(crossings(t, v, 0.9, "rise"), [1e-9, 2e-9], rtol=0, atol=1e-15)


def test_unknown_direction_fails():
    t, v = triangle()
    with pytest.raises(MeasurementError):
        crossings(t, v, 2.0, "up")


def test_waveform_from_columns_checks_time():
    with pytest.raises(MeasurementError):
        Waveform.from_columns({"time": [0.0, 0.0], "v(a)": [1.0, 2.0]})
