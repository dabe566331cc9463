# ------------------------------------------------------------------------------
# tester/measure.py   Pad readings and trim code choice
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    code: int
    start: float
    stop: float


@dataclass(frozen=True)
class Waveform:
    time: list
    pad: list
    vref: list


# Settling allowance: only the last part of each step is averaged
READ_WINDOW = 20e-6

# Largest pad drift across a read window. A settled step drifts under
# 0.05 mV at ss, 0 to 27 C; a core still starting drifts millivolts.
DRIFT_LIMIT = 0.1e-3


def read_nominal(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"nominal VREF file {path} is missing")
    found = re.findall(r"^\.param\s+vref_nominal\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path} must hold exactly one '.param vref_nominal = VALUE' line")
    value = _number(found[0], f"{path}: vref_nominal")
    if not 0.1 < value < 1.8:
        raise MeasurementError(f"{path}: vref_nominal = {value} is not a plausible reference voltage")
    return value


def read_waveform(path):
    """Time, pad and vref from an ngspice wrdata file of v(pad) and v(vref)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"waveform file {path} is missing: the simulation wrote no data")
    time, pad, vref = [], [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasurementError(f"{path}:{number}: expected 4 columns (time pad time vref), found {len(fields)}")
        values = [_number(field, f"{path}:{number}") for field in fields]
        if values[0] != values[2]:
            raise MeasurementError(f"{path}:{number}: the two time columns disagree")
        if time and values[0] < time[-1]:
            raise MeasurementError(f"{path}:{number}: time runs backwards")
        time.append(values[0])
        pad.append(values[1])
        vref.append(values[3])
    if len(time) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    return Waveform(time, pad, vref)


def readings(waveform, schedule):
    """Average pad and vref over the last READ_WINDOW of every step, by code."""
    result = {}
    for step in schedule:
        if step.code in result:
            raise MeasurementError(f"trim code {step.code} appears twice in the schedule")
        if step.stop - step.start <= READ_WINDOW:
            raise MeasurementError(f"step of code {step.code} is shorter than the read window")
        if step.stop > waveform.time[-1] * (1 + 1e-9):
            raise MeasurementError(f"the waveform ends at {waveform.time[-1]:.6g} s, before code {step.code} was read")
        start = step.stop - READ_WINDOW
        result[step.code] = (_average(waveform.time, waveform.pad, start, step.stop),
                             _average(waveform.time, waveform.vref, start, step.stop))
    return result


def check_settled(waveform, schedule, limit=DRIFT_LIMIT):
    """The pad must be still across every read window, or the step was too short for this die."""
    for step in schedule:
        start = step.stop - READ_WINDOW
        drift = _interpolate(waveform.time, waveform.pad, step.stop) - _interpolate(waveform.time, waveform.pad, start)
        if abs(drift) > limit:
            raise MeasurementError(f"at code {step.code} the pad still moves {1000 * drift:+.3f} mV across the read window: "
                                   "the step is too short for this die")


def check_unlocked(readings_by_code, tolerance=0.05):
    """Every pad reading must lie near its internal VREF, or test mode was never entered."""
    for code, (pad, vref) in sorted(readings_by_code.items()):
        if abs(pad - vref) > tolerance:
            raise MeasurementError(f"at code {code} the pad reads {pad:.4f} V against {vref:.4f} V inside: "
                                   "the test mode is not on, so no code can be chosen")


def choose_code(readings_by_code, nominal):
    """The code whose pad reading lies nearest the nominal; the lower code on a tie."""
    if not readings_by_code:
        raise MeasurementError("no pad readings to choose from")
    return min(sorted(readings_by_code), key=lambda code: abs(readings_by_code[code][0] - nominal))


def _average(time, values, start, stop):
    # Trapezoidal mean of a piecewise-linear waveform over [start, stop]
    points = [(start, _interpolate(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, _interpolate(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def _interpolate(time, values, at):
    if at <= time[0]:
        return values[0]
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return values[-1]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not a finite number")
    return value
