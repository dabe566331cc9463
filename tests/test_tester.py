# ------------------------------------------------------------------------------
# tests/test_tester.py   Measurement code of the production trim
# ------------------------------------------------------------------------------

import math
import re

import pytest

from tester import procedure
from tester.measure import MeasurementError, check_settled, check_unlocked, choose_code, read_nominal, read_waveform, readings
from tester.procedure import schedule
from tester.stimulus import CLOCK_PERIOD

NOMINAL = 0.5875


def level(code):
    return 0.55 + 0.004 * code


def write_ramp(path, steps, offset=0.001, tau=10e-6):
    """A staircase with exponential settling at each step, sampled every 0.5 us."""
    lines, time, previous = [], 0.0, level(4)
    end = steps[-1].stop
    while time <= end + 1e-12:
        step = next((s for s in steps if s.start <= time < s.stop), steps[-1] if time >= steps[-1].start else None)
        if step is None:
            pad = previous
        else:
            start_value = level(steps[steps.index(step) - 1].code) if steps.index(step) else level(4)
            pad = level(step.code) + (start_value - level(step.code)) * math.exp(-(time - step.start) / tau)
        lines.append(f"{time:.9e} {pad:.9e} {time:.9e} {pad + offset:.9e}")
        time += 0.5e-6
    path.write_text("\n".join(lines) + "\n")


def test_known_ramp_gives_each_level_and_the_nearest_code(tmp_path):
    steps = schedule(range(16))
    write_ramp(tmp_path / "wave.txt", steps)
    found = readings(read_waveform(tmp_path / "wave.txt"), steps)
    for code in range(16):
        assert found[code][0] == pytest.approx(level(code), abs=2e-5)
        assert found[code][1] == pytest.approx(level(code) + 0.001, abs=2e-5)
    assert choose_code(found, NOMINAL) == 9


def test_codes_in_both_orders_give_the_same_choice(tmp_path):
    up, down = schedule(range(16)), schedule(range(15, -1, -1))
    write_ramp(tmp_path / "up.txt", up)
    write_ramp(tmp_path / "down.txt", down)
    found_up = readings(read_waveform(tmp_path / "up.txt"), up)
    found_down = readings(read_waveform(tmp_path / "down.txt"), down)
    for code in range(16):
        assert found_up[code][0] == pytest.approx(found_down[code][0], abs=2e-5)
    assert choose_code(found_up, NOMINAL) == choose_code(found_down, NOMINAL) == 9


def test_schedule_holds_the_first_code_until_the_core_has_started():
    for codes in (range(16), range(15, -1, -1)):
        steps = schedule(codes)
        assert [step.code for step in steps] == list(codes)
        assert steps[0].start > procedure.KEY_START + 7 * CLOCK_PERIOD > procedure.KEY_START > procedure.RAMP
        assert steps[0].stop == pytest.approx(procedure.FIRST_STOP)
        for before, after in zip(steps, steps[1:]):
            assert after.start == before.stop
            assert after.stop - after.start == pytest.approx(procedure.STEP)


def test_deck_powers_up_at_code_0(tmp_path):
    deck = procedure.deck("header.spice", "cells.spice", schedule(range(15, -1, -1)), tmp_path / "wave.txt")
    for bit in range(4):
        assert f"Vtrim{bit} trim_level{bit} 0 pwl(0 0 " in deck
        assert f"XTRIM{bit} trim_level{bit} trim_source{bit} logic logic_output" in deck
    assert "Glogic 0 logic vdd 0 1" in deck


def test_deck_holds_vbor_at_its_default_code(tmp_path):
    pins = (procedure.ROOT / "benches" / "pins.spice").read_text()
    default = re.search(r"^\.param\s+default_bcode\s*=\s*(\d+)\s*$", pins, re.M)
    assert default and int(default.group(1)) == procedure.VBOR_CODE
    deck = procedure.deck("header.spice", "cells.spice", schedule(range(16)), tmp_path / "wave.txt")
    for bit in range(4):
        level = "{vdd}" if (procedure.VBOR_CODE >> bit) & 1 else "0"
        assert f"Vtrimb{bit} trimb_level{bit} 0 pwl(0 0 {procedure.RAMP} {level})" in deck
        assert f"XTRIMB{bit} trimb_level{bit} trimb_source{bit} logic logic_output" in deck


def test_settled_steps_pass_and_slow_ones_fail(tmp_path):
    steps = schedule(range(16))
    write_ramp(tmp_path / "fast.txt", steps)
    check_settled(read_waveform(tmp_path / "fast.txt"), steps)
    write_ramp(tmp_path / "slow.txt", steps, tau=100e-6)
    with pytest.raises(MeasurementError, match="still moves"):
        check_settled(read_waveform(tmp_path / "slow.txt"), steps)


def test_choice_does_not_depend_on_insertion_order():
    values = {3: (0.591, 0.0), 7: (0.5862, 0.0), 11: (0.5893, 0.0)}
    forward = dict(sorted(values.items()))
    backward = dict(sorted(values.items(), reverse=True))
    assert choose_code(forward, NOMINAL) == choose_code(backward, NOMINAL) == 7


def test_pad_stuck_low_means_no_unlock():
    found = {code: (level(code), level(code) + 0.001) for code in range(16)}
    check_unlocked(found)
    found[5] = (0.00001, level(5))
    with pytest.raises(MeasurementError, match="test mode is not on"):
        check_unlocked(found)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.5 0.0 0.5\n1e-6 0.5 1e-6 oops\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_waveform(path)


def test_truncated_waveform_fails(tmp_path):
    steps = schedule(range(16))
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.5 0.0 0.5\n1e-3 0.5 1e-3 0.5\n")
    with pytest.raises(MeasurementError, match="ends at"):
        readings(read_waveform(path), steps)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_waveform(tmp_path / "absent.txt")


def test_garbled_and_missing_nominal_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_nominal(tmp_path / "absent.spice")
    path = tmp_path / "nominal.spice"
    path.write_text(".param vref_nominal = zero\n")
    with pytest.raises(MeasurementError):
        read_nominal(path)


def test_schedule_refuses_a_missing_code():
    with pytest.raises(MeasurementError):
        schedule(range(15))


def test_command_fails_clearly_without_a_simulation(tmp_path, capsys):
    from tester.__main__ import main
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    assert main(["--header", str(header), "--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().err
