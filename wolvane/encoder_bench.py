# ==============================================================================
# encoder_bench.py    encoder benches in Icarus with their failure sum
# ==============================================================================

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wolvane.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Bench:
    top: str
    sources: tuple
    counts: tuple


BENCHES = (
    Bench("wolvane_encoder_tb", ("rtl/encoder_tb.sv", "model/wolvane.sv", "rtl/encoder.sv"),
          ("conversions", "single_bubbles", "double_bubbles")),
    Bench("wolvane_encoder_reset_tb", ("rtl/encoder_reset_tb.sv", "rtl/encoder.sv"),
          ("resets", "reset_checks")),
)

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")
MESSAGE = "fail: "


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------
# Every line is a figure or a failure message. The failures line must come
# last, so a bench that stopped early is never read as a pass.

def read_output(text, counts, source):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not re.match(r"^failures\b", lines[-1]):
        raise MeasurementError(f"{source}: the output does not end with a failures line")

    figures = {}
    for line in lines:
        if line.startswith(MESSAGE):
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasurementError(f"{source}: unreadable line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise MeasurementError(f"{source}: {name} is printed twice")
        figures[name] = int(value)

    for name in counts:
        if name not in figures:
            raise MeasurementError(f"{source}: {name} was not printed")
        if figures[name] == 0:
            raise MeasurementError(f"{source}: {name} is zero, so nothing was checked")
    unknown = set(figures) - set(counts) - {"failures"}
    if unknown:
        raise MeasurementError(f"{source}: unexpected figures {', '.join(sorted(unknown))}")
    return figures


def summary(results):
    """Figure lines from each bench's figures, with the failures summed last."""
    lines = []
    total = 0
    for bench, figures in results:
        lines += [f"{name} = {figures[name]}" for name in bench.counts]
        total += figures["failures"]
    lines.append(f"failures = {total}")
    return lines


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def run_bench(bench, folder, root=ROOT):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")

    binary = folder / f"{bench.top}.vvp"
    log = folder / f"{bench.top}.log"
    sources = [str(root / source) for source in bench.sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench.top, "-o", str(binary), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise MeasurementError(f"iverilog failed on {bench.top}, see {log}")

    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log.write_text(compiled.stderr + result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp failed on {bench.top} (exit {result.returncode}), see {log}")
    return read_output(result.stdout, bench.counts, bench.top)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wolvane.encoder_bench")
    parser.add_argument("--folder", help="working folder, by default SIGNOFF_DIR")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 when any check of the benches failed")
    options = parser.parse_args(argv)

    try:
        name = options.folder or os.environ.get("SIGNOFF_DIR")
        if not name:
            raise MeasurementError("no working folder: set SIGNOFF_DIR or give --folder")
        folder = Path(name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        results = [(bench, run_bench(bench, folder)) for bench in BENCHES]
    except MeasurementError as error:
        print(f"wolvane.encoder_bench: {error}", file=sys.stderr)
        return 1

    lines = summary(results)
    lines.insert(-1, f"cpu_s = {child_seconds():.2f}")
    print("\n".join(lines))
    failures = sum(figures["failures"] for _, figures in results)
    return 1 if options.strict and failures else 0


if __name__ == "__main__":
    sys.exit(main())
