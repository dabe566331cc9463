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


def brown_out_supplies():
    return np.concatenate(([1.40, 1.45, 1.50, 1.55, 1.60], np.linspace(1.62, 1.98, 13)))


def test_line_sensitivity_ignores_the_points_below_the_range():
    supply = brown_out_supplies()
    curve = {"vdd_v": supply, "vref_v": 0.59 + 0.005 * (supply - 1.8) - 0.05 * (supply < 1.61)}
    assert plot_curves.line_sensitivity_mv_per_v(curve) == pytest.approx(5.0)


def test_line_sensitivity_needs_both_ends_of_the_range():
    supply = np.linspace(1.62, 1.95, 12)
    with pytest.raises(CurveError, match="no point at 1.98"):
        plot_curves.line_sensitivity_mv_per_v({"vdd_v": supply, "vref_v": 0.59 + 0 * supply})


def test_vbor_is_read_below_the_supply_range():
    supply = brown_out_supplies()
    curve = {"vdd_v": supply, "vbor_v": 1.21 + 0.004 * (supply - 1.8)}
    low, minimum = plot_curves.vbor_against_supply(curve)
    assert low == pytest.approx(1.21 - 0.004 * 0.30)
    assert minimum == pytest.approx(1.21 - 0.004 * 0.18)


@pytest.mark.parametrize("supply", [np.linspace(1.62, 1.98, 13), brown_out_supplies()[:-1]])
def test_vbor_on_a_short_supply_sweep_fails(supply):
    with pytest.raises(CurveError, match="expected 1.4 to 1.98 V"):
        plot_curves.vbor_against_supply({"vdd_v": supply, "vbor_v": 1.2 + 0 * supply})


def test_vbor_drift_spans_the_whole_temperature_curve():
    temperature = np.array([0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70], dtype=float)
    vbor = 1.2 - 1e-6 * (temperature - 40) ** 2
    expected = 1e6 * (1.2 - (1.2 - 1600e-6)) / (np.mean(vbor) * 70)
    assert plot_curves.vbor_drift_ppm({"temp_c": temperature, "vbor_v": vbor}) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(CurveError, match="expected 0 to 70 C"):
        plot_curves.vbor_drift_ppm({"temp_c": temperature[:-1], "vbor_v": vbor[:-1]})


def test_rejection_is_read_at_the_asked_frequency():
    frequency = np.logspace(0, 5, 101)
    curve = {"frequency": frequency, "rejection_db": 60 - 20 * np.log10(frequency),
             "vbor_rejection_db": 50 - 20 * np.log10(frequency)}
    assert plot_curves.rejection_at(curve, 100) == pytest.approx(20.0, abs=1e-9)
    assert plot_curves.rejection_at(curve, 1e3) == pytest.approx(0.0, abs=1e-9)
    assert plot_curves.rejection_at(curve, 100, "vbor_rejection_db") == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(CurveError, match="does not reach"):
        plot_curves.rejection_at(curve, 1e6)


def test_least_rejection_finds_each_column_own_notch():
    frequency = ngspice_decades(1, 1e7, 20)
    notch = lambda centre, depth: 40 - depth * np.exp(-np.log10(frequency / centre) ** 2 / 0.02)
    curve = {"frequency": frequency, "low_first": notch(1e3, 12), "high_first": notch(1e6, 8)}
    least, at = plot_curves.least_rejection(curve, "low_first")
    assert least == pytest.approx(28.0, abs=0.01) and at == pytest.approx(1e3, rel=0.01)
    least, at = plot_curves.least_rejection(curve, "high_first")
    assert least == pytest.approx(32.0, abs=0.01) and at == pytest.approx(1e6, rel=0.01)
    # Below the band's 10 Hz a deeper notch is not counted.
    curve["low_first"] = curve["low_first"] - 30 * (frequency < 5)
    assert plot_curves.least_rejection(curve, "low_first")[0] == pytest.approx(28.0, abs=0.01)


def test_least_rejection_needs_the_whole_band():
    frequency = ngspice_decades(1, 1e6, 20)
    with pytest.raises(CurveError, match="does not span"):
        plot_curves.least_rejection({"frequency": frequency, "rejection_db": 40 + 0 * frequency}, "rejection_db")


def ngspice_decades(start, stop, per_decade):
    """A log sweep as ngspice writes it, ending a hair short of its stop."""
    count = round(per_decade * math.log10(stop / start)) + 1
    return start * 10 ** (np.arange(count) / per_decade) * (1 - 1e-14)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = ngspice_decades(0.1, 1e5, 20)
    curve = {"frequency": frequency, "density_v_rthz": np.full_like(frequency, 100e-9)}
    assert plot_curves.band_noise(curve, 10, 1e5) == pytest.approx(100e-9 * math.sqrt(1e5 - 10), rel=1e-9)
    assert plot_curves.band_noise(curve, 0.1, 10) == pytest.approx(100e-9 * math.sqrt(9.9), rel=1e-9)


def test_flicker_noise_integrates_to_log_of_the_band():
    frequency = ngspice_decades(0.1, 1e5, 20)
    curve = {"frequency": frequency, "density_v_rthz": 4e-6 / np.sqrt(frequency)}
    assert plot_curves.band_noise(curve, 0.1, 10) == pytest.approx(4e-6 * math.sqrt(math.log(100)), rel=1e-9)
    assert plot_curves.band_noise(curve, 0.15, 7) == pytest.approx(4e-6 * math.sqrt(math.log(7 / 0.15)), rel=1e-9)


def test_noise_of_a_sloped_density_between_grid_points():
    frequency = ngspice_decades(1, 1e4, 5)
    curve = {"frequency": frequency, "density_v_rthz": 1e-9 * frequency}
    expected = 1e-9 * math.sqrt((300 ** 3 - 30 ** 3) / 3)
    assert plot_curves.band_noise(curve, 30, 300) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("low, high, message", [
    (10, 0.1, "not below"),
    (10, 10, "not below"),
    (0.01, 10, "does not reach"),
    (10, 1e6, "does not reach"),
])
def test_noise_band_outside_or_reversed_fails(low, high, message):
    frequency = ngspice_decades(0.1, 1e5, 20)
    curve = {"frequency": frequency, "density_v_rthz": np.full_like(frequency, 100e-9)}
    with pytest.raises(CurveError, match=message):
        plot_curves.band_noise(curve, low, high)


def test_noise_density_that_is_not_positive_fails():
    frequency = ngspice_decades(0.1, 1e5, 20)
    density = np.full_like(frequency, 100e-9)
    density[40] = -1e-9
    with pytest.raises(CurveError, match="not positive"):
        plot_curves.band_noise({"frequency": frequency, "density_v_rthz": density}, 10, 1e5)


def test_spot_noise_is_read_on_log_log_axes():
    frequency = ngspice_decades(0.1, 1e5, 2)
    curve = {"frequency": frequency, "density_v_rthz": 4e-6 / np.sqrt(frequency)}
    assert plot_curves.spot_noise(curve, 100) == pytest.approx(400e-9, rel=1e-9)
    assert plot_curves.spot_noise(curve, 1e3) == pytest.approx(4e-6 / math.sqrt(1e3), rel=1e-9)
    assert plot_curves.spot_noise(curve, 2e3) == pytest.approx(4e-6 / math.sqrt(2e3), rel=1e-9)
    with pytest.raises(CurveError, match="does not reach"):
        plot_curves.spot_noise(curve, 0.05)


def test_output_resistance_is_read_at_1_hz():
    frequency = ngspice_decades(0.1, 10, 10)
    pole = 1.0
    impedance = 2e6 / np.sqrt(1 + (frequency / pole) ** 2)
    resistance = plot_curves.output_resistance({"frequency": frequency, "impedance_ohm": impedance})
    assert resistance == pytest.approx(2e6 / math.sqrt(2), rel=1e-6)


def test_load_shift_keeps_its_sign():
    falling = {"load_a": np.array([0, 1e-9]), "vref_v": np.array([0.5935, 0.5928])}
    rising = {"load_a": np.array([0, 1e-9]), "vref_v": np.array([0.5928, 0.5935])}
    assert plot_curves.load_shift(falling) == pytest.approx(-0.7e-3, abs=1e-12)
    assert plot_curves.load_shift(rising) == pytest.approx(0.7e-3, abs=1e-12)
    with pytest.raises(CurveError, match="loads"):
        plot_curves.load_shift({"load_a": np.array([0, 1e-6]), "vref_v": np.array([0.5935, 0.5928])})


def test_box_drift_of_a_line_and_a_bow():
    temperature = np.array(plot_curves.DRIFT_TEMPERATURES, dtype=float)
    line = 0.6 * (1 + 10e-6 * (temperature - 35))
    assert plot_curves.box_drift_ppm(temperature, line) == pytest.approx(10.0, rel=1e-9)
    assert plot_curves.box_drift_ppm(temperature, line[::-1]) == pytest.approx(10.0, rel=1e-9)

    # Peak at 30 C, lowest at 70 C, so the ends alone would give the wrong box
    bow = 0.6 - 2e-7 * (temperature - 30) ** 2
    expected = 1e6 * (0.6 - (0.6 - 2e-7 * 1600)) / ((0.6 - 2e-7 * 550) * 70)
    assert plot_curves.box_drift_ppm(temperature, bow) == pytest.approx(expected, rel=1e-9)
    assert plot_curves.box_drift_ppm(temperature, bow[::-1]) == pytest.approx(expected, rel=1e-9)


def test_box_drift_on_other_temperatures_fails():
    temperature = np.array([0, 10, 20, 30, 40, 50, 60, 65], dtype=float)
    with pytest.raises(CurveError, match="temperatures"):
        plot_curves.box_drift_ppm(temperature, np.full_like(temperature, 0.6))


def drift_curve(tester_code):
    temperature = np.array(plot_curves.DRIFT_TEMPERATURES, dtype=float)
    return {
        "temp_c":        temperature,
        "tester_code":   np.full_like(temperature, tester_code),
        "vref_code0_v":  0.58 * (1 + 20e-6 * (temperature - 35)),
        "vref_code6_v":  0.59 * (1 + 5e-6 * (temperature - 35)),
        "vref_code15_v": 0.61 * (1 - 15e-6 * (temperature - 35)),
        "vref_tester_v": 0.60 * (1 + 2e-6 * (temperature - 35)),
    }


def test_drift_table_keeps_each_code_in_its_row():
    rows = plot_curves.drift_table(drift_curve(8), 8)
    assert [row[0] for row in rows] == ["0", "6", "15", "8 (tester)"]
    assert [row[3] for row in rows] == pytest.approx([20.0, 5.0, 15.0, 2.0], rel=1e-9)
    assert rows[2][1] == pytest.approx(0.61 * (1 - 15e-6 * 35))
    assert rows[2][2] == pytest.approx(0.61 * (1 + 15e-6 * 35))


def test_drift_at_another_code_than_the_tester_chose_fails():
    with pytest.raises(CurveError, match="tester chose 9"):
        plot_curves.drift_table(drift_curve(8), 9)


def test_line_sensitivity_by_code_keeps_codes_apart():
    supply = brown_out_supplies()
    sweep = {"vdd_v": supply, "vref_v": 0.59 + 0.005 * (supply - 1.8) - 0.05 * (supply < 1.61)}
    ends = np.array([1.62, 1.98])
    curve = {"vdd_v": ends, "vref_code0_v": 0.58 + 0.010 * (ends - 1.8),
             "vref_code6_v": 0.59 + 0.005 * (ends - 1.8), "vref_code15_v": 0.61 - 0.020 * (ends - 1.8)}
    line = plot_curves.line_by_code(curve, sweep)
    assert line == pytest.approx({0: 10.0, 6: 5.0, 15: -20.0})
    curve["vref_code6_v"] = curve["vref_code6_v"][::-1]
    with pytest.raises(CurveError, match="supply sweep"):
        plot_curves.line_by_code(curve, sweep)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["", "8x\n", "16\n", "-1\n", "7.5\n", "8\n9\n"])
def test_garbled_trim_code_fails(tmp_path, text):
    path = tmp_path / "trim_code.txt"
    path.write_text(text)
    with pytest.raises(CurveError, match="not a trim code"):
        plot_curves.read_trim_code(path)


def test_trim_code_is_read_and_missing_fails(tmp_path):
    path = tmp_path / "trim_code.txt"
    with pytest.raises(CurveError, match="missing"):
        plot_curves.read_trim_code(path)
    path.write_text("8\n")
    assert plot_curves.read_trim_code(path) == 8


def test_drift_run_is_found_by_its_tester_code(tmp_path):
    folder = tmp_path / "tt" / "drift" / "spec" / "drift"
    assert not plot_curves.waveform_path(tmp_path, "tt", "drift").exists()
    (folder / "tt_tester_code_8.0").mkdir(parents=True)
    assert plot_curves.waveform_path(tmp_path, "tt", "drift") == folder / "tt_tester_code_8.0" / "drift.txt"
    (folder / "tt_tester_code_9.0").mkdir()
    with pytest.raises(CurveError, match="2 runs"):
        plot_curves.waveform_path(tmp_path, "tt", "drift")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CurveError, match="missing"):
        plot_curves.read_waveform(tmp_path / "supply.txt", ["vdd_v", "vref_v"], 13)


def test_missing_column_is_named(tmp_path):
    path = tmp_path / "supply.txt"
    supply = brown_out_supplies()
    write(path, ["vdd_v", "vref_v"], zip(supply, 0.59 + 0 * supply))
    with pytest.raises(CurveError, match="no column vbor_v"):
        plot_curves.read_waveform(path, ["vdd_v", "vref_v", "vbor_v"], 18)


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


def write_runs(runs, trim_code=8):
    """Every waveform of make curves at every corner, with known figures."""
    time = np.linspace(0, 2e-3, 4001)
    startup = np.where(time > 100e-6, 0.6 * (1 - np.exp(-(time - 100e-6) / 50e-6)), 0.0)
    pad_time = np.linspace(0, 1.16e-3, 11601)
    test_en = np.where(pad_time >= 1.007e-3, 1.8, 0.0)
    pad = np.where(pad_time > 1.007e-3, 0.6 * (1 - np.exp(-(pad_time - 1.007e-3) / 8e-6)), 0.0)
    temperature = np.array([0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70], dtype=float)
    supply = brown_out_supplies()
    ends = np.array(plot_curves.LINE_SUPPLIES)
    rejection = ngspice_decades(1, 1e7, 20)
    noise = ngspice_decades(0.1, 1e5, 20)
    impedance = ngspice_decades(0.1, 10, 10)
    drift = drift_curve(trim_code)
    tables = {
        "temperature": [temperature, 0.6 + 1e-5 * (temperature - 27), 1.2 + 1e-4 * (temperature - 27)],
        "supply":      [supply, 0.59 + 0.005 * (supply - 1.8) - 0.05 * (supply < 1.61),
                        1.21 + 0.004 * (supply - 1.8)],
        "line":        [ends, 0.58 + 0.010 * (ends - 1.8), 0.59 + 0.005 * (ends - 1.8), 0.61 - 0.020 * (ends - 1.8)],
        "rejection":   [rejection, 60 - 10 * np.log10(rejection), 62 - 10 * np.log10(rejection),
                        50 - 10 * np.log10(rejection), 51 - 10 * np.log10(rejection)],
        "startup":     [time, np.full_like(time, 1.8), startup, np.full_like(time, 100e-9)],
        "pad":         [pad_time, test_en, np.full_like(pad_time, 0.6), pad],
        "noise":       [noise, 4e-6 / np.sqrt(noise)],
        "impedance":   [impedance, np.full_like(impedance, 7e5)],
        "load":        [np.array([0, 1e-9]), np.array([0.5935, 0.5928])],
        "drift":       [drift[name] for name in plot_curves.WAVEFORMS["drift"][2]],
    }
    for corner, *_ in plot_curves.CORNERS:
        for curve, columns in tables.items():
            bench, name, names, _ = plot_curves.WAVEFORMS[curve]
            run = f"{corner}_tester_code_{trim_code}.0" if bench == "drift" else corner
            folder = runs / corner / bench / "spec" / bench / run
            folder.mkdir(parents=True, exist_ok=True)
            write(folder / name, names, zip(*columns))
        (runs / corner / "trim_code.txt").write_text(f"{trim_code}\n")


def run_main(tmp_path, monkeypatch):
    out = tmp_path / "doc"
    out.mkdir(exist_ok=True)
    monkeypatch.setattr("sys.argv", ["plot_curves.py", "--runs", str(tmp_path / "runs"), "--out", str(out),
                                     "--summary", str(tmp_path / "summary.txt")])
    return plot_curves.main(), out


def test_complete_runs_give_every_plot_and_corner_summary(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path / "runs")
    status, out = run_main(tmp_path, monkeypatch)
    assert status == 0
    assert sorted(path.name for path in out.iterdir()) == [
        "pad_entry.png", "psrr_frequency.png", "startup.png", "vbor_supply.png", "vbor_temperature.png",
        "vref_noise.png", "vref_supply.png", "vref_temperature.png"]
    assert "Box drift, tester's code" in capsys.readouterr().out
    rows = (tmp_path / "runs" / "ff_hot" / "figures.csv").read_text().splitlines()
    figures = {row.split(",")[0]: row.split(",")[2] for row in rows[2:]}
    assert float(figures["noise_low_uv"]) == pytest.approx(4 * math.sqrt(math.log(100)), abs=0.01)
    assert float(figures["density_1k"]) == pytest.approx(4e3 / math.sqrt(1e3), abs=1)
    assert float(figures["rout_mohm"]) == pytest.approx(0.7)
    assert float(figures["load_shift_mv"]) == pytest.approx(-0.7)
    assert float(figures["line_code15"]) == pytest.approx(-20.0)
    assert float(figures["line_code6"]) == pytest.approx(5.0)
    assert figures["trim_code"] == "8"
    assert float(figures["drift_tester"]) == pytest.approx(2.0)


def test_garbled_trim_code_fails_without_writing_plots(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path / "runs")
    (tmp_path / "runs" / "ss_cold" / "trim_code.txt").write_text("eight\n")
    status, out = run_main(tmp_path, monkeypatch)
    assert status == 1
    assert "not a trim code" in capsys.readouterr().err
    assert list(out.iterdir()) == []
    assert not (tmp_path / "runs" / "tt" / "figures.csv").exists()


def test_missing_runs_fail_without_writing_plots(tmp_path, monkeypatch, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    monkeypatch.setattr("sys.argv", ["plot_curves.py", "--runs", str(tmp_path / "runs"), "--out", str(out),
                                     "--summary", str(tmp_path / "summary.txt")])
    assert plot_curves.main() == 1
    assert "missing" in capsys.readouterr().err
    assert list(out.iterdir()) == []
    assert not (tmp_path / "summary.txt").exists()


def summary_row(text, label):
    """The three corners' values of one row of the printed summary."""
    rows = [line for line in text.splitlines() if line.startswith(label + "  ")]
    assert len(rows) == 1, label
    return [float(value) for value in rows[0].split()[-3:]]


def test_summary_gives_vbor_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path / "runs")
    status, _ = run_main(tmp_path, monkeypatch)
    assert status == 0
    text = capsys.readouterr().out
    temperature = np.array([0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70], dtype=float)
    drift = 1e6 * 70e-4 / (np.mean(1.2 + 1e-4 * (temperature - 27)) * 70)
    assert summary_row(text, "VBOR at 27 C") == pytest.approx([1.2] * 3)
    assert summary_row(text, "VBOR box drift, 0 to 70 C") == pytest.approx([drift] * 3, abs=0.01)
    assert summary_row(text, "VBOR at 1.50 V supply") == pytest.approx([1.21 - 0.004 * 0.30] * 3, abs=1e-5)
    assert summary_row(text, "VBOR at 1.62 V supply") == pytest.approx([1.21 - 0.004 * 0.18] * 3, abs=1e-5)
    assert summary_row(text, "VBOR rejection at 100 Hz") == pytest.approx([30.0] * 3, abs=0.01)
    assert summary_row(text, "VBOR least rejection, 10 Hz-10 MHz") == pytest.approx([-20.0] * 3, abs=0.01)
    assert summary_row(text, "Line sensitivity, code 6") == pytest.approx([5.0] * 3, abs=0.01)


@pytest.mark.parametrize("bench, name, column", [
    ("temperature", "temperature.txt", "vbor_v"),
    ("supply", "supply.txt", "vbor_v"),
    ("rejection", "rejection.txt", "vbor_rejection_db"),
])
def test_missing_vbor_column_fails_without_writing_plots(tmp_path, monkeypatch, capsys, bench, name, column):
    write_runs(tmp_path / "runs")
    path = tmp_path / "runs" / "ff_hot" / bench / "spec" / bench / "ff_hot" / name
    table = [line.split() for line in path.read_text().splitlines()]
    drop = table[0].index(column)
    path.write_text("\n".join(" " + "  ".join(row[:drop] + row[drop + 1:]) for row in table) + "\n")
    status, out = run_main(tmp_path, monkeypatch)
    assert status == 1
    error = capsys.readouterr().err
    assert str(path) in error and f"no column {column}" in error
    assert list(out.iterdir()) == []
    assert not (tmp_path / "summary.txt").exists()


def drawn_axes(tmp_path, monkeypatch):
    """Each figure's axis, kept open as it is saved."""
    axes = {}
    save = plot_curves.finish

    def keep(figure, figure_axes, source, path):
        axes[Path(path).name] = figure_axes[0]
        save(figure, figure_axes, source, path)

    write_runs(tmp_path / "runs")
    monkeypatch.setattr(plot_curves, "finish", keep)
    status, _ = run_main(tmp_path, monkeypatch)
    assert status == 0
    return axes


def test_vref_supply_plot_keeps_to_the_range_and_vbor_plot_does_not(tmp_path, monkeypatch):
    axes = drawn_axes(tmp_path, monkeypatch)
    vref = axes["vref_supply.png"]
    assert vref.get_xlim() == pytest.approx((1.62, 1.98))
    assert all(min(line.get_xdata()) == pytest.approx(1.62) for line in vref.get_lines())
    vbor = axes["vbor_supply.png"]
    supplies = [line.get_xdata() for line in vbor.get_lines()]
    assert vbor.get_xlim() == pytest.approx((1.40, 1.98))
    assert sum(len(data) == 18 and min(data) == pytest.approx(1.40) for data in supplies) == 3
    assert any(np.allclose(data, 1.62) for data in supplies if len(data) == 2)


def test_rejection_plot_names_vbor_in_its_legend(tmp_path, monkeypatch):
    axes = drawn_axes(tmp_path, monkeypatch)
    labels = [text.get_text() for text in axes["psrr_frequency.png"].get_legend().get_texts()]
    assert {"VREF, pins on the supply", "VREF, pins on a quiet source", "VBOR, pins on the supply"} <= set(labels)
    assert axes["vbor_temperature.png"].get_ylabel() == "VBOR (mV)"
