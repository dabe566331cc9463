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

TEMPERATURES = [0, 10, 20, 30, 40, 50, 60, 70]
LINE_TEMPERATURE = 30
BASE_CODE = 0                  # base leg alone, for the current check
FIRST_CODE = 4
SECOND_CODE = 11               # legs 0, 1 and 3, none of them leg 2
CODES = [BASE_CODE, FIRST_CODE, SECOND_CODE]
FACTORS = [1.2, 1.6, 2.2, 3.0, 4.1, 5.6, 7.6]   # K2 of code 0 to 15, with margin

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
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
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

    parameters = {**divider, **output, "k1": K1, "k2_base": K2_BASE, "k2_lsb": K2_LSB}
    (folder / "model_card.spice").write_text(model_card(parameters))
    (folder / "fit.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # Transistors and model, each at three codes
    codes = " ".join(str(code) for code in CODES)
    deck = write_deck("core_compare.sp", folder, {**common, "NETLIST": netlist, "CODES": codes})
    text = run_ngspice(deck, folder)
    core = rows(text, "core_run", ["temperature", "code", "vref", "supply"], deck.name)
    deck = write_deck("model_compare.sp", folder, {**common, "CODES": codes})
    text = run_ngspice(deck, folder)
    model = rows(text, "model_run", ["temperature", "code", "vref", "supply"], deck.name)

    def table(found, name):
        keyed = {(row["temperature"], int(row["code"])): row for row in found}
        wanted = {(float(t), c) for t in TEMPERATURES for c in CODES}
        if len(found) != len(wanted) or set(keyed) != wanted:
            raise BenchError(f"{name}: runs do not cover {TEMPERATURES} C at codes {CODES}")
        return keyed

    core, model = table(core, "core_compare.sp"), table(model, "model_compare.sp")

    # A divider resting at zero current would be far from the core's current.
    # The base leg alone is compared, so that a trim leg's error is left to
    # the model's figure.
    block = {row["temperature"]: row for row in bias}
    current_errors = []
    for temperature in TEMPERATURES:
        row = core[(float(temperature), BASE_CODE)]
        predicted = -block[temperature]["supply"] + k2(BASE_CODE) * block[temperature]["i_mn2"]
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
    for name, value in parameters.items():
        print(f"parameter {name} = {value:.6g}")
    print("block runs on the schematic cells, transistors on the extracted core")
    print(f"divider_fit_error_pct = {divider_error:.4f}")
    print(f"diode_fit_error_mv = {diode_error:.4f}")
    print(f"block_current_error_pct = {current_check:.3f}")
    print(f"model_error_mv = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
