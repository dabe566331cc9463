#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py   Model fit from block runs and comparison
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "majvref.va"

BOLTZMANN_Q = 8.617333262e-5   # k/q, V/K
KELVIN = 273.15

# Geometry of eq. (7) and (9): K1 = 2, S_MN2 = 40 x 26.5/2, S_MN1 = 16/2
K1 = 2.0
S_MN2 = 40 * 26.5 / 2
S_MN1 = 16 / 2
B = math.log(K1 * S_MN2 / S_MN1)

# K2 over MP2's two units: base leg of four units, legs of 0.5 to 4 units
K2_BASE = 2.0
K2_LSB = 0.25

S_MP4 = 34 * 18.5 / 0.5
TNOM = 300.15
ISQP_GRID = numpy.logspace(-12, -6, 241)
N2_GRID = numpy.linspace(-6, 6, 121)

# VBOR mirror over MP2's two units, in narrow units of a quarter width, with
# a base leg of two of them
S_BOR = 8 * 18.5 / 0.5
BOR_BASE = 2.0
SHARE_GEOMETRIC = 0.25
LEG_GEOMETRIC = [0.25, 0.5, 1.0, 2.0]
I_SHARE = 10e-9
KNEE_GRID = numpy.logspace(-9, -5, 161)

TEMPERATURES = [0, 10, 20, 30, 40, 50, 60, 70]
LINE_TEMPERATURE = 30
BASE_CODE = 0                  # base leg alone, for the current check
FIRST_CODE = 4
SECOND_CODE = 11               # legs 0, 1 and 3, none of them leg 2
CODES = [BASE_CODE, FIRST_CODE, SECOND_CODE]
FACTORS = [1.2, 1.6, 2.2, 3.0, 4.1, 5.6, 7.6]   # K2 of code 0 to 15, with margin

# VBOR codes, paired with CODES run by run: the default, and legs 1 to 3
BOR_BASE_CODE = 0
BOR_FIRST_CODE = 5
BOR_SECOND_CODE = 14
BOR_CODES = [BOR_BASE_CODE, BOR_FIRST_CODE, BOR_SECOND_CODE]
# MP2 carries the divider current alone in the core, so the mirror is fitted
# close to it
MIRROR_FACTORS = [0.8, 1.0, 1.25]

CURRENT_CHECK_PCT = 2.0


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def k2(code):
    return K2_BASE + K2_LSB * code


def write_deck(name, folder, values):
    text = (DECKS / name).read_text()
    for key in sorted(values, key=len, reverse=True):
        text = text.replace("$" + key, str(values[key]))
    # Placeholders are capitals, control variables lower case
    leftover = sorted(set(re.findall(r"\$[A-Z][A-Z_]*", text)))
    if leftover:
        raise BenchError(f"{name}: placeholder left in the deck: {' '.join(leftover)}")
    path = folder / name
    path.write_text(text)
    return path


def run_ngspice(deck, folder):
    # Warnings go to their own file: written unbuffered into the same file,
    # they split an echoed line wherever stdout's buffer happened to flush.
    log = deck.with_suffix(".log")
    warnings = deck.with_suffix(".err")
    with open(log, "w") as out, open(warnings, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log} and {warnings}")
    for line in text.splitlines() + warnings.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "measure" in lowered and "failed" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return text


def rows(text, tag, fields, deck):
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != len(fields) + 1:
            raise BenchError(f"{deck}: unreadable line '{line.strip()}'")
        row = {}
        for field, word in zip(fields, words[1:]):
            try:
                row[field] = float(word)
            except ValueError:
                raise BenchError(f"{deck}: unreadable value '{word}' in '{line.strip()}'")
            if not math.isfinite(row[field]):
                raise BenchError(f"{deck}: value '{word}' in '{line.strip()}' is not finite")
        found.append(row)
    if not found:
        raise BenchError(f"{deck}: no '{tag}' lines in its log")
    return found


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fit_divider(bias, line, vdd):
    """Eq. (9) from the bias block, and eq. (7) for m."""
    kelvin = numpy.array([row["temperature"] + KELVIN for row in bias])
    current = numpy.array([row["i_mn2"] for row in bias])
    if numpy.any(current <= 0):
        raise BenchError("bias block: a divider current is not positive")
    basis = numpy.column_stack([numpy.ones_like(kelvin), numpy.log(kelvin), 1 / kelvin])
    coefficients, *_ = numpy.linalg.lstsq(basis, numpy.log(current), rcond=None)
    c0, c1, c2 = coefficients
    residual = numpy.exp(basis @ coefficients) / current - 1

    thermal = BOLTZMANN_Q * kelvin
    m = float(numpy.mean(numpy.array([row["v_x"] for row in bias]) / (thermal * B)))

    by_supply = {row["supply"]: row["i_mn2"] for row in line}
    if set(by_supply) != {1.62, 1.98}:
        raise BenchError("bias block: the line runs are not at 1.62 V and 1.98 V")
    at_line = [row["i_mn2"] for row in bias if row["temperature"] == LINE_TEMPERATURE]
    if len(at_line) != 1:
        raise BenchError(f"bias block: no run at the line temperature {LINE_TEMPERATURE} C")
    slope = (by_supply[1.98] - by_supply[1.62]) / 0.36
    lambda_ = slope / at_line[0]

    return {
        "a": float(math.exp(c0 - B)),
        "b": B,
        "n1": float(2 - c1),
        "vthn0": float(-c2 * m * BOLTZMANN_Q),
        "m": m,
        "lambda": float(lambda_),
        "vdd0": vdd,
    }, float(numpy.max(numpy.abs(residual)) * 100)


def acm(inversion):
    """F(i_f) of the ACM model, whose weak-inversion limit is ln(i_f)."""
    root = numpy.sqrt(1 + inversion)
    return root - 2 + numpy.log(root - 1)


def fit_diode(diode):
    """Eq. (10) in its ACM form from MP4 alone.

    vthp0, betap and mp enter linearly, so they are solved by least squares
    on a grid of isqp and n2, and the grid point of least RMS error is kept.
    """
    kelvin = numpy.array([row["temperature"] + KELVIN for row in diode])
    current = numpy.array([row["current"] for row in diode])
    v_sg = numpy.array([row["v_sg"] for row in diode])
    best = None
    for isqp in ISQP_GRID:
        for n2 in N2_GRID:
            inversion = current / (S_MP4 * isqp * (kelvin / TNOM) ** (2 - n2))
            basis = numpy.column_stack([numpy.ones_like(kelvin), -kelvin,
                                        BOLTZMANN_Q * kelvin * acm(inversion)])
            coefficients, *_ = numpy.linalg.lstsq(basis, v_sg, rcond=None)
            residual = basis @ coefficients - v_sg
            rms = float(numpy.sqrt(numpy.mean(residual ** 2)))
            if best is None or rms < best[0]:
                best = (rms, isqp, n2, coefficients, residual)
    rms, isqp, n2, (vthp0, betap, mp), residual = best
    if isqp in (ISQP_GRID[0], ISQP_GRID[-1]) or n2 in (N2_GRID[0], N2_GRID[-1]):
        raise BenchError(f"output diode fit rests on the edge of its grid (isqp {isqp:.3g} A, n2 {n2:.2f})")
    return {
        "s_mp4": S_MP4,
        "isqp": float(isqp),
        "n2": float(n2),
        "vthp0": float(vthp0),
        "betap": float(betap),
        "mp": float(mp),
        "tnom": TNOM,
    }, float(numpy.max(numpy.abs(residual)) * 1e3)


def fit_mirror(mirror):
    """VBOR mirror: a narrow unit's share of a full unit, and the leg weights.

    The share's excess over the geometric quarter is exponential in
    temperature and a power of the unit current in weak inversion, and halves
    at i_knee. The series legs' excess over their geometric weight halves at
    i_stack. Both knees are taken from a grid, the rest by least squares.
    """
    kelvin = numpy.array([row["temperature"] + KELVIN for row in mirror])
    unit = numpy.array([row["current"] / 2 for row in mirror])
    base = numpy.array([row["base"] for row in mirror])
    if numpy.any(base <= 0):
        raise BenchError("mirror block: a base leg current is not positive")
    share = base / unit
    if numpy.any(share <= SHARE_GEOMETRIC):
        raise BenchError("mirror block: a narrow unit carries no more than its geometric quarter")

    best = None
    basis = numpy.column_stack([numpy.ones_like(kelvin), kelvin - TNOM, numpy.log(unit / I_SHARE)])
    for knee in KNEE_GRID:
        rolloff = 1 + unit / knee
        coefficients, *_ = numpy.linalg.lstsq(basis, numpy.log((share - SHARE_GEOMETRIC) * rolloff), rcond=None)
        predicted = SHARE_GEOMETRIC + numpy.exp(basis @ coefficients) / rolloff
        error = numpy.max(numpy.abs(numpy.log(predicted / share)))
        if best is None or error < best[0]:
            best = (error, knee, coefficients)
    share_error, i_knee, (c0, c1, c2) = best
    if i_knee in (KNEE_GRID[0], KNEE_GRID[-1]):
        raise BenchError(f"mirror share fit rests on the edge of its grid (i_knee {i_knee:.3g} A)")

    weights = {}
    for leg in (2, 3):
        weights[leg] = float(numpy.mean([row[f"leg{leg}"] / row["base"] for row in mirror]))
    best = None
    for knee in KNEE_GRID:
        rolloff = 1 / (1 + unit / knee)
        excess = []
        error = 0
        for leg in (0, 1):
            weight = numpy.array([row[f"leg{leg}"] for row in mirror]) / base
            geometric = LEG_GEOMETRIC[leg]
            fitted = numpy.sum(rolloff * (weight - geometric)) / numpy.sum(rolloff ** 2)
            excess.append(fitted)
            error = max(error, numpy.max(numpy.abs((geometric + fitted * rolloff) / weight - 1)))
        if best is None or error < best[0]:
            best = (error, knee, excess)
    leg_error, i_stack, excess = best
    if i_stack in (KNEE_GRID[0], KNEE_GRID[-1]):
        raise BenchError(f"mirror leg fit rests on the edge of its grid (i_stack {i_stack:.3g} A)")

    return {
        "s_bor": S_BOR,
        "bor_base": BOR_BASE,
        "share": float(SHARE_GEOMETRIC + math.exp(c0)),
        "share_tc": float(c1),
        "share_exp": float(c2),
        "i_share": I_SHARE,
        "i_knee": float(i_knee),
        "bor_leg0": float(LEG_GEOMETRIC[0] + excess[0]),
        "bor_leg1": float(LEG_GEOMETRIC[1] + excess[1]),
        "bor_leg2": weights[2],
        "bor_leg3": weights[3],
        "i_stack": float(i_stack),
    }, float(share_error * 100), float(leg_error * 100)


def model_card(parameters):
    lines = ["* Fitted by model/bench.py from the block runs of this folder",
             ".model majvref_fitted majvref_model"]
    for name, value in parameters.items():
        lines.append(f"+ {name} = {value:.10g}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/bench.py",
                                     description="Fit the Verilog-A model from block runs and compare it with the drawn core.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="core netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="corner supply (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    for name in ("header", "netlist", "folder", "vdd"):
        if not getattr(arguments, name):
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")
    try:
        vdd = float(arguments.vdd)
    except ValueError:
        parser.error(f"--vdd '{arguments.vdd}' is not a number")
    try:
        return bench(Path(arguments.header).resolve(), Path(arguments.netlist).resolve(),
                     Path(arguments.folder).resolve(), vdd)
    except BenchError as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1


def bench(header, netlist, folder, vdd):
    for path in (header, netlist, SOURCE):
        if not path.is_file():
            raise BenchError(f"cannot read {path}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    temperatures = " ".join(str(t) for t in TEMPERATURES)
    common = {"HEADER": header, "ROOT": ROOT, "TEMPERATURES": temperatures}

    # Model
    osdi = folder / "majvref.osdi"
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}: {compiled.stderr.strip() or compiled.stdout.strip()}")

    # Bias block and eq. (9)
    deck = write_deck("bias_block.sp", folder, {**common, "LINE_TEMPERATURE": LINE_TEMPERATURE})
    text = run_ngspice(deck, folder)
    bias = rows(text, "bias_run", ["temperature", "i_mn2", "supply", "v_x"], deck.name)
    line = rows(text, "line_run", ["temperature", "supply", "i_mn2", "supply_current", "v_x"], deck.name)
    if [row["temperature"] for row in bias] != TEMPERATURES:
        raise BenchError(f"{deck.name}: runs at {[row['temperature'] for row in bias]} C, not at {TEMPERATURES}")
    divider, divider_error = fit_divider(bias, line, vdd)

    # Output diode and eq. (10)
    currents = " ".join(f"{row['i_mn2']:.6g}" for row in bias)
    deck = write_deck("diode_block.sp", folder, {**common, "DIVIDER_CURRENTS": currents,
                                                 "FACTORS": " ".join(str(f) for f in FACTORS)})
    text = run_ngspice(deck, folder)
    diode = rows(text, "diode_run", ["temperature", "current", "v_sg"], deck.name)
    if len(diode) != len(TEMPERATURES) * len(FACTORS):
        raise BenchError(f"{deck.name}: {len(diode)} points, not {len(TEMPERATURES) * len(FACTORS)}")
    output, diode_error = fit_diode(diode)

    # VBOR mirror against MP2
    deck = write_deck("bor_block.sp", folder, {**common, "DIVIDER_CURRENTS": currents,
                                               "FACTORS": " ".join(str(f) for f in MIRROR_FACTORS)})
    text = run_ngspice(deck, folder)
    mirror = rows(text, "mirror_run", ["temperature", "current", "base", "leg0", "leg1", "leg2", "leg3", "vbor"],
                  deck.name)
    if [row["temperature"] for row in mirror] != [t for t in TEMPERATURES for _ in MIRROR_FACTORS]:
        raise BenchError(f"{deck.name}: {len(mirror)} points, not {len(MIRROR_FACTORS)} at each of {TEMPERATURES} C")
    borgen, share_error, leg_error = fit_mirror(mirror)

    parameters = {**divider, **output, "k1": K1, "k2_base": K2_BASE, "k2_lsb": K2_LSB, **borgen}
    (folder / "model_card.spice").write_text(model_card(parameters))
    (folder / "fit.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # Transistors and model, each at three pairs of codes
    codes = {"CODES": " ".join(str(code) for code in CODES),
             "BOR_CODES": " ".join(str(code) for code in BOR_CODES)}
    deck = write_deck("core_compare.sp", folder, {**common, **codes, "NETLIST": netlist})
    text = run_ngspice(deck, folder)
    core = rows(text, "core_run", ["temperature", "code", "bor_code", "vref", "vbor", "vbor_before", "supply"],
                deck.name)
    deck = write_deck("model_compare.sp", folder, {**common, **codes})
    text = run_ngspice(deck, folder)
    model = rows(text, "model_run", ["temperature", "code", "bor_code", "vref", "vbor", "supply"], deck.name)

    def table(found, name):
        keyed = {(row["temperature"], int(row["code"])): row for row in found}
        wanted = {(float(t), c) for t in TEMPERATURES for c in CODES}
        if len(found) != len(wanted) or set(keyed) != wanted:
            raise BenchError(f"{name}: runs do not cover {TEMPERATURES} C at codes {CODES}")
        pairs = dict(zip(CODES, BOR_CODES))
        for (temperature, code), row in keyed.items():
            if int(row["bor_code"]) != pairs[code]:
                raise BenchError(f"{name}: VREF code {code} ran with VBOR code {row['bor_code']:g}, "
                                 f"not {pairs[code]}")
        return keyed

    core, model = table(core, "core_compare.sp"), table(model, "model_compare.sp")

    # A divider resting at zero current would be far from the core's current.
    # The base legs alone are compared, so that a trim leg's error is left to
    # the model's figures. The VBOR base leg is taken from the mirror block at
    # the divider current.
    block = {row["temperature"]: row for row in bias}
    at_divider = mirror[MIRROR_FACTORS.index(1.0)::len(MIRROR_FACTORS)]
    bor_base = {int(row["temperature"]): row["base"] for row in at_divider}
    current_errors = []
    for temperature in TEMPERATURES:
        row = core[(float(temperature), BASE_CODE)]
        predicted = (-block[temperature]["supply"] + k2(BASE_CODE) * block[temperature]["i_mn2"]
                     + BOR_BASE * bor_base[temperature])
        current_errors.append(100 * abs(predicted / -row["supply"] - 1))
    current_check = max(current_errors)
    if current_check > CURRENT_CHECK_PCT:
        raise BenchError(f"the bias block's current differs from the core's settled current by "
                         f"{current_check:.2f} %, over {CURRENT_CHECK_PCT} %: no fit is taken from it")

    print("temperature  code  core vref   model vref  error mV  core nA  model nA")
    errors = []
    for key in sorted(core):
        temperature, code = key
        error = 1e3 * (model[key]["vref"] - core[key]["vref"])
        if code != BASE_CODE:
            errors.append(abs(error))
        print(f"{temperature:8.0f} C  {code:4d}  {core[key]['vref']:.6f}  {model[key]['vref']:.6f}"
              f"  {error:+8.3f}  {-1e9 * core[key]['supply']:7.2f}  {-1e9 * model[key]['supply']:7.2f}")

    print("temperature  code  core vbor   model vbor  error mV  settle mV")
    bor_errors = []
    settling = []
    for key in sorted(core):
        temperature, code = key
        bor_code = int(core[key]["bor_code"])
        error = 1e3 * (model[key]["vbor"] - core[key]["vbor"])
        drift = 1e3 * (core[key]["vbor"] - core[key]["vbor_before"])
        settling.append(abs(drift))
        if bor_code != BOR_BASE_CODE:
            bor_errors.append(abs(error))
        print(f"{temperature:8.0f} C  {bor_code:4d}  {core[key]['vbor']:.6f}  {model[key]['vbor']:.6f}"
              f"  {error:+8.3f}  {drift:+9.3f}")
    for name, value in parameters.items():
        print(f"parameter {name} = {value:.6g}")
    print("block runs on the schematic cells, transistors on the extracted core")
    print(f"divider_fit_error_pct = {divider_error:.4f}")
    print(f"diode_fit_error_mv = {diode_error:.4f}")
    print(f"block_current_error_pct = {current_check:.3f}")
    print(f"model_error_mv = {max(errors):.4f}")
    print(f"mirror_share_fit_error_pct = {share_error:.4f}")
    print(f"mirror_leg_fit_error_pct = {leg_error:.4f}")
    print(f"vbor_settling_mv = {max(settling):.4f}")
    print(f"vbor_model_error_mv = {max(bor_errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
