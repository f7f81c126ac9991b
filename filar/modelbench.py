"""Model bench: block fits at the corner, then bandwidth, margin, spur, lock time and jitter"""

import argparse
import dataclasses
import resource
import sys

from filar import edges, fit, model, ngspice, noise, plan, ringtime, sequence

RATIOS = (9, 10, 11)
JITTER_CORNERS = ("slow",)


def ratio_figures(loop_fit, ring, pump):
    """Bandwidth, margin and spur at each ratio's lock point, with the pump's currents there."""
    figures = {}
    for ndiv in RATIOS:
        lock = ring.locks[ndiv]
        point = pump.at(lock)
        at_lock = dataclasses.replace(loop_fit, icp_up=point.up, icp_dn=point.dn)
        bandwidth, margin = model.bandwidth_and_margin(at_lock, ring.kvco[ndiv], ndiv)
        charge = max(abs(point.net_charge), abs(pump_mismatch_charge(pump)))
        figures[ndiv] = {
            "bandwidth": bandwidth,
            "margin": margin,
            "spur": model.reference_spur_dbc(at_lock, ring.kvco[ndiv], charge),
            "charge": charge,
        }
    return figures


def pump_mismatch_charge(pump):
    """Charge that the worst up/down difference over the window leaves in one reset pulse."""
    worst = max((point.up - point.dn for point in pump.points), key=abs)
    return worst * pump.reset_pulse


def children_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def worst_figures(figures):
    """Return the rows' figures: the lowest and highest bandwidth, the lowest margin, the highest spur."""
    if not figures:
        raise fit.FitError("no divide ratio to take the worst figures from")
    bandwidths = [values["bandwidth"] for values in figures.values()]
    return {
        "bandwidth_low": min(bandwidths),
        "bandwidth_high": max(bandwidths),
        "margin": min(values["margin"] for values in figures.values()),
        "spur": max(values["spur"] for values in figures.values()),
    }


def measure(run_dir, vdd, ndiv, log=print):
    """Run every block fit at the corner; return the loop fit, the ring search, the pump fit and
    the pole of vbp from vctrl."""
    nsel = ndiv - 9

    # Hold voltage
    hold = ringtime.hold_voltage(run_dir, vdd)
    log(f"model: hold voltage {hold:.3f} V")

    # Filter first, as it is the shortest run
    resistor, c1, c2 = fit.loop_filter(run_dir, vdd, hold, log)
    log(f"  filter: R {resistor / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")

    # Ring at the searched bands
    ring = fit.ring_search(run_dir, vdd, hold, RATIOS, log=log)
    lock = ring.locks[ndiv]

    # Pump over the window and at every lock voltage
    pump = fit.pump(run_dir, vdd, fit.pump_levels(vdd, ring.locks.values()))
    for point in pump.points:
        log(f"  pump at {point.vctrl:.3f} V: up {point.up * 1e6:.2f} uA, dn {point.dn * 1e6:.2f} uA, "
            f"mismatch {point.mismatch * 100:+.2f} %, net charge in phase {point.net_charge * 1e15:+.3f} fC")
    log(f"  reset pulse {pump.reset_pulse * 1e12:.0f} ps")

    # Delay and pole
    delay, parts = fit.edge_delay(run_dir, vdd, nsel, lock)
    log(f"  edge delay {delay * 1e12:.0f} ps: " + ", ".join(f"{name} {value * 1e12:.0f}" for name, value in parts.items()))
    vbp_pole = min(fit.vco_pole(run_dir, vdd, voltage) for voltage in ring.locks.values())
    log(f"  vctrl to vbp pole {vbp_pole / 1e6:.0f} MHz (lowest over the lock voltages)")

    # Lag of the ring itself, from a vctrl step at the lock point
    # The control follower in the vco's bias delays the ring by a few nanoseconds, which vbp
    # does not show, so the model takes the whole lag from the step.
    ring_lag, ring_pole = fit.ring_step(run_dir, vdd, ring.bands[ndiv], lock, nsel, log)

    # Trim curve and detector threshold
    crossing, mean = fit.trim_curve(run_dir, vdd, nsel, lock)
    reference = fit.detector_reference(run_dir, vdd)
    threshold = fit.threshold_in_duty(crossing, mean, reference)
    log("  duty by trim code: " + " ".join(f"{value:.2f}" for value in crossing) + " %")
    log(f"  detector reference {reference:.3f} % of vddo, threshold {threshold:.3f} % of output duty")

    at_corner = pump.at(lock)
    loop_fit = model.LoopFit(
        icp_up=at_corner.up, icp_dn=at_corner.dn, resistor=resistor, c1=c1, c2=c2,
        curves=ring.curves, hold_voltage=hold, window=plan.control_window(vdd), edge_delay=delay,
        reset_pulse=pump.reset_pulse, vco_pole_hz=ring_pole, vco_delay=ring_lag, duty_by_code=list(crossing),
        duty_threshold=threshold)
    return loop_fit, ring, pump, vbp_pole


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="plain run at this corner, outside signoff")
    args = parser.parse_args(argv)

    try:
        run_dir, vdd, ndiv, name = ngspice.bench_run("model", args.corner)
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    log = lambda text: print(text, flush=True)
    log(f"model: corner {name}, vdd {vdd} V, fit at divide by {ndiv}, in {run_dir}")
    try:
        loop_fit, ring, pump, vbp_pole = measure(run_dir, vdd, ndiv, log)
        model.save_fit(loop_fit, run_dir / "fit.json")
        log(f"model: fit written to {run_dir / 'fit.json'}")
        figures = ratio_figures(loop_fit, ring, pump)
        worst = worst_figures(figures)
        cpu = children_cpu()

        # Cold start through band search, lock and trim
        # Leave Icarus out of the ngspice CPU time
        before = children_cpu()
        lock_us = sequence.lock_time_us(loop_fit, ndiv, run_dir / "sequence")
        log(f"model: reset to RUN in {lock_us:.2f} us at divide by {ndiv}, "
            f"{children_cpu() - before:.0f} s of Icarus CPU time")

        # Random jitter at the slow corner, an estimate from the ISF and .noise
        jitter_ps = None
        if name in JITTER_CORNERS:
            before = children_cpu()
            estimate = noise.jitter_estimate(run_dir, vdd, loop_fit, ring.bands[ndiv], ring.locks[ndiv], ndiv,
                                             plot=run_dir / "phase_noise.png", title=name)
            jitter_ps = estimate.jitter * 1e12
            cpu += children_cpu() - before
            log(f"model: random jitter estimate {jitter_ps:.1f} ps rms at divide by {ndiv}")
    except (ngspice.SimulationError, edges.WaveformError, fit.FitError, sequence.SimulationError,
            noise.NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    log(f"model: ngspice CPU time {cpu:.0f} s on one thread")
    print(f"fit_icp_ua = {loop_fit.icp * 1e6:.3f}")
    print(f"fit_r_kohm = {loop_fit.resistor / 1e3:.3f}")
    print(f"fit_c1_pf = {loop_fit.c1 * 1e12:.3f}")
    print(f"fit_c2_pf = {loop_fit.c2 * 1e12:.4f}")
    print(f"fit_edge_delay_ps = {loop_fit.edge_delay * 1e12:.1f}")
    print(f"fit_reset_pulse_ps = {loop_fit.reset_pulse * 1e12:.1f}")
    print(f"fit_ring_lag_ns = {loop_fit.vco_delay * 1e9:.3f}")
    print(f"fit_vbp_pole_mhz = {vbp_pole / 1e6:.1f}")
    print(f"pump_mismatch_pct = {pump.worst_mismatch() * 100:.3f}")
    for ndiv in RATIOS:
        print(f"band_n{ndiv} = {ring.bands[ndiv]}")
        print(f"lock_v_n{ndiv} = {ring.locks[ndiv]:.4f}")
        print(f"kvco_n{ndiv}_mhz_per_v = {ring.kvco[ndiv] / 1e6:.2f}")
        print(f"bandwidth_n{ndiv}_mhz = {figures[ndiv]['bandwidth'] / 1e6:.3f}")
        print(f"phase_margin_n{ndiv}_deg = {figures[ndiv]['margin']:.2f}")
        print(f"spur_n{ndiv}_dbc = {figures[ndiv]['spur']:.2f}")
    print(f"bandwidth_mhz = {worst['bandwidth_low'] / 1e6:.3f}")
    print(f"bandwidth_mhz = {worst['bandwidth_high'] / 1e6:.3f}")
    print(f"phase_margin_deg = {worst['margin']:.2f}")
    print(f"spur_dbc = {worst['spur']:.2f}")
    print(f"lock_us = {lock_us:.3f}")
    if jitter_ps is not None:
        print(f"jitter_ps = {jitter_ps:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
