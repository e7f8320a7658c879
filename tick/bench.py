"""Whole-timer transient runs for the command benches.

Each run is one ngspice deck written into the bench's own folder, built from signoff's header (models,
corner, seed) and netlist (the leaf blocks), the top level spice/tick_timer.spice and the co-simulated
sequencer. The supply is fed through 10 kohm and split by 0 V meters onto the timer's block supply pins.
"""

import os
import subprocess
import time
import warnings
from dataclasses import dataclass
from pathlib import Path

from tick import measure, trim

ROOT = Path(__file__).resolve().parent.parent
TARGET_PERIOD = 10e-3
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
SUPPLIES = ("bias", "hold", "ring", "restore", "logic")
RELEASE = 2e-3
# The ring starts 4 to 13 ms after power-up, and its period passes through a maximum while the clamp
# chain comes out of the start-up boost. A held period is the first whole tick period that starts at
# least FIRST_MEASURED after reset and whose four ring periods agree within SETTLED_PCT. With code 13
# that period starts 32 ms after power-up at typical and 35 ms at slow. A drift of 0.02 % across three
# ring periods is a tighter test than 0.05 % between two whole tick periods.
FIRST_MEASURED = 20e-3
SETTLED_PCT = 0.02
# a held run that has not settled this long after reset fails
SETTLE_MAX = 60e-3
# ngspice streams its points to the rawfile, and the bench looks at it this often to stop the run once
# it holds what is measured; the figures come from events in the record, never from where it ends
POLL_SECONDS = 3.0
# the longest tick period expected at the centre trim code: slow corner 10.8 ms with 20 % for mismatch
CENTRE_PERIOD_MAX = 13e-3
# room on the trimmed period for the corner's temperature and supply
ROOM = 1.05


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    folder: Path
    header: Path
    netlist: Path


def corner_from_env():
    """The corner that signoff runs this command at."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    corner = Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ["SIGNOFF_PROCESS"],
        temp=float(os.environ["SIGNOFF_TEMP"]),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return corner


def pdk_path(relative):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is unset")
    path = Path(pdk) / relative
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def stdcell_spice():
    return pdk_path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def code_bits(code):
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise BenchError(f"trim code {code!r} is not 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


# the default gmin of 1e-12 S would add picoamps to nodes that carry femtoamps, and with the default
# abstol and chgtol the restorer's regeneration ends in "timestep too small". ngspice cuts trtol from 7
# to 1 when a circuit holds XSPICE devices (here the sequencer and its bridges), and xtrtol sets it
# again. A run that stops is repeated with the next entry, the last being the careful settings.
# Held period at typical, code 13, 52.6 ms, dac edges 1 ns unless named (Newton iterations, CPU s,
# period against careful):
#   trtol 1, chgtol 1e-18 (careful)   188774  469  9.89791 ms
#   xtrtol=2, chgtol 1e-17            not counted    -0.0005 %
#   xtrtol=4, chgtol 1e-17            115768  338    -0.0004 %
#   xtrtol=2 with KLU                 141928  397    +0.15 %
#   xtrtol=2, dac edges 20 ns         139368  360    +0.092 %
#   xtrtol=4, dac edges 30 ps         115120  376    -0.010 %
#   xtrtol=2, reltol 1e-3             timestep too small at the restorer's first trip (5.04 ms)
#   xtrtol=4, chgtol 1e-16            timestep too small at the same trip
# The timer bench at typical took 4045 s of CPU at xtrtol=2 with 1 ns dac edges and 3103 s at
# xtrtol=4 with 37/30 ps edges, its period moving by -0.005 %. A tmax of 50 us moved the period by
# 0.18 %, so tmax stays 10 us.
SOLVER_STEPS = ("chgtol=1e-17 xtrtol=4", "chgtol=1e-17 xtrtol=2", "chgtol=1e-18")


def solver_options(abstol=1e-15, step=0):
    if not 0 <= step < len(SOLVER_STEPS):
        raise BenchError(f"no solver step {step}")
    return f"method=gear reltol=1e-4 abstol={abstol:g} gmin=1e-16 {SOLVER_STEPS[step]}"


# the three ring nodes start equal and the ring would sit at its balance point; one node's capacitor
# starts charged, behind the cap_cmim series resistor
RING_KICK = ".ic v(xtimer.xring.xc1.1)=0.3"


def timer_deck(corner, name, code, temp, vdd, stop, options, extra_saves=(), extra_lines=(),
               release=RELEASE, kick=RING_KICK):
    """Deck text for the whole timer from power-up and reset to stop seconds, and its saved vectors."""
    bits = code_bits(code)
    lines = [
        f"* whole timer, {corner.name} process {corner.process}, {temp:g} C, {vdd:g} V, trim code {code}",
        f".include {corner.header}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".include {corner.netlist}",
        f".include {stdcell_spice()}",
        f".include {ROOT}/spice/tick_logic.spice",
        f".include {ROOT}/spice/tick_timer.spice",
        f".model tick_sequencer_vvp d_cosim(simulation=\"ivlng\" sim_args=[\"{SEQUENCER}\"])",
        "",
        "* supply through 10 kohm, one meter a block",
        f"vsupply supply 0 pwl(0 0 10u {vdd:g})",
        "rsupply supply vdd 10k",
    ]
    lines += [f"vm_{block} vdd vdd_{block} 0" for block in SUPPLIES]
    lines += [
        "",
        "* reset from a driver with 10 kohm and a 1 us edge",
        f"vreset reset_source 0 pwl(0 0 {release:g} 0 {release + 1e-6:g} {vdd:g})",
        "rreset reset_source rst_n 10k",
        "",
        "* static trim pins",
    ]
    lines += [f"rtrim{bit} trim{bit} {'vdd' if level else '0'} 10k" for bit, level in enumerate(bits)]
    lines += [
        "",
        "xtimer vdd_bias vdd_hold vdd_ring vdd_restore vdd_logic 0 rst_n",
        "+ trim0 trim1 trim2 trim3 trim4 tick tick_timer",
        "",
        "* the SoC's input on tick, fed apart so that it is not counted",
        f"vload vload 0 {vdd:g}",
        "xload tick_buffered tick vload 0 sg13g2_buf_1",
        "",
        *extra_lines,
        kick,
        f".options {options}",
        "",
    ]
    vectors = ["v(tick)", "v(xtimer.sample)", "v(xtimer.clock)"] + [f"i(vm_{block})" for block in SUPPLIES]
    vectors += list(extra_saves)
    # the analysis stays out of .control, so that batch mode streams every point to the rawfile
    lines += [
        ".save " + " ".join(vectors),
        f".tran 10u {stop:g} uic",
        "",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


# ngspice lowercases the d_cosim arguments, so the compiled sequencer is linked into the run folder
# under a lowercase name and given by a relative path
SEQUENCER = "tick_sequencer.vvp"


def link_sequencer(folder):
    built = ROOT / "build/rtl/tick_sequencer.vvp"
    if not built.is_file():
        raise BenchError(f"{built} is missing: run make build")
    link = folder / SEQUENCER
    if not link.exists():
        link.symlink_to(built)


class SolverStop(BenchError):
    pass


# the Icarus shim cannot step back, so a time point that the analog solver rejects after the
# sequencer has moved on stops the run with "time reversal"; it is retried like "timestep too small"
SOLVER_STOPS = ("timestep too small", "time reversal")


def log_failures(log_text):
    """The lines of an ngspice log that void a run, and whether one of them is a solver stop that a
    run with tighter settings may pass."""
    bad = []
    for line in log_text.splitlines():
        lowered = line.lower()
        if (("error" in lowered and "errors" not in lowered) or "unable to open" in lowered
                or "mismatched xspice/co-simulator" in lowered
                or any(stop in lowered for stop in SOLVER_STOPS)):
            bad.append(line.strip())
    return bad, any(stop in line.lower() for line in bad for stop in SOLVER_STOPS)


def run_deck(corner, name, text, vectors, until=None):
    """Runs one deck with ngspice in the bench's folder and returns its saved vectors; any error fails
    the bench. With until, a test on the record so far, the run is stopped once the test holds."""
    link_sequencer(corner.folder)
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    raw = corner.folder / f"{name}.raw"
    deck.write_text(text)
    raw.unlink(missing_ok=True)
    process = subprocess.Popen(["ngspice", "-b", "-r", str(raw), "-o", str(log), str(deck)], cwd=corner.folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    stopped = False
    try:
        while until is not None and process.poll() is None:
            time.sleep(POLL_SECONDS)
            try:
                record = measure.read_raw(raw, vectors, partial=True)
            except measure.MeasureError:
                continue
            try:
                done = until(record)
            except measure.MeasureError as error:
                raise BenchError(f"{deck.name}: {error}") from error
            if done:
                process.terminate()
                stopped = True
                break
        process.wait()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    if not log.is_file():
        raise BenchError(f"ngspice wrote no log for {deck.name} (exit {process.returncode})")
    bad, solver_stop = log_failures(log.read_text(errors="replace"))
    if (process.returncode != 0 and not stopped) or bad:
        kind = SolverStop if solver_stop else BenchError
        raise kind(f"ngspice failed on {deck.name} (exit {process.returncode}): {' | '.join(bad[:3])}")
    try:
        return measure.read_raw(raw, vectors, partial=stopped)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error


def run_timer(corner, name, code, temp, vdd, stop, abstol=1e-15, until=None, **deck_options):
    """One whole-timer run, stopped early once until holds; a run that ends in a solver stop is
    repeated with the next, tighter solver settings as NAME_retryN, and the bench prints
    retried_NAME = the number of repeats."""
    for step in range(len(SOLVER_STEPS)):
        label = name if step == 0 else f"{name}_retry{step}"
        text, vectors = timer_deck(corner, label, code, temp, vdd, stop,
                                   options=solver_options(abstol, step), **deck_options)
        try:
            data = run_deck(corner, label, text, vectors, until)
        except SolverStop:
            if step == len(SOLVER_STEPS) - 1:
                raise
            continue
        if step:
            emit(f"retried_{name}", step)
        return data


def tick_rises(data, vdd):
    return measure.crossings(data["time"], data["v(tick)"], vdd / 2, "rise")


def clock_rises(data, vdd):
    return measure.crossings(data["time"], data["v(xtimer.clock)"], vdd / 2, "rise")


def refreshes(data, vdd, release=RELEASE):
    """Start and end of each sequenced refresh in a record."""
    return measure.sequenced_refreshes(data["time"], data["v(xtimer.sample)"], vdd, release)


def settled(data, vdd, release=RELEASE):
    """The held period of a record and the tick rise that starts it, or None while the ring settles."""
    return measure.first_settled_period(tick_rises(data, vdd), clock_rises(data, vdd), release + FIRST_MEASURED,
                                        SETTLED_PCT)


def hold_period(corner, name, code, temp, vdd, longest):
    """The tick period from the bias held after reset, once the ring has settled.

    The run is stopped at the end of the first settled tick period, and fails if none has settled by
    SETTLE_MAX after reset with two periods of at most `longest` seconds to spare.
    """
    return held_period_in_run(held_record(corner, name, code, temp, vdd, longest), vdd, name)


def held_record(corner, name, code, temp, vdd, longest):
    """The record of a held-period run, stopped at the end of its first settled tick period."""
    stop = RELEASE + SETTLE_MAX + 2 * longest
    return run_timer(corner, name, code, temp, vdd, stop, until=lambda record: settled(record, vdd) is not None)


def held_period_in_run(data, vdd, label):
    """The period that hold_period gives, read from a record of the same deck that may run longer."""
    try:
        found = settled(data, vdd)
    except measure.MeasureError as error:
        raise BenchError(f"{label}: {error}") from error
    if found is None:
        raise BenchError(f"{label}: no tick period settled within {SETTLED_PCT} % by {data['time'][-1]:g} s")
    return found[0]


def trim_period(corner, code, longest=CENTRE_PERIOD_MAX):
    """One tick period at 27 C and 1.2 V, as the production test measures it."""
    return hold_period(corner, f"trim_code{code}", code, TRIM_TEMP, TRIM_VDD, longest)


def trimmed_longest(code, centre_period):
    """Longest tick period to allow for at the trimmed code."""
    return trim.tick_period(code, centre_period) * ROOM


def production_trim(corner):
    """Production trim at this process corner: the code, and the period measured at the centre code.

    A code clamped at the end of the range is printed as trim_clamped = 1.
    """
    centre_period = trim_period(corner, trim.MEASURE_CODE)
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always", RuntimeWarning)
        code = trim.trim_code(centre_period)
    emit("trim_clamped", int(bool(caught)))
    return code, centre_period


def run_length(code, centre_period, ring_periods, release=RELEASE):
    """Run length after reset for this many ring periods at the trimmed code."""
    return release + ring_periods * trim.tick_period(code, centre_period) / 4 * ROOM


def emit(name, value):
    print(f"{name} = {value:.6g}")
