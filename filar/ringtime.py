"""Ring timing at one band and control voltage, and the pump's hold point it starts from"""

import re
from pathlib import Path

from filar import ngspice
from filar.plan import code_sources, control_window, pins, supplies, TRIM_NOMINAL

# Ring timing after power-up
# The ring's bias settles within about 25 ns of the supply ramp, and the ring runs up to 6 %
# fast before that, so it is timed over at least 16 periods from 40 ns on.
RING_SETTLE = 40e-9
RING_PERIODS = 16
RING_STOP = 110e-9
RING_MARGIN = 1.1

# Lock voltage: the ring within 0.05 % of the target (0.3 MHz at 550 MHz, under 1 mV of vctrl)
# Within 0.2 %, the loop bench at tt (2026-12-22) preset 0.458 V with the ring 0.14 % slow and
# read 22.3 ps of lock error, where 0.453 V with the ring 0.14 % fast had read 15.9 ps.
LOCK_TOLERANCE = 5e-4

# Control window
WINDOW_LOW = 0.3
WINDOW_HEADROOM = 0.4

# Pump bias nodes preset at their operating point, with the rail of each bypass capacitor
# From a supply ramp, vbn and the cascode biases take 300 to 600 ns to settle through their
# bypass capacitors at tt, and the up current is missing for the first 200 ns.
PUMP_BIAS = {"vbn": "vss", "vbcn": "vss", "ota_out": "vss", "vbp": "vdd", "vbcp": "vdd"}


def ring_deck(vdd, band, vctrl, nsel, stop):
    """Ring with its buffers, doubler, divider and driver, vctrl from the bench."""
    codes, net = code_sources(vdd, band, TRIM_NOMINAL, nsel, 0)
    return f"""* ring frequency at one band and control voltage
.include header.spice
.include cells.spice
.include load.spice
.options method=trap
{supplies(vdd)}
{codes}
vctrl vctrl 0 {vctrl}
xvco vctrl {pins(net, "band0 band1 band2 trim0 trim1 trim2 trim3")} clk2x clk1x vdd 0 vco
xdiv clk1x {pins(net, "nsel0 nsel1")} fb_clk vdd 0 div
xdrv clk2x clk_out vddo 0 drv
xload clk_out 0 bump_line_load
xwclk2x clk2x 0 cparasitic C=12f
xwclk1x clk1x 0 cparasitic C=6f
.tran 20p {stop} 0 20p
.meas tran t_first when v(clk1x)={vdd / 2} rise=1 td={RING_SETTLE:.3e}
.meas tran t_second when v(clk1x)={vdd / 2} rise=2 td={RING_SETTLE:.3e}
.meas tran t_last when v(clk1x)={vdd / 2} rise=last
.end
"""


def timed_periods(values, stop, where):
    """Return the whole periods between the first and last timed edges, and their span.

    The first two edges after the settling time give the period, which counts the periods up
    to the run's last edge. A last edge more than three periods before the stop time means
    that the ring stopped.
    """
    for name in ("t_first", "t_second", "t_last"):
        if name not in values:
            raise ngspice.SimulationError(f"ring {where}: no {name} measured")
    period = values["t_second"] - values["t_first"]
    span = values["t_last"] - values["t_first"]
    if period <= 0 or span < period:
        raise ngspice.SimulationError(f"ring {where}: edges out of order")
    if stop - values["t_last"] > 3 * period:
        raise ngspice.SimulationError(
            f"ring {where}: the ring stopped, its last edge is at {values['t_last'] * 1e9:.1f} ns "
            f"of {stop * 1e9:.1f} ns")
    return round(span / period), span


def ring_frequency(run_dir, vdd, band, vctrl, nsel, slowest=None, periods=RING_PERIODS):
    """Time the ring over at least the given number of periods after its bias settles.

    slowest, a frequency that the ring is known not to fall below, ends the run where a ring 10 %
    slower than that would give its last timed edge. Such a run times the ring within a few parts
    in 100,000 of a full run (550.79 against 550.77 MHz at tt in band 1 at 0.453 V, where the
    shorter run took 38 s of CPU time and the full one about 45 s); ngspice's steps depend a
    little on the stop time. A ring too slow to give those periods before the stop time is run
    again, for as long as its first period shows it needs.
    """
    where = f"at band {band}, vctrl {vctrl:.3f} V"
    stop = RING_STOP
    if slowest is not None:
        stop = min(stop, RING_SETTLE + (periods + 1) / (0.9 * slowest))
    for _ in range(2):
        name = f"ring_b{band}_{vctrl:.3f}"
        try:
            log = ngspice.run(ring_deck(vdd, band, vctrl, nsel, stop), run_dir, name=name)
        except ngspice.SimulationError:
            log = (Path(run_dir) / f"{name}.log").read_text()
            if re.search(r"measure\s+t_(first|second)\b", log):
                raise ngspice.SimulationError(
                    f"ring {where}: the ring stopped, fewer than two edges after "
                    f"{RING_SETTLE * 1e9:.0f} ns") from None
            raise
        values = ngspice.measures(log)
        counted, span = timed_periods(values, stop, where)
        if counted >= periods:
            return counted / span

        # Rerun long enough for the periods that the first period asks for
        period = values["t_second"] - values["t_first"]
        stop = RING_SETTLE + (periods + 2) * period * RING_MARGIN
    raise ngspice.SimulationError(f"ring {where}: only {counted} periods before {stop * 1e9:.1f} ns")


def pump_operating_point(run_dir, vdd):
    """Return vctrl as the pump's hold divider sets it, and the pump's bias nodes, from one .op."""
    nodes = " ".join(f"v(xcp.{node})" for node in PUMP_BIAS)
    deck = f"""* hold voltage and bias of the pump
.include header.spice
.include cells.spice
{supplies(vdd, ramp=False)}
vhold src_hold 0 {vdd}
xbuf_hold vc_hold src_hold vbench 0 sg13g2_buf_1
vup up 0 0
vdn dn 0 0
xcp up dn vc_hold vctrl vdd 0 cp
xlpf vctrl 0 lpf
.op
.control
run
print v(vctrl) {nodes}
.endc
.end
"""
    log = ngspice.run(deck, run_dir, name="hold")
    values = {}
    for line in log.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0].lower().startswith("v("):
            values[fields[0].lower()[2:-1]] = float(fields[1])
    if "vctrl" not in values:
        raise ngspice.SimulationError("hold voltage: v(vctrl) was not printed")
    bias = {}
    for node in PUMP_BIAS:
        if f"xcp.{node}" not in values:
            raise ngspice.SimulationError(f"pump bias: v(xcp.{node}) was not printed")
        bias[node] = values[f"xcp.{node}"]
    return values["vctrl"], bias


def hold_voltage(run_dir, vdd):
    """Return vctrl as the pump's hold divider sets it."""
    return pump_operating_point(run_dir, vdd)[0]


def bias_presets(bias, vdd):
    """Return the .ic terms that start the pump's bias nodes at their operating point.

    The supply ramps from zero after the presets apply, and a bypass capacitor to vdd carries
    its node up with it, so such a node is preset vdd below its operating point.
    """
    terms = []
    for node, value in bias.items():
        if PUMP_BIAS[node] == "vdd":
            value -= vdd
        terms.append(f"v(xdut.xcp.{node})={value:.4f}")
    return terms


def slower_band(known, band):
    """Return the fastest of the known bands above band, a bound below its frequency, or None.

    A higher band adds capacitance, so it is never faster than a lower one, and a run of band
    can end where that bound says its last timed edge must have come.
    """
    slower = [frequency for other, frequency in known.items() if other > band]
    return max(slower) if slower else None


def lock_voltage(run_dir, vdd, band, nsel, target, known, tolerance=LOCK_TOLERANCE):
    """Find vctrl at which the ring runs at the target, by a secant search on the curve.

    known is a (vctrl, frequency) point of this band already measured, at the hold voltage. The
    ring slows as vctrl rises, so the window's end on the target's side brackets the target with
    it, which also shows that the band reaches the target inside the window. Secant steps inside
    that bracket follow, each a run that ends early, as the ring is no slower than the bracket's
    slower end. tolerance is the share of the target within which the search stops.
    """
    low, high = control_window(vdd)
    start, at_start = known
    if abs(at_start - target) < tolerance * target:
        return start, [known]
    end = low if at_start < target else high
    at_end = ring_frequency(run_dir, vdd, band, end, nsel, slowest=at_start if end == low else None)
    print(f"  band {band}: {at_start / 1e6:.1f} MHz at {start:.3f} V, {at_end / 1e6:.1f} MHz at "
          f"{end:.2f} V", flush=True)
    if not min(at_start, at_end) <= target <= max(at_start, at_end):
        raise ngspice.SimulationError(
            f"band {band} does not reach {target / 1e6:.1f} MHz inside the control window")
    slowest = min(at_start, at_end)
    points = [(start, at_start), (end, at_end)]
    for _ in range(3):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        guess = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
        guess = min(max(guess, min(start, end)), max(start, end))
        points.append((guess, ring_frequency(run_dir, vdd, band, guess, nsel, slowest=slowest)))
        print(f"  band {band}: {points[-1][1] / 1e6:.2f} MHz at {guess:.4f} V", flush=True)
        if abs(points[-1][1] - target) < tolerance * target:
            break
    return points[-1][0], points
