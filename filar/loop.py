"""Closed-loop bench of the transistor PLL"""

import argparse
import math
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from filar import edges, ngspice
from filar import fit as blocks
from filar.model import LoopFit, TimeDomainLoop
from filar.plan import REF_HZ, REF_PERIOD, TRIM_NOMINAL, choose_band, code_sources, control_window, pins, supplies
from filar.ringtime import (RING_SETTLE, RingSession, bias_presets, lock_voltage, pump_operating_point,
                            slower_band)

STOP = 1.2e-6
JUDGED_CYCLES = 20
PHASE_STEP = 1e-9

# Phase step and comparison with the model
# The reference starts in phase with the divider and leads it by the phase step from its first
# edge after STEP_AT on, when the pump's and the ring's biases have settled. The model starts
# from the run's state half a period before that edge, and the step must be at least MIN_STEP.
STEP_AT = 200e-9
MIN_STEP = 200e-12

# Filter impedance for the model, 10 kHz to twice the reference
# Above that the resistor's own capacitance bends Z away from the three-element form (5 % at
# slow by 160 MHz), which the loop never sees.
FILTER_BAND = np.logspace(4, 8, 21)

# Start run without the reference
# The first divider edge came at 21.6, 29.4 and 38.4 ns at tt, slow and fast (2026-12-23), and
# none within 36 ns at fast before, so the run lasts 48 ns.
START_RUN = 48e-9

# Settling run: pump, filter and PFD on transistors, ring and divider behavioural
# The phase step's tail decays with R C1 (0.57 us at slow), so the run lasts 3.5 us and the
# model, run on past it to its own final value, must leave under TAIL_LIMIT of tail in the
# judged cycles. The stand-in's first divider edge comes at SETTLE_FIRST, once the supply
# ramp's kick on the pump has passed; an earlier divider edge with no reference edge would hold
# dn on. Under trap the run's error wandered by up to 70 ps with the largest step (50 to 200
# ps) and a step of 200 ps collapsed at fast, so the run integrates with gear, at most 100 ps a
# step, and the stand-in's divider edge takes 150 ps.
SETTLE_STOP = 3.5e-6
SETTLE_FIRST = 16e-9
SETTLE_MAX_STEP = 100e-12
SETTLE_METHOD = "gear"
SETTLE_PERIODS = 400
TAIL_LIMIT = 5e-12
FB_EDGE = 150e-12
CURVE_POINTS = 8
CURVE_EXTENSION = 0.5
STAND_IN = Path(__file__).resolve().parent.parent / "bench" / "behavioural" / "ringdiv.spice"

# Ten-cycle run on transistors, started in lock
# The reference leads by the phase step from its fifth edge on, so that four cycles show the
# count before the step and the rest the correction.
TEN_CYCLES = 10
STEPPED_EDGE = 4
POWER_CYCLES = 8

# Filter nets preset at the lock voltage
VCTRL_NODES = ("xdut.vctrl", "xdut.xlpf.c1_top")
RELEASE_SEARCH = 400e-9
RELEASE_RUN = 1.5e-6


def cpu_time():
    """Return the CPU time of every finished ngspice run so far, in seconds."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def reference_source(vdd, first, stop, step=None):
    """Return the reference's source: edges every period from first, and with step (time, lead)
    each edge from the first at or after that time lead early."""
    high = REF_PERIOD / 2 - 50e-12
    if step is None:
        return f"vref src_ref 0 pulse(0 {vdd} {first:.6e} 50p 50p {high:.6e} {REF_PERIOD:.6e})"
    at, lead = step
    points = ["0 0"]
    edge = first
    while edge < stop:
        shifted = edge - lead if edge >= at else edge
        points.append(f"{shifted:.6e} 0 {shifted + 50e-12:.6e} {vdd} {shifted + 50e-12 + high:.6e} {vdd} "
                      f"{shifted + 100e-12 + high:.6e} 0")
        edge += REF_PERIOD
    return "vref src_ref 0 pwl(" + "\n+ ".join(points) + ")"


def stepped_edge(first, step):
    """Return the time of the first reference edge that leads by the step."""
    at, lead = step
    return first + max(math.ceil((at - first) / REF_PERIOD - 1e-9), 0) * REF_PERIOD - lead


LOOP_VECTORS = "v(ref_in) v(fb_clk) v(xdut.vctrl) v(xdut.xlpf.c1_top) v(xdut.up) v(xdut.dn) i(vdd) i(vddo) v(xdut.clk1x)"


def transient(step, stop, vectors, data):
    """Return a deck's end: the transient at most step apart, written to data."""
    return f""".save {vectors}
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
.endc
.end
"""


def loop_deck(vdd, band, nsel, vctrl, ref_delay, stop, release=None, bias=None, step=None):
    presets = [f"v({node})={vctrl:.4f}" for node in VCTRL_NODES]
    if bias:
        presets += bias_presets(bias, vdd) + [f"v(xdut.xcp.vdump)={vctrl:.4f}"]
    time_step = 1 / (2 * (nsel + 9) * REF_HZ) / 50
    codes, net = code_sources(vdd, band, TRIM_NOMINAL, nsel, 0, release)
    return f"""* FILAR-TWIN closed loop
.include header.spice
.include cells.spice
.include load.spice
.options method=trap
{supplies(vdd)}
* reference through a kit buffer
{reference_source(vdd, ref_delay, stop, step)}
xbuf_ref ref_in src_ref vbench 0 sg13g2_buf_1
{codes}
xdut ref_in {pins(net, "band0 band1 band2 trim0 trim1 trim2 trim3 nsel0 nsel1 vc_hold comp_clk")}
+ comp_out fb_clk clk_out vdd vddo 0 filar_twin
* loads: bump and line, the logic's counter and comparator input
xload clk_out 0 bump_line_load
* An inverter stands in for the counter's flip-flop: its input is 2.87 fF against the clock
* pin's 2.80 fF (typical liberty), with 2 transistors instead of 34.
xcount count_load fb_clk vbench 0 sg13g2_inv_1
xcomp comp_sync comp_out vbench 0 sg13g2_buf_1
.ic {' '.join(presets)}
{transient(time_step, stop, LOOP_VECTORS, "loop.dat")}"""


def longest_up_pulse(run_dir, vdd, after):
    """Return the reference edge after which up stays high longest, from a run under hold."""
    wave = edges.read_wrdata(run_dir / "loop.dat")
    time = wave["time"]
    rises = edges.crossings(time, wave["v(xdut.up)"], vdd / 2, "rising")
    falls = edges.crossings(time, wave["v(xdut.up)"], vdd / 2, "falling")
    best, width = None, 0.0
    for start in rises[rises > after]:
        later = falls[falls > start]
        if later.size and later[0] - start > width:
            best, width = start, later[0] - start
    if best is None:
        raise ngspice.SimulationError("hold run: up never rose after the settling time")
    return best, width


def first_feedback_edge(run_dir, vdd, band, nsel, vctrl, lead, bias):
    """Run the deck without the reference; return its first divider edge and the filter's state
    there as (time, vctrl, C1 voltage)."""
    ngspice.run(loop_deck(vdd, band, nsel, vctrl, 1.0, lead + START_RUN, bias=bias), run_dir, name="start")
    wave = edges.read_wrdata(run_dir / "loop.dat")
    time = wave["time"]
    rising = edges.crossings(time, wave["v(fb_clk)"], vdd / 2, "rising")
    usable = rising[rising > lead + 1e-9]
    if usable.size == 0:
        raise ngspice.SimulationError("start run: the divider gave no edge to start the reference from")
    first = float(usable[0])
    return first, *filter_state(time, wave["v(xdut.vctrl)"], wave["v(xdut.xlpf.c1_top)"], first)


def power_up_kick(preset, vctrl, vc1, c1, c2):
    """Return the shift of the filter's settled voltage that the supply ramp left, from the
    filter's state after it: the charge on C1 and C2 over their sum."""
    return (c1 * (vc1 - preset) + c2 * (vctrl - preset)) / (c1 + c2)


def judge(run_dir, vdd):
    wave = edges.read_wrdata(run_dir / "loop.dat")
    time = wave["time"]
    ref = edges.crossings(time, wave["v(ref_in)"], vdd / 2, "rising")
    feedback = edges.crossings(time, wave["v(fb_clk)"], vdd / 2, "rising")
    error = edges.phase_errors(ref, feedback)
    if len(error) < JUDGED_CYCLES + 5:
        raise ngspice.SimulationError(f"only {len(error)} reference cycles were compared")
    print(f"loop: first reference edge {error[0] * 1e12:.0f} ps ahead of the divider", flush=True)
    lock_error = edges.lock_error(ref, feedback, JUDGED_CYCLES)

    window = time >= time[-1] - JUDGED_CYCLES * REF_PERIOD
    power = -(np.trapezoid(wave["i(vdd)"][window], time[window]) * vdd
              + np.trapezoid(wave["i(vddo)"][window], time[window]) * vdd)
    power /= time[window][-1] - time[window][0]
    return lock_error, power


# Comparison with the model

def filter_fit(run_dir, vdd, vctrl):
    """Return R, C1 and C2 fitted to the filter's impedance with its vctrl load over FILTER_BAND."""
    log = ngspice.run(blocks.filter_deck(vdd, vctrl, FILTER_BAND), run_dir, name="fit_filter")
    impedance = blocks.read_impedance(ngspice.measures(log), FILTER_BAND)
    return blocks.fit_filter(FILTER_BAND, impedance)


def ring_load(run_dir, vdd, vctrl, c2):
    """Return the capacitance that the ring's bias puts on vctrl: the filter's C2 with it less
    the C2 fitted without it."""
    with_bias = blocks.filter_deck(vdd, vctrl, FILTER_BAND)
    lines = blocks.bias_lines(vdd) + "\n"
    if lines not in with_bias:
        raise ngspice.SimulationError("the filter deck holds no ring bias to take out")
    log = ngspice.run(with_bias.replace(lines, ""), run_dir, name="fit_filter_bare")
    impedance = blocks.read_impedance(ngspice.measures(log), FILTER_BAND)
    bare = blocks.fit_filter(FILTER_BAND, impedance)[2]
    if not 0 < c2 - bare < c2:
        raise ngspice.SimulationError(f"the ring's bias loads vctrl with {(c2 - bare) * 1e15:.1f} fF, "
                                      f"outside 0 to C2 ({c2 * 1e15:.1f} fF)")
    return c2 - bare


def loop_fit(run_dir, vdd, nsel, hold, band, curve, lock):
    """Return the model's parameters at the lock voltage, and the parts of the edge delay.

    The ring's curve comes from this bench's own ring runs in the chosen band; the pump's
    currents and the PFD's reset pulse, the filter with its vctrl load, the edge delay and the
    ring's total lag behind a vctrl step come from the block fits, each a short run at the lock
    voltage.
    """
    points = sorted(curve)
    if len(points) < 2:
        raise ngspice.SimulationError(f"band {band}: {len(points)} point of the ring's curve, two needed")
    volts = np.array([vctrl for vctrl, _ in points])
    hertz = np.array([frequency for _, frequency in points])

    # Fit the pump, the filter and the edge delay
    try:
        pump = blocks.pump(run_dir, vdd, [lock])
        currents = pump.at(lock)
        resistor, c1, c2 = filter_fit(run_dir, vdd, lock)
        delay, parts = blocks.edge_delay(run_dir, vdd, nsel, lock)
        vco_delay, vco_pole = blocks.ring_step(run_dir, vdd, band, lock, nsel)
    except blocks.FitError as error:
        raise ngspice.SimulationError(f"block fit: {error}") from None
    missing = [name for name in ("reference_buffer", "divider", "and") if name not in parts]
    if missing:
        raise ngspice.SimulationError(f"block fit: the edge delay has no {', '.join(missing)} part")
    print(f"loop: fit at {lock:.4f} V: up {currents.up * 1e6:.2f} uA, down {currents.dn * 1e6:.2f} uA, "
          f"R {resistor / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, edge delay "
          f"{delay * 1e12:.0f} ps (" + ", ".join(f"{name} {value * 1e12:.0f}" for name, value in parts.items())
          + f"), reset pulse {pump.reset_pulse * 1e12:.0f} ps, ring lag behind vctrl "
          f"{vco_delay * 1e9:.2f} ns; ring "
          + ", ".join(f"{frequency / 1e6:.2f} MHz at {vctrl:.4f} V" for vctrl, frequency in points),
          flush=True)
    fit = LoopFit(icp_up=currents.up, icp_dn=currents.dn, resistor=resistor, c1=c1, c2=c2,
                  curves={band: (volts, hertz)}, hold_voltage=hold, window=control_window(vdd),
                  edge_delay=delay, reset_pulse=pump.reset_pulse, vco_pole_hz=vco_pole, vco_delay=vco_delay,
                  ref_hz=REF_HZ)
    return fit, parts


# Settling run

def stand_in_curve(volts, hertz, points=CURVE_POINTS, extension=CURVE_EXTENSION):
    """Return the ring's curve as exactly the given number of (vctrl, Hz) points for the stand-in.

    The measured points are kept, each end is extended by the given span along its end slope,
    as the model extends it, and the widest gaps are halved until the count is reached.
    """
    volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
    if volts.size < 2 or volts.size != hertz.size or np.any(np.diff(volts) <= 0):
        raise ngspice.SimulationError("the ring's curve needs two or more points at rising vctrl")
    if not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise ngspice.SimulationError("the ring's curve holds a frequency that is not positive")
    low = hertz[0] - (hertz[1] - hertz[0]) / (volts[1] - volts[0]) * extension
    high = hertz[-1] + (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2]) * extension
    volts = np.concatenate([[volts[0] - extension], volts, [volts[-1] + extension]])
    hertz = np.concatenate([[low], hertz, [max(high, 0.0)]])
    if volts.size > points:
        raise ngspice.SimulationError(f"the ring's curve has {volts.size - 2} points, the stand-in takes "
                                      f"{points - 2}")
    while volts.size < points:
        widest = int(np.argmax(np.diff(volts)))
        middle = (volts[widest] + volts[widest + 1]) / 2
        volts = np.insert(volts, widest + 1, middle)
        hertz = np.insert(hertz, widest + 1, (hertz[widest] + hertz[widest + 1]) / 2)
    return volts, hertz


def stand_in_width(ndiv, edge=None):
    """Return the tanh width of the stand-in's divider edge for a 10 to 90 % edge time."""
    edge = FB_EDGE if edge is None else edge
    slope = math.sin(math.pi * 5 / ndiv) * 2 * math.pi * REF_HZ
    return edge * slope / (2 * math.atanh(0.8))


def stand_in_line(fit, band, ndiv, lag, load):
    """Return the instance line of the ring and divider stand-in with the corner's fit."""
    volts, hertz = stand_in_curve(*fit.curves[band])
    curve = " ".join(f"v{index}={volt:.6f} f{index}={frequency / 1e9:.9f}"
                     for index, (volt, frequency) in enumerate(zip(volts, hertz), 1))
    return (f"xring vctrl fb_clk vdd 0 ringdiv ndiv={ndiv} lag={lag:.6e} cin={load:.6e} "
            f"width={stand_in_width(ndiv):.6e}\n+ {curve}")


SETTLE_VECTORS = "v(ref_in) v(fb_clk) v(vctrl) v(xlpf.c1_top) v(up) v(dn) v(xring.phase)"


def settling_deck(vdd, stand_in, vctrl, ref_delay, stop, bias, step):
    presets = [f"v({node})={vctrl:.4f}" for node in ("vctrl", "xlpf.c1_top", "xcp.vdump")]
    presets += [term.replace("xdut.", "") for term in bias_presets(bias, vdd)]
    presets.append(f"v(xring.phase)={-SETTLE_FIRST * REF_HZ:.6f}")
    codes, net = code_sources(vdd, 0, TRIM_NOMINAL, 0, 0)
    return f"""* FILAR-TWIN settling run, ring and divider behavioural
.include header.spice
.include cells.spice
.include ringdiv.spice
.options method={SETTLE_METHOD}
{supplies(vdd)}
* reference through a kit buffer
{reference_source(vdd, ref_delay, stop, step)}
xbuf_ref ref_in src_ref vbench 0 sg13g2_buf_1
{codes}
xpfd ref_in fb_clk up dn vdd 0 pfd
xcp up dn {net["vc_hold"]} vctrl vdd 0 cp
xlpf vctrl 0 lpf
{stand_in}
* wire loads as at the top level
xwup up 0 cparasitic C=4f
xwdn dn 0 cparasitic C=4f
xwvctrl vctrl 0 cparasitic C=10f
xwfb fb_clk 0 cparasitic C=8f
xwref ref_in 0 cparasitic C=8f
.ic {' '.join(presets)}
{transient(SETTLE_MAX_STEP, stop, SETTLE_VECTORS, "settle.dat")}"""


def settled_edges(wave, vdd, period=REF_PERIOD):
    """Return the answered reference edges and the divider edges of a run."""
    time = wave["time"]
    ref = edges.crossings(time, wave["v(ref_in)"], vdd / 2, "rising")
    feedback = edges.crossings(time, wave["v(fb_clk)"], vdd / 2, "rising")
    return answered_edges(ref, feedback, period), feedback


def compare(run_dir, vdd, fit, band, ndiv, start, window=None, data="loop.dat", prefix="xdut."):
    """Start the model from the run's state half a period before the first reference edge
    after start, where the pump is idle; return the agreement, the tail that the model leaves
    in the judged window and both responses.

    window is the first and last reference edge of the judged cycles, the run's last ones unless
    given. The model gets the run's vctrl before its start too, which the ring still answers
    one lag late, and runs SETTLE_PERIODS past the run to its own final value.
    """
    wave = edges.read_wrdata(Path(run_dir) / data)
    time = wave["time"]
    vctrl_wave, vc1_wave = wave[f"v({prefix}vctrl)"], wave[f"v({prefix}xlpf.c1_top)"]
    ref, feedback = settled_edges(wave, vdd, fit.ref_period)
    all_ref, all_errors = ref, edges.phase_errors(ref, feedback)
    if window is None:
        if ref.size < JUDGED_CYCLES:
            raise edges.WaveformError(f"the run holds {ref.size} reference cycles, {JUDGED_CYCLES} judged")
        window = (float(ref[-JUDGED_CYCLES]), float(ref[-1]))
    ref = ref[ref > start]
    if ref.size == 0:
        raise edges.WaveformError(f"no reference edge after {start * 1e9:.0f} ns")
    errors = edges.phase_errors(ref, feedback)
    vctrl, vc1 = filter_state(time, vctrl_wave, vc1_wave, ref[0] - fit.ref_period / 2)
    print(f"loop: comparison from the reference edge at {ref[0] * 1e9:.2f} ns, the first after "
          f"{start * 1e9:.1f} ns: error {errors[0] * 1e12:.0f} ps, vctrl {vctrl:.4f} V, C1 {vc1:.4f} V "
          f"{fit.ref_period / 2 * 1e9:.0f} ns before it", flush=True)

    # Run the model over the same reference edges and on to its own final value
    history = lambda at: float(np.interp(at, time, vctrl_wave))
    long_edges, long_errors = model_response(fit, band, ndiv, ref[0], errors[0], vctrl, vc1,
                                             ref.size + SETTLE_PERIODS, history)
    tail = window_tail(long_edges, long_errors, window)
    model_edges, model_errors = long_edges[: ref.size], long_errors[: ref.size]
    share = agreement(ref, errors, model_edges, model_errors, window)
    return share, tail, {"time": time, "vctrl": vctrl_wave, "vc1": vc1_wave,
                         "ref": ref, "errors": errors, "model_errors": model_errors,
                         "all_ref": all_ref, "all_errors": all_errors}


def filter_state(time, vctrl, vc1, at):
    """Return vctrl and the C1 voltage at a time, interpolated between samples."""
    if not time[0] <= at <= time[-1]:
        raise edges.WaveformError(f"no filter state at {at * 1e9:.1f} ns in the run")
    return float(np.interp(at, time, vctrl)), float(np.interp(at, time, vc1))


def answered_edges(ref_edges, fb_edges, ref_period):
    """Return the reference edges whose feedback edge the run still holds."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(fb_edges) == 0:
        raise edges.WaveformError("no feedback edges")
    return ref_edges[ref_edges <= fb_edges[-1] + ref_period / 2]


def model_response(fit, band, ndiv, first_edge, phase_error, vctrl, vc1, periods, history=None):
    """Step the time-domain model from a state; return its reference edges and phase errors.

    The model starts half a reference period before first_edge, at the instant whose filter
    state it is given, so that its reference edges fall on the run's, and its divider is set so
    that the feedback edge meets first_edge with the given phase error.
    """
    half = fit.ref_period / 2

    def started(divider_phase):
        return TimeDomainLoop(fit, band=band, ndiv=ndiv, vctrl=vctrl, vc1=vc1, phase_error=divider_phase,
                              start=first_edge - half, lead=half, history=history)

    # Correct the divider's phase for the ring's own motion before the first feedback edge
    # The model places that edge as if the ring ran at the start's frequency throughout, but the
    # ring still answers the last pump pulse, and a leading reference turns the pump on first.
    divider_phase = phase_error
    for _ in range(3):
        trial = started(divider_phase)
        trial.advance(duration=half)
        trial.advance()
        divider_phase += phase_error - trial.phase_errors()[0]

    model = started(divider_phase)
    model.advance(duration=half)
    for _ in range(periods - 1):
        model.advance()
    errors = model.phase_errors()
    return np.asarray(model.reference_edges[: len(errors)]), np.asarray(errors)


def judged_cycles(edges_at, window):
    """Return the indices of the edges from the first to the last edge of a window, which must
    hold at least two of them."""
    edges_at = np.asarray(edges_at, dtype=float)
    first, last = window
    if not first < last:
        raise edges.WaveformError(f"the judged window from {first * 1e9:.1f} to {last * 1e9:.1f} ns is empty")
    inside = np.flatnonzero((edges_at >= first - REF_PERIOD / 4) & (edges_at <= last + REF_PERIOD / 4))
    if inside.size < 2:
        raise edges.WaveformError(f"{inside.size} reference edge in the judged window")
    return inside


def agreement(ref_edges, errors, model_edges, model_errors, window=None):
    """Return the largest difference of two phase-error responses over the initial step.

    Each response first loses its final value, its mean over the judged window (the run's last
    JUDGED_CYCLES edges unless given), and the step is the run's first error less its final
    value. The model's edges must fall on the run's, edge for edge.
    """
    ref_edges, errors = np.asarray(ref_edges, dtype=float), np.asarray(errors, dtype=float)
    model_edges, model_errors = np.asarray(model_edges, dtype=float), np.asarray(model_errors, dtype=float)
    if ref_edges.size != errors.size or model_edges.size != model_errors.size:
        raise edges.WaveformError("each response needs one error for each reference edge")
    if errors.size < JUDGED_CYCLES + 2:
        raise edges.WaveformError(f"the run compares only {errors.size} reference cycles")
    if model_errors.size != errors.size:
        raise edges.WaveformError(
            f"the model gives {model_errors.size} reference cycles where the run gives {errors.size}")
    slip = np.max(np.abs(model_edges - ref_edges))
    if slip > REF_PERIOD / 4:
        raise edges.WaveformError(f"the model's reference edges miss the run's by {slip * 1e9:.2f} ns")

    # Remove the final values
    if window is None:
        window = (ref_edges[-JUDGED_CYCLES], ref_edges[-1])
    settled = judged_cycles(ref_edges, window)
    run_final = np.mean(errors[settled])
    model_final = np.mean(model_errors[settled])
    step = errors[0] - run_final
    if abs(step) < MIN_STEP:
        raise edges.WaveformError(f"the initial step of {step * 1e12:.1f} ps is too small to compare")
    difference = (errors - run_final) - (model_errors - model_final)
    return float(np.max(np.abs(difference)) / abs(step))


def window_tail(model_edges, model_errors, window, settled=JUDGED_CYCLES):
    """Return the largest distance of the model's error in the window from its final value.

    The final value is the mean of the model's last settled cycles, which must lie after the
    window and agree within half a picosecond.
    """
    model_edges, model_errors = np.asarray(model_edges, dtype=float), np.asarray(model_errors, dtype=float)
    if model_edges.size != model_errors.size or not np.all(np.isfinite(model_errors)):
        raise edges.WaveformError("the model's response needs one finite error for each reference edge")
    inside = judged_cycles(model_edges, window)
    if model_edges.size - settled <= inside[-1]:
        raise edges.WaveformError("the model does not run past the judged window to a final value")
    final_cycles = model_errors[-settled:]
    if np.ptp(final_cycles) > 0.5e-12:
        raise edges.WaveformError(
            f"the model still moves {np.ptp(final_cycles) * 1e12:.2f} ps over its last {settled} cycles")
    return float(np.max(np.abs(model_errors[inside] - np.mean(final_cycles))))


# Ten-cycle run on transistors

def divider_counts(ring_edges, feedback_edges):
    """Return the ring's rising edges between each pair of successive divider edges."""
    ring_edges, feedback_edges = np.asarray(ring_edges, dtype=float), np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size < 2:
        raise edges.WaveformError(f"{feedback_edges.size} divider edge, two or more needed to count")
    if ring_edges.size == 0 or ring_edges[0] > feedback_edges[0]:
        raise edges.WaveformError("the ring's edges do not start before the divider's")
    return [int(np.count_nonzero((ring_edges > begin) & (ring_edges <= end)))
            for begin, end in zip(feedback_edges[:-1], feedback_edges[1:])]


def divide_ratio(ring_edges, feedback_edges):
    """Return the ring cycles in a divider cycle, on average over the divider's edges that the
    ring's edges span, with the ring's phase interpolated between its edges."""
    ring_edges, feedback_edges = np.asarray(ring_edges, dtype=float), np.asarray(feedback_edges, dtype=float)
    if ring_edges.size < 2:
        raise edges.WaveformError("too few ring edges to time the divider against")
    spanned = feedback_edges[(feedback_edges >= ring_edges[0]) & (feedback_edges <= ring_edges[-1])]
    if spanned.size < 2:
        raise edges.WaveformError("too few divider edges inside the ring's to time the divider")
    phase = np.interp(spanned, ring_edges, np.arange(ring_edges.size))
    return float((phase[-1] - phase[0]) / (spanned.size - 1))


def cycle_means(time, vctrl, ring_edges, begin, end):
    """Return the ring's mean frequency and vctrl's mean from begin to end."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    inside = ring_edges[(ring_edges >= begin) & (ring_edges <= end)]
    if inside.size < 3:
        raise edges.WaveformError(f"{inside.size} ring edges from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    if not time[0] <= begin < end <= time[-1]:
        raise edges.WaveformError(f"no vctrl from {begin * 1e9:.2f} to {end * 1e9:.2f} ns in the run")
    grid = np.linspace(begin, end, 2001)
    mean = float(np.mean(np.interp(grid, time, vctrl)))
    return float((inside.size - 1) / (inside[-1] - inside[0])), mean


def correction(time, vctrl, ring_edges, ref_edges, stepped):
    """Return the ring's frequency and vctrl's mean over the reference cycle before the stepped
    edge and over the one from it, as ((frequency, vctrl) before, (frequency, vctrl) after)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if not 1 <= stepped < ref_edges.size - 1:
        raise edges.WaveformError(f"no whole reference cycle on both sides of edge {stepped}")
    before = cycle_means(time, vctrl, ring_edges, ref_edges[stepped - 1], ref_edges[stepped])
    after = cycle_means(time, vctrl, ring_edges, ref_edges[stepped], ref_edges[stepped + 1])
    return before, after


def cycle_power(time, currents, vdd, end, cycles, period=REF_PERIOD):
    """Return the mean power of the supplies over whole reference cycles up to end."""
    begin = end - cycles * period
    if begin < time[0] or end > time[-1] + 1e-15:
        raise edges.WaveformError(f"the run does not hold {cycles} reference cycles before {end * 1e9:.1f} ns")
    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    total = sum(np.interp(grid, time, current) for current in currents)
    return float(-np.trapezoid(total, grid) / (end - begin) * vdd)


def plot_lock(path, response, corner):
    """Draw the settling run's vctrl and C1, and its phase error with the model's from the comparison's start."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ref, errors = response["all_ref"], response["all_errors"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(response["time"] * 1e6, response["vctrl"], linewidth=0.8, label="vctrl")
    top.plot(response["time"] * 1e6, response["vc1"], linewidth=0.8, label="C1")
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=8)
    bottom.plot(ref * 1e6, errors * 1e12, marker=".", linewidth=0.8, label="settling run")
    bottom.plot(response["ref"] * 1e6, response["model_errors"] * 1e12, marker="x", markersize=4,
                linewidth=0.8, label="model from the run's state")
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    top.set_title(f"Settling run at {corner}, ring and divider behavioural, and the model")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def settling_run(run_dir, vdd, fit, parts, load, band, ndiv, lock, bias, lead):
    """Run the loop with the ring and divider stand-in from a phase step; return the lock error,
    the model's tail in the judged cycles, the agreement and the responses."""
    lag = fit.vco_delay + parts["divider"] + parts["and"]
    stand_in = stand_in_line(fit, band, ndiv, lag, load)
    print(f"loop: settling run: stand-in lag {lag * 1e9:.3f} ns (ring {fit.vco_delay * 1e9:.3f}, divider and "
          f"AND {(parts['divider'] + parts['and']) * 1e12:.0f} ps), vctrl load {load * 1e15:.1f} fF, curve "
          + ", ".join(f"{frequency / 1e6:.2f} MHz at {volt:.4f} V" for volt, frequency in zip(*fit.curves[band])),
          flush=True)
    ref_delay = SETTLE_FIRST - parts["reference_buffer"]
    step = (STEP_AT, lead)
    shutil.copy(STAND_IN, Path(run_dir) / STAND_IN.name)
    ngspice.run(settling_deck(vdd, stand_in, lock, ref_delay, SETTLE_STOP, bias, step), run_dir, name="settle")

    wave = edges.read_wrdata(Path(run_dir) / "settle.dat")
    ref, feedback = settled_edges(wave, vdd)
    error = edges.phase_errors(ref, feedback)
    if error.size < JUDGED_CYCLES + 5:
        raise ngspice.SimulationError(f"settling run: only {error.size} reference cycles were compared")
    print(f"loop: settling run: first reference edge {error[0] * 1e12:.0f} ps ahead of the divider", flush=True)
    lock_error = edges.lock_error(ref, feedback, JUDGED_CYCLES)
    window = (float(ref[-JUDGED_CYCLES]), float(ref[-1]))
    share, tail, response = compare(run_dir, vdd, fit, band, ndiv, stepped_edge(ref_delay, step) - REF_PERIOD / 4,
                                    window, data="settle.dat", prefix="")
    print(f"loop: settling run: judged cycles {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns, "
          f"{(window[0] - stepped_edge(ref_delay, step)) * 1e6:.2f} us after the step", flush=True)
    return lock_error, tail, share, response


def ten_cycle_run(run_dir, vdd, fit, band, nsel, lock, bias, lead):
    """Run ten reference cycles on transistors from lock with the reference stepped ahead; return
    the divider's counts, the ratio seen, the correction and the power."""
    ndiv = nsel + 9

    # Start the reference in phase with the divider, with the supply ramp's kick taken out
    # The pump's start lifts vctrl for a few nanoseconds and leaves C1 some millivolts high,
    # which would move the ring off the lock voltage.
    first, at_first, c1_at_first = first_feedback_edge(run_dir, vdd, band, nsel, lock, lead, bias)
    kick = power_up_kick(lock, at_first, c1_at_first, fit.c1, fit.c2)
    preset = lock - kick
    stop = first + TEN_CYCLES * REF_PERIOD
    step = (first + STEPPED_EDGE * REF_PERIOD - REF_PERIOD / 4, lead)
    print(f"loop: ten-cycle run: the supply ramp moved the filter by {kick * 1e3:+.2f} mV in the start run, "
          f"filter preset at {preset:.4f} V; first divider edge at {first * 1e9:.3f} ns, reference from there, "
          f"{lead * 1e12:.0f} ps ahead from {stepped_edge(first, step) * 1e9:.3f} ns on, run to "
          f"{stop * 1e9:.1f} ns", flush=True)
    ngspice.run(loop_deck(vdd, band, nsel, preset, first, stop, bias=bias, step=step), run_dir, name="loop")

    wave = edges.read_wrdata(Path(run_dir) / "loop.dat")
    time = wave["time"]
    ref, feedback = settled_edges(wave, vdd)
    ring = edges.crossings(time, wave["v(xdut.clk1x)"], vdd / 2, "rising")
    errors = edges.phase_errors(ref, feedback)
    print("loop: ten-cycle run: errors " + ", ".join(f"{value * 1e12:.0f}" for value in errors) + " ps",
          flush=True)

    # Count the ring's cycles in each divider cycle
    counts = divider_counts(ring, feedback[feedback > ring[0]])
    ratio = divide_ratio(ring, feedback)
    print(f"loop: ten-cycle run: ring cycles in each divider cycle {' '.join(map(str, counts))}, "
          f"{ratio:.4f} on average, divide by {ndiv} set", flush=True)

    # Compare the cycle from the stepped edge with the one before it
    stepped = int(np.argmin(np.abs(ref - stepped_edge(first, step))))
    (f_before, v_before), (f_after, v_after) = correction(time, wave["v(xdut.vctrl)"], ring, ref, stepped)
    print(f"loop: ten-cycle run: reference {lead * 1e12:.0f} ps ahead from {ref[stepped] * 1e9:.2f} ns: ring "
          f"{f_before / 1e6:.2f} MHz before, {f_after / 1e6:.2f} MHz in the cycle after; vctrl mean "
          f"{v_before:.4f} V before, {v_after:.4f} V after; error {errors[stepped] * 1e12:.0f} ps at the step, "
          f"{errors[-1] * 1e12:.0f} ps at the last edge", flush=True)

    power = cycle_power(time, [wave["i(vdd)"], wave["i(vddo)"]], vdd, float(time[-1]), POWER_CYCLES)
    return {"counts": counts, "ratio": ratio, "ring_shift": f_after / f_before - 1,
            "vctrl_shift": v_after - v_before, "error_at_step": float(errors[stepped]),
            "error_last": float(errors[-1]), "power": power}


def correction_faults(result, ndiv):
    """Return what is wrong with the count or the sign of the correction, if anything."""
    faults = []
    wrong = [count for count in result["counts"] if count != ndiv]
    if wrong:
        faults.append(f"the divider counted {' '.join(map(str, result['counts']))} ring cycles, not {ndiv}")
    if not result["ring_shift"] > 0:
        faults.append(f"the ring moved by {result['ring_shift'] * 100:+.3f} % with the reference ahead, "
                      "where it must speed up")
    if not result["vctrl_shift"] < 0:
        faults.append(f"vctrl moved by {result['vctrl_shift'] * 1e3:+.2f} mV with the reference ahead, "
                      "where the pump must discharge it")
    if not abs(result["error_last"]) < abs(result["error_at_step"]):
        faults.append(f"the error grew from {result['error_at_step'] * 1e12:.0f} to "
                      f"{result['error_last'] * 1e12:.0f} ps after the step")
    return faults


def two_runs(args, run_dir, vdd, ndiv, corner_name, hold, bias, band, lock, curve):
    """The closed loop as the settling run and the ten-cycle run on transistors."""
    nsel = ndiv - 9
    fit, parts = loop_fit(run_dir, vdd, nsel, hold, band, curve, lock)
    load = ring_load(run_dir, vdd, lock, fit.c2)
    print(f"loop: ngspice CPU time {cpu_time():.0f} s after the block fits", flush=True)

    lock_error, tail, share, response = settling_run(run_dir, vdd, fit, parts, load, band, ndiv, lock, bias,
                                                     args.lead)
    plot_lock(args.plot or run_dir / "lock_transient.png", response, corner_name)
    settled_cpu = cpu_time()
    print(f"loop: ngspice CPU time {settled_cpu:.0f} s after the settling run", flush=True)

    result = ten_cycle_run(run_dir, vdd, fit, band, nsel, lock, bias, args.lead)
    total_cpu = cpu_time()
    print(f"loop: ngspice CPU time {total_cpu - settled_cpu:.0f} s for the ten-cycle run with its start run",
          flush=True)

    print("loop: lock_error_ps, lock_tail_ps and agreement_pct come from the settling run (pump, filter "
          "and PFD on transistors, ring and divider behavioural, fitted at this corner); "
          "divide_ratio_seen, ring_correction_pct, vctrl_correction_mv and power_mw from the ten-cycle "
          "run on transistors alone", flush=True)
    print(f"lock_error_ps = {lock_error * 1e12:.2f}")
    print(f"lock_tail_ps = {tail * 1e12:.2f}")
    print(f"agreement_pct = {share * 100:.2f}")
    print(f"divide_ratio_seen = {result['ratio']:.4f}")
    print(f"ring_correction_pct = {result['ring_shift'] * 100:.3f}")
    print(f"vctrl_correction_mv = {result['vctrl_shift'] * 1e3:.2f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"ngspice_cpu_s = {total_cpu:.0f}", flush=True)

    faults = correction_faults(result, ndiv)
    if tail >= TAIL_LIMIT:
        faults.append(f"the model leaves {tail * 1e12:.2f} ps of the step's tail in the judged cycles, "
                      f"{TAIL_LIMIT * 1e12:.0f} ps allowed")
    for fault in faults:
        print(f"error: ten-cycle run or settling run: {fault}", file=sys.stderr)
    return 1 if faults else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="plain run at this corner, outside signoff")
    parser.add_argument("--plot", type=Path, help="write the lock transient plot here, not in the run folder")
    parser.add_argument("--lead", type=float, default=PHASE_STEP,
                        help="phase step of the reference over the divider, in seconds")
    parser.add_argument("--from-hold", action="store_true",
                        help="preset vctrl at the hold voltage, as at the release of vc_hold")
    parser.add_argument("--band", type=int, choices=range(8), help="use this band, not the search's")
    parser.add_argument("--release", action="store_true",
                        help="hold vctrl while the reference runs, then release vc_hold just after the "
                             "reference edge that starts the longest up pulse")
    args = parser.parse_args(argv)

    suffix = "-release" if args.release else "-hold" if args.from_hold else ""
    try:
        run_dir, vdd, ndiv, corner_name = ngspice.bench_run(
            "loop", args.corner, suffix, extra=[ngspice.HAND_SPICE / "filar_twin.spice"])
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    nsel = ndiv - 9
    target = ndiv * REF_HZ
    try:
        # Replay the band search at the hold voltage and find the lock voltage, in one paused ring run
        hold, bias = pump_operating_point(run_dir, vdd)
        print(f"loop: hold voltage {hold:.3f} V, target {target / 1e6:.0f} MHz (divide by {ndiv})", flush=True)
        at_hold = {}
        with RingSession(run_dir, vdd, nsel, name="ring_search") as session:

            def frequency_at_hold(band):
                if band not in at_hold:
                    at_hold[band] = session.frequency(band, hold, slowest=slower_band(at_hold, band))
                return at_hold[band]

            if args.band is None:
                band = choose_band(frequency_at_hold, ndiv)
                print("loop: ring at the hold voltage in the bands that the search visits: "
                      + ", ".join(f"band {b} {at_hold[b] / 1e6:.1f}" for b in sorted(at_hold)) + " MHz",
                      flush=True)
            else:
                band = args.band
                print(f"loop: band {band} as given, no band search", flush=True)

            # Preset vctrl at the lock voltage of that band, or at the hold voltage
            if args.from_hold or args.release:
                vctrl = hold
                print(f"loop: band {band}, vctrl preset at the hold voltage", flush=True)
            else:
                vctrl, curve = lock_voltage(run_dir, vdd, band, nsel, target, (hold, frequency_at_hold(band)),
                                            ring=session.frequency)
                print(f"loop: band {band}, lock voltage {vctrl:.4f} V", flush=True)
            session.close()
        print(f"loop: ngspice CPU time {cpu_time():.0f} s before the loop runs", flush=True)

        if args.release:
            # Let the PFD walk under hold, then release just after the longest up pulse starts
            hold_run = RELEASE_SEARCH + RING_SETTLE
            ngspice.run(loop_deck(vdd, band, nsel, vctrl, RING_SETTLE, hold_run, release=2 * hold_run),
                        run_dir, name="hold_run")
            start, width = longest_up_pulse(run_dir, vdd, RING_SETTLE + RELEASE_SEARCH / 2)
            release = start + 200e-12
            stop = release + RELEASE_RUN
            print(f"loop: up pulse of {width * 1e9:.2f} ns from {start * 1e9:.2f} ns, vc_hold released "
                  f"at {release * 1e9:.2f} ns", flush=True)
            ngspice.run(loop_deck(vdd, band, nsel, vctrl, RING_SETTLE, stop, release=release), run_dir,
                        name="loop")
        elif args.from_hold:
            # Run the whole loop on transistors from the hold voltage, the reference leading
            first, _, _ = first_feedback_edge(run_dir, vdd, band, nsel, vctrl, args.lead, bias)
            print(f"loop: first divider edge at {first * 1e9:.3f} ns, reference at "
                  f"{(first - args.lead) * 1e9:.3f} ns", flush=True)
            ngspice.run(loop_deck(vdd, band, nsel, vctrl, first - args.lead, STOP, bias=bias), run_dir,
                        name="loop")
        else:
            return two_runs(args, run_dir, vdd, ndiv, corner_name, hold, bias, band, vctrl, curve)
        lock_error, power = judge(run_dir, vdd)
        print(f"lock_error_ps = {lock_error * 1e12:.2f}")
        print(f"power_mw = {power * 1e3:.3f}", flush=True)
        print("loop: no comparison with the model in a run from the hold voltage", flush=True)
    except (ngspice.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
