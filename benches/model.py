"""Period model against the whole timer: block parameters simulated at the corner, one held-period run."""

import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tick import bench, measure, model

TEMPERATURES = (0.0, 27.0, 70.0)
LINE_SUPPLIES = (1.08, 1.32)
TRIM_CODES = (0, 31)
WORKERS = 3

# the bias is read 10 to 12 ms after enable and compared with 8 to 10 ms
BIAS_STOP = 12e-3
UNSETTLED_PCT = 0.05

# the hold opens when sample and enable fall together, as at the end of the reset tracking
OPENING = 5e-3
BEFORE_OPENING = 20e-6
AFTER_OPENING = 1e-3

# eight ring periods from the 25th rising edge of load0, by when the clamp chain has settled at every corner
RING_LEVEL = 0.3
FIRST_RISE = 24
LAST_RISE = 32
RING_SETTLED_PCT = 0.05
RING_STOP = 400e-3

# the bias nodes of the ring, read from its settled transient and given to the noise run as a
# nodeset, because the chain has more than one operating point for the solver
RING_NODES = ("bn", "bn_copy", "bn_diode", "pm", "pm_mid", "feed_mid", "g1", "g2", "g3", "g4", "u1", "u2", "u3",
              "vhi", "vref", "delay")
CLAMP_MATCH = 0.01

GM_STEP = 1e-3
RING_LOW = 0.02
# a node that gates the next sink is forced 10 mV under the clamp level; right at the level, the
# operating point at fast fell onto the state with the ring at zero current (bn at 9 mV)
RING_HIGH_MARGIN = 0.01
NOISE_START = 1.0
NOISE_STOP = 1e6
RESISTOR_CURRENT = 10e-9


def head(corner, title, temp, vdd):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".include {corner.netlist}",
        f".include {bench.stdcell_spice()}",
        "",
    ])


CORE = """
vsupply supply 0 dc {vdd:g} ac 1
rsupply supply vdd 10k
vm_bias vdd vdd_bias 0
xcore vdd_bias vdd 0 enable sample vbias iring tick_core
"""

CORE_SUPPLY = CORE + """
* ring input mirror, two units as in tick_ring, on its own meter
vm_ring vdd vdd_ring 0
xring_a iring iring vdd_ring vdd_ring sg13_hv_pmos w=10u l=20u
xring_b iring iring vdd_ring vdd_ring sg13_hv_pmos w=10u l=20u
"""

CONTROLS = """
renable enable_source enable_in 1k
rsample sample_source sample_in 1k
xbuf_enable enable enable_in vdd 0 sg13g2_buf_1
xbuf_sample sample sample_in vdd 0 sg13g2_buf_1
"""

TRANSIENT_END = """
.control
set num_threads=1
.endc
.end
"""

# The extracted core has no usable operating point with the bias on at slow, so the bias is started
# in time from the off state. rshunt keeps the resistor segments defined while the foot is open.
BIAS = CORE_SUPPLY + """
* enable and sample rise together from the off state
venable enable_source 0 pulse(0 {vdd:g} 100u 1n 1n 1 2)
vsample sample_source 0 pulse(0 {vdd:g} 100u 1n 1n 1 2)
""" + CONTROLS + """
.ic v(xcore.hold)=0
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-16 rshunt=1e18
.save i(vm_bias) v(vbias)
.tran 1u {stop:g} 0 10u
""" + TRANSIENT_END

PEDESTAL = CORE_SUPPLY + """
* tracking from 0.1 ms, then sample and enable fall together
venable enable_source 0 pwl(0 0 100u 0 100.001u {vdd:g} {opening:g} {vdd:g} {falling:g} 0)
vsample sample_source 0 pwl(0 0 100u 0 100.001u {vdd:g} {opening:g} {vdd:g} {falling:g} 0)
""" + CONTROLS + """
.ic v(xcore.hold)=0
.options method=gear reltol=1e-4 abstol=1e-16 gmin=1e-16 rshunt=1e18
.save v(xcore.hold)
.tran 1u {stop:g} 0 5u
""" + TRANSIENT_END

RING = """
* supplies through 10 kohm, ramped from zero in 10 us
vring sring 0 pwl(0 0 10u {vdd:g})
rring sring vdd 10k
vlog slog 0 pwl(0 0 10u {vdd:g})
rlog slog vlogic 10k

* injected ring current, a testbench stimulus in place of the hold readout
iin iring 0 {current:.6g}

* trim code {code}
{trim_sources}
xb0 t0 a0 vlogic 0 sg13g2_buf_1
xb1 t1 a1 vlogic 0 sg13g2_buf_1
xb2 t2 a2 vlogic 0 sg13g2_buf_1
xb3 t3 a3 vlogic 0 sg13g2_buf_1
xb4 t4 a4 vlogic 0 sg13g2_buf_1

xring vdd 0 iring ring load0 load1 load2 irestore tick_ring
xtrim0 load0 0 t0 t1 t2 t3 t4 tick_trim
xtrim1 load1 0 t0 t1 t2 t3 t4 tick_trim
xtrim2 load2 0 t0 t1 t2 t3 t4 tick_trim

* restorer stand-in: its input and its bias diode
xcin ring 0 cap_cmim w=1.8u l=1.8u
vres sres 0 pwl(0 0 10u {vdd:g})
xdres irestore irestore sres sres sg13_hv_pmos w=1u l=10u

* the three nodes start equal, so a pulse breaks the symmetry
inudge 0 load1 pulse(0 1n 0.5m 1u 1u 20u 1)

.options method=gear reltol=1e-4
.save v(load0) {ring_nodes}
.tran 20u {stop:g} uic
""" + TRANSIENT_END

# hold forced by a source on the core's node, bias off, mid pulled to vdd by the core itself
FORCED = """
venable enable_source 0 0
vsample sample_source 0 0
""" + CONTROLS + """
vforce xcore.hold 0 {held:.6g}
.options method=gear reltol=1e-4 abstol=1e-16 gmin=1e-16 rshunt=1e18
"""

HELD = CORE_SUPPLY + FORCED

RESISTORS = """
iin_ppd 0 end_ppd dc {current:g} ac 1
xppd end_ppd 0 0 rppd w=0.5u l=100u b=74
iin_high 0 end_high dc {current:g} ac 1
xhigh end_high 0 0 rhigh w=0.5u l=44u b=2
.options gmin=1e-16 abstol=1e-16
"""

# bias on and the hold tracking; the nodeset keeps the operating point off the zero-current state
SAMPLED = CORE_SUPPLY + """
venable enable_source 0 {vdd:g}
vsample sample_source 0 {vdd:g}
""" + CONTROLS + """
.nodeset v(vbias)={held:.6g} v(xcore.hold)={held:.6g}
.options method=gear reltol=1e-4 abstol=1e-16 gmin=1e-16 rshunt=1e18
"""

# ring nodes forced: one node on its rising ramp with its sink off, then the next on its falling
# ramp with its sink on; the current of each is read through a 1 V/nA transresistance
RING_NOISE = CORE + FORCED + """
xring vdd 0 iring ring load0 load1 load2 irestore tick_ring
xdres irestore irestore vdd vdd sg13_hv_pmos w=1u l=10u
vload0 load0 0 {middle:g}
vload1 load1 0 {high:.6g}
vload2 load2 0 {low:g}
hsense0 sense0 0 vload0 1e9
hsense1 sense1 0 vload1 1e9
{nodeset}
"""


def code_sources(code):
    bits = bench.code_bits(code)
    return "\n".join(f"vc{bit} a{bit} {'vlogic' if level else '0'} 0" for bit, level in enumerate(bits))


def tag(temp):
    return f"t{temp:g}".replace(".", "p").replace("-", "m")


# runs

def run_control(corner, name, text, names):
    """A deck whose .control section echoes `name = value` lines; any ngspice error fails the bench."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=corner.folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if not log.is_file():
        raise bench.BenchError(f"ngspice wrote no log for {deck.name} (exit {result.returncode})")
    log_text = log.read_text(errors="replace")
    bad, _ = bench.log_failures(log_text)
    if result.returncode != 0 or bad:
        raise bench.BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}): {' | '.join(bad[:3])}")
    try:
        return model.read_figures(log_text, names)
    except model.ModelError as error:
        raise bench.BenchError(f"{deck.name}: {error}") from error


def bias_run(corner, temp, vdd):
    name = f"model_bias_{tag(temp)}_{vdd:g}v".replace(".", "p")
    text = head(corner, f"model: bias start-up at {temp:g} C and {vdd:g} V", temp, vdd)
    text += BIAS.format(vdd=vdd, stop=BIAS_STOP)
    data = bench.run_deck(corner, name, text, ["i(vm_bias)", "v(vbias)"])
    time, supply = data["time"], data["i(vm_bias)"]
    settled = measure.window_average(time, supply, BIAS_STOP - 2e-3, BIAS_STOP)
    early = measure.window_average(time, supply, BIAS_STOP - 4e-3, BIAS_STOP - 2e-3)
    if not settled > 0:
        raise bench.BenchError(f"{name}: supply current {settled:g} A")
    if abs(settled / early - 1) * 100 > UNSETTLED_PCT:
        raise bench.BenchError(f"{name}: bias moved {100 * (settled / early - 1):.3g} % over its last 4 ms")
    # the supply carries both branches of the beta multiplier
    return settled / 2


def pedestal_run(corner, temp, vdd):
    name = f"model_pedestal_{tag(temp)}_{vdd:g}v".replace(".", "p")
    text = head(corner, f"model: hold pedestal at {temp:g} C and {vdd:g} V", temp, vdd)
    text += PEDESTAL.format(vdd=vdd, opening=OPENING, falling=OPENING + 1e-9,
                            stop=OPENING + AFTER_OPENING + 0.1e-3)
    data = bench.run_deck(corner, name, text, ["v(xcore.hold)"])
    time, hold = data["time"], data["v(xcore.hold)"]
    after = OPENING + AFTER_OPENING
    step = measure.change_between(time, hold, OPENING - BEFORE_OPENING, after)
    return step, float(np.interp(after, time, hold))


def ring_run(corner, label, temp, vdd, code, current):
    name = f"model_ring_{label}"
    text = head(corner, f"model: ring at {current:.4g} A, {temp:g} C, {vdd:g} V, code {code}", temp, vdd)
    nodes = [f"v(xring.{node})" for node in RING_NODES]
    text += RING.format(vdd=vdd, current=current, code=code, trim_sources=code_sources(code), stop=RING_STOP,
                        ring_nodes=" ".join(nodes))

    def rises(record):
        return measure.crossings(record["time"], record["v(load0)"], RING_LEVEL, "rise")

    data = bench.run_deck(corner, name, text, ["v(load0)"] + nodes,
                          until=lambda record: rises(record).size > LAST_RISE)
    edges = rises(data)
    if edges.size <= LAST_RISE:
        raise bench.BenchError(f"{name}: {edges.size} ring periods by {data['time'][-1]:g} s")
    window = edges[FIRST_RISE:LAST_RISE + 1]
    middle = len(window) // 2
    first = (window[middle] - window[0]) / middle
    last = (window[-1] - window[middle]) / (len(window) - 1 - middle)
    if abs(last / first - 1) * 100 > RING_SETTLED_PCT:
        raise bench.BenchError(f"{name}: ring period still moving, {first:g} then {last:g} s")
    period = (window[-1] - window[0]) / (len(window) - 1)
    levels = {node: measure.window_average(data["time"], data[f"v(xring.{node})"], window[0], window[-1])
              for node in RING_NODES}
    return period, levels


def held_run(corner, held_levels):
    """Hold leakage and readout gm/I at each temperature, the hold forced to its held level."""
    lines = [head(corner, "model: hold leakage and readout gm/I", corner.temp, corner.vdd),
             HELD.format(vdd=corner.vdd, held=held_levels[TEMPERATURES[0]]), ".control", "set num_threads=1"]
    names = []
    for temp in TEMPERATURES:
        held = held_levels[temp]
        label = tag(temp)
        lines += [
            f"option temp={temp:g}",
            f"alter vforce dc = {held:.6g}",
            "op",
            "let leak = -i(vforce)",
            f'echo "leakage_{label} = $&leak"',
        ]
        for side, step in (("up", GM_STEP), ("down", -GM_STEP)):
            lines += [
                f"alter vforce dc = {held + step:.6g}",
                "op",
                "let readout = i(vm_ring)",
                f'echo "readout_{side}_{label} = $&readout"',
            ]
        names += [f"leakage_{label}", f"readout_up_{label}", f"readout_down_{label}"]
    lines += [".endc", ".end", ""]
    figures = run_control(corner, "model_held", "\n".join(lines), names)
    leakage = {temp: figures[f"leakage_{tag(temp)}"] for temp in TEMPERATURES}
    gm = {}
    for temp in TEMPERATURES:
        up, down = figures[f"readout_up_{tag(temp)}"], figures[f"readout_down_{tag(temp)}"]
        if not (up > down > 0):
            raise bench.BenchError(f"model_held: readout {down:g} A and {up:g} A around the held level at {temp:g} C")
        gm[temp] = math.log(up / down) / (2 * GM_STEP)
    return leakage, gm


def resistor_run(corner):
    """Resistance of rppd and rhigh at the sizes of the schematic, and their noise density."""
    lines = [head(corner, "model: bias resistors", corner.temp, corner.vdd),
             RESISTORS.format(current=RESISTOR_CURRENT), ".control", "set num_threads=1"]
    names = []
    for temp in TEMPERATURES:
        label = tag(temp)
        lines += [
            f"option temp={temp:g}",
            "op",
            f"let ppd = v(end_ppd)/{RESISTOR_CURRENT:g}",
            f"let high = v(end_high)/{RESISTOR_CURRENT:g}",
            f'echo "r_ppd_{label} = $&ppd"',
            f'echo "r_high_{label} = $&high"',
        ]
        names += [f"r_ppd_{label}", f"r_high_{label}"]

    # noise density at 1 kHz, above the flicker corner of either
    lines += [f"option temp={corner.temp:g}"]
    for resistor in ("ppd", "high"):
        lines += [
            f"noise v(end_{resistor}) iin_{resistor} dec 2 1e3 1e4",
            "setplot previous",
            "let density = onoise_spectrum[0]",
            f'echo "noise_{resistor} = $&density"',
        ]
        names.append(f"noise_{resistor}")
    lines += [".endc", ".end", ""]
    figures = run_control(corner, "model_resistors", "\n".join(lines), names)
    ppd = {temp: figures[f"r_ppd_{tag(temp)}"] for temp in TEMPERATURES}
    high = {temp: figures[f"r_high_{tag(temp)}"] for temp in TEMPERATURES}
    return ppd, high, figures["noise_ppd"], figures["noise_high"]


def sampled_run(corner, held):
    """Noise on the hold while it tracks the bias, integrated from 1 Hz to 10 MHz."""
    lines = [head(corner, "model: noise sampled onto the hold", corner.temp, corner.vdd),
             SAMPLED.format(vdd=corner.vdd, held=held), ".control", "set num_threads=1",
             "op",
             f"noise v(xcore.hold) vsupply dec 20 {NOISE_START:g} 1e7",
             "let sampled = onoise_total",
             'echo "sampled = $&sampled"',
             ".endc", ".end", ""]
    return run_control(corner, "model_sampled", "\n".join(lines), ["sampled"])["sampled"]


def ring_noise_run(corner, held, levels):
    """Current noise of a ring node on each ramp, and the clamp level's voltage noise."""
    clamp = levels["vhi"]
    high = clamp - RING_HIGH_MARGIN
    nodeset = ".nodeset " + " ".join(f"v(xring.{node})={level:.6g}" for node, level in levels.items())
    lines = [head(corner, "model: ring current noise in the hold", corner.temp, corner.vdd),
             RING_NOISE.format(vdd=corner.vdd, held=held, middle=RING_LEVEL, high=high, low=RING_LOW,
                               nodeset=nodeset),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op",
             "let rising = i(vload0)",
             "let clamp = v(xring.vhi)",
             'echo "rising = $&rising"',
             'echo "clamp_rising = $&clamp"',
             f"noise v(sense0) vsupply dec 20 {NOISE_START:g} {NOISE_STOP:g}",
             "setplot previous", "wrdata model_noise_rising.txt onoise_spectrum",
             f"alter vload0 dc = {high:.6g}",
             f"alter vload1 dc = {RING_LEVEL:g}",
             "op",
             "let falling = -i(vload1)",
             "let clamp = v(xring.vhi)",
             'echo "falling = $&falling"',
             'echo "clamp = $&clamp"',
             f"noise v(sense1) vsupply dec 20 {NOISE_START:g} {NOISE_STOP:g}",
             "setplot previous", "wrdata model_noise_falling.txt onoise_spectrum",
             f"noise v(xring.vhi) vsupply dec 20 {NOISE_START:g} {NOISE_STOP:g}",
             "setplot previous", "wrdata model_noise_clamp.txt onoise_spectrum",
             ".endc", ".end", ""]
    figures = run_control(corner, "model_noise", "\n".join(lines), ["rising", "falling", "clamp", "clamp_rising"])
    for name in ("clamp", "clamp_rising"):
        if abs(figures[name] - clamp) > CLAMP_MATCH:
            raise bench.BenchError(f"model_noise: clamp at {figures[name]:g} V in the operating point, "
                                   f"{clamp:g} V in the running ring")
    spectra = {}
    for part in ("rising", "falling", "clamp"):
        try:
            spectra[part] = model.read_spectrum(corner.folder / f"model_noise_{part}.txt")
        except model.ModelError as error:
            raise bench.BenchError(str(error)) from error
    return figures, spectra


def timer_run(corner, code, longest):
    """The held period of the whole timer, as bench.hold_period takes it, and the time from the
    opening of the hold to the middle of that period."""
    data = bench.held_record(corner, "model_timer", code, corner.temp, corner.vdd, longest)
    period = bench.held_period_in_run(data, corner.vdd, "model_timer")
    _, start = bench.settled(data, corner.vdd)
    openings = measure.crossings(data["time"], data["v(xtimer.sample)"], corner.vdd / 2, "fall")
    openings = openings[(openings > bench.RELEASE) & (openings < start)]
    if not openings.size:
        raise bench.BenchError("model_timer: sample never fell before the held period")
    return period, start + period / 2 - openings[0]


# estimates

def jitter(figures, spectra, period):
    """Relative noise of the ring current on its rising and falling ramps, each for half the period,
    and of the clamp level, which sets the swing all through."""
    parts = {}
    for part, weight in (("rising", 0.5), ("falling", 0.5), ("clamp", 1.0)):
        level = figures[part]
        if not level > 0:
            raise bench.BenchError(f"model_noise: {part} level {level:g} is not positive")
        frequency, density = spectra[part]
        # ring currents are read through 1e9 V/A
        scale = level if part == "clamp" else 1e9 * level
        parts[part] = (frequency, density / scale, weight)
    try:
        return model.period_jitter(parts, period)
    except model.ModelError as error:
        raise bench.BenchError(f"jitter: {error}") from error


def main():
    corner = bench.corner_from_env()
    if corner.temp not in TEMPERATURES:
        raise bench.BenchError(f"the block runs cover {TEMPERATURES} C, not the corner's {corner.temp:g} C")
    bench.link_sequencer(corner.folder)

    # bias, resistors and pedestal
    with ThreadPoolExecutor(WORKERS) as pool:
        # at slow and fast the corner's supply is one of the line supplies, and that run is made once
        points = {(temp, corner.vdd) for temp in TEMPERATURES} | {(model.TRIM_TEMP, vdd) for vdd in LINE_SUPPLIES}
        bias_runs = {point: pool.submit(bias_run, corner, *point) for point in sorted(points)}
        pedestal_runs = {point: pool.submit(pedestal_run, corner, *point) for point in sorted(points)}
        bias_jobs = {temp: bias_runs[temp, corner.vdd] for temp in TEMPERATURES}
        line_jobs = {vdd: bias_runs[model.TRIM_TEMP, vdd] for vdd in LINE_SUPPLIES}
        pedestal_jobs = {temp: pedestal_runs[temp, corner.vdd] for temp in TEMPERATURES}
        pedestal_line_jobs = {vdd: pedestal_runs[model.TRIM_TEMP, vdd] for vdd in LINE_SUPPLIES}
        resistor_job = pool.submit(resistor_run, corner)
        bias = {temp: job.result() for temp, job in bias_jobs.items()}
        line_bias = {vdd: job.result() for vdd, job in line_jobs.items()}
        pedestals = {temp: job.result() for temp, job in pedestal_jobs.items()}
        line_pedestals = {vdd: job.result()[0] for vdd, job in pedestal_line_jobs.items()}
        ppd, high, noise_ppd, noise_high = resistor_job.result()

    try:
        r_ppd = model.fit_quadratic("R_ppd", ppd)
        r_high = model.fit_quadratic("R_high", high)
        n, bias_residual = model.fit_slope_factor(
            bias, lambda temp: model.quadratic(r_ppd, temp) + model.quadratic(r_high, temp))
    except model.ModelError as error:
        raise bench.BenchError(f"bias fit: {error}") from error
    held_levels = {temp: pedestals[temp][1] for temp in TEMPERATURES}

    # ring charge, trim, line, leakage and gm/I, sampled noise
    copies = {temp: bias[temp] * model.READOUT_RATIO for temp in TEMPERATURES}
    with ThreadPoolExecutor(WORKERS) as pool:
        ring_jobs = {temp: pool.submit(ring_run, corner, tag(temp), temp, corner.vdd, model.MEASURE_CODE,
                                       copies[temp]) for temp in TEMPERATURES}
        code_jobs = {code: pool.submit(ring_run, corner, f"code{code}", model.TRIM_TEMP, corner.vdd, code,
                                       copies[model.TRIM_TEMP]) for code in TRIM_CODES}
        # at slow and fast the ring run at 27 C and the corner's supply serves as a line point too
        line_jobs = {vdd: ring_jobs[model.TRIM_TEMP] if vdd == corner.vdd else
                     pool.submit(ring_run, corner, f"{vdd:g}v".replace(".", "p"), model.TRIM_TEMP, vdd,
                                 model.MEASURE_CODE, copies[model.TRIM_TEMP]) for vdd in LINE_SUPPLIES}
        held_job = pool.submit(held_run, corner, held_levels)
        sampled_job = pool.submit(sampled_run, corner, held_levels[corner.temp])
        rings = {temp: job.result() for temp, job in ring_jobs.items()}
        codes = {code: job.result()[0] for code, job in code_jobs.items()}
        line_ring = {vdd: job.result()[0] for vdd, job in line_jobs.items()}
        leakage, gm = held_job.result()
        sampled = sampled_job.result()

    codes[model.MEASURE_CODE] = rings[model.TRIM_TEMP][0]
    try:
        parameters = {
            "vdd": corner.vdd,
            "n": n,
            "r_ppd": r_ppd,
            "r_high": r_high,
            "charge": model.fit_quadratic("Q", {temp: rings[temp][0] * copies[temp] for temp in TEMPERATURES}),
            "pedestal": model.fit_quadratic("pedestal", {temp: pedestals[temp][0] for temp in TEMPERATURES}),
            "leakage": model.fit_quadratic("leakage", leakage),
        }
        parameters["c0_over_cu"], trim_residual = model.fit_trim_ratio(codes)
        parameters["readout_slope"], readout_spread = model.fit_readout_slope(gm)
        parameters["line_per_volt"] = model.fit_line(line_ring, line_bias)
        parameters["pedestal_per_volt"] = model.fit_slope("pedestal over supply", line_pedestals)
        parameters = model.check_parameters(parameters)
        code, exact = model.production_code(parameters)
    except model.ModelError as error:
        raise bench.BenchError(f"model fit: {error}") from error
    model.write_parameters(parameters, corner.folder / "model_parameters.json")

    # whole timer, and the ring's noise beside it
    predicted_start = model.tick_period(parameters, code, corner.temp, corner.vdd)
    longest = max(predicted_start * bench.ROOM, bench.CENTRE_PERIOD_MAX)
    with ThreadPoolExecutor(2) as pool:
        timer_job = pool.submit(timer_run, corner, code, longest)
        noise_job = pool.submit(ring_noise_run, corner, held_levels[corner.temp], rings[corner.temp][1])
        measured, hold_time = timer_job.result()
        noise_figures, spectra = noise_job.result()
    predicted = model.tick_period(parameters, code, corner.temp, corner.vdd, hold_time)
    error = measure.error_pct(predicted, measured)
    jitter_pct, jitter_parts = jitter(noise_figures, spectra, predicted)

    # fitted parameters
    bench.emit("n_27c", n[0])
    bench.emit("n_ppm_per_k", 1e6 * n[1] / n[0])
    bench.emit("bias_fit_pct", bias_residual)
    for name, coefficients in (("r_ppd", r_ppd), ("r_high", r_high)):
        bench.emit(f"{name}_mohm", coefficients[0] * 1e-6)
        bench.emit(f"{name}_tc1_ppm", 1e6 * coefficients[1] / coefficients[0])
        bench.emit(f"{name}_tc2_ppm", 1e6 * coefficients[2] / coefficients[0])
    for temp in TEMPERATURES:
        bench.emit(f"bias_{temp:g}c_na", bias[temp] * 1e9)
    charge = parameters["charge"]
    bench.emit("charge_27c_pc", charge[0] * 1e12)
    bench.emit("charge_tc1_ppm", 1e6 * charge[1] / charge[0])
    bench.emit("charge_tc2_ppm", 1e6 * charge[2] / charge[0])
    for temp in TEMPERATURES:
        bench.emit(f"vhi_{temp:g}c_mv", rings[temp][1]["vhi"] * 1e3)
    bench.emit("c0_over_cu", parameters["c0_over_cu"])
    bench.emit("trim_fit_pct", trim_residual)
    bench.emit("line_pct_per_v", 100 * parameters["line_per_volt"])
    span = LINE_SUPPLIES[-1] - LINE_SUPPLIES[0]
    bench.emit("line_ring_pct_per_v", 100 * math.log(line_ring[LINE_SUPPLIES[-1]] / line_ring[LINE_SUPPLIES[0]]) / span)
    bench.emit("line_bias_pct_per_v", 100 * math.log(line_bias[LINE_SUPPLIES[-1]] / line_bias[LINE_SUPPLIES[0]]) / span)
    bench.emit("pedestal_mv_per_v", 1e3 * parameters["pedestal_per_volt"])
    bench.emit("readout_slope", parameters["readout_slope"])
    bench.emit("readout_slope_spread_pct", readout_spread)
    for temp in TEMPERATURES:
        bench.emit(f"pedestal_{temp:g}c_mv", pedestals[temp][0] * 1e3)
    for temp in TEMPERATURES:
        bench.emit(f"leakage_{temp:g}c_fa", leakage[temp] * 1e15)

    # comparison
    bench.emit("code", code)
    bench.emit("code_exact", exact)
    bench.emit("hold_time_ms", hold_time * 1e3)
    bench.emit("period_model_ms", predicted * 1e3)
    bench.emit("period_timer_ms", measured * 1e3)
    bench.emit("error_signed_pct", error)
    bench.emit("error_pct", abs(error))

    # noise, all estimates from .noise
    gain = model.gm_over_i(parameters, corner.temp)
    kelvin = corner.temp + model.KELVIN
    for name, density, coefficients in (("rppd", noise_ppd, r_ppd), ("rhigh", noise_high, r_high)):
        thermal = math.sqrt(4 * model.BOLTZMANN * kelvin * model.quadratic(coefficients, corner.temp))
        bench.emit(f"{name}_noise_ratio", density / thermal)
    bench.emit("hold_ktc_pct", 100 * gain * math.sqrt(model.BOLTZMANN * kelvin / model.HOLD_CAPACITANCE))
    bench.emit("hold_sampled_pct", 100 * gain * sampled)
    for part, value in jitter_parts.items():
        bench.emit(f"jitter_{part}_pct", value)
    bench.emit("jitter_pct", jitter_pct)


if __name__ == "__main__":
    main()
