# ------------------------------------------------------------------------------
# plot_curves.py   Datasheet curves and figures from make curves
# ------------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Corner, process, supply, temperature, colour
CORNERS = [
    ("tt",      "tt", "1.80 V", "27 C", "black"),
    ("ss_cold", "ss", "1.62 V", "0 C",  "tab:blue"),
    ("ff_hot",  "ff", "1.98 V", "70 C", "tab:red"),
]

# Bench, file, columns as wrdata names them, least number of rows
WAVEFORMS = {
    "temperature": ("temperature.txt", ["temp_c", "vref_v"], 16),
    "supply":      ("supply.txt",      ["vdd_v", "vref_v"], 13),
    "rejection":   ("rejection.txt",   ["frequency", "rejection_db"], 101),
    "startup":     ("startup.txt",     ["time", "vdd_v", "vref_v", "supply_a"], 100),
    "pad":         ("pad.txt",         ["time", "test_en_v", "vref_v", "pad_v"], 100),
}

# Windows and thresholds, as the benches under benches/ use them
VREF_END_WINDOW   = (1.9e-3, 2.0e-3)
STARTUP_BAND      = 0.01
ENTRY_THRESHOLD   = 0.9
VREF_ENTRY_WINDOW = (1.0062e-3, 1.0069e-3)
PAD_BAND          = 3e-3
PAD_SETTLE_WINDOW = (1.0e-3, 1.16e-3)

# Plotted time ranges, in us
STARTUP_SHOWN_US = 1000
PAD_SHOWN_US     = (-20, 150)


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def waveform_path(runs, corner, bench):
    name = WAVEFORMS[bench][0]
    return runs / corner / bench / "spec" / bench / corner / name


def read_waveform(path, columns, least_rows):
    if not path.is_file():
        raise CurveError(f"{path}: missing (the run failed or make curves was not run; see run.log beside it)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        found = lines[0].split() if lines else "nothing"
        raise CurveError(f"{path}: header is {found}, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}, line {number}: not a number in '{line.strip()}'") from None
        if len(values) != len(columns):
            raise CurveError(f"{path}, line {number}: {len(values)} values, expected {len(columns)}")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}, line {number}: value is not finite")
        rows.append(values)
    if len(rows) < least_rows:
        raise CurveError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CurveError(f"{path}: {columns[0]} does not rise from row to row")
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_all(runs):
    data = {}
    errors = []
    for corner, *_ in CORNERS:
        for bench, (_, columns, least_rows) in WAVEFORMS.items():
            try:
                data[corner, bench] = read_waveform(waveform_path(runs, corner, bench), columns, least_rows)
            except (CurveError, OSError, UnicodeDecodeError) as error:
                errors.append(str(error))
    if errors:
        raise CurveError("\n".join(errors))
    return data


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_average(time, value, start, stop):
    """Time-weighted mean over [start, stop], as ngspice's meas avg."""
    if start < time[0] or stop > time[-1]:
        raise CurveError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return np.trapezoid(values, points) / (stop - start)


def value_at(scale, value, point, name):
    matches = np.flatnonzero(np.isclose(scale, point, rtol=0, atol=1e-9))
    if len(matches) != 1:
        raise CurveError(f"{name}: no point at {point:g}")
    return value[matches[0]]


def last_crossing(time, excess, start, stop):
    """Last time in [start, stop] at which excess changes sign, interpolated."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    above = excess[inside] > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        return None
    first = inside[changes[-1]]
    second = first + 1
    share = excess[first] / (excess[first] - excess[second])
    return time[first] + share * (time[second] - time[first])


def first_rise(time, value, threshold):
    rising = np.flatnonzero((value[:-1] < threshold) & (value[1:] >= threshold))
    if len(rising) == 0:
        return None
    first = rising[0]
    share = (threshold - value[first]) / (value[first + 1] - value[first])
    return time[first] + share * (time[first + 1] - time[first])


def vref_at_temperature(curve, temperature):
    return value_at(curve["temp_c"], curve["vref_v"], temperature, f"temperature curve, {temperature} C")


def line_sensitivity_mv_per_v(curve):
    supply, vref = curve["vdd_v"], curve["vref_v"]
    return 1e3 * (vref[-1] - vref[0]) / (supply[-1] - supply[0])


def rejection_at(curve, frequency):
    frequencies = curve["frequency"]
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise CurveError(f"rejection curve does not reach {frequency:g} Hz")
    return np.interp(np.log10(frequency), np.log10(frequencies), curve["rejection_db"])


def startup_time(curve):
    time, vref = curve["time"], curve["vref_v"]
    vref_end = window_average(time, vref, *VREF_END_WINDOW)
    excess = np.abs(vref - vref_end) - STARTUP_BAND * abs(vref_end)
    if excess[-1] > 0:
        raise CurveError("start-up: VREF ends outside its own 1 % band")
    crossing = last_crossing(time, excess, time[0], time[-1])
    if crossing is None:
        raise CurveError("start-up: VREF never leaves its 1 % band")
    return vref_end, crossing


def pad_entry(curve):
    time = curve["time"]
    entry = first_rise(time, curve["test_en_v"], ENTRY_THRESHOLD)
    if entry is None:
        raise CurveError("pad: test_en never rises, so test mode was not entered")
    vref_before = window_average(time, curve["vref_v"], *VREF_ENTRY_WINDOW)
    excess = np.abs(curve["pad_v"] - vref_before) - PAD_BAND
    if excess[-1] > 0:
        raise CurveError("pad: the pad ends outside 3 mV of VREF")
    settled = last_crossing(time, excess, *PAD_SETTLE_WINDOW)
    if settled is None:
        raise CurveError("pad: the pad never crosses the 3 mV band")
    return entry, vref_before, settled - entry


def measure(data):
    figures = {}
    for corner, *_ in CORNERS:
        try:
            vref_end, settle = startup_time(data[corner, "startup"])
            entry, vref_before, pad_settle = pad_entry(data[corner, "pad"])
            figures[corner] = {
                "vref_0":        vref_at_temperature(data[corner, "temperature"], 0),
                "vref_27":       vref_at_temperature(data[corner, "temperature"], 27),
                "vref_70":       vref_at_temperature(data[corner, "temperature"], 70),
                "line":          line_sensitivity_mv_per_v(data[corner, "supply"]),
                "rejection_100": rejection_at(data[corner, "rejection"], 100),
                "rejection_1k":  rejection_at(data[corner, "rejection"], 1e3),
                "startup_us":    1e6 * settle,
                "pad_settle_us": 1e6 * pad_settle,
                "entry":         entry,
                "vref_before":   vref_before,
            }
        except CurveError as error:
            raise CurveError(f"{corner}: {error}") from None
    return figures


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

SUMMARY_ROWS = [
    ("VREF at 0 C",                 "V",    "vref_0",        "{:.5f}"),
    ("VREF at 27 C",                "V",    "vref_27",       "{:.5f}"),
    ("VREF at 70 C",                "V",    "vref_70",       "{:.5f}"),
    ("Line sensitivity",            "mV/V", "line",          "{:.2f}"),
    ("Rejection at 100 Hz",         "dB",   "rejection_100", "{:.2f}"),
    ("Rejection at 1 kHz",          "dB",   "rejection_1k",  "{:.2f}"),
    ("Start-up to 1 % of VREF",     "us",   "startup_us",    "{:.1f}"),
    ("Pad settling to 3 mV",        "us",   "pad_settle_us", "{:.1f}"),
]

METHODS = """\
Every figure is read from the waveform files of the same runs as the plots,
default trim code 6, no mismatch.
- VREF at 0, 27 and 70 C: mean VREF over 1.9 to 2.0 ms of a 2 ms start-up
  transient at that temperature, at the corner's process and supply
  (benches/curves/temperature.sp).
- Line sensitivity: (VREF at 1.98 V - VREF at 1.62 V) / 0.36 V, each VREF
  taken as above from its own start-up at the corner's process and temperature
  (benches/curves/supply.sp).
- Rejection: -20 log10 |vref / vdd| of the ac sweep through the 10 ohm
  source, at 100 Hz and 1 kHz, after the operating point was checked within
  2 % of the settled start-up (benches/curves/rejection.sp).
- Start-up: time from the start of the 100 us supply ramp to the last
  entry of VREF into 1 % of its mean over 1.9 to 2.0 ms, interpolated between
  samples (benches/curves/startup.sp). This is VREF alone, whereas the sign-off
  row also waits for the supply current to settle within 1 %.
- Pad settling: time from test_en rising through 0.9 V to the last entry of
  the pad into 3 mV of the VREF mean over 1.0062 to 1.0069 ms, just before
  entry, into 100 pF and 1 Mohm (benches/curves/pad.sp)."""


def summary(figures, source):
    width = 30
    lines = [f"majvref datasheet figures, {source}", ""]
    lines.append(f"{'Figure':<{width}}{'Unit':<6}" + "".join(f"{corner:>10}" for corner, *_ in CORNERS))
    for label, unit, key, layout in SUMMARY_ROWS:
        cells = "".join(f"{layout.format(figures[corner][key]):>10}" for corner, *_ in CORNERS)
        lines.append(f"{label:<{width}}{unit:<6}{cells}")
    lines += ["", METHODS, ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, axes, source, path):
    for axis in axes:
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=8)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def plot_temperature(data, source, path):
    figure, (axis,) = new_figure()
    for corner, process, supply, _, colour in CORNERS:
        curve = data[corner, "temperature"]
        axis.plot(curve["temp_c"], 1e3 * curve["vref_v"], "o-", color=colour, markersize=3, linewidth=1.2,
                  label=f"{process}, {supply}")
    axis.set_xlabel("Temperature (C)", fontsize=9)
    axis.set_ylabel("VREF (mV)", fontsize=9)
    axis.set_title("VREF against temperature, code 6", fontsize=10)
    axis.set_xlim(0, 70)
    axis.legend(fontsize=8, title="Process, supply", title_fontsize=8)
    finish(figure, [axis], source, path)


def plot_supply(data, figures, source, path):
    figure, (axis,) = new_figure()
    for corner, process, _, temperature, colour in CORNERS:
        curve = data[corner, "supply"]
        axis.plot(curve["vdd_v"], 1e3 * curve["vref_v"], "o-", color=colour, markersize=3, linewidth=1.2,
                  label=f"{process}, {temperature} ({figures[corner]['line']:.1f} mV/V)")
    axis.set_xlabel("Supply (V)", fontsize=9)
    axis.set_ylabel("VREF (mV)", fontsize=9)
    axis.set_title("VREF against supply, code 6", fontsize=10)
    axis.set_xlim(1.62, 1.98)
    axis.legend(fontsize=8, title="Process, temperature", title_fontsize=8)
    finish(figure, [axis], source, path)


def plot_rejection(data, source, path):
    figure, (axis,) = new_figure()
    for corner, process, supply, temperature, colour in CORNERS:
        label = f"{process}, {supply}, {temperature}"
        curve = data[corner, "rejection"]
        axis.semilogx(curve["frequency"], curve["rejection_db"], color=colour, linewidth=1.2, label=label)
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("Supply rejection (dB)", fontsize=9)
    axis.set_title("Supply rejection, 10 ohm source, filter capacitor only", fontsize=10)
    axis.set_xlim(1, 1e5)
    axis.legend(fontsize=8)
    finish(figure, [axis], source, path)


def plot_startup(data, source, path):
    figure, (top, bottom) = new_figure(rows=2)
    for corner, process, supply, temperature, colour in CORNERS:
        curve = data[corner, "startup"]
        time_us = 1e6 * curve["time"]
        top.plot(time_us, curve["vref_v"], color=colour, linewidth=1.2, label=f"{process}, {supply}, {temperature}")
        current = 1e9 * curve["supply_a"]
        bottom.semilogy(time_us, np.where(current > 0, current, np.nan), color=colour, linewidth=1.2)
    for axis in (top, bottom):
        axis.axvline(100, color="0.5", linewidth=0.8, linestyle=":")
    top.set_ylabel("VREF (V)", fontsize=9)
    bottom.set_ylabel("Supply current (nA)", fontsize=9)
    bottom.set_xlabel("Time from the start of the supply ramp (us)", fontsize=9)
    top.set_title("Start-up after a 100 us supply ramp, code 6", fontsize=10)
    top.set_xlim(0, STARTUP_SHOWN_US)
    bottom.set_ylim(1, 1e5)
    top.text(108, 0.3, "rst_n rises", fontsize=7, color="0.4")
    top.legend(fontsize=8, loc="lower right")
    finish(figure, [top, bottom], source, path)


def plot_pad(data, figures, source, path):
    figure, (top, bottom) = new_figure(rows=2)
    for corner, process, supply, temperature, colour in CORNERS:
        curve = data[corner, "pad"]
        entry = figures[corner]["entry"]
        time_us = 1e6 * (curve["time"] - entry)
        shown = time_us >= PAD_SHOWN_US[0] - 20
        top.plot(time_us[shown], curve["pad_v"][shown], color=colour, linewidth=1.2,
                 label=f"{process}, {supply}, {temperature}")
        top.plot(time_us[shown], curve["vref_v"][shown], color=colour, linewidth=0.8, linestyle="--")
        error_mv = 1e3 * (curve["pad_v"] - figures[corner]["vref_before"])
        bottom.plot(time_us[shown], error_mv[shown], color=colour, linewidth=1.2)

    corners = top.legend(fontsize=8, loc="lower right")
    top.add_artist(corners)
    styles = [plt.Line2D([], [], color="0.3", linewidth=1.2, label="pad"),
              plt.Line2D([], [], color="0.3", linewidth=0.8, linestyle="--", label="vref")]
    top.legend(handles=styles, fontsize=8, loc="lower center", bbox_to_anchor=(0.5, 0))

    bottom.axhspan(-1e3 * PAD_BAND, 1e3 * PAD_BAND, color="0.9")
    bottom.text(PAD_SHOWN_US[1] - 2, 1e3 * PAD_BAND + 0.5, "3 mV band", fontsize=7, color="0.4", ha="right")
    bottom.set_ylim(-10, 10)
    top.set_ylabel("Voltage (V)", fontsize=9)
    bottom.set_ylabel("Pad - VREF (mV)", fontsize=9)
    bottom.set_xlabel("Time from test_en rising (us)", fontsize=9)
    top.set_title("Test-mode entry into 100 pF and 1 Mohm, code 6", fontsize=10)
    top.set_xlim(*PAD_SHOWN_US)
    finish(figure, [top, bottom], source, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def source_line():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)doc/*.png"],
                                 cwd=ROOT).returncode != 0
    except (OSError, subprocess.CalledProcessError) as error:
        raise CurveError(f"cannot read the commit with git: {error}") from None
    suffix = " with local changes" if changed else ""
    return f"extracted core, make curves, commit {commit}{suffix}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build/curves")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--summary", type=Path, default=ROOT / "build/curves/summary.txt")
    arguments = parser.parse_args()

    # Read and measure everything before any file is written, so that a
    # missing or garbled run never leaves a partial set of plots.
    try:
        data = read_all(arguments.runs)
        figures = measure(data)
        source = source_line()
    except CurveError as error:
        print(f"plot_curves: error:\n{error}", file=sys.stderr)
        return 1

    plot_temperature(data, source, arguments.out / "vref_temperature.png")
    plot_supply(data, figures, source, arguments.out / "vref_supply.png")
    plot_rejection(data, source, arguments.out / "psrr_frequency.png")
    plot_startup(data, source, arguments.out / "startup.png")
    plot_pad(data, figures, source, arguments.out / "pad_entry.png")

    text = summary(figures, source)
    arguments.summary.parent.mkdir(parents=True, exist_ok=True)
    arguments.summary.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
