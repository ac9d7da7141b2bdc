# ==============================================================================
# plot.py    transfer curve and DNL of a ramp run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from wolvane.ramp import measure_ramp
from wolvane.waveform import MeasurementError, read


def transfer_axis(axis, result):
    axis.step(result.samples * 1e3, result.codes, where="mid", color="tab:blue")
    axis.set_xlabel("VINP - VINN at the source (mV)")
    axis.set_ylabel("code")
    axis.set_yticks(range(len(result.counts)))
    axis.grid(alpha=0.3)


def ramp_figure(result, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (transfer, dnl) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    transfer_axis(transfer, result)

    dnl.stem(range(1, 1 + len(result.dnl)), result.dnl, basefmt="k-")
    dnl.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    dnl.axhline(-0.5, color="grey", linestyle="--", linewidth=0.8)
    dnl.set_ylim(-0.6, 0.6)
    dnl.set_xlabel("code")
    dnl.set_ylabel("DNL (LSB)")
    dnl.grid(alpha=0.3)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def code_table(result):
    lines = ["code  conversions  DNL (LSB)"]
    for code, count in enumerate(result.counts):
        dnl = f"{result.dnl[code - 1]:+.3f}" if 1 <= code <= len(result.dnl) else "   edge"
        lines.append(f"{code:4d}  {count:11d}  {dnl:>9}")
    lines.append(f"distinct codes {result.distinct_codes}, largest |DNL| {result.dnl_max:.3f} LSB")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wolvane.plot")
    parser.add_argument("file", type=Path)
    parser.add_argument("--png", type=Path, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--skip", type=int, default=3)
    parser.add_argument("--title", default="ramp")
    options = parser.parse_args(argv)
    try:
        result = measure_ramp(read(options.file), options.vdd, skip=options.skip)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ramp_figure(result, options.title, options.png)
    print(code_table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
