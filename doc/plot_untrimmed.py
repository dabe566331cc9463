#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_untrimmed.py   Untrimmed VREF histogram from the trim bench
# ------------------------------------------------------------------------------
# Reads the tester's readings of every mismatch sample of a sign-off run and
# plots internal VREF at the default code, where the die powers up untrimmed.

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
DEFAULT_CODE = 6
READING = re.compile(r"^reading code\s+(\d+): pad (\S+) V, vref (\S+) V$")


def fail(message):
    print(f"plot_untrimmed: {message}", file=sys.stderr)
    sys.exit(1)


def untrimmed(folder):
    """VREF at the default code from each sample's command.log, by corner."""
    found = {corner: [] for corner in CORNERS}
    for corner in CORNERS:
        logs = sorted(folder.glob(f"{corner}_temp_27_sample_*/command.log"))
        if not logs:
            fail(f"no trim runs for {corner} under {folder}")
        for log in logs:
            values = [READING.match(line) for line in log.read_text(errors="replace").splitlines()]
            values = [match for match in values if match and int(match.group(1)) == DEFAULT_CODE]
            if len(values) != 1:
                fail(f"{log}: no single reading at code {DEFAULT_CODE}")
            try:
                found[corner].append(float(values[0].group(3)))
            except ValueError:
                fail(f"{log}: unreadable vref '{values[0].group(3)}'")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_untrimmed.py")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "majvref" / "spec" / "trim"),
                        help="trim bench runs of a sign-off run")
    parser.add_argument("--run", required=True, help="name of the run, for the footer")
    parser.add_argument("--out", default=str(ROOT / "doc" / "vref_untrimmed.png"))
    arguments = parser.parse_args(argv)

    found = untrimmed(Path(arguments.runs))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for corner in CORNERS:
        values = [1e3 * value for value in found[corner]]
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        axes.hist(values, bins=8, alpha=0.6, color=colours[corner],
                  label=f"{corner}: mean {mean:.1f} mV, sigma {sigma:.2f} mV, {len(values)} samples")
        print(f"{corner}: mean {mean:.2f} mV, sigma {sigma:.3f} mV, 3 sigma {3 * sigma / mean * 100:.2f} %,"
              f" {len(values)} samples")
    axes.set_xlabel(f"Untrimmed VREF at code {DEFAULT_CODE}, 27 C (mV)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, f"extracted core, tester readings of internal vref, {arguments.run}",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
