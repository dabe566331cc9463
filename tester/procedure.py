# ------------------------------------------------------------------------------
# tester/procedure.py   Unlock, step the trim codes, read the pad
# ------------------------------------------------------------------------------

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasurementError, Step, applied_code, evaluate, ngspice_errors, read_columns, read_nominal, read_waveform
from .stimulus import CLOCK_PERIOD, EDGE, KEY, VBOR_KEY, sources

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

# VBOR half
# The run pauses after the last VREF reading. The chosen VREF code, the first
# VBOR code and the key 8'h95 then go in together, so that their settling
# overlaps.
APPLY_DELAY = 2e-6
VBOR_KEY_DELAY = 1e-6

# VBOR settles no faster than VREF after a code change. With a stand-in mux
# that put VBOR on the pad, at ss and 27 C, VBOR still moved by 0.081 mV
# across the read window after 140 us, by 0.054 mV after 160 us and by
# 0.035 mV after 180 us, and five mismatch samples in either order by at
# most 0.040 mV after 180 us. The first step also carries the new VREF code
# and the mux entry, and moved by 0.040 mV after 250 us and by 0.013 mV
# after 300 us. A shorter step saves little, about one time point in 10 us.
VBOR_FIRST_HOLD = 300e-6
VBOR_STEP = 180e-6

# Gear's method, because trapezoidal steps of 10 us let vref ring from point
# to point by about 0.25 mV, which biases a 20 us average. The key's
# segmented edges are breakpoints and keep their own short steps. KLU gives
# the same readings for less CPU time.
MAX_STEP = 10e-6
OPTIONS = ".option method=gear klu"

# Key edges, as shares of the swing
# Only the middle of an edge, where the clock buffer and the flip-flops
# switch, is cut into the 0.25 ns segments that 20 even segments give at
# this deck's default trtol. Each corner costs about four time points. The
# two keys then took 10960 Newton iterations of the run's 19920, against
# 13860 of 22800 with 20 even segments, with the same readings. Decoder-only
# runs of 20 mismatch samples at each of tt, ss 0 C, ss 27 C, ff 27 C and
# ff 70 C shifted both keys in on 100 of 100 runs.
KEY_EDGE = (0, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1)

# ngspice 45 resets the least spacing of breakpoints to 5e-5 of the maximum
# step when a paused run resumes. That is 0.5 ns here, which drops corners
# of the key's 0.25 ns segments, and a key shifted in after a pause then
# failed to unlock the die. It is held at the first run's value, ten times
# delmin.
MIN_BREAK = 1e-10 * MAX_STEP


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------
def _check_codes(codes):
    codes = list(codes)
    if sorted(codes) != list(range(16)):
        raise MeasurementError(f"the codes must be 0 to 15, each once, not {codes}")
    return codes


def schedule(codes):
    """One VREF step per code, in the order given, after the key is in; the first lasts until FIRST_STOP."""
    codes = _check_codes(codes)
    first = KEY_START + 7 * CLOCK_PERIOD + ENTRY_SETTLE
    stops = [FIRST_STOP + index * STEP for index in range(16)]
    return [Step(code, start, stop) for code, start, stop in zip(codes, [first] + stops[:-1], stops)]


def vref_end():
    return FIRST_STOP + 15 * STEP


def apply_time():
    return vref_end() + APPLY_DELAY


def vbor_key_start():
    return apply_time() + VBOR_KEY_DELAY


def vbor_schedule(codes):
    """One VBOR step per code, in the order given; the first starts with the chosen VREF code."""
    codes = _check_codes(codes)
    stops = [vref_end() + VBOR_FIRST_HOLD + index * VBOR_STEP for index in range(16)]
    return [Step(code, start, stop) for code, start, stop in zip(codes, [apply_time()] + stops[:-1], stops)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def _levels(changes, initial, start=None):
    """PWL points for a logic pin given (time, level) changes, levels as 0 or 1; start ramps it up with the supply."""
    high = "{vdd}"
    if start is None:
        points = [(0, high if initial else "0")]
    else:
        points = [(0, "0"), (start, high if initial else "0")]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time, high if level else "0"), (time + EDGE, high if new else "0")]
            level = new
    return points


def deck(header, netlist, steps, vbor_steps):
    """The trim deck. Each VREF level ends at the chosen code's time, where Vchosen, 0 or 1, takes over."""
    apply = apply_time()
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
        sources(((KEY_START, KEY), (vbor_key_start(), VBOR_KEY)), segments=KEY_EDGE).rstrip("\n"),
        "",
        # The corner at the last VREF reading is a breakpoint, so the pause lands on the time point after it.
        f"Vapply apply 0 {_pwl([(0, '0'), (vref_end(), '0'), (apply, '0'), (apply + EDGE, '{vdd}')])}",
    ]

    # VREF pins
    # A behavioural source adds the chosen level. A VCVS in its place stalled
    # the supply ramp (30212 Newton iterations to 100 us against 785).
    for bit in range(4):
        changes = [(step.start, (step.code >> bit) & 1) for step in steps] + [(apply, 0)]
        lines += [f"Vtrim{bit} trim_step{bit} 0 {_pwl(_levels(changes, (POWER_UP_CODE >> bit) & 1))}",
                  f"Vchosen{bit} chosen{bit} 0 dc 0",
                  f"Btrim{bit} trim_level{bit} 0 v = v(trim_step{bit}) + v(chosen{bit}) * v(apply)",
                  f"XTRIM{bit} trim_level{bit} trim_source{bit} logic logic_output",
                  f"Rtrim{bit} trim_source{bit} trim{bit} 1k"]

    # VBOR pins
    for bit in range(4):
        changes = [(step.start, (step.code >> bit) & 1) for step in vbor_steps]
        lines += [f"Vtrimb{bit} trimb_level{bit} 0 {_pwl(_levels(changes, (VBOR_CODE >> bit) & 1, RAMP))}",
                  f"XTRIMB{bit} trimb_level{bit} trimb_source{bit} logic logic_output",
                  f"Rtrimb{bit} trimb_source{bit} trimb{bit} 1k"]
    lines += [
        "XDUT vdd 0 vref vbor trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 rst_n test_clk test_data pad",
        "+ majvref",
        "XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Cload_vbor vbor 0 32f",
        "Cpad pad 0 100p",
        "Rpad pad 0 1meg",
        ".save v(pad) v(vref) v(vbor) v(vdd) v(trim3) v(trim2) v(trim1) v(trim0)",
        OPTIONS,
        f".option minbreak={MIN_BREAK:.3g}",
        f".tran 0.2u {vbor_steps[-1].stop:.9g} 0 {MAX_STEP:.9g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def apply_commands(code):
    """ngspice commands that set the chosen VREF code for the VBOR half."""
    return [f"alter vchosen{bit} dc = {(code >> bit) & 1}" for bit in range(4)]


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------
class Ngspice:
    """ngspice in pipe mode, one batch of commands at a time.

    The VREF code is chosen in Python between the two halves of one run, so
    the run is paused with 'stop when', read with wrdata, altered and resumed.
    Pipe mode drives the ngspice program that the other benches use and
    flushes every line, so a marker echoed after each batch shows where the
    batch's output ends.
    """

    def __init__(self, folder, log):
        self.log_path = Path(log)
        self.log = open(self.log_path, "w", buffering=1)
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)
        except OSError as problem:
            self.log.close()
            raise MeasurementError(f"cannot start ngspice: {problem}") from None

    def send(self, *commands):
        self.count += 1
        marker = f"tester-batch-{self.count}-done"
        batch = "; ".join(commands)
        try:
            self.process.stdin.write("\n".join(commands + (f"echo {marker}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasurementError(f"ngspice ended before '{batch}'; see {self.log_path}") from None
        lines, done = [], False
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                done = True
                break
            lines.append(line)
        errors = ngspice_errors(lines)
        if errors:
            raise MeasurementError(f"ngspice reported '{errors[0]}' after '{batch}'; see {self.log_path}")
        if not done:
            raise MeasurementError(f"ngspice ended during '{batch}'; see {self.log_path}")
        return lines

    def advance(self, until, first=False):
        """Run or resume until the first time point past a time, and return the time reached.

        The stop is deleted at once, because it stays armed and would pause
        the resumed run again at its next time point.
        """
        lines = self.send(f"stop when time > {until:.12g}", "run" if first else "resume", "delete all",
                          "print time[length(time)-1]")
        found = [line.split("=")[1] for line in lines if line.strip().startswith("time[length(time)-1] =")]
        try:
            return float(found[-1])
        except (IndexError, ValueError):
            raise MeasurementError(f"ngspice did not say where it paused after {until:.6g} s; see {self.log_path}") from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
        self.process.wait()
        self.log.close()

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.log.close()


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def check_inputs(header, netlist):
    """Refuse a header that is not a corner of an installed kit, or a netlist without the core."""
    header, netlist = Path(header), Path(netlist)
    for path, name in ((header, "model header"), (netlist, "core netlist")):
        if not path.is_file():
            raise MeasurementError(f"{name} {path} is missing")
    text = header.read_text(errors="replace")
    supply = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(supply) != 1 or not re.search(r"^\.temp\s+\S+", text, re.M | re.I):
        raise MeasurementError(f"model header {header} must hold one '.param vdd=' and a '.temp' line, as a corner header does")
    try:
        float(supply[0])
    except ValueError:
        raise MeasurementError(f"model header {header}: vdd = {supply[0]!r} is not a number") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".include", ".lib"):
            path = Path(words[1].strip("'\""))
            path = path if path.is_absolute() else header.parent / path
            if not path.is_file():
                raise MeasurementError(f"model header {header} names {path}, which is missing, so it is no corner of an installed kit")
    if not re.search(r"^\.subckt\s+majvref_core\b", netlist.read_text(errors="replace"), re.M | re.I):
        raise MeasurementError(f"core netlist {netlist} holds no '.subckt majvref_core'")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Result:
    code: int
    found: dict
    nominal: float
    vbor_code: int
    vbor_found: dict
    vbor_nominal: float


def run(header, netlist, folder, codes=range(16), nominal_file=ROOT / "benches" / "nominal.spice",
        vbor_nominal_file=ROOT / "benches" / "nominal_vbor.spice", note=None):
    """Simulate one die, trimming VREF and then VBOR; return both codes, their readings and nominals."""
    folder = Path(folder)
    nominal = read_nominal(nominal_file, "vref_nominal")
    vbor_nominal = read_nominal(vbor_nominal_file, "vbor_nominal")
    check_inputs(header, netlist)
    steps, vbor_steps = schedule(codes), vbor_schedule(codes)
    folder.mkdir(parents=True, exist_ok=True)
    files = {name: folder / f"{name}.txt" for name in ("trim_waveform", "vbor_waveform", "trim_pins")}
    for path in files.values():
        path.unlink(missing_ok=True)
    (folder / "trim.sp").write_text(deck(Path(header).resolve(), Path(netlist).resolve(), steps, vbor_steps))

    session = Ngspice(folder, folder / "trim_ngspice.log")
    try:
        session.send("set num_threads=1", "set noaskquit", "set numdgt=12", "source trim.sp")

        # VREF half
        paused = session.advance(vref_end(), first=True)
        if not vref_end() <= paused <= apply_time():
            raise MeasurementError(f"the run paused at {paused:.6g} s, not between the last VREF reading at "
                                   f"{vref_end():.6g} s and the code change at {apply_time():.6g} s")
        session.send(f"wrdata {files['trim_waveform'].name} v(pad) v(vref)")
        code, found = evaluate(read_waveform(files["trim_waveform"], "vref"), steps, nominal, "VREF")
        if note:
            note(f"VREF code {code} chosen at {paused * 1e3:.4f} ms, applied for the VBOR half")

        # VBOR half
        session.send(*apply_commands(code), "resume",
                     f"wrdata {files['vbor_waveform'].name} v(pad) v(vbor)",
                     f"wrdata {files['trim_pins'].name} v(vdd) v(trim3) v(trim2) v(trim1) v(trim0)")
        session.close()
    except BaseException:
        session.kill()
        raise

    time, (supply, *pins) = read_columns(files["trim_pins"], ("vdd", "trim3", "trim2", "trim1", "trim0"))
    for step in vbor_steps:
        if step.stop <= time[-1] and applied_code(time, supply, pins, step.stop) != code:
            raise MeasurementError(f"the pins do not hold the chosen VREF code {code} at {step.stop:.6g} s")
    try:
        vbor_code, vbor_found = evaluate(read_waveform(files["vbor_waveform"], "vbor"), vbor_steps, vbor_nominal, "VBOR")
    except MeasurementError as problem:
        raise MeasurementError(f"VBOR half, after VREF code {code}: {problem}") from None
    return Result(code, found, nominal, vbor_code, vbor_found, vbor_nominal)
