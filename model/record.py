#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# record.py   VREF and VBOR against code and temperature from the model
# ------------------------------------------------------------------------------

import argparse
import csv
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import BenchError, rows, run_ngspice, write_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
CODES = list(range(16))
TEMPERATURES = sorted(set(range(0, 71, 5)) | {27})


def record(corner, fits, folder):
    """Run the fitted model of one corner over every code and temperature.

    Each run sets the VREF and VBOR codes alike, because the model's two
    outputs share no trim leg.
    """
    fitted = fits / corner / "spec" / "model" / corner
    needed = [fitted / name for name in ("header.spice", "model_card.spice", "majvref.osdi")]
    for path in needed:
        if not path.is_file():
            raise BenchError(f"{path} is missing: run 'make model' first")
    run = folder / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    for path in needed[1:]:
        (run / path.name).write_bytes(path.read_bytes())
    deck = write_deck("model_compare.sp", run, {
        "HEADER": needed[0],
        "ROOT": ROOT,
        "TEMPERATURES": " ".join(str(t) for t in TEMPERATURES),
        "CODES": " ".join(str(c) for c in CODES),
        "BOR_CODES": " ".join(str(c) for c in CODES),
    })
    found = rows(run_ngspice(deck, run), "model_run", ["temperature", "code", "bor_code", "vref", "vbor", "supply"],
                 deck.name)
    if len(found) != len(CODES) * len(TEMPERATURES):
        raise BenchError(f"{corner}: {len(found)} model points, not {len(CODES) * len(TEMPERATURES)}")
    return found


def plot(table, commit, out, output="vref", label="VREF"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    styles = {0: ":", 27: "-", 70: "--"}
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for corner in CORNERS:
        for temperature, style in styles.items():
            picked = sorted((r["code"], r[output]) for r in table if r["corner"] == corner
                            and r["temperature"] == temperature)
            axes.plot([p[0] for p in picked], [1e3 * p[1] for p in picked], style,
                      color=colours[corner], marker=".", label=f"{corner}, {temperature} C")
    axes.set_xlabel("Trim code")
    axes.set_ylabel(f"{label} (mV)")
    axes.set_xticks(CODES)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.text(0.01, 0.01, f"Verilog-A model fitted at each corner, make model-record, commit {commit}",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/record.py",
                                     description="VREF and VBOR against trim code and temperature from the fitted model at every corner.")
    parser.add_argument("--fits", default=str(ROOT / "build" / "model"), help="folder of the make model runs")
    parser.add_argument("--out", default=str(ROOT / "build" / "model" / "record"), help="run folder")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "vref_code.png"), help="VREF plot written from the record")
    parser.add_argument("--bor-plot", default=str(ROOT / "doc" / "vbor_code.png"), help="VBOR plot written from the record")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.out).resolve()
    table = []
    try:
        for corner in CORNERS:
            for row in record(corner, Path(arguments.fits).resolve(), folder):
                table.append({"corner": corner, **row})
    except BenchError as problem:
        print(f"model record: {problem}", file=sys.stderr)
        return 1

    with open(folder / "record.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["corner", "temperature_c", "code", "vref_v", "vbor_v", "supply_na"])
        for row in table:
            writer.writerow([row["corner"], f"{row['temperature']:g}", int(row["code"]),
                             f"{row['vref']:.6f}", f"{row['vbor']:.6f}", f"{-1e9 * row['supply']:.3f}"])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    plot(table, commit, arguments.plot)
    plot(table, commit, arguments.bor_plot, "vbor", "VBOR")

    print("corner    code   VREF at 0 C   27 C     70 C   VBOR at 0 C   27 C     70 C (mV)")
    for corner in CORNERS:
        for code in CODES:
            picked = [r for r in table if r["corner"] == corner and r["code"] == code]
            vref = {r["temperature"]: r["vref"] for r in picked}
            vbor = {r["temperature"]: r["vbor"] for r in picked}
            print(f"{corner:8s}  {code:4d}  {1e3 * vref[0]:9.2f}  {1e3 * vref[27]:7.2f}  {1e3 * vref[70]:7.2f}"
                  f"  {1e3 * vbor[0]:10.2f}  {1e3 * vbor[27]:7.2f}  {1e3 * vbor[70]:7.2f}")
    print(f"record in {folder / 'record.csv'}, plots in {arguments.plot} and {arguments.bor_plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
