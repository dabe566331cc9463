# ------------------------------------------------------------------------------
# tester/procedure.py   Unlock, step the trim codes, read the pad
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

from .measure import MeasurementError, Step, check_settled, check_unlocked, choose_code, read_nominal, read_waveform, readings
from .stimulus import CLOCK_PERIOD, EDGE, KEY, sources

ROOT = Path(__file__).resolve().parent.parent

# A cleared trim register gives code 0 at power-up.
POWER_UP_CODE = 0

# VBOR's pins hold its default code while VREF is trimmed.
VBOR_CODE = 5

# ------------------------------------------------------------------------------
# Timing, in seconds
# ------------------------------------------------------------------------------
RAMP = 100e-6
ENTRY_SETTLE = 3e-6

# The decoder does not need VREF, so the key goes in while the core starts.
KEY_START = 120e-6

# The first code is held until 0.9 ms. VREF at code 0 has then settled to
# within 0.02 mV even at ss and 0 C; at 27 C it has by 0.5 ms.
FIRST_STOP = 900e-6

# Long enough for the slow tail after a code change at ss and 27 C. A code
# that turns legs off lets their drains rise to vdd, which pulls on b and the
# divider, and the tail grows with the number of legs: at code 8 one die of
# 20 mismatch samples still moved by 0.104 mV across the read window after
# 150 us, by 0.067 mV after 170 us and by 0.045 mV after 190 us. At 0 C the
# tails are longer still.
STEP = 180e-6

# Gear's method, because trapezoidal steps of 10 us let vref ring from point
# to point by about 0.25 mV, which biases a 20 us average. The key's
# segmented edges are breakpoints and keep their own short steps, 20 segments
# an edge at this deck's default trtol. KLU gives the same readings for less
# CPU time.
MAX_STEP = 10e-6
OPTIONS = ".option method=gear klu"
KEY_SEGMENTS = 20


def schedule(codes):
    """One step per trim code, in the order given, after the key is in; the first lasts until FIRST_STOP."""
    codes = list(codes)
    if sorted(codes) != list(range(16)):
        raise MeasurementError(f"the codes must be 0 to 15, each once, not {codes}")
    first = KEY_START + 7 * CLOCK_PERIOD + ENTRY_SETTLE
    stops = [FIRST_STOP + index * STEP for index in range(16)]
    return [Step(code, start, stop) for code, start, stop in zip(codes, [first] + stops[:-1], stops)]


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def _levels(changes, initial):
    """PWL points for a logic pin given (time, level) changes, levels as 0 or 1."""
    points, level = [(0, "0" if not initial else "{vdd}")], initial
    for time, new in changes:
        if new != level:
            points += [(time, "{vdd}" if level else "0"), (time + EDGE, "{vdd}" if new else "0")]
            level = new
    return points


def deck(header, netlist, steps, waveform):
    trims = []
    for bit in range(4):
        changes = [(step.start, (step.code >> bit) & 1) for step in steps]
        trims.append(_levels(changes, (POWER_UP_CODE >> bit) & 1))
    stop = steps[-1].stop
    lines = [
        "majvref production trim",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/ip/majvref.spice"',
        "",
        f"Vsupply supply 0 pwl(0 0 {RAMP} {{vdd}})",
        "Rsupply supply vdd 10",
        f'.include "{ROOT}/benches/logic_output.spice"',
        "Glogic 0 logic vdd 0 1",
        "Rlogic logic 0 1",
        f"Vreset reset_level 0 pwl(0 0 {RAMP} 0 {RAMP + EDGE} {{vdd}})",
        "XRESET reset_level reset logic logic_output",
        "Rreset reset rst_n 1k",
        sources(((KEY_START, KEY),), segments=KEY_SEGMENTS).rstrip("\n"),
    ]
    for bit in range(4):
        lines += [f"Vtrim{bit} trim_level{bit} 0 {_pwl(trims[bit])}",
                  f"XTRIM{bit} trim_level{bit} trim_source{bit} logic logic_output",
                  f"Rtrim{bit} trim_source{bit} trim{bit} 1k"]
    for bit in range(4):
        level = "{vdd}" if (VBOR_CODE >> bit) & 1 else "0"
        lines += [f"Vtrimb{bit} trimb_level{bit} 0 pwl(0 0 {RAMP} {level})",
                  f"XTRIMB{bit} trimb_level{bit} trimb_source{bit} logic logic_output",
                  f"Rtrimb{bit} trimb_source{bit} trimb{bit} 1k"]
    lines += [
        "XDUT vdd 0 vref vbor trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 rst_n test_clk test_data pad",
        "+ majvref",
        "XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Cload_vbor vbor 0 32f",
        "Cpad pad 0 100p",
        "Rpad pad 0 1meg",
        ".save v(pad) v(vref)",
        OPTIONS,
        f".tran 0.2u {stop:.9g} 0 {MAX_STEP:.9g}",
        ".control",
        "run",
        f"wrdata {waveform} v(pad) v(vref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(header, netlist, folder, codes=range(16), nominal_file=ROOT / "benches" / "nominal.spice"):
    """Simulate one die; return the chosen code, the (pad, vref) readings by code and the nominal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = read_nominal(nominal_file)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasurementError(f"{path} is missing")
    steps = schedule(codes)
    waveform = folder / "trim_waveform.txt"
    if waveform.exists():
        waveform.unlink()
    (folder / "trim.sp").write_text(deck(header, netlist, steps, waveform))
    with open(folder / "trim_ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {folder / 'trim_ngspice.log'}")
    data = read_waveform(waveform)
    found = readings(data, steps)
    check_unlocked(found)
    check_settled(data, steps)
    code = choose_code(found, nominal)
    return code, found, nominal
