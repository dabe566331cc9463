# ------------------------------------------------------------------------------
# tests/test_plot_curves.py   Measurements of the datasheet curve generator
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plot_curves.py"
spec = importlib.util.spec_from_file_location("plot_curves", SCRIPT)
plot_curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_curves)

CurveError = plot_curves.CurveError


def write(path, columns, rows):
    lines = [" " + "  ".join(columns)]
    lines += [" " + "  ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_startup_time_of_a_known_exponential():
    time = np.linspace(0, 2e-3, 4001)
    tau, begin = 50e-6, 100e-6
    vref = np.where(time > begin, 0.6 * (1 - np.exp(-(time - begin) / tau)), 0.0)
    vref_end, settle = plot_curves.startup_time({"time": time, "vref_v": vref})
    assert vref_end == pytest.approx(0.6, abs=1e-6)
    assert settle == pytest.approx(begin + tau * math.log(100), abs=0.5e-6)


def test_startup_time_from_above_matches_from_below():
    time = np.linspace(0, 2e-3, 4001)
    tau, begin = 80e-6, 100e-6
    rising = np.where(time > begin, 0.6 - 0.6 * np.exp(-(time - begin) / tau), 0.0)
    falling = np.where(time > begin, 0.6 + 0.6 * np.exp(-(time - begin) / tau), 1.2)
    _, settle_rising = plot_curves.startup_time({"time": time, "vref_v": rising})
    _, settle_falling = plot_curves.startup_time({"time": time, "vref_v": falling})
    assert settle_rising == pytest.approx(settle_falling, abs=0.5e-6)
    assert settle_rising == pytest.approx(begin + tau * math.log(100), abs=0.5e-6)


def test_pad_settling_of_a_known_entry():
    time = np.linspace(0, 1.16e-3, 11601)
    entry, tau, vref = 1.007e-3, 8e-6, 0.6
    test_en = np.where(time >= entry, 1.8, 0.0)
    pad = np.where(time > entry, vref * (1 - np.exp(-(time - entry) / tau)), 0.0)
    found_entry, vref_before, settle = plot_curves.pad_entry(
        {"time": time, "test_en_v": test_en, "vref_v": np.full_like(time, vref), "pad_v": pad})
    assert found_entry == pytest.approx(entry, abs=0.2e-6)
    assert vref_before == pytest.approx(vref)
    assert settle == pytest.approx(tau * math.log(vref / 3e-3), abs=0.3e-6)


def test_line_sensitivity_keeps_its_sign():
    supply = np.linspace(1.62, 1.98, 13)
    rising = {"vdd_v": supply, "vref_v": 0.598 + 0.010 * (supply - 1.8)}
    falling = {"vdd_v": supply, "vref_v": 0.598 - 0.020 * (supply - 1.8)}
    assert plot_curves.line_sensitivity_mv_per_v(rising) == pytest.approx(10.0)
    assert plot_curves.line_sensitivity_mv_per_v(falling) == pytest.approx(-20.0)


def test_rejection_is_read_at_the_asked_frequency():
    frequency = np.logspace(0, 5, 101)
    curve = {"frequency": frequency, "rejection_db": 60 - 20 * np.log10(frequency)}
    assert plot_curves.rejection_at(curve, 100) == pytest.approx(20.0, abs=1e-9)
    assert plot_curves.rejection_at(curve, 1e3) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(CurveError, match="does not reach"):
        plot_curves.rejection_at(curve, 1e6)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CurveError, match="missing"):
        plot_curves.read_waveform(tmp_path / "supply.txt", ["vdd_v", "vref_v"], 13)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5], "rows"),
    (lambda lines: [lines[0].replace("vref_v", "vref")] + lines[1:], "header"),
    (lambda lines: lines[:4] + [" 1.7e+00  nan"] + lines[5:], "not finite"),
    (lambda lines: lines[:4] + [" 1.7e+00  5.9e-01  1.0"] + lines[5:], "values"),
    (lambda lines: lines[:4] + [" 1.7e+00  5.9e-0x"] + lines[5:], "not a number"),
    (lambda lines: lines[:1] + lines[1:][::-1], "does not rise"),
])
def test_garbled_waveform_fails(tmp_path, damage, message):
    path = tmp_path / "supply.txt"
    supply = np.linspace(1.62, 1.98, 13)
    write(path, ["vdd_v", "vref_v"], zip(supply, 0.598 + 0.01 * (supply - 1.8)))
    plot_curves.read_waveform(path, ["vdd_v", "vref_v"], 13)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(CurveError, match=message):
        plot_curves.read_waveform(path, ["vdd_v", "vref_v"], 13)


def test_missing_runs_fail_without_writing_plots(tmp_path, monkeypatch, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    monkeypatch.setattr("sys.argv", ["plot_curves.py", "--runs", str(tmp_path / "runs"), "--out", str(out),
                                     "--summary", str(tmp_path / "summary.txt")])
    assert plot_curves.main() == 1
    assert "missing" in capsys.readouterr().err
    assert list(out.iterdir()) == []
    assert not (tmp_path / "summary.txt").exists()
