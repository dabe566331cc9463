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
    inner: list


# Settling allowance: only the last part of each step is averaged
READ_WINDOW = 20e-6

# Largest pad drift across a read window. A settled step drifts under
# 0.05 mV at ss, 0 to 27 C; a core still starting drifts millivolts.
DRIFT_LIMIT = 0.1e-3

# Largest distance between the pad and the output it should show
UNLOCK_TOLERANCE = 0.05

# Lines of an ngspice log that void its results
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                           r"Timestep too small|no such command|no such vector|is not a valid .* line, ignored|"
                           r"^Undefined parameter|Unable to open|^Too (few|many) parameters for subcircuit")


def read_nominal(path, name="vref_nominal"):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"nominal file {path} for {name} is missing")
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path} must hold exactly one '.param {name} = VALUE' line")
    value = _number(found[0], f"{path}: {name}")
    if not 0.1 < value < 1.8:
        raise MeasurementError(f"{path}: {name} = {value} is not a plausible reference voltage")
    return value


def read_columns(path, names):
    """Time and one list per name from an ngspice wrdata file, which pairs a time column with every vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"waveform file {path} is missing: the simulation wrote no data")
    expected = " ".join(f"time {name}" for name in names)
    time, values = [], [[] for _ in names]
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: expected {2 * len(names)} columns ({expected}), found {len(fields)}")
        row = [_number(field, f"{path}:{number}") for field in fields]
        if any(row[index] != row[0] for index in range(0, len(row), 2)):
            raise MeasurementError(f"{path}:{number}: the time columns disagree")
        if time and row[0] < time[-1]:
            raise MeasurementError(f"{path}:{number}: time runs backwards")
        time.append(row[0])
        for column, value in zip(values, row[1::2]):
            column.append(value)
    if len(time) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    return time, values


def read_waveform(path, inner="vref"):
    """Time, pad and the output inside from an ngspice wrdata file of v(pad) and that output."""
    time, (pad, values) = read_columns(path, ("pad", inner))
    return Waveform(time, pad, values)


def readings(waveform, schedule, label="VREF"):
    """Average pad and inner output over the last READ_WINDOW of every step, by code."""
    result = {}
    for step in schedule:
        if step.code in result:
            raise MeasurementError(f"{label} trim code {step.code} appears twice in the schedule")
        if step.stop - step.start <= READ_WINDOW:
            raise MeasurementError(f"step of {label} code {step.code} is shorter than the read window")
        if step.stop > waveform.time[-1] * (1 + 1e-9):
            raise MeasurementError(f"the waveform ends at {waveform.time[-1]:.6g} s, before {label} code {step.code} was read")
        start = step.stop - READ_WINDOW
        result[step.code] = (_average(waveform.time, waveform.pad, start, step.stop),
                             _average(waveform.time, waveform.inner, start, step.stop))
    return result


def check_settled(waveform, schedule, limit=DRIFT_LIMIT, label="VREF"):
    """The pad must be still across every read window, or the step was too short for this die."""
    for step in schedule:
        start = step.stop - READ_WINDOW
        drift = _interpolate(waveform.time, waveform.pad, step.stop) - _interpolate(waveform.time, waveform.pad, start)
        if abs(drift) > limit:
            raise MeasurementError(f"at {label} code {step.code} the pad still moves {1000 * drift:+.3f} mV across the read window: "
                                   "the step is too short for this die")


def check_unlocked(readings_by_code, tolerance=UNLOCK_TOLERANCE, label="VREF"):
    """Every pad reading must lie near the output inside, or test mode was never entered."""
    for code, (pad, inner) in sorted(readings_by_code.items()):
        if abs(pad - inner) > tolerance:
            raise MeasurementError(f"at {label} code {code} the pad reads {pad:.4f} V against {inner:.4f} V of {label} inside: "
                                   f"the test mode is not on, so the die is not unlocked for {label} and no code can be chosen")


def choose_code(readings_by_code, nominal):
    """The code whose pad reading lies nearest the nominal; the lower code on a tie."""
    if not readings_by_code:
        raise MeasurementError("no pad readings to choose from")
    return min(sorted(readings_by_code), key=lambda code: abs(readings_by_code[code][0] - nominal))


def evaluate(waveform, schedule, nominal, label="VREF"):
    """Read every step, check the die was unlocked and settled, and choose the code; return it and the readings."""
    found = readings(waveform, schedule, label)
    check_unlocked(found, label=label)
    check_settled(waveform, schedule, label=label)
    return choose_code(found, nominal), found


def applied_code(time, supply, pins, at):
    """The code on the pins (most significant first) at a time, each pin high above half the supply."""
    code = 0
    for pin in pins:
        code = 2 * code + (_interpolate(time, pin, at) > _interpolate(time, supply, at) / 2)
    return code


def ngspice_errors(lines):
    return [line.strip() for line in lines if NGSPICE_ERROR.search(line)]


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
