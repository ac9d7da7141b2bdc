# ==============================================================================
# ramp.py    codes, DNL, transitions and capture margins of a ramp
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from wolvane.waveform import MeasurementError, crossings


def thermometer_names(bits=3):
    return [f"v(t{k})" for k in range(1, 2 ** bits)]


def code_names(bits=3):
    return [f"v(d{k})" for k in range(bits)]


@dataclass
class RampResult:
    samples:       np.ndarray
    codes:         np.ndarray
    ones:          np.ndarray
    sample_edges:  np.ndarray
    capture_edges: np.ndarray
    counts:        np.ndarray
    dnl:           np.ndarray
    transitions:   np.ndarray
    ideal:         np.ndarray
    step:          float
    bubbles:       int
    setup_margin:  float
    hold_margin:   float

    @property
    def conversions(self):
        return len(self.codes)

    # A conversion whose D differs from the ones counted in T at the capture
    # edge had a bubble that the encoder corrected to another count, or a T
    # crossing so near the edge that the register and the reading disagree.
    @property
    def mismatches(self):
        return int(np.count_nonzero(self.codes != self.ones))

    @property
    def distinct_codes(self):
        return len(np.unique(self.codes))

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def transition_errors(self):
        return self.transitions - self.ideal

    @property
    def transition_error_max(self):
        return float(np.max(np.abs(self.transition_errors)))

    @property
    def window(self):
        return float(self.sample_edges[0]), float(self.capture_edges[-1])


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------
# Conversion n samples the input at falling edge n, and the encoder registers
# it at edge n + 1 (the capture edge). D is read half a period later, while
# the register still holds it. The last edge only closes a conversion.

@dataclass
class Conversions:
    samples:       np.ndarray
    codes:         np.ndarray
    ones:          np.ndarray
    sample_edges:  np.ndarray
    capture_edges: np.ndarray
    bubbles:       int


def output_codes(wave, names, times, vdd):
    levels = np.array([np.interp(times, wave.time, bit) for bit in wave.columns(names)])

    # A D bit between the rails at the reading instant means the bridge or the
    # reading instant is wrong, and rounding it would hide that.
    near = np.minimum(np.abs(levels), np.abs(levels - vdd)) <= 0.1 * vdd
    if not np.all(near):
        bit, index = np.argwhere(~near)[0]
        raise MeasurementError(
            f"{wave.source}: {names[bit]} is {levels[bit, index]:.4g} V at "
            f"{times[index]:.6g} s, neither near 0 nor near {vdd:g} V")

    high = levels > vdd / 2
    for name, bit in zip(names, high):
        if np.all(bit == bit[0]):
            raise MeasurementError(f"{wave.source}: {name} never changes over the ramp")
    weights = 2 ** np.arange(len(names))
    return (weights[:, None] * high).sum(axis=0)


def sample_conversions(wave, vdd, clk="v(clk)", vinp="v(vinp_s)", vinn="v(vinn_s)",
                       therm=None, code=None, skip=0, bits=3):
    if bits < 2:
        raise MeasurementError(f"a ramp test needs at least two bits (got {bits})")
    therm = list(therm) if therm is not None else thermometer_names(bits)
    code = list(code) if code is not None else code_names(bits)
    if len(therm) != 2 ** bits - 1:
        raise MeasurementError(
            f"{len(therm)} thermometer columns given, {2 ** bits - 1} needed for {bits} bits")
    if len(code) != bits:
        raise MeasurementError(f"{len(code)} code columns given, {bits} needed for {bits} bits")
    for kind, names in (("thermometer", therm), ("code", code)):
        missing = [name for name in names if name not in wave]
        if missing:
            raise MeasurementError(f"{wave.source}: {kind} columns missing: {', '.join(missing)}")
    if not vdd > 0:
        raise MeasurementError(f"supply voltage must be positive (got {vdd})")
    if skip < 0:
        raise MeasurementError(f"skip must not be negative (got {skip})")

    t = wave.time
    clock, positive, negative = wave.columns([clk, vinp, vinn])
    thermometer = np.array(wave.columns(therm))

    edges = crossings(t, clock, vdd / 2, "fall")
    sample_edges = edges[:-1][skip:]
    capture_edges = edges[1:][skip:]
    if len(sample_edges) < 2:
        raise MeasurementError(
            f"{wave.source}: {max(len(edges) - 1, 0)} conversions, "
            f"fewer than two left after skipping {skip}")

    readings = capture_edges + np.median(np.diff(edges)) / 2
    if readings[-1] > t[-1]:
        raise MeasurementError(
            f"{wave.source}: data end at {t[-1]:.6g} s, before the last code is read "
            f"at {readings[-1]:.6g} s")

    samples = np.interp(sample_edges, t, positive - negative)
    codes = output_codes(wave, code, readings, vdd)
    levels = np.array([np.interp(capture_edges, t, bit) for bit in thermometer])
    high = levels > vdd / 2
    ones = high.sum(axis=0)

    # With the input columns swapped the codes fall as the input rises, which
    # the code density alone would not show on a symmetric ramp.
    if np.ptp(codes) > 0 and np.corrcoef(samples, codes)[0, 1] <= 0:
        raise MeasurementError(
            f"{wave.source}: codes fall as {vinp} - {vinn} rises; are the input columns swapped?")

    expected = np.arange(len(therm))[:, None] < ones[None, :]
    bubbles = int(np.count_nonzero(np.any(high != expected, axis=0)))
    return Conversions(samples=samples, codes=codes, ones=ones, sample_edges=sample_edges,
                       capture_edges=capture_edges, bubbles=bubbles)


# ------------------------------------------------------------------------------
# Capture margins
# ------------------------------------------------------------------------------
# Setup runs from the last vdd/2 crossing of any T before a capture edge to
# that edge, hold from the edge to the next crossing after it. An edge with no
# crossing on one side sets no bound on that side.

def capture_margins(t, thermometer, capture_edges, vdd):
    changes = np.sort(np.concatenate(
        [crossings(t, bit, vdd / 2, "either") for bit in thermometer]))
    capture_edges = np.asarray(capture_edges, dtype=float)

    before = np.searchsorted(changes, capture_edges, side="right")
    bounded = before > 0
    if not np.any(bounded):
        raise MeasurementError("no thermometer output crosses vdd/2 before a capture edge")
    setup = capture_edges[bounded] - changes[before[bounded] - 1]

    after = np.searchsorted(changes, capture_edges, side="left")
    bounded = after < len(changes)
    if not np.any(bounded):
        raise MeasurementError("no thermometer output crosses vdd/2 after a capture edge")
    hold = changes[after[bounded]] - capture_edges[bounded]
    return float(setup.min()), float(hold.min())


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def code_counts(codes, bits=3):
    return np.bincount(np.asarray(codes, dtype=int), minlength=2 ** bits)


def code_density_dnl(codes, bits=3):
    inner = code_counts(codes, bits)[1:-1].astype(float)
    mean = inner.mean()
    if mean == 0:
        return np.full(len(inner), -1.0)
    return inner / mean - 1


# ------------------------------------------------------------------------------
# Transition levels
# ------------------------------------------------------------------------------

def ramp_step(samples):
    ordered = np.sort(samples)
    steps = np.diff(ordered)
    step = float(np.median(steps))
    if step <= 0:
        raise MeasurementError("sampled inputs do not advance (median step is zero)")
    spread = np.abs(steps - step)
    if np.any(spread > 0.1 * step):
        worst = int(np.argmax(spread))
        raise MeasurementError(
            f"sampled inputs are not uniformly spaced: step {steps[worst] * 1e3:.4g} mV "
            f"against median {step * 1e3:.4g} mV near {ordered[worst]:.4g} V")
    return float(ordered[0]), step


def transition_levels(samples, codes, bits=3):
    start, step = ramp_step(samples)
    codes = np.asarray(codes)
    below = np.array([np.count_nonzero(codes < k) for k in range(1, 2 ** bits)])

    # A transition with every sample on one side is outside the ramp, so the
    # cumulative count gives only a bound and it is refused.
    for k, count in enumerate(below, 1):
        if count == 0:
            raise MeasurementError(f"transition {k} lies below the ramp (no code under {k})")
        if count == len(codes):
            raise MeasurementError(f"transition {k} lies above the ramp (no code of {k} or more)")
    return start - step / 2 + step * below, step


def ideal_transitions(bits=3, lsb=0.05):
    return (np.arange(1, 2 ** bits) - 2 ** (bits - 1)) * lsb


# ------------------------------------------------------------------------------
# Ramp test
# ------------------------------------------------------------------------------

def measure_ramp(wave, vdd, clk="v(clk)", vinp="v(vinp_s)", vinn="v(vinn_s)", therm=None,
                 code=None, skip=0, bits=3, lsb=0.05):
    if not lsb > 0:
        raise MeasurementError(f"LSB must be positive (got {lsb})")
    conversions = sample_conversions(wave, vdd, clk, vinp, vinn, therm, code, skip, bits)
    transitions, step = transition_levels(conversions.samples, conversions.codes, bits)
    therm = list(therm) if therm is not None else thermometer_names(bits)
    setup, hold = capture_margins(wave.time, wave.columns(therm), conversions.capture_edges, vdd)
    return RampResult(
        samples=conversions.samples,
        codes=conversions.codes,
        ones=conversions.ones,
        sample_edges=conversions.sample_edges,
        capture_edges=conversions.capture_edges,
        counts=code_counts(conversions.codes, bits),
        dnl=code_density_dnl(conversions.codes, bits),
        transitions=transitions,
        ideal=ideal_transitions(bits, lsb),
        step=step,
        bubbles=conversions.bubbles,
        setup_margin=setup,
        hold_margin=hold,
    )


# ------------------------------------------------------------------------------
# Input loading
# ------------------------------------------------------------------------------
# The switched input draws charge through the source resistors, so the pins
# sit inside the source. A line fitted to the pin difference against the
# source difference at the sampling edges gives the gain through the source,
# and its intercept takes up the lag behind the ramp.

@dataclass
class InputLoading:
    gain:       float
    resistance: float

    @property
    def loss(self):
        return 1.0 - self.gain


def input_loading(wave, sample_edges, source=("v(vinp_s)", "v(vinn_s)"),
                  pins=("v(vinp)", "v(vinn)"), source_ohm=1e3):
    if not source_ohm > 0:
        raise MeasurementError(f"source resistance must be positive (got {source_ohm})")
    sample_edges = np.asarray(sample_edges, dtype=float)
    if len(sample_edges) < 2:
        raise MeasurementError("input loading needs at least two sampling edges")

    t = wave.time
    source_p, source_n, pin_p, pin_n = wave.columns([*source, *pins])
    applied = np.interp(sample_edges, t, source_p - source_n)
    seen = np.interp(sample_edges, t, pin_p - pin_n)
    if np.ptp(applied) == 0:
        raise MeasurementError("the source difference does not change over the ramp")

    gain = float(np.polyfit(applied, seen, 1)[0])
    if not 0 < gain < 1:
        raise MeasurementError(
            f"gain from {source[0]} - {source[1]} to {pins[0]} - {pins[1]} is {gain:.6g}; "
            f"the pins must sit inside the source")

    # Each side's source resistor is in series with the differential input.
    resistance = 2 * source_ohm * gain / (1 - gain)
    return InputLoading(gain=gain, resistance=resistance)
