"""Closed-loop bench of the transistor PLL"""

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from filar import edges, ngspice
from filar import fit as blocks
from filar.model import LoopFit, TimeDomainLoop
from filar.plan import REF_HZ, REF_PERIOD, TRIM_NOMINAL, choose_band, code_sources, control_window, pins, supplies
from filar.ringtime import (RING_SETTLE, bias_presets, lock_voltage, pump_operating_point, ring_frequency,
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
.save v(ref_in) v(fb_clk) v(xdut.vctrl) v(xdut.xlpf.c1_top) v(xdut.up) v(xdut.dn) i(vdd) i(vddo)
.tran {time_step:.4e} {stop:.6e} 0 {time_step:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref_in) v(fb_clk) v(xdut.vctrl) v(xdut.xlpf.c1_top) v(xdut.up) v(xdut.dn) i(vdd) i(vddo)
.endc
.end
"""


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


def loop_fit(run_dir, vdd, nsel, hold, band, curve, lock):
    """Return the model's parameters at the lock voltage.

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
        delay, _ = blocks.edge_delay(run_dir, vdd, nsel, lock)
        vco_delay, vco_pole = blocks.ring_step(run_dir, vdd, band, lock, nsel)
    except blocks.FitError as error:
        raise ngspice.SimulationError(f"block fit: {error}") from None
    print(f"loop: fit at {lock:.4f} V: up {currents.up * 1e6:.2f} uA, down {currents.dn * 1e6:.2f} uA, "
          f"R {resistor / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, edge delay "
          f"{delay * 1e12:.0f} ps, reset pulse {pump.reset_pulse * 1e12:.0f} ps, ring lag behind vctrl "
          f"{vco_delay * 1e9:.2f} ns; ring "
          + ", ".join(f"{frequency / 1e6:.2f} MHz at {vctrl:.4f} V" for vctrl, frequency in points),
          flush=True)
    return LoopFit(icp_up=currents.up, icp_dn=currents.dn, resistor=resistor, c1=c1, c2=c2,
                   curves={band: (volts, hertz)}, hold_voltage=hold, window=control_window(vdd),
                   edge_delay=delay, reset_pulse=pump.reset_pulse, vco_pole_hz=vco_pole, vco_delay=vco_delay,
                   ref_hz=REF_HZ)


def compare(run_dir, vdd, fit, band, ndiv, start):
    """Start the model from the run's state half a period before the first reference edge
    after start, where the pump is idle; return the agreement and both responses.

    The model gets the run's vctrl before its start too, which the ring still answers one lag
    late.
    """
    wave = edges.read_wrdata(run_dir / "loop.dat")
    time = wave["time"]
    ref = edges.crossings(time, wave["v(ref_in)"], vdd / 2, "rising")
    feedback = edges.crossings(time, wave["v(fb_clk)"], vdd / 2, "rising")
    ref = answered_edges(ref, feedback, fit.ref_period)
    all_ref, all_errors = ref, edges.phase_errors(ref, feedback)
    ref = ref[ref > start]
    if ref.size == 0:
        raise edges.WaveformError(f"no reference edge after {start * 1e9:.0f} ns")
    errors = edges.phase_errors(ref, feedback)
    vctrl_wave = wave["v(xdut.vctrl)"]
    vctrl, vc1 = filter_state(time, vctrl_wave, wave["v(xdut.xlpf.c1_top)"], ref[0] - fit.ref_period / 2)
    print(f"loop: comparison from the reference edge at {ref[0] * 1e9:.2f} ns, the first after "
          f"{start * 1e9:.1f} ns: error {errors[0] * 1e12:.0f} ps, vctrl {vctrl:.4f} V, C1 {vc1:.4f} V "
          f"{fit.ref_period / 2 * 1e9:.0f} ns before it", flush=True)

    # Step the model over the same reference edges
    history = lambda at: float(np.interp(at, time, vctrl_wave))
    model_edges, model_errors = model_response(fit, band, ndiv, ref[0], errors[0], vctrl, vc1, ref.size + 1,
                                               history)
    model_edges, model_errors = model_edges[: ref.size], model_errors[: ref.size]
    share = agreement(ref, errors, model_edges, model_errors)
    return share, {"time": time, "vctrl": vctrl_wave, "vc1": wave["v(xdut.xlpf.c1_top)"],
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


def agreement(ref_edges, errors, model_edges, model_errors, settled=JUDGED_CYCLES):
    """Return the largest difference of two phase-error responses over the initial step.

    Each response first loses its final value, the mean of its last settled cycles, and the
    step is the run's first error less its final value. The model's edges must fall on the run's,
    edge for edge.
    """
    ref_edges, errors = np.asarray(ref_edges, dtype=float), np.asarray(errors, dtype=float)
    model_edges, model_errors = np.asarray(model_edges, dtype=float), np.asarray(model_errors, dtype=float)
    if ref_edges.size != errors.size or model_edges.size != model_errors.size:
        raise edges.WaveformError("each response needs one error for each reference edge")
    if errors.size < settled + 2:
        raise edges.WaveformError(f"the run compares only {errors.size} reference cycles")
    if model_errors.size != errors.size:
        raise edges.WaveformError(
            f"the model gives {model_errors.size} reference cycles where the run gives {errors.size}")
    slip = np.max(np.abs(model_edges - ref_edges))
    if slip > REF_PERIOD / 4:
        raise edges.WaveformError(f"the model's reference edges miss the run's by {slip * 1e9:.2f} ns")

    # Remove the final values
    run_final = np.mean(errors[-settled:])
    model_final = np.mean(model_errors[-settled:])
    step = errors[0] - run_final
    if abs(step) < MIN_STEP:
        raise edges.WaveformError(f"the initial step of {step * 1e12:.1f} ps is too small to compare")
    difference = (errors - run_final) - (model_errors - model_final)
    return float(np.max(np.abs(difference)) / abs(step))


def plot_lock(path, response, corner):
    """Draw vctrl and C1, and the run's phase error with the model's from the comparison's start."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ref, errors = response["all_ref"], response["all_errors"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(response["time"] * 1e6, response["vctrl"], linewidth=0.8, label="vctrl")
    top.plot(response["time"] * 1e6, response["vc1"], linewidth=0.8, label="C1")
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=8)
    bottom.plot(ref * 1e6, errors * 1e12, marker=".", linewidth=0.8, label="transistors")
    bottom.plot(response["ref"] * 1e6, response["model_errors"] * 1e12, marker="x", markersize=4,
                linewidth=0.8, label="model from the run's state")
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    top.set_title(f"Transistor loop at {corner}, schematic, and the model")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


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
        # Replay the band search at the hold voltage
        hold, bias = pump_operating_point(run_dir, vdd)
        print(f"loop: hold voltage {hold:.3f} V, target {target / 1e6:.0f} MHz (divide by {ndiv})", flush=True)
        at_hold = {}

        def frequency_at_hold(band):
            if band not in at_hold:
                at_hold[band] = ring_frequency(run_dir, vdd, band, hold, nsel,
                                               slowest=slower_band(at_hold, band))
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
            vctrl, curve = lock_voltage(run_dir, vdd, band, nsel, target, (hold, frequency_at_hold(band)))
            print(f"loop: band {band}, lock voltage {vctrl:.4f} V", flush=True)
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
        else:
            # Fit the blocks for the model at the lock voltage
            if not args.from_hold:
                fit = loop_fit(run_dir, vdd, nsel, hold, band, curve, vctrl)
                print(f"loop: ngspice CPU time {cpu_time():.0f} s after the block fits", flush=True)

            # Start the reference in phase with the divider, and step it ahead once the biases settle
            # A run from the hold voltage keeps its lead from the first edge on.
            first, at_first, c1_at_first = first_feedback_edge(run_dir, vdd, band, nsel, vctrl, args.lead, bias)
            if args.from_hold:
                ref_delay, step = first - args.lead, None
                print(f"loop: first divider edge at {first * 1e9:.3f} ns, reference at "
                      f"{ref_delay * 1e9:.3f} ns", flush=True)
            else:
                ref_delay, step = first, (STEP_AT, args.lead)
                print(f"loop: first divider edge at {first * 1e9:.3f} ns, reference from there, "
                      f"{args.lead * 1e12:.0f} ps ahead from {stepped_edge(first, step) * 1e9:.3f} ns on",
                      flush=True)

            # Take the supply ramp's kick out of the filter's preset
            # The pump's start lifts vctrl for a few nanoseconds and leaves C1 some millivolts high,
            # which would add a frequency step, and a tail of 34 ps a millivolt that decays with
            # R C1, to the phase step.
            preset = vctrl
            if not args.from_hold:
                kick = power_up_kick(vctrl, at_first, c1_at_first, fit.c1, fit.c2)
                preset = vctrl - kick
                print(f"loop: the supply ramp moved the filter by {kick * 1e3:+.2f} mV in the start run; "
                      f"filter preset at {preset:.4f} V", flush=True)
            print(f"loop: ngspice CPU time {cpu_time():.0f} s before the main run", flush=True)
            ngspice.run(loop_deck(vdd, band, nsel, preset, ref_delay, STOP, bias=bias, step=step), run_dir,
                        name="loop")
        lock_error, power = judge(run_dir, vdd)
        print(f"lock_error_ps = {lock_error * 1e12:.2f}")
        print(f"power_mw = {power * 1e3:.3f}", flush=True)

        # Compare with the model from the run's settled state
        if args.from_hold or args.release:
            print("loop: no comparison with the model in a run from the hold voltage", flush=True)
        else:
            share, response = compare(run_dir, vdd, fit, band, ndiv, stepped_edge(ref_delay, step) - REF_PERIOD / 4)
            plot_lock(args.plot or run_dir / "lock_transient.png", response, corner_name)
            print(f"loop: ngspice CPU time {cpu_time():.0f} s on one thread", flush=True)
            print(f"agreement_pct = {share * 100:.2f}")
    except (ngspice.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
