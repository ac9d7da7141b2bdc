# ==============================================================================
# sheet.py    datasheet plots from a sign-off run
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from wolvane.plot import transfer_axis
from wolvane.ramp import measure_ramp
from wolvane.waveform import MeasurementError, read

CORNERS = ["tt", "ss_hot", "ss_hot_lowrc", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def run_figures(path):
    """Figures printed as 'name = value' in one run's log; the last wins."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no log at {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def log_of(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise MeasurementError(f"no run log in {folder}")


def samples(spec, bench, corner, name):
    folders = sorted(spec.glob(f"{bench}/{corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasurementError(f"no samples of {bench} at {corner} under {spec}")
    values = []
    for folder in folders:
        figures = run_figures(log_of(folder))
        if name not in figures:
            raise MeasurementError(f"{folder}: {name} was not printed")
        values.append(figures[name])
    return np.array(values)


def series(figures, pattern, count, source):
    names = [pattern.format(k) for k in range(1, count + 1)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{source}: {', '.join(missing)} not printed")
    return np.array([figures[name] for name in names])


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, axis, xlabel, ylabel, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def transfer_plot(spec, path, vdd=1.8):
    plt = pyplot()
    result = measure_ramp(read(spec / "ramp/tt/ramp.txt"), vdd, skip=3)
    model = run_figures(log_of(spec / "model/tt"))
    modelled = series(model, "model_{}_mv", 7, "model at tt")
    searched = series(model, "transistor_{}_mv", 7, "model at tt")
    ideal = result.ideal * 1e3

    figure, (transfer, errors) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    transfer_axis(transfer, result)

    k = np.arange(1, 8)
    errors.plot(k, result.transitions * 1e3 - ideal, "o", label="ramp, code density")
    errors.plot(k, searched - ideal, "s", mfc="none", label="search, whole converter")
    errors.plot(k, modelled - ideal, "x", label="model")
    errors.axhline(0, color="k", linewidth=0.6)
    figure.suptitle("tt, 1.8 V, 27 C, 100 MS/s, extracted comparators", fontsize=10)
    finish(plt, figure, errors, "transition", "error from ideal (mV)", path)


def offset_plot(spec, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    bins = np.linspace(-8, 8, 33)
    for corner in ("ss_hot", "ss_hot_lowrc", "ss_cold"):
        values = samples(spec, "offset", corner, "offset_mv")
        axis.hist(values, bins=bins, histtype="step", linewidth=1.4,
                  label=f"{corner}, sigma {np.std(values, ddof=1):.2f} mV")
    finish(plt, figure, axis, "residual offset of comparator 4 (mV)", "samples of 30", path)


def decision_plot(spec, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    span = np.logspace(-4, -1, 60)
    for corner in ("tt", "ss_hot_lowrc", "ss_cold", "ff_cold"):
        figures = run_figures(log_of(spec / "model" / corner))
        overdrive = np.abs(series(figures, "overdrive_{}_mv", 4, f"model at {corner}"))
        decision = series(figures, "decision_{}_ns", 4, f"model at {corner}")
        line, = axis.plot(overdrive, decision, "o")
        fitted = figures["t_1mv_ns"] + figures["tau_ns"] * np.log(1e-3 / span)
        axis.plot(span * 1e3, fitted, "-", color=line.get_color(), linewidth=0.8,
                  label=f"{corner}, tau {figures['tau_ns'] * 1e3:.0f} ps")
    axis.set_xscale("log")
    finish(plt, figure, axis, "overdrive (mV)", "PL rise to valid T (ns)", path)


def phase_plot(spec, path):
    plt = pyplot()
    wave = read(spec / "phase_timing/tt/phases.txt")
    names = ["v(clk)", "v(p1e)", "v(p1)", "v(p2)", "v(pl)"]
    columns = wave.columns(names)
    window = (wave.time >= 29e-9) & (wave.time <= 41e-9)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for offset, (name, column) in enumerate(zip(names, columns)):
        axis.plot(wave.time[window] * 1e9, column[window] - 2.2 * offset, linewidth=1.1)
        axis.text(28.6, 0.9 - 2.2 * offset, name[2:-1].upper(), ha="right", va="center",
                  fontsize=8)
    axis.set_yticks([])
    axis.set_xlim(27.2, 41)
    axis.set_xlabel("time (ns)")
    axis.set_title("clock phases at tt, 1.8 V, seven extracted comparators as load", fontsize=9)
    axis.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wolvane.sheet")
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(argv)
    try:
        transfer_plot(options.spec, options.out / "transfer_tt.png")
        offset_plot(options.spec, options.out / "offset_histogram.png")
        decision_plot(options.spec, options.out / "decision_time.png")
        phase_plot(options.spec, options.out / "phases_tt.png")
    except MeasurementError as error:
        print(f"wolvane.sheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
