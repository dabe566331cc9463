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

# Curve, bench, file, columns as wrdata names them, least number of rows
WAVEFORMS = {
    "temperature": ("temperature", "temperature.txt", ["temp_c", "vref_v", "vbor_v"], 16),
    "supply":      ("supply",      "supply.txt",      ["vdd_v", "vref_v", "vbor_v"], 18),
    "line":        ("supply",      "line.txt",        ["vdd_v", "vref_code0_v", "vref_code6_v", "vref_code15_v"], 2),
    "rejection":   ("rejection",   "rejection.txt",
                    ["frequency", "rejection_db", "rejection_quiet_db", "vbor_rejection_db",
                     "vbor_rejection_quiet_db"], 141),
    "startup":     ("startup",     "startup.txt",     ["time", "vdd_v", "vref_v", "supply_a"], 100),
    "pad":         ("pad",         "pad.txt",         ["time", "test_en_v", "vref_v", "pad_v"], 100),
    "noise":       ("noise",       "noise.txt",       ["frequency", "density_v_rthz"], 121),
    "impedance":   ("output",      "impedance.txt",   ["frequency", "impedance_ohm"], 21),
    "load":        ("output",      "load.txt",        ["load_a", "vref_v"], 2),
    "drift":       ("drift",       "drift.txt",
                    ["temp_c", "tester_code", "vref_code0_v", "vref_code6_v", "vref_code15_v", "vref_tester_v"], 8),
}

# The drift bench runs with --at tester_code=N, and signoff names its run
# folder after that value.
RUN_FOLDERS = {"drift": "{corner}_tester_code_*"}

# The tester's chosen code at 27 C, copied beside the corner's runs by make curves
TRIM_CODE_FILE = "trim_code.txt"

# Windows and thresholds, as the benches under benches/ use them
VREF_END_WINDOW   = (1.9e-3, 2.0e-3)
STARTUP_BAND      = 0.01
ENTRY_THRESHOLD   = 0.9
VREF_ENTRY_WINDOW = (1.0062e-3, 1.0069e-3)
PAD_BAND          = 3e-3
PAD_SETTLE_WINDOW = (1.0e-3, 1.16e-3)

# Rejection and noise bands, spot frequencies and the other points of the
# quoted figures
REJECTION_BAND     = (10, 1e7)
NOISE_LOW_BAND     = (0.1, 10)
NOISE_WIDE_BAND    = (10, 1e5)
NOISE_SPOTS        = (100, 1e3)
ROUT_FREQUENCY     = 1
LOAD_CURRENT       = 1e-9
TEMPERATURE_SPAN   = (0, 70)
DRIFT_TEMPERATURES = [0, 10, 20, 30, 40, 50, 60, 70]
LINE_SUPPLIES      = (1.62, 1.98)
VBOR_SUPPLIES      = (1.40, 1.98)
VBOR_SPOT_SUPPLIES = (1.50, 1.62)
FIXED_CODES        = (0, 6, 15)

# A sweep's last frequency falls short of its stop by rounding, as in
# 99999.99999999904 for 100 kHz.
FREQUENCY_RTOL = 1e-9

# Plotted time ranges, in us
STARTUP_SHOWN_US = 1000
PAD_SHOWN_US     = (-20, 150)


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def waveform_path(runs, corner, curve):
    bench, name = WAVEFORMS[curve][:2]
    folder = runs / corner / bench / "spec" / bench
    pattern = RUN_FOLDERS.get(bench, "{corner}").format(corner=corner)
    matches = sorted(folder.glob(pattern)) if folder.is_dir() else []
    if len(matches) > 1:
        raise CurveError(f"{folder}: {len(matches)} runs match {pattern}, expected one")
    return (matches[0] if matches else folder / pattern) / name


def read_waveform(path, columns, least_rows):
    if not path.is_file():
        raise CurveError(f"{path}: missing (the run failed or make curves was not run; see run.log beside it)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        found = lines[0].split() if lines else []
        missing = [name for name in columns if name not in found]
        lacking = f" (no column {', '.join(missing)})" if missing else ""
        raise CurveError(f"{path}: header is {found or 'nothing'}, expected {columns}{lacking}")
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


def read_trim_code(path):
    if not path.is_file():
        raise CurveError(f"{path}: missing (the tester's run failed or make curves was not run)")
    text = path.read_text().strip()
    if not text.isdigit() or not 0 <= int(text) <= 15:
        raise CurveError(f"{path}: '{text}' is not a trim code from 0 to 15")
    return int(text)


def read_all(runs):
    data = {}
    errors = []
    for corner, *_ in CORNERS:
        for curve, (_, _, columns, least_rows) in WAVEFORMS.items():
            try:
                data[corner, curve] = read_waveform(waveform_path(runs, corner, curve), columns, least_rows)
            except (CurveError, OSError, UnicodeDecodeError) as error:
                errors.append(str(error))
        try:
            data[corner, "trim_code"] = read_trim_code(runs / corner / TRIM_CODE_FILE)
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


def at_temperature(curve, temperature, column="vref_v"):
    return value_at(curve["temp_c"], curve[column], temperature, f"temperature curve, {temperature} C")


def range_ends(curve, column):
    return [value_at(curve["vdd_v"], curve[column], supply, f"supply curve, {supply:.2f} V")
            for supply in LINE_SUPPLIES]


def line_sensitivity_mv_per_v(curve):
    """VREF's slope between the ends of the supply range, wherever the sweep starts."""
    low, high = range_ends(curve, "vref_v")
    return 1e3 * (high - low) / (LINE_SUPPLIES[1] - LINE_SUPPLIES[0])


def vbor_against_supply(curve):
    """VBOR at the spot supplies, after checking that the sweep spans 1.40 to 1.98 V."""
    supply = curve["vdd_v"]
    low, high = VBOR_SUPPLIES
    if not (math.isclose(supply[0], low, abs_tol=1e-9) and math.isclose(supply[-1], high, abs_tol=1e-9)):
        raise CurveError(f"supply curve runs from {supply[0]:g} to {supply[-1]:g} V, expected {low:g} to {high:g} V")
    return [value_at(supply, curve["vbor_v"], point, f"supply curve, {point:.2f} V") for point in VBOR_SPOT_SUPPLIES]


def rejection_at(curve, frequency, column="rejection_db"):
    frequencies = curve["frequency"]
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise CurveError(f"rejection curve does not reach {frequency:g} Hz")
    return np.interp(np.log10(frequency), np.log10(frequencies), curve[column])


def least_rejection(curve, column):
    """Least rejection of a column over the band, and its frequency."""
    frequencies = curve["frequency"]
    low, high = REJECTION_BAND
    if frequencies[0] > low or frequencies[-1] < high * (1 - FREQUENCY_RTOL):
        raise CurveError(f"rejection curve does not span {low:g} Hz to {high:g} Hz")
    inside = (frequencies >= low) & (frequencies <= high * (1 + FREQUENCY_RTOL))
    index = np.argmin(np.where(inside, curve[column], np.inf))
    return curve[column][index], frequencies[index]


def log_interpolate(scale, value, point, name):
    """Value at point, straight between samples on log-log axes."""
    if not scale[0] * (1 - FREQUENCY_RTOL) <= point <= scale[-1] * (1 + FREQUENCY_RTOL):
        raise CurveError(f"{name}: the curve does not reach {point:g} Hz")
    if np.any(value <= 0):
        raise CurveError(f"{name}: a value is not positive")
    point = min(max(point, scale[0]), scale[-1])
    return math.exp(np.interp(math.log(point), np.log(scale), np.log(value)))


def band_noise(curve, low, high):
    """RMS noise from low to high, each segment's density taken as a power law of frequency."""
    if not low < high:
        raise CurveError(f"noise band {low:g} to {high:g} Hz: the lower edge is not below the upper")
    frequency, density = curve["frequency"], curve["density_v_rthz"]
    edges = [log_interpolate(frequency, density, edge, f"noise at {edge:g} Hz") for edge in (low, high)]
    inside = (frequency > low * (1 + FREQUENCY_RTOL)) & (frequency < high * (1 - FREQUENCY_RTOL))
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([edges[0]], density[inside], [edges[1]])) ** 2
    total = 0.0
    for first in range(len(points) - 1):
        ratio = points[first + 1] / points[first]
        slope = math.log(power[first + 1] / power[first]) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += power[first] * points[first] * math.log(ratio)
        else:
            total += power[first] * points[first] * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def spot_noise(curve, frequency):
    return log_interpolate(curve["frequency"], curve["density_v_rthz"], frequency, f"noise at {frequency:g} Hz")


def output_resistance(curve):
    return log_interpolate(curve["frequency"], curve["impedance_ohm"], ROUT_FREQUENCY,
                           f"output impedance at {ROUT_FREQUENCY:g} Hz")


def load_shift(curve):
    load, vref = curve["load_a"], curve["vref_v"]
    if len(load) != 2 or load[0] != 0 or not math.isclose(load[1], LOAD_CURRENT, rel_tol=1e-6):
        raise CurveError(f"load: loads are {list(load)} A, expected 0 and {LOAD_CURRENT:g}")
    return vref[1] - vref[0]


def box_ppm(temperature, value):
    """Box drift, (max - min) / (mean x temperature span), in ppm/C."""
    span = temperature[-1] - temperature[0]
    return 1e6 * (np.max(value) - np.min(value)) / (np.mean(value) * span)


def box_drift_ppm(temperature, vref):
    expected = DRIFT_TEMPERATURES
    if len(temperature) != len(expected) or not np.allclose(temperature, expected, rtol=0, atol=1e-9):
        raise CurveError(f"drift: temperatures are {list(temperature)}, expected {DRIFT_TEMPERATURES}")
    return box_ppm(temperature, vref)


def vbor_drift_ppm(curve):
    """VBOR's box drift over every point of the temperature curve."""
    temperature = curve["temp_c"]
    low, high = TEMPERATURE_SPAN
    if temperature[0] != low or temperature[-1] != high:
        raise CurveError(f"temperature curve runs from {temperature[0]:g} to {temperature[-1]:g} C, "
                         f"expected {low} to {high} C")
    return box_ppm(temperature, curve["vbor_v"])


def drift_table(curve, trim_code):
    """Box drift by code, in the order 0, 6, 15 and the tester's code."""
    codes = curve["tester_code"]
    if not np.all(codes == trim_code):
        raise CurveError(f"drift: run at tester code {codes[0]:g}, but the tester chose {trim_code}")
    rows = [(str(code), curve[f"vref_code{code}_v"]) for code in FIXED_CODES]
    rows.append((f"{trim_code} (tester)", curve["vref_tester_v"]))
    return [(label, np.min(vref), np.max(vref), box_drift_ppm(curve["temp_c"], vref)) for label, vref in rows]


def line_by_code(curve, supply_curve):
    """Line sensitivity at each fixed code, with code 6 checked against the supply sweep."""
    if not np.allclose(curve["vdd_v"], LINE_SUPPLIES, rtol=0, atol=1e-9):
        raise CurveError(f"line: supplies are {list(curve['vdd_v'])} V, expected {list(LINE_SUPPLIES)}")
    sweep_ends = range_ends(supply_curve, "vref_v")
    if not np.allclose(curve["vref_code6_v"], sweep_ends, rtol=0, atol=1e-9):
        raise CurveError("line: code 6 does not match the ends of the supply sweep")
    return {code: line_sensitivity_mv_per_v({"vdd_v": curve["vdd_v"], "vref_v": curve[f"vref_code{code}_v"]})
            for code in FIXED_CODES}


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
            drift = drift_table(data[corner, "drift"], data[corner, "trim_code"])
            line = line_by_code(data[corner, "line"], data[corner, "supply"])
            vbor_low, vbor_minimum = vbor_against_supply(data[corner, "supply"])
            noise = data[corner, "noise"]
            figures[corner] = {
                "vref_0":        at_temperature(data[corner, "temperature"], 0),
                "vref_27":       at_temperature(data[corner, "temperature"], 27),
                "vref_70":       at_temperature(data[corner, "temperature"], 70),
                "line_code6":    line_sensitivity_mv_per_v(data[corner, "supply"]),
                "rejection_100": rejection_at(data[corner, "rejection"], 100),
                "rejection_1k":  rejection_at(data[corner, "rejection"], 1e3),
                "rejection_least": least_rejection(data[corner, "rejection"], "rejection_db")[0],
                "rejection_least_quiet": least_rejection(data[corner, "rejection"], "rejection_quiet_db")[0],
                "vbor_27":       at_temperature(data[corner, "temperature"], 27, "vbor_v"),
                "vbor_drift":    vbor_drift_ppm(data[corner, "temperature"]),
                "vbor_1v50":     vbor_low,
                "vbor_1v62":     vbor_minimum,
                "vbor_rejection_100": rejection_at(data[corner, "rejection"], 100, "vbor_rejection_db"),
                "vbor_rejection_least": least_rejection(data[corner, "rejection"], "vbor_rejection_db")[0],
                "startup_us":    1e6 * settle,
                "pad_settle_us": 1e6 * pad_settle,
                "entry":         entry,
                "vref_before":   vref_before,
                "noise_low_uv":  1e6 * band_noise(noise, *NOISE_LOW_BAND),
                "noise_wide_uv": 1e6 * band_noise(noise, *NOISE_WIDE_BAND),
                "density_100":   1e9 * spot_noise(noise, NOISE_SPOTS[0]),
                "density_1k":    1e9 * spot_noise(noise, NOISE_SPOTS[1]),
                "rout_mohm":     1e-6 * output_resistance(data[corner, "impedance"]),
                "load_shift_mv": 1e3 * load_shift(data[corner, "load"]),
                "line_code0":    line[0],
                "line_code15":   line[15],
                "trim_code":     data[corner, "trim_code"],
                "drift_code0":   drift[0][3],
                "drift_code6":   drift[1][3],
                "drift_code15":  drift[2][3],
                "drift_tester":  drift[3][3],
                "drift_table":   drift,
            }
        except CurveError as error:
            raise CurveError(f"{corner}: {error}") from None
    return figures


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

SUMMARY_ROWS = [
    ("VREF at 0 C",                 "V",       "vref_0",        "{:.5f}"),
    ("VREF at 27 C",                "V",       "vref_27",       "{:.5f}"),
    ("VREF at 70 C",                "V",       "vref_70",       "{:.5f}"),
    ("Line sensitivity, code 0",    "mV/V",    "line_code0",    "{:.2f}"),
    ("Line sensitivity, code 6",    "mV/V",    "line_code6",    "{:.2f}"),
    ("Line sensitivity, code 15",   "mV/V",    "line_code15",   "{:.2f}"),
    ("Rejection at 100 Hz",         "dB",      "rejection_100", "{:.2f}"),
    ("Rejection at 1 kHz",          "dB",      "rejection_1k",  "{:.2f}"),
    ("Least rejection, 10 Hz-10 MHz", "dB",    "rejection_least", "{:.2f}"),
    ("Least rejection, quiet pins", "dB",      "rejection_least_quiet", "{:.2f}"),
    ("Start-up to 1 % of VREF",     "us",      "startup_us",    "{:.1f}"),
    ("Pad settling to 3 mV",        "us",      "pad_settle_us", "{:.1f}"),
    ("Noise, 0.1 Hz to 10 Hz",      "uV rms",  "noise_low_uv",  "{:.2f}"),
    ("Noise, 10 Hz to 100 kHz",     "uV rms",  "noise_wide_uv", "{:.2f}"),
    ("Noise density at 100 Hz",     "nV/rtHz", "density_100",   "{:.0f}"),
    ("Noise density at 1 kHz",      "nV/rtHz", "density_1k",    "{:.0f}"),
    ("Output resistance at 1 Hz",   "Mohm",    "rout_mohm",     "{:.3f}"),
    ("VREF change, 1 nA load",      "mV",      "load_shift_mv", "{:.3f}"),
    ("Tester's code at 27 C",       "",        "trim_code",     "{:d}"),
    ("Box drift, code 0",           "ppm/C",   "drift_code0",   "{:.2f}"),
    ("Box drift, code 6",           "ppm/C",   "drift_code6",   "{:.2f}"),
    ("Box drift, code 15",          "ppm/C",   "drift_code15",  "{:.2f}"),
    ("Box drift, tester's code",    "ppm/C",   "drift_tester",  "{:.2f}"),
    ("VBOR at 27 C",                "V",       "vbor_27",       "{:.5f}"),
    ("VBOR box drift, 0 to 70 C",   "ppm/C",   "vbor_drift",    "{:.2f}"),
    ("VBOR at 1.50 V supply",       "V",       "vbor_1v50",     "{:.5f}"),
    ("VBOR at 1.62 V supply",       "V",       "vbor_1v62",     "{:.5f}"),
    ("VBOR rejection at 100 Hz",    "dB",      "vbor_rejection_100", "{:.2f}"),
    ("VBOR least rejection, 10 Hz-10 MHz", "dB", "vbor_rejection_least", "{:.2f}"),
]

# Figures of the per-corner summary, which the datasheet quotes
CORNER_KEYS = ["line_code0", "line_code6", "line_code15", "noise_low_uv", "noise_wide_uv", "density_100",
               "density_1k", "rout_mohm", "load_shift_mv", "trim_code", "drift_code0", "drift_code6",
               "drift_code15", "drift_tester"]
CORNER_FIGURES = [row for key in CORNER_KEYS for row in SUMMARY_ROWS if row[2] == key]

METHODS = """\
Every figure is read from the waveform files of the same runs as the plots,
at the default trim codes (6 for VREF, 5 for VBOR) where no code is named,
without mismatch.
- VREF at 0, 27 and 70 C: mean VREF over 1.9 to 2.0 ms of a 2 ms start-up
  transient at that temperature, at the corner's process and supply
  (benches/curves/temperature.sp).
- Line sensitivity: (VREF at 1.98 V - VREF at 1.62 V) / 0.36 V, each VREF
  taken as above from its own start-up at the corner's process and temperature
  (benches/curves/supply.sp).
- Rejection: -20 log10 |vref / vdd| of the ac sweep through the 10 ohm
  source, with the trim and reset pins driven from vdd, at 100 Hz and 1 kHz
  and least from 10 Hz to 10 MHz, after the operating point was checked
  within 2 % of the settled start-up. The quiet-pin curve subtracts a second
  sweep with the ripple on the pins alone (benches/curves/rejection.sp).
- Start-up: time from the start of the 100 us supply ramp to the last
  entry of VREF into 1 % of its mean over 1.9 to 2.0 ms, interpolated between
  samples (benches/curves/startup.sp). This is VREF alone, whereas the sign-off
  row also waits for the supply current to settle within 1 %.
- Pad settling: time from test_en rising through 0.9 V to the last entry of
  the pad into 3 mV of the VREF mean over 1.0062 to 1.0069 ms, just before
  entry, into 100 pF and 1 Mohm (benches/curves/pad.sp).
- Line sensitivity at codes 0 and 15: as for code 6, from start-ups at 1.62
  and 1.98 V only (benches/curves/supply.sp).
- Noise: output noise density of vref from ngspice's noise analysis, 20
  points a decade, at the operating point checked as for rejection. The
  power in each band is integrated with each segment taken as a power law of
  frequency, and spot densities are read on log-log axes
  (benches/curves/noise.sp).
- Output resistance: |v(vref)| at 1 Hz for 1 A ac into vref, supply ac at 0,
  at the checked operating point. The 1 nA load figure is VREF settled with
  1 nA drawn from vref to ground minus VREF settled without it
  (benches/curves/output.sp).
- Box drift: (max - min) / (mean x 70 C) of VREF settled at 0, 10, ..., 70 C
  at the corner's process and supply, at codes 0, 6 and 15 and at the code
  that the production tester chose at 27 C at that corner
  (benches/curves/drift.sp, tester from signoff/majvref.toml trim).
- VBOR: settled as VREF in the same start-ups. Its box drift is
  (max - min) / (mean x 70 C) over every point of the temperature curve, 0 to
  70 C. The supply sweep runs down to 1.40 V, below the 1.62 V minimum, for
  the brown-out comparator, and VBOR is read there at 1.50 and 1.62 V.
  Rejection is -20 log10 |vbor / vdd| of the first sweep, with the
  pins on the supply, and VBOR's operating point is checked as VREF's."""


def summary(figures, source):
    width = 36
    lines = [f"majvref datasheet figures, {source}", ""]
    lines.append(f"{'Figure':<{width}}{'Unit':<9}" + "".join(f"{corner:>10}" for corner, *_ in CORNERS))
    for label, unit, key, layout in SUMMARY_ROWS:
        cells = "".join(f"{layout.format(figures[corner][key]):>10}" for corner, *_ in CORNERS)
        lines.append(f"{label:<{width}}{unit:<9}{cells}")
    for corner, *_ in CORNERS:
        lines += ["", f"Box drift over 0 to 70 C, {corner}",
                  f"{'Code':<14}{'VREF min (V)':>14}{'VREF max (V)':>14}{'Drift (ppm/C)':>15}"]
        for label, vref_min, vref_max, drift in figures[corner]["drift_table"]:
            lines.append(f"{label:<14}{vref_min:>14.6f}{vref_max:>14.6f}{drift:>15.2f}")
    lines += ["", METHODS, ""]
    return "\n".join(lines)


def corner_summary(figures, corner, source):
    """One corner's quoted figures as CSV."""
    lines = [f"# majvref datasheet figures at {corner}, {source}", "figure,unit,value"]
    for label, unit, key, layout in CORNER_FIGURES:
        lines.append(f"{key},{unit},{layout.format(figures[corner][key])}")
    return "\n".join(lines) + "\n"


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


def plot_temperature(data, source, path, column="vref_v", name="VREF", code=6):
    figure, (axis,) = new_figure()
    for corner, process, supply, _, colour in CORNERS:
        curve = data[corner, "temperature"]
        axis.plot(curve["temp_c"], 1e3 * curve[column], "o-", color=colour, markersize=3, linewidth=1.2,
                  label=f"{process}, {supply}")
    axis.set_xlabel("Temperature (C)", fontsize=9)
    axis.set_ylabel(f"{name} (mV)", fontsize=9)
    axis.set_title(f"{name} against temperature, code {code}", fontsize=10)
    axis.set_xlim(0, 70)
    axis.legend(fontsize=8, title="Process, supply", title_fontsize=8)
    finish(figure, [axis], source, path)


def plot_supply(data, source, path, name, column, code, supplies, notes=None):
    """One output against supply from supplies[0], with the range's minimum marked below it."""
    figure, (axis,) = new_figure()
    for corner, process, _, temperature, colour in CORNERS:
        curve = data[corner, "supply"]
        shown = curve["vdd_v"] >= supplies[0] - 1e-9
        note = f" ({notes[corner]})" if notes else ""
        axis.plot(curve["vdd_v"][shown], 1e3 * curve[column][shown], "o-", color=colour, markersize=3,
                  linewidth=1.2, label=f"{process}, {temperature}{note}")
    if supplies[0] < LINE_SUPPLIES[0]:
        axis.axvline(LINE_SUPPLIES[0], color="0.5", linewidth=0.8, linestyle=":")
        axis.text(LINE_SUPPLIES[0] + 0.005, 0.04, "1.62 V supply minimum", transform=axis.get_xaxis_transform(),
                  fontsize=7, color="0.4")
    axis.set_xlabel("Supply (V)", fontsize=9)
    axis.set_ylabel(f"{name} (mV)", fontsize=9)
    axis.set_title(f"{name} against supply, code {code}", fontsize=10)
    axis.set_xlim(*supplies)
    axis.legend(fontsize=8, title="Process, temperature", title_fontsize=8)
    finish(figure, [axis], source, path)


def plot_rejection(data, source, path):
    figure, (axis,) = new_figure()
    for corner, process, supply, temperature, colour in CORNERS:
        label = f"{process}, {supply}, {temperature}"
        curve = data[corner, "rejection"]
        axis.semilogx(curve["frequency"], curve["rejection_db"], color=colour, linewidth=1.2, label=label)
        axis.semilogx(curve["frequency"], curve["rejection_quiet_db"], color=colour, linewidth=0.8,
                      linestyle="--")
        axis.semilogx(curve["frequency"], curve["vbor_rejection_db"], color=colour, linewidth=1.2,
                      linestyle=":")
    axis.plot([], [], color="grey", linewidth=1.2, label="VREF, pins on the supply")
    axis.plot([], [], color="grey", linewidth=0.8, linestyle="--", label="VREF, pins on a quiet source")
    axis.plot([], [], color="grey", linewidth=1.2, linestyle=":", label="VBOR, pins on the supply")
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("Supply rejection (dB)", fontsize=9)
    axis.set_title("Supply rejection, 10 ohm source, filter capacitors only,\nVREF code 6, VBOR code 5",
                   fontsize=10)
    axis.set_xlim(1, 1e7)

    # Room below the curves for the legend
    low, high = axis.get_ylim()
    axis.set_ylim(low - 0.3 * (high - low), high)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    finish(figure, [axis], source, path)


def plot_noise(data, source, path):
    figure, (axis,) = new_figure()
    for corner, process, supply, temperature, colour in CORNERS:
        curve = data[corner, "noise"]
        axis.loglog(curve["frequency"], 1e9 * curve["density_v_rthz"], color=colour, linewidth=1.2,
                    label=f"{process}, {supply}, {temperature}")
    axis.set_xlabel("Frequency (Hz)", fontsize=9)
    axis.set_ylabel("Noise density (nV/rtHz)", fontsize=9)
    axis.set_title("Output noise density of VREF, code 6", fontsize=10)
    axis.set_xlim(0.1, 1e5)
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

def source_line(schematic=False):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)doc/*.png"],
                                 cwd=ROOT).returncode != 0
    except (OSError, subprocess.CalledProcessError) as error:
        raise CurveError(f"cannot read the commit with git: {error}") from None
    suffix = " with local changes" if changed else ""
    if schematic:
        return f"schematic core, signoff sim --schematic, commit {commit}{suffix}"
    return f"extracted core, make curves, commit {commit}{suffix}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build/curves")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--summary", type=Path, default=ROOT / "build/curves/summary.txt")
    parser.add_argument("--schematic", action="store_true", help="label the figures as runs on the schematic core")
    arguments = parser.parse_args()

    # Read and measure everything before any file is written, so that a
    # missing or garbled run never leaves a partial set of plots.
    try:
        data = read_all(arguments.runs)
        figures = measure(data)
        source = source_line(arguments.schematic)
    except CurveError as error:
        print(f"plot_curves: error:\n{error}", file=sys.stderr)
        return 1

    plot_temperature(data, source, arguments.out / "vref_temperature.png")
    plot_temperature(data, source, arguments.out / "vbor_temperature.png", "vbor_v", "VBOR", 5)
    line_notes = {corner: f"{figures[corner]['line_code6']:.1f} mV/V" for corner, *_ in CORNERS}
    plot_supply(data, source, arguments.out / "vref_supply.png", "VREF", "vref_v", 6, LINE_SUPPLIES, line_notes)
    plot_supply(data, source, arguments.out / "vbor_supply.png", "VBOR", "vbor_v", 5, VBOR_SUPPLIES)
    plot_rejection(data, source, arguments.out / "psrr_frequency.png")
    plot_startup(data, source, arguments.out / "startup.png")
    plot_pad(data, figures, source, arguments.out / "pad_entry.png")
    plot_noise(data, source, arguments.out / "vref_noise.png")

    for corner, *_ in CORNERS:
        (arguments.runs / corner / "figures.csv").write_text(corner_summary(figures, corner, source))
    text = summary(figures, source)
    arguments.summary.parent.mkdir(parents=True, exist_ok=True)
    arguments.summary.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
