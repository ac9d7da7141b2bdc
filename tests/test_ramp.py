# ==============================================================================
# test_ramp.py    ramp sampling, DNL and transition tests
# ==============================================================================

import re

import numpy as np
import pytest

from conftest import ramp_bench, ramp_samples
from wolvane.ramp import code_density_dnl, input_loading, measure_ramp, transition_levels
from wolvane.waveform import MeasurementError, Waveform

# code 2 narrowed to 20 and code 5 widened to 75 samples of 1 mV
WIDTHS      = [50, 55, 20, 50, 50, 75, 50, 50]
STEP        = 1e-3
TRANSITIONS = np.array([-150, -95, -75, -25, 25, 100, 150]) * 1e-3
DNL         = [0.1, -0.6, 0.0, 0.0, 0.5, 0.0]


def bench(widths=WIDTHS, step=STEP, **options):
    values, thresholds = ramp_samples(widths, step)
    columns, expected = ramp_bench(values, thresholds, **options)
    return Waveform.from_columns(columns, "ramp"), expected


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_ramp_known_answer():
    wave, expected = bench()
    result = measure_ramp(wave, 1.8)

    assert result.conversions == 400
    assert result.distinct_codes == 8
    np.testing.assert_array_equal(result.counts, WIDTHS)
    np.testing.assert_allclose(result.dnl, DNL, rtol=0, atol=1e-12)
    assert result.dnl_max == pytest.approx(0.6, abs=1e-12)
    assert result.step == pytest.approx(STEP, rel=1e-9)
    np.testing.assert_allclose(result.transitions, TRANSITIONS, rtol=0, atol=1e-9)
    np.testing.assert_allclose(result.transition_errors * 1e3, [0, 5, -25, -25, -25, 0, 0],
                               rtol=0, atol=1e-6)
    assert result.transition_error_max == pytest.approx(25e-3, abs=1e-9)
    assert result.bubbles == 0


def test_each_conversion_pairs_its_own_sample():
    wave, expected = bench()
    result = measure_ramp(wave, 1.8)
    np.testing.assert_allclose(result.samples, expected["inputs"], rtol=0, atol=1e-12)
    np.testing.assert_array_equal(result.codes, expected["codes"])
    np.testing.assert_allclose(result.sample_edges, expected["falls"][:-1], rtol=0, atol=1e-18)
    np.testing.assert_allclose(result.capture_edges, expected["falls"][1:], rtol=0, atol=1e-18)


def test_wrong_edges_give_other_codes():
    wave, expected = bench()
    therm = np.array([wave[f"v(t{k})"] for k in range(1, 8)])
    falls = expected["falls"]

    def codes_at(times):
        return np.array([(np.interp(times, wave.time, bit) > 0.9) for bit in therm]).sum(axis=0)

    # The bench was built so that the sampling edge still shows the previous
    # decision and the rising edge between shows the reset state.
    np.testing.assert_array_equal(codes_at(falls[1:]), expected["codes"])
    np.testing.assert_array_equal(codes_at(falls[:-1])[1:], expected["codes"][:-1])
    assert np.all(codes_at(falls[:-1] + 5e-9) == 0)

    # with the sampling edge the cumulative counts move by one sample
    shifted, _ = transition_levels(expected["inputs"], codes_at(falls[:-1]))
    np.testing.assert_allclose(shifted - TRANSITIONS, STEP, rtol=0, atol=1e-9)
    assert not np.allclose(measure_ramp(wave, 1.8).transitions, shifted, rtol=0, atol=1e-4)


def test_two_bit_ramp_with_other_lsb():
    wave, _ = bench(widths=[20, 25, 15, 20], step=5e-3)
    result = measure_ramp(wave, 1.8, therm=["v(t1)", "v(t2)", "v(t3)"], bits=2, lsb=0.1)
    assert result.distinct_codes == 4
    np.testing.assert_allclose(result.dnl, [0.25, -0.25], rtol=0, atol=1e-12)
    np.testing.assert_allclose(result.transitions, [-0.1, 0.025, 0.1], rtol=0, atol=1e-9)
    np.testing.assert_allclose(result.ideal, [-0.1, 0.0, 0.1], rtol=0, atol=1e-12)
    assert result.transition_error_max == pytest.approx(0.025, abs=1e-9)


def test_lower_supply_moves_threshold():
    wave, _ = bench(vdd=1.62)
    result = measure_ramp(wave, 1.62)
    np.testing.assert_allclose(result.transitions, TRANSITIONS, rtol=0, atol=1e-9)


@pytest.mark.parametrize("scale, works", [(0.55, True), (0.45, False)])
def test_bits_are_high_above_half_supply(scale, works):
    columns, _ = ramp_bench(*ramp_samples(WIDTHS, STEP))
    for k in range(1, 8):
        columns[f"v(t{k})"] = columns[f"v(t{k})"] * scale
    wave = Waveform.from_columns(columns)
    if works:
        result = measure_ramp(wave, 1.8)
        np.testing.assert_array_equal(result.ones, result.codes)
    else:
        with pytest.raises(MeasurementError, match="no thermometer output crosses vdd/2"):
            measure_ramp(wave, 1.8)


def test_missing_inner_code():
    wave, _ = bench(widths=[50, 50, 0, 100, 50, 50, 50, 50])
    result = measure_ramp(wave, 1.8)
    assert result.distinct_codes == 7
    np.testing.assert_allclose(result.dnl, [0, -1, 1, 0, 0, 0], rtol=0, atol=1e-12)
    assert result.dnl_max == pytest.approx(1.0, abs=1e-12)
    assert result.transitions[1] == pytest.approx(result.transitions[2], abs=1e-12)


def test_dnl_without_inner_codes():
    np.testing.assert_array_equal(code_density_dnl([0, 0, 7, 7]), [-1] * 6)


# ------------------------------------------------------------------------------
# Encoder output
# ------------------------------------------------------------------------------

def test_codes_come_from_the_encoder_output():
    values, thresholds = ramp_samples(WIDTHS, STEP)
    codes = (values[:, None] >= thresholds[None, :]).sum(axis=1)
    output = codes.copy()
    output[[10, 299]] = [2, 6]
    columns, _ = ramp_bench(values, thresholds, output=output)
    result = measure_ramp(Waveform.from_columns(columns), 1.8)

    np.testing.assert_array_equal(result.codes, output)
    np.testing.assert_array_equal(result.ones, codes)
    assert result.mismatches == 2
    np.testing.assert_array_equal(result.counts, [49, 55, 21, 50, 50, 74, 51, 50])


def test_output_registered_a_cycle_late_shifts_the_transitions():
    wave, _ = bench(register=2)
    result = measure_ramp(wave, 1.8)
    np.testing.assert_allclose(result.transitions - TRANSITIONS, STEP, rtol=0, atol=1e-9)
    assert result.mismatches == 7


def test_swapped_code_bits_give_other_codes():
    wave, expected = bench()
    result = measure_ramp(wave, 1.8, code=["v(d2)", "v(d1)", "v(d0)"])
    swapped = [0, 4, 2, 6, 1, 5, 3, 7]
    np.testing.assert_array_equal(result.codes, np.take(swapped, expected["codes"]))
    assert result.mismatches == 55 + 50 + 50 + 50


@pytest.mark.parametrize("bit, scale", [("v(d1)", 0.5), ("v(d0)", 0.85), ("v(d2)", 1.15)])
def test_output_between_the_rails_fails(bit, scale):
    columns, _ = ramp_bench(*ramp_samples(WIDTHS, STEP))
    columns[bit] = columns[bit] * scale
    with pytest.raises(MeasurementError, match=rf"{re.escape(bit)} is .* neither near 0 nor"):
        measure_ramp(Waveform.from_columns(columns), 1.8)


def test_output_bit_that_never_changes_fails():
    columns, _ = ramp_bench(*ramp_samples(WIDTHS, STEP))
    columns["v(d2)"] = np.zeros_like(columns["v(d2)"])
    with pytest.raises(MeasurementError, match=r"v\(d2\) never changes"):
        measure_ramp(Waveform.from_columns(columns), 1.8)


def test_missing_code_columns_fail():
    columns, _ = ramp_bench(*ramp_samples(WIDTHS, STEP))
    del columns["v(d1)"]
    with pytest.raises(MeasurementError, match=r"code columns missing: v\(d1\)"):
        measure_ramp(Waveform.from_columns(columns), 1.8)


def test_wrong_code_count_fails():
    wave, _ = bench()
    with pytest.raises(MeasurementError, match="2 code columns given, 3 needed"):
        measure_ramp(wave, 1.8, code=["v(d0)", "v(d1)"])


def test_data_ending_before_the_last_reading_fails():
    columns, expected = ramp_bench(*ramp_samples(WIDTHS, STEP))
    keep = columns["time"] <= expected["falls"][-1] + 4e-9
    wave = Waveform.from_columns({name: column[keep] for name, column in columns.items()})
    with pytest.raises(MeasurementError, match="before the last code is read"):
        measure_ramp(wave, 1.8)


# ------------------------------------------------------------------------------
# Capture margins
# ------------------------------------------------------------------------------
# The bench's thermometer is valid from valid[0] to valid[1] periods after its
# sampling edge, so setup is 1 - valid[0] periods and hold valid[1] - 1.

@pytest.mark.parametrize("valid, period, setup, hold", [
    ((0.6, 1.1), 10e-9, 4.0e-9, 1.0e-9),
    ((0.8, 1.3), 10e-9, 2.0e-9, 3.0e-9),
    ((0.6, 1.1), 8e-9, 3.2e-9, 0.8e-9),
])
def test_capture_margins(valid, period, setup, hold):
    wave, _ = bench(valid=valid, period=period)
    result = measure_ramp(wave, 1.8)
    assert result.setup_margin == pytest.approx(setup, abs=1e-15)
    assert result.hold_margin == pytest.approx(hold, abs=1e-15)
    assert result.mismatches == 0


def test_any_thermometer_glitch_sets_the_margins():
    columns, expected = ramp_bench(*ramp_samples(WIDTHS, STEP))
    edge = expected["falls"][200]
    t = columns["time"]
    glitches = [(edge - 0.7e-9, edge - 0.3e-9), (edge + 0.2e-9, edge + 0.6e-9)]
    times = sorted(set(t) | {at + side for pair in glitches for at in pair for side in (-5e-11, 5e-11)})
    grid = np.array(times)
    columns = {name: np.interp(grid, t, column) if name != "time" else grid
               for name, column in columns.items()}
    for start, stop in glitches:
        columns["v(t7)"] = columns["v(t7)"] + np.interp(
            grid, [start - 5e-11, start + 5e-11, stop - 5e-11, stop + 5e-11], [0, 1.8, 1.8, 0])
    result = measure_ramp(Waveform.from_columns(columns), 1.8)
    assert result.setup_margin == pytest.approx(0.3e-9, abs=1e-15)
    assert result.hold_margin == pytest.approx(0.2e-9, abs=1e-15)
    assert result.mismatches == 0


# ------------------------------------------------------------------------------
# Source and pins
# ------------------------------------------------------------------------------

def test_transitions_come_from_the_source():
    wave, _ = bench(pin_gain=0.5, pin_lag=3e-3)
    result = measure_ramp(wave, 1.8)
    np.testing.assert_allclose(result.transitions, TRANSITIONS, rtol=0, atol=1e-9)
    at_pins = measure_ramp(wave, 1.8, vinp="v(vinp)", vinn="v(vinn)")
    np.testing.assert_allclose(at_pins.transitions, TRANSITIONS / 2 + 3e-3, rtol=0, atol=1e-9)


@pytest.mark.parametrize("gain, kohm", [(0.9, 18.0), (0.976, 81.333333)])
def test_input_loading(gain, kohm):
    wave, _ = bench(pin_gain=gain, pin_lag=-1e-3)
    result = measure_ramp(wave, 1.8)
    loading = input_loading(wave, result.sample_edges)
    assert loading.loss == pytest.approx(1 - gain, abs=1e-9)
    assert loading.resistance == pytest.approx(kohm * 1e3, rel=1e-6)


@pytest.mark.parametrize("gain", [1.02, -0.95])
def test_input_loading_refuses_pins_outside_source(gain):
    wave, _ = bench(pin_gain=gain, pin_lag=0.0)
    result = measure_ramp(wave, 1.8)
    with pytest.raises(MeasurementError, match="must sit inside the source"):
        input_loading(wave, result.sample_edges)


def test_swapped_inputs_fail():
    wave, _ = bench()
    with pytest.raises(MeasurementError, match="swapped"):
        measure_ramp(wave, 1.8, vinp="v(vinn_s)", vinn="v(vinp_s)")


# ------------------------------------------------------------------------------
# Leading conversions
# ------------------------------------------------------------------------------

def test_skip_leading_conversions():
    wave, _ = bench(lead=3)
    result = measure_ramp(wave, 1.8, skip=3)
    assert result.conversions == 400
    np.testing.assert_allclose(result.transitions, TRANSITIONS, rtol=0, atol=1e-9)
    np.testing.assert_allclose(result.dnl, DNL, rtol=0, atol=1e-12)


@pytest.mark.parametrize("skip", [0, 2])
def test_too_few_skipped_fails(skip):
    wave, _ = bench(lead=3)
    with pytest.raises(MeasurementError, match="not uniformly spaced"):
        measure_ramp(wave, 1.8, skip=skip)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_uneven_ramp_fails():
    values, thresholds = ramp_samples(WIDTHS, STEP)
    values = values.copy()
    values[200:] += 0.5 * STEP
    columns, _ = ramp_bench(values, thresholds)
    with pytest.raises(MeasurementError, match="not uniformly spaced"):
        measure_ramp(Waveform.from_columns(columns), 1.8)


def test_code_above_ramp_fails():
    values, thresholds = ramp_samples(WIDTHS, STEP)
    thresholds = thresholds.copy()
    thresholds[6] = 0.3
    columns, _ = ramp_bench(values, thresholds)
    with pytest.raises(MeasurementError, match="transition 7 lies above"):
        measure_ramp(Waveform.from_columns(columns), 1.8)


def test_code_below_ramp_fails():
    values, thresholds = ramp_samples(WIDTHS, STEP)
    thresholds = thresholds.copy()
    thresholds[0] = -0.3
    columns, _ = ramp_bench(values, thresholds)
    with pytest.raises(MeasurementError, match="transition 1 lies below"):
        measure_ramp(Waveform.from_columns(columns), 1.8)


def test_missing_thermometer_columns_fail():
    columns, _ = ramp_bench(*ramp_samples(WIDTHS, STEP))
    del columns["v(t3)"], columns["v(t6)"]
    with pytest.raises(MeasurementError, match=r"v\(t3\), v\(t6\)"):
        measure_ramp(Waveform.from_columns(columns), 1.8)


def test_wrong_thermometer_count_fails():
    wave, _ = bench()
    with pytest.raises(MeasurementError, match="7 needed"):
        measure_ramp(wave, 1.8, therm=[f"v(t{k})" for k in range(1, 7)])


def test_one_conversion_fails():
    wave, _ = bench(widths=[0, 0, 0, 1, 0, 0, 0, 0])
    assert len(wave.time) > 10
    with pytest.raises(MeasurementError, match="1 conversions, fewer than two"):
        measure_ramp(wave, 1.8)
