# ------------------------------------------------------------------------------
# tests/test_tester.py   Measurement code of the production trim
# ------------------------------------------------------------------------------

import math
import re
import sys

import pytest

from tester import procedure
from tester.measure import (MeasurementError, check_settled, check_unlocked, choose_code, evaluate, ngspice_errors,
                            read_nominal, read_waveform, readings)
from tester.procedure import schedule, vbor_schedule
from tester.stimulus import CLOCK_PERIOD, KEY, VBOR_KEY

NOMINAL = 0.5875
VBOR_NOMINAL = 1.217289
VDD = 1.8


def level(code):
    return 0.55 + 0.004 * code


def vbor_level(code):
    return 1.18 + 0.005 * code


def write_ramp(path, steps, offset=0.001, tau=10e-6, levels=level, end=None, pad=None):
    """A staircase with exponential settling at each step, sampled every 0.5 us; pad, if given, replaces the pad column."""
    lines, time, previous = [], 0.0, levels(4)
    end = end or steps[-1].stop
    while time <= end + 1e-12:
        step = next((s for s in steps if s.start <= time < s.stop), steps[-1] if time >= steps[-1].start else None)
        if step is None:
            value = previous
        else:
            start_value = levels(steps[steps.index(step) - 1].code) if steps.index(step) else levels(4)
            value = levels(step.code) + (start_value - levels(step.code)) * math.exp(-(time - step.start) / tau)
        shown = value if pad is None else pad
        lines.append(f"{time:.9e} {shown:.9e} {time:.9e} {value + offset:.9e}")
        time += 0.5e-6
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Readings and choice
# ------------------------------------------------------------------------------
def test_known_ramp_gives_each_level_and_the_nearest_code(tmp_path):
    steps = schedule(range(16))
    write_ramp(tmp_path / "wave.txt", steps)
    found = readings(read_waveform(tmp_path / "wave.txt"), steps)
    for code in range(16):
        assert found[code][0] == pytest.approx(level(code), abs=2e-5)
        assert found[code][1] == pytest.approx(level(code) + 0.001, abs=2e-5)
    assert choose_code(found, NOMINAL) == 9


def test_known_vbor_ramp_gives_each_level_and_the_nearest_code(tmp_path):
    steps = vbor_schedule(range(16))
    write_ramp(tmp_path / "wave.txt", steps, offset=0.0002, levels=vbor_level)
    code, found = evaluate(read_waveform(tmp_path / "wave.txt", "vbor"), steps, VBOR_NOMINAL, "VBOR")
    for each in range(16):
        assert found[each][0] == pytest.approx(vbor_level(each), abs=2e-5)
        assert found[each][1] == pytest.approx(vbor_level(each) + 0.0002, abs=2e-5)
    assert code == 7


def test_codes_in_both_orders_give_the_same_choice(tmp_path):
    up, down = schedule(range(16)), schedule(range(15, -1, -1))
    write_ramp(tmp_path / "up.txt", up)
    write_ramp(tmp_path / "down.txt", down)
    found_up = readings(read_waveform(tmp_path / "up.txt"), up)
    found_down = readings(read_waveform(tmp_path / "down.txt"), down)
    for code in range(16):
        assert found_up[code][0] == pytest.approx(found_down[code][0], abs=2e-5)
    assert choose_code(found_up, NOMINAL) == choose_code(found_down, NOMINAL) == 9


def test_vbor_codes_in_both_orders_give_the_same_choice(tmp_path):
    up, down = vbor_schedule(range(16)), vbor_schedule(range(15, -1, -1))
    write_ramp(tmp_path / "up.txt", up, levels=vbor_level)
    write_ramp(tmp_path / "down.txt", down, levels=vbor_level)
    code_up, found_up = evaluate(read_waveform(tmp_path / "up.txt", "vbor"), up, VBOR_NOMINAL, "VBOR")
    code_down, found_down = evaluate(read_waveform(tmp_path / "down.txt", "vbor"), down, VBOR_NOMINAL, "VBOR")
    for code in range(16):
        assert found_up[code][0] == pytest.approx(found_down[code][0], abs=2e-5)
    assert code_up == code_down == 7


def test_choice_does_not_depend_on_insertion_order():
    values = {3: (0.591, 0.0), 7: (0.5862, 0.0), 11: (0.5893, 0.0)}
    forward = dict(sorted(values.items()))
    backward = dict(sorted(values.items(), reverse=True))
    assert choose_code(forward, NOMINAL) == choose_code(backward, NOMINAL) == 7


# ------------------------------------------------------------------------------
# Checks of the die
# ------------------------------------------------------------------------------
def test_settled_steps_pass_and_slow_ones_fail(tmp_path):
    steps = schedule(range(16))
    write_ramp(tmp_path / "fast.txt", steps)
    check_settled(read_waveform(tmp_path / "fast.txt"), steps)
    write_ramp(tmp_path / "slow.txt", steps, tau=100e-6)
    with pytest.raises(MeasurementError, match="still moves"):
        check_settled(read_waveform(tmp_path / "slow.txt"), steps)


def test_vbor_half_not_settled_fails(tmp_path):
    steps = vbor_schedule(range(16))
    write_ramp(tmp_path / "slow.txt", steps, levels=vbor_level, tau=100e-6)
    with pytest.raises(MeasurementError, match="at VBOR code .* still moves"):
        evaluate(read_waveform(tmp_path / "slow.txt", "vbor"), steps, VBOR_NOMINAL, "VBOR")


def test_pad_stuck_low_means_no_unlock():
    found = {code: (level(code), level(code) + 0.001) for code in range(16)}
    check_unlocked(found)
    found[5] = (0.00001, level(5))
    with pytest.raises(MeasurementError, match="test mode is not on"):
        check_unlocked(found)


def test_vbor_half_never_unlocked_fails(tmp_path):
    steps = vbor_schedule(range(16))
    write_ramp(tmp_path / "wave.txt", steps, levels=vbor_level, pad=0.013)
    with pytest.raises(MeasurementError, match="not unlocked for VBOR"):
        evaluate(read_waveform(tmp_path / "wave.txt", "vbor"), steps, VBOR_NOMINAL, "VBOR")


# ------------------------------------------------------------------------------
# Garbled and missing data
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("inner", ["vref", "vbor"])
@pytest.mark.parametrize("text, message", [
    ("0.0 0.5 0.0 0.5\n1e-6 0.5 1e-6 oops\n", "not a number"),
    ("0.0 0.5 0.0 0.5\n1e-6 0.5 1e-6 nan\n", "not a finite number"),
    ("0.0 0.5 0.0 0.5\n1e-6 0.5 1e-6 0.5 0.7\n", "expected 4 columns"),
    ("0.0 0.5 0.0 0.5\n1e-6 0.5 1e-6 0.5\n2e-6 0.5 2e", "expected 4 columns"),
    ("0.0 0.5 0.0 0.5\n2e-6 0.5 2e-6 0.5\n1e-6 0.5 1e-6 0.5\n", "time runs backwards"),
    ("0.0 0.5 0.0 0.5\n1e-6 0.5 2e-6 0.5\n", "time columns disagree"),
    ("0.0 0.5 0.0 0.5\n", "holds no waveform"),
])
def test_garbled_waveform_fails(tmp_path, inner, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_waveform(path, inner)


def test_garbled_waveform_names_its_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.5\n")
    with pytest.raises(MeasurementError, match=r"\(time pad time vbor\)"):
        read_waveform(path, "vbor")


def test_truncated_waveform_fails(tmp_path):
    steps = schedule(range(16))
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.5 0.0 0.5\n1e-3 0.5 1e-3 0.5\n")
    with pytest.raises(MeasurementError, match="ends at"):
        readings(read_waveform(path), steps)


def test_vbor_waveform_cut_before_the_vbor_steps_fails(tmp_path):
    steps, vbor_steps = schedule(range(16)), vbor_schedule(range(16))
    write_ramp(tmp_path / "wave.txt", vbor_steps, levels=vbor_level, end=vbor_steps[5].stop)
    with pytest.raises(MeasurementError, match="before VBOR code 6 was read"):
        readings(read_waveform(tmp_path / "wave.txt", "vbor"), vbor_steps, "VBOR")
    assert steps[-1].stop < vbor_steps[0].stop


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
    path.write_text(".param vbor_nominal = 1.217289\n.param vbor_nominal = 1.2\n")
    with pytest.raises(MeasurementError, match="exactly one"):
        read_nominal(path, "vbor_nominal")
    path.write_text(".param vbor_nominal = 12.17\n")
    with pytest.raises(MeasurementError, match="not a plausible"):
        read_nominal(path, "vbor_nominal")


def test_recorded_nominals_are_read():
    assert read_nominal(procedure.ROOT / "benches" / "nominal.spice") == pytest.approx(0.593228)
    assert read_nominal(procedure.ROOT / "benches" / "nominal_vbor.spice", "vbor_nominal") == pytest.approx(VBOR_NOMINAL)


def test_ngspice_error_lines_are_found():
    log = ["Circuit: majvref production trim\n", "doAnalyses: Too many iterations without convergence\n",
           "Error: no such vector v(vbor)\n", "run simulation(s) aborted\n", "Warning: ... not fatal\n"]
    assert ngspice_errors(log) == ["Error: no such vector v(vbor)", "run simulation(s) aborted"]
    assert ngspice_errors(["run simulation interrupted\n", "doAnalyses: pause requested\n"]) == []


# ------------------------------------------------------------------------------
# Schedules and deck
# ------------------------------------------------------------------------------
def test_schedule_holds_the_first_code_until_the_core_has_started():
    for codes in (range(16), range(15, -1, -1)):
        steps = schedule(codes)
        assert [step.code for step in steps] == list(codes)
        assert steps[0].start > procedure.KEY_START + 7 * CLOCK_PERIOD > procedure.KEY_START > procedure.RAMP
        assert steps[0].stop == pytest.approx(procedure.FIRST_STOP)
        for before, after in zip(steps, steps[1:]):
            assert after.start == before.stop
            assert after.stop - after.start == pytest.approx(procedure.STEP)


def test_vbor_schedule_follows_the_vref_steps():
    for codes in (range(16), range(15, -1, -1)):
        steps, vbor_steps = schedule(codes), vbor_schedule(codes)
        assert [step.code for step in vbor_steps] == list(codes)
        assert steps[-1].stop == pytest.approx(procedure.vref_end())
        assert vbor_steps[0].start == pytest.approx(procedure.apply_time()) and procedure.apply_time() > procedure.vref_end()
        assert vbor_steps[0].stop == pytest.approx(procedure.vref_end() + procedure.VBOR_FIRST_HOLD)
        for before, after in zip(vbor_steps, vbor_steps[1:]):
            assert after.start == before.stop
            assert after.stop - after.start == pytest.approx(procedure.VBOR_STEP)


def test_schedule_refuses_a_missing_code():
    with pytest.raises(MeasurementError):
        schedule(range(15))
    with pytest.raises(MeasurementError):
        vbor_schedule([0] * 16)


def pwl_sources(deck):
    """PWL points of every voltage source in a deck, {vdd} and {vdd*x} taken at VDD."""
    text = deck.replace("\n+ ", " ")
    found = {}
    for name, body in re.findall(r"^(V\w+) \S+ \S+ pwl\((.*)\)$", text, re.M):
        words = body.split()
        points = []
        for time, value in zip(words[::2], words[1::2]):
            value = value.strip("{}").replace("vdd", str(VDD))
            points.append((float(time), eval(value)))
        found[name] = points
    return found


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def shifted_keys(sources):
    """The bytes that test_data holds at the rising test_clk edges, eight edges a key."""
    clock, data = sources["Vclk"], sources["Vdata"]
    rises = [t1 for (t0, v0), (t1, v1) in zip(clock, clock[1:]) if v0 < VDD / 2 <= v1]
    bits = [int(value_at(data, rise) > VDD / 2) for rise in rises]
    keys = [int("".join(map(str, bits[index:index + 8])), 2) for index in range(0, len(bits), 8)]
    return keys, rises


@pytest.mark.parametrize("codes", [range(16), range(15, -1, -1)])
def test_deck_holds_the_vbor_key_after_the_vref_steps_and_steps_vbor_in_order(tmp_path, codes):
    steps, vbor_steps = schedule(codes), vbor_schedule(codes)
    sources = pwl_sources(procedure.deck("header.spice", "cells.spice", steps, vbor_steps))

    keys, rises = shifted_keys(sources)
    assert keys == [KEY, VBOR_KEY] == [0xCA, 0x95]
    assert rises[7] < steps[0].start
    assert steps[-1].stop < procedure.apply_time() < rises[8] < rises[15] < vbor_steps[0].stop - 20e-6

    def code(prefix, time):
        return sum((value_at(sources[f"{prefix}{bit}"], time) > VDD / 2) << bit for bit in range(4))

    assert [code("Vtrim", step.stop - 10e-6) for step in steps] == list(codes)
    assert [code("Vtrimb", step.stop - 10e-6) for step in steps] == [procedure.VBOR_CODE] * 16
    assert [code("Vtrimb", step.stop - 10e-6) for step in vbor_steps] == list(codes)
    assert [code("Vtrim", step.stop - 10e-6) for step in vbor_steps] == [0] * 16
    assert value_at(sources["Vapply"], procedure.vref_end()) == 0
    assert value_at(sources["Vapply"], vbor_steps[0].start + 1e-6) == VDD


def test_deck_powers_up_at_code_0(tmp_path):
    deck = procedure.deck("header.spice", "cells.spice", schedule(range(15, -1, -1)), vbor_schedule(range(15, -1, -1)))
    for bit in range(4):
        assert f"Vtrim{bit} trim_step{bit} 0 pwl(0 0 " in deck
        assert f"XTRIM{bit} trim_level{bit} trim_source{bit} logic logic_output" in deck
    assert "Glogic 0 logic vdd 0 1" in deck


def test_deck_holds_vbor_at_its_default_code(tmp_path):
    pins = (procedure.ROOT / "benches" / "pins.spice").read_text()
    default = re.search(r"^\.param\s+default_bcode\s*=\s*(\d+)\s*$", pins, re.M)
    assert default and int(default.group(1)) == procedure.VBOR_CODE
    deck = procedure.deck("header.spice", "cells.spice", schedule(range(16)), vbor_schedule(range(16)))
    for bit in range(4):
        level = "{vdd}" if (procedure.VBOR_CODE >> bit) & 1 else "0"
        assert f"Vtrimb{bit} trimb_level{bit} 0 pwl(0 0 {procedure.RAMP} {level} " in deck
        assert f"XTRIMB{bit} trimb_level{bit} trimb_source{bit} logic logic_output" in deck


def test_chosen_code_is_set_bit_by_bit():
    assert procedure.apply_commands(6) == ["alter vchosen0 dc = 0", "alter vchosen1 dc = 1",
                                           "alter vchosen2 dc = 1", "alter vchosen3 dc = 0"]
    deck = procedure.deck("header.spice", "cells.spice", schedule(range(16)), vbor_schedule(range(16)))
    for bit in range(4):
        assert f"Vchosen{bit} chosen{bit} 0 dc 0" in deck
        assert f"Btrim{bit} trim_level{bit} 0 v = v(trim_step{bit}) + v(chosen{bit}) * v(apply)" in deck


def test_key_edges_are_fine_in_their_middle():
    shares = procedure.KEY_EDGE
    assert shares[0] == 0 and shares[-1] == 1 and list(shares) == sorted(set(shares))
    middle = [share for share in shares if 0.3 <= share <= 0.8]
    assert middle[0] == 0.3 and middle[-1] == 0.8
    assert max(b - a for a, b in zip(middle, middle[1:])) * 5e-9 <= 0.25e-9 + 1e-15


# ------------------------------------------------------------------------------
# Whole run against a stand-in for ngspice
# ------------------------------------------------------------------------------
FAKE_NGSPICE = """#!{python}
import os, shutil, sys
folder = os.environ["FAKE_FOLDER"]
with open(os.path.join(folder, "commands.txt"), "a") as record:
    for line in sys.stdin:
        command = line.strip()
        record.write(command + "\\n")
        record.flush()
        print("ngspice 1 -> " + command, flush=True)
        if command == "quit" or command == os.environ.get("FAKE_DIE_AT"):
            sys.exit(0)
        if command.startswith("echo "):
            print(command[5:], flush=True)
        elif command.startswith("source") and os.environ.get("FAKE_SOURCE_SAYS"):
            print(os.environ["FAKE_SOURCE_SAYS"], flush=True)
        elif command.startswith("print time"):
            print("time[length(time)-1] = " + os.environ["FAKE_PAUSE"], flush=True)
        elif command.startswith("wrdata "):
            name = command.split()[1]
            if os.path.exists(os.path.join(folder, name)):
                shutil.copy(os.path.join(folder, name), name)
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A run folder, inputs and a stand-in ngspice that hands back the waveform files put in tmp_path/data."""
    data = tmp_path / "data"
    data.mkdir()
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(FAKE_NGSPICE.replace("{python}", sys.executable))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("FAKE_FOLDER", str(data))
    monkeypatch.setenv("FAKE_PAUSE", f"{procedure.vref_end() + 1e-9:.12g}")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    netlist.write_text(".subckt majvref_core a b\n.ends\n")
    nominal, vbor_nominal = tmp_path / "nominal.spice", tmp_path / "nominal_vbor.spice"
    nominal.write_text(f".param vref_nominal = {NOMINAL}\n")
    vbor_nominal.write_text(f".param vbor_nominal = {VBOR_NOMINAL}\n")

    def run(codes=range(16), **options):
        return procedure.run(header, netlist, tmp_path / "run", codes, nominal, vbor_nominal, **options)

    return data, run


def write_die(data, codes=range(16), chosen=9, vbor_pad=None, vbor_tau=10e-6):
    steps, vbor_steps = schedule(codes), vbor_schedule(codes)
    write_ramp(data / "trim_waveform.txt", steps, end=procedure.vref_end() + 1e-9)
    write_ramp(data / "vbor_waveform.txt", vbor_steps, levels=vbor_level, pad=vbor_pad, tau=vbor_tau)
    apply, end = procedure.apply_time(), vbor_steps[-1].stop
    rows = []
    for time in (0.0, apply, apply + 5e-9, end):
        pins = [VDD * ((chosen >> bit) & 1) if time > apply else 0.0 for bit in (3, 2, 1, 0)]
        rows.append(" ".join(f"{time:.9e} {value:.6f}" for value in [VDD] + pins))
    (data / "trim_pins.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("codes", [range(16), range(15, -1, -1)])
def test_run_chooses_vref_then_applies_it_and_chooses_vbor(fake, codes):
    data, run = fake
    write_die(data, codes)
    notes = []
    result = run(codes, note=notes.append)
    assert (result.code, result.vbor_code) == (9, 7)
    assert result.vbor_found[7][0] == pytest.approx(vbor_level(7), abs=2e-5)
    commands = (data / "commands.txt").read_text().splitlines()
    assert commands.index("set num_threads=1") < commands.index("source trim.sp")
    stop = commands.index(f"stop when time > {procedure.vref_end():.12g}")
    written = commands.index("wrdata trim_waveform.txt v(pad) v(vref)")
    resume = commands.index("resume")
    assert stop < written < commands.index("alter vchosen0 dc = 1") < commands.index("alter vchosen3 dc = 1") < resume
    assert commands.index("alter vchosen1 dc = 0") < resume and commands.index("alter vchosen2 dc = 0") < resume
    assert resume < commands.index("wrdata vbor_waveform.txt v(pad) v(vbor)") < commands.index("quit")
    assert notes and "VREF code 9" in notes[0]


def test_run_refuses_a_die_that_never_unlocks_for_vbor(fake):
    data, run = fake
    write_die(data, vbor_pad=0.013)
    with pytest.raises(MeasurementError, match="VBOR half, after VREF code 9: .*not unlocked"):
        run()


def test_run_refuses_a_vbor_half_not_settled(fake):
    data, run = fake
    write_die(data, vbor_tau=100e-6)
    with pytest.raises(MeasurementError, match="VBOR half.*still moves"):
        run()


def test_run_refuses_pins_without_the_chosen_code(fake):
    data, run = fake
    write_die(data, chosen=4)
    with pytest.raises(MeasurementError, match="do not hold the chosen VREF code 9"):
        run()


def test_run_refuses_a_pause_after_the_code_change(fake, monkeypatch):
    data, run = fake
    write_die(data)
    monkeypatch.setenv("FAKE_PAUSE", f"{procedure.apply_time() + 1e-6:.12g}")
    with pytest.raises(MeasurementError, match="paused at"):
        run()


def test_run_refuses_a_garbled_pause_time(fake, monkeypatch):
    data, run = fake
    write_die(data)
    monkeypatch.setenv("FAKE_PAUSE", "soon")
    with pytest.raises(MeasurementError, match="did not say where it paused"):
        run()


def test_run_fails_on_an_ngspice_error(fake, monkeypatch):
    data, run = fake
    write_die(data)
    monkeypatch.setenv("FAKE_SOURCE_SAYS", "Error: unknown subckt: xdut majvref")
    with pytest.raises(MeasurementError, match="ngspice reported 'Error: unknown subckt"):
        run()


def test_run_fails_when_ngspice_ends_early(fake, monkeypatch):
    data, run = fake
    write_die(data)
    monkeypatch.setenv("FAKE_DIE_AT", "resume")
    with pytest.raises(MeasurementError, match="ngspice ended"):
        run()


def test_run_fails_when_ngspice_writes_no_waveform(fake):
    data, run = fake
    write_die(data)
    (data / "vbor_waveform.txt").unlink()
    with pytest.raises(MeasurementError, match="vbor_waveform.txt is missing"):
        run()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_fails_clearly_without_a_simulation(tmp_path, capsys):
    from tester.__main__ import main
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    assert main(["--header", str(header), "--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("header_text, message", [
    (None, "model header .* is missing"),
    ("* not a header\n", "must hold one '.param vdd='"),
    (".param vdd=high\n.temp 27\n", "is not a number"),
    (".include /opt/nokit/libs.tech/combined/corners/tt.spice\n.temp 27\n.param vdd=1.8\n", "nokit.*is missing, so it is no corner"),
])
def test_command_refuses_a_wrong_header(tmp_path, capsys, header_text, message):
    from tester.__main__ import main
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    if header_text is not None:
        header.write_text(header_text)
    netlist.write_text(".subckt majvref_core a b\n.ends\n")
    assert main(["--header", str(header), "--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "run" / "trim_code.txt").exists()


def test_command_refuses_a_netlist_without_the_core(tmp_path, capsys):
    from tester.__main__ import main
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    netlist.write_text(".subckt other a b\n.ends\n")
    assert main(["--header", str(header), "--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    assert "holds no '.subckt majvref_core'" in capsys.readouterr().err


def test_garbled_nominal_stops_the_run_before_ngspice(fake, tmp_path):
    data, run = fake
    (tmp_path / "nominal_vbor.spice").write_text(".param vbor_nominal = 1.2x\n")
    with pytest.raises(MeasurementError, match="is not a number"):
        run()
    assert not (data / "commands.txt").exists()


def test_command_needs_its_folder(monkeypatch, capsys):
    from tester.__main__ import main
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as done:
        main(["--header", "header.spice", "--netlist", "cells.spice"])
    assert done.value.code == 2
    assert "--folder is not given" in capsys.readouterr().err


def test_command_writes_both_codes_and_prints_both_figures(fake, tmp_path, capsys, monkeypatch):
    from tester import __main__ as command
    data, run = fake
    write_die(data)
    monkeypatch.setattr(command, "run", lambda *arguments, **options: run(**options))
    assert command.main(["--header", "h", "--netlist", "n", "--folder", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "trim_code.txt").read_text() == "9\n"
    assert (tmp_path / "out" / "vbor_code.txt").read_text() == "7\n"
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert set(printed) == {"trim_code", "pad_v", "vref_trimmed_v", "trim_error_pct",
                            "vbor_code", "vbor_pad_v", "vbor_trimmed_v", "vbor_trim_error_pct"}
    assert printed["vbor_code"] == "7"
    assert float(printed["vbor_trim_error_pct"]) == pytest.approx(100 * abs(vbor_level(7) + 0.001 - VBOR_NOMINAL) / VBOR_NOMINAL,
                                                                  abs=2e-3)

