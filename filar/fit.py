"""Block fits for the loop model"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from filar import edges, ngspice, plan, ringtime

from filar.plan import REF_HZ, REF_PERIOD

# Pump pattern: slots of ref and fb edges, the last one a whole reference period in phase
# The pump leaks a few tens of nA between pulses, so the net charge is taken over a whole
# reference period and not over the pulse alone.
PUMP_SLOTS = (("phase", 10e-9), ("up", 10e-9), ("dn", 10e-9), ("phase", 10e-9), ("phase", REF_PERIOD))
PUMP_LEAD = 4e-9
PUMP_FIRST_EDGE = 2e-9
PUMP_STEP = 10e-12
PUMP_MERGE = 5e-3
PUMP_READ = (1.5e-9, 3.5e-9)

# Filter impedance from 10 kHz to the reference frequency
# The vco's bias loads vctrl through the gate of its follower, whose source is no AC ground, so
# the load is a lossy capacitance, and above the reference the resistor strips and capacitor
# plates act as distributed lines. The three-element Z(s) follows the measured impedance within
# 2.5 % around the crossover but up to 7.2 % at 50 MHz (fast), so a fit is refused only past 10 %.
FILTER_FREQUENCIES = np.geomspace(1e4, 5e7, 19)
FILTER_TOLERANCE = 0.10
FILTER_DC_RESISTOR = 1e9
VCTRL_WIRE = 10e-15


class FitError(ValueError):
    pass


@dataclass
class PumpPoint:
    vctrl: float
    up: float
    dn: float
    net_charge: float

    @property
    def mismatch(self):
        """Up less down over their mean; positive when the sink is the stronger."""
        return (self.up - self.dn) / ((self.up + self.dn) / 2)


@dataclass
class PumpFit:
    points: list
    reset_pulse: float

    def at(self, vctrl):
        """Currents and net charge at vctrl, interpolated between the measured levels."""
        levels = [point.vctrl for point in self.points]
        if not min(levels) - 1e-9 <= vctrl <= max(levels) + 1e-9:
            raise FitError(f"vctrl {vctrl:.3f} V lies outside the pump's measured levels "
                           f"{min(levels):.3f} to {max(levels):.3f} V")
        order = np.argsort(levels)
        values = {}
        for name in ("up", "dn", "net_charge"):
            column = [getattr(self.points[index], name) for index in order]
            values[name] = float(np.interp(vctrl, np.asarray(levels)[order], column))
        return PumpPoint(vctrl, **values)

    def worst_mismatch(self):
        """The mismatch of largest magnitude over the measured levels, with its sign."""
        if not self.points:
            raise FitError("no pump levels to pick the worst mismatch from")
        return max((point.mismatch for point in self.points), key=abs)


# Charge pump

def pump_deck(vdd, levels):
    """PFD and pump chains, one a level, vctrl held by sources that read the pump current."""
    starts = PUMP_FIRST_EDGE + np.concatenate([[0.0], np.cumsum([length for _, length in PUMP_SLOTS])])

    # Shift fb late in the up slot and ref late in the dn slot
    def pwl(which):
        points = ["0 0"]
        for (slot, length), edge in zip(PUMP_SLOTS, starts):
            late = (slot == "up" and which == "fb") or (slot == "dn" and which == "ref")
            edge += PUMP_LEAD if late else 0.0
            high = min(length / 2, 5e-9)
            points += [f"{edge:.4e} 0", f"{edge + 50e-12:.4e} {vdd}",
                       f"{edge + high:.4e} {vdd}", f"{edge + high + 50e-12:.4e} 0"]
        return "pwl(" + " ".join(points) + ")"

    lines = [
        "* PFD and pump at several control voltages",
        ".include header.spice",
        ".include cells.spice",
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        "vzero zero 0 0",
        "xlow low zero vdd 0 sg13g2_buf_1",
        f"vref ref_source 0 {pwl('ref')}",
        f"vfb fb_source 0 {pwl('fb')}",
    ]
    for index, level in enumerate(levels):
        lines += [
            f"xref{index} ref{index} ref_source vdd 0 sg13g2_buf_1",
            f"xfb{index} fb{index} fb_source vdd 0 sg13g2_buf_1",
            f"xpfd{index} ref{index} fb{index} up{index} dn{index} vdd 0 pfd",
            f"xcp{index} up{index} dn{index} low vc{index} vdd 0 cp",
            f"vmeter{index} vc{index} level{index} 0",
            f"vlevel{index} level{index} 0 {level:.4f}",
        ]

    # Read currents mid-pulse, the reset pulse and the net charge of the last period
    names = [slot for slot, _ in PUMP_SLOTS]
    up_slot = starts[names.index("up")]
    dn_slot = starts[names.index("dn")]
    last = starts[-2] - 1e-9
    stop = starts[-1]
    lines.append(f".tran {PUMP_STEP:.3e} {stop + 0.5e-9:.4e} 0 {PUMP_STEP:.3e}")
    half = vdd / 2
    for index in range(len(levels)):
        lines += [
            f".meas tran sink{index} avg i(vmeter{index}) from={up_slot + PUMP_READ[0]:.4e} "
            f"to={up_slot + PUMP_READ[1]:.4e}",
            f".meas tran source{index} avg i(vmeter{index}) from={dn_slot + PUMP_READ[0]:.4e} "
            f"to={dn_slot + PUMP_READ[1]:.4e}",
            f".meas tran charge{index} integ i(vmeter{index}) from={last:.4e} to={last + REF_PERIOD:.4e}",
            f".meas tran pulse{index} trig v(up{index}) val={half} td={last:.4e} rise=1 "
            f"targ v(up{index}) val={half} td={last:.4e} fall=1",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_pump(values, levels):
    """Build a PumpFit from the measures of pump_deck; raise on a missing or senseless one."""
    points, pulses = [], []
    for index, level in enumerate(levels):
        names = [f"sink{index}", f"source{index}", f"charge{index}", f"pulse{index}"]
        missing = [name for name in names if name not in values]
        if missing:
            raise FitError(f"pump at {level:.3f} V: no {', '.join(missing)} measured")
        up, dn = -values[f"sink{index}"], values[f"source{index}"]
        if up <= 0 or dn <= 0:
            raise FitError(f"pump at {level:.3f} V: up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA; "
                           "one of them does not flow")
        points.append(PumpPoint(level, up, dn, values[f"charge{index}"]))
        pulses.append(values[f"pulse{index}"])
    return PumpFit(points, float(max(pulses)))


def pump(run_dir, vdd, levels):
    """Measure the pump's currents, its net charge in phase and the PFD's reset pulse."""
    levels = [float(level) for level in levels]
    log = ngspice.run(pump_deck(vdd, levels), run_dir, name="fit_pump")
    return read_pump(ngspice.measures(log), levels)


def pump_levels(vdd, extra=()):
    """Both ends and the middle of the control window, with any extra control voltages."""
    low, high = plan.control_window(vdd)
    levels = [round(float(level), 4) for level in np.linspace(low, high, 3)]

    # Skip an extra level within 5 mV of one already run, which would cost a chain for nothing
    for level in sorted(round(float(level), 4) for level in extra):
        if all(abs(level - other) > PUMP_MERGE for other in levels):
            levels.append(level)
    return sorted(levels)


# Loop filter

def bias_lines(vdd):
    """The vco's bias with its four cells held in the split state and its four buffers.

    The ring cannot oscillate in an AC run and its metastable point has no operating point
    that ngspice finds, so the cells are held with one side low, as in the replica bias bench.
    vctrl reaches the vco through this cell alone.
    """
    lines = [f"vsplit split 0 {vdd - 0.5:.4f}",
             "xbias vctrl vbn vbp vbn_buffer vdd 0 vco_bias"]
    for index in range(1, 5):
        lines.append(f"xstage{index} vdd split p{index} n{index} vbn vbp vdd 0 vco_stage")
    for index in range(1, 5):
        lines.append(f"xbuffer{index} vdd split 0 0 0 vdd vbn_buffer o{index} ob{index} vdd 0 vco_buffer")
    return "\n".join(lines)


def filter_deck(vdd, vctrl, frequencies=FILTER_FREQUENCIES):
    """AC current into vctrl of the filter with its loads: the pump off, the vco's bias, the wire."""
    lines = [
        "* loop filter impedance at vctrl",
        ".include header.spice",
        ".include cells.spice",
        f"vdd vdd 0 {vdd}",
        "vzero zero 0 0",
        "xlow low zero vdd 0 sg13g2_buf_1",
        "xcp low low low vctrl vdd 0 cp",
        "xlpf vctrl 0 lpf",
        bias_lines(vdd),
        f"xwire vctrl 0 cparasitic C={VCTRL_WIRE * 1e15:g}f",
        f"rdc vctrl vset {FILTER_DC_RESISTOR:g}",
        f"vset vset 0 {vctrl:.4f}",
        "iin 0 vctrl dc 0 ac 1",
        ".control",
        "ac dec 10 1e4 1e8",
        "let zr = real(v(vctrl))",
        "let zi = imag(v(vctrl))",
    ]
    for index, frequency in enumerate(frequencies):
        lines.append(f"meas ac zr{index} find zr at={frequency:.6e}")
        lines.append(f"meas ac zi{index} find zi at={frequency:.6e}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_model(frequency, resistor, c1, c2):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * c1 * c2 / (c1 + c2)))


def fit_filter(frequency, impedance):
    """Fit R, C1 and C2 of Z(s) to a measured impedance; return them in ohms and farads."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 6 or frequency.size != impedance.size:
        raise FitError("the filter fit needs at least six impedance points, one a frequency")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise FitError("the filter impedance holds a zero or a value that is not finite")
    omega = 2 * math.pi * frequency

    # Start from the total capacitance, the shunt capacitance and the resistive plateau
    total = 1 / (omega[0] * abs(impedance[0]))
    shunt = 1 / (omega[-1] * abs(impedance[-1]))
    if not 0 < shunt < total:
        raise FitError("the impedance does not fall from a larger to a smaller capacitance")
    resistor = float(np.max(impedance.real)) * (total / (total - shunt)) ** 2
    start = np.log([resistor, total - shunt, shunt])

    def residual(logs):
        with np.errstate(all="ignore"):
            ratio = filter_model(frequency, *np.exp(logs)) / impedance - 1
        return np.concatenate([ratio.real, ratio.imag])

    result = optimize.least_squares(residual, start, method="lm")
    worst = filter_fit_error(frequency, impedance, np.exp(result.x))
    if not worst <= FILTER_TOLERANCE:
        raise FitError(f"Z(s) fits the filter impedance only within {worst:.1%}")
    return tuple(float(value) for value in np.exp(result.x))


def filter_fit_error(frequency, impedance, values):
    """Largest relative difference of Z(s) with values (R, C1, C2) from a measured impedance."""
    with np.errstate(all="ignore"):
        return float(np.max(np.abs(filter_model(frequency, *values) / np.asarray(impedance) - 1)))


def read_impedance(values, frequencies, dc_resistor=FILTER_DC_RESISTOR):
    """Return the filter's own impedance from the measures of filter_deck."""
    points = []
    for index in range(len(frequencies)):
        if f"zr{index}" not in values or f"zi{index}" not in values:
            raise FitError(f"filter impedance: point {index} ({frequencies[index]:.3g} Hz) not measured")
        points.append(complex(values[f"zr{index}"], values[f"zi{index}"]))
    measured = np.asarray(points)

    # Take away the bench's DC path
    return 1 / (1 / measured - 1 / dc_resistor)


def loop_filter(run_dir, vdd, vctrl, log=None):
    """Measure the filter with its vctrl load and return R, C1 and C2."""
    text = ngspice.run(filter_deck(vdd, vctrl), run_dir, name="fit_filter")
    impedance = read_impedance(ngspice.measures(text), FILTER_FREQUENCIES)
    values = fit_filter(FILTER_FREQUENCIES, impedance)
    if log is not None:
        error = filter_fit_error(FILTER_FREQUENCIES, impedance, values)
        log(f"  filter: Z(s) within {error:.1%} of the measured impedance up to "
            f"{FILTER_FREQUENCIES[-1] / 1e6:.0f} MHz")
    return values


# Edge delay

# Ring-like taps: the sources overshoot both rails and the node's RC rounds them to the ring's swing
TAP_RESISTOR = 2.5e3
TAP_CAPACITOR = 150e-15
TAP_LOW_BELOW_VDD = 0.62
TAP_HIGH_ABOVE_VDD = 0.12
DELAY_STOP = 40e-9
DELAY_STEP = 20e-12
REF_LAG = 3e-9


def delay_deck(vdd, nsel, vctrl):
    """Feedback path from ring-like taps through buffers, AND and divider into the PFD, and the
    reference path through its kit buffer, with a second PFD on a lagging copy of the reference."""
    ndiv = nsel + 9
    period = 1 / (ndiv * REF_HZ)
    low, high = vdd - TAP_LOW_BELOW_VDD, vdd + TAP_HIGH_ABOVE_VDD
    edge = 0.26 * period
    width = period / 2 - edge
    ref_high = REF_PERIOD / 2 - 50e-12
    codes, net = plan.code_sources(vdd, 4, plan.TRIM_NOMINAL, nsel, 0)
    tap = lambda start, first, second: (
        f"pulse({first:.4f} {second:.4f} {start:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.4e})")
    return f"""* edge delays of the reference and feedback paths
.include header.spice
.include cells.spice
.include load.spice
.options method=trap
{plan.supplies(vdd)}
{codes}
* ring taps, X leading Y by a quarter period
vxp sxp 0 {tap(0, low, high)}
vxn sxn 0 {tap(0, high, low)}
vyp syp 0 {tap(period / 4, low, high)}
vyn syn 0 {tap(period / 4, high, low)}
rxp sxp xp {TAP_RESISTOR:g}
cxp xp 0 {TAP_CAPACITOR:g}
rxn sxn xn {TAP_RESISTOR:g}
cxn xn 0 {TAP_CAPACITOR:g}
ryp syp yp {TAP_RESISTOR:g}
cyp yp 0 {TAP_CAPACITOR:g}
ryn syn yn {TAP_RESISTOR:g}
cyn yn 0 {TAP_CAPACITOR:g}
* buffers from the vco's own bias, doubler, driver and divider
vctrl vctrl 0 {vctrl:.4f}
xbias vctrl vbn vbp vbn_buffer vdd 0 vco_bias
xbufx xp xn {plan.pins(net, "trim0 trim1 trim2 trim3")} vbn_buffer x xb vdd 0 vco_buffer
xbufy yp yn 0 0 0 vdd vbn_buffer y yb vdd 0 vco_buffer
xdoubler x xb y yb clk2x clk1x vdd 0 vco_doubler
xdrv clk2x clk_out vddo 0 drv
xload clk_out 0 bump_line_load
xdiv clk1x {plan.pins(net, "nsel0 nsel1")} fb_clk vdd 0 div
* reference through its kit buffer; the loop's PFD and a second one on a lagging reference
vref src_ref 0 pulse(0 {vdd} {REF_PERIOD / 4:.4e} 50p 50p {ref_high:.4e} {REF_PERIOD:.4e})
xbuf_ref ref_in src_ref vbench 0 sg13g2_buf_1
vlag src_lag 0 pulse(0 {vdd} {REF_PERIOD / 4 + REF_LAG:.4e} 50p 50p {ref_high:.4e} {REF_PERIOD:.4e})
xbuf_lag lag src_lag vbench 0 sg13g2_buf_1
xpfd ref_in fb_clk up dn vdd 0 pfd
xpfd_probe ref_in lag up_probe dn_probe vdd 0 pfd
xcp up_probe dn_probe {net["vc_hold"]} vc_probe vdd 0 cp
vc_probe vc_probe 0 {vctrl:.4f}
* wire loads as at the top level
xwx x 0 cparasitic C=4f
xwxb xb 0 cparasitic C=4f
xwy y 0 cparasitic C=4f
xwyb yb 0 cparasitic C=4f
xwclk2x clk2x 0 cparasitic C=12f
xwclk1x clk1x 0 cparasitic C=6f
xwfb fb_clk 0 cparasitic C=8f
xwref ref_in 0 cparasitic C=8f
xwup up 0 cparasitic C=4f
xwdn dn 0 cparasitic C=4f
xwup_probe up_probe 0 cparasitic C=4f
xwdn_probe dn_probe 0 cparasitic C=4f
.tran {DELAY_STEP:.3e} {DELAY_STOP:.4e} 0 {DELAY_STEP:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata delay.dat v(xp) v(xn) v(yp) v(yn) v(clk1x) v(fb_clk) v(src_ref) v(ref_in) v(lag) v(up_probe) v(dn_probe)
.endc
.end
"""


def latest_before(causes, effects):
    """For each effect, the time since the latest cause before it; effects with none are skipped."""
    causes = np.sort(np.asarray(causes, dtype=float))
    delays = []
    for effect in np.asarray(effects, dtype=float):
        index = np.searchsorted(causes, effect) - 1
        if index >= 0:
            delays.append(effect - causes[index])
    if not delays:
        raise FitError("no edge follows a cause")
    return float(np.mean(delays))


def path_delays(wave, vdd):
    """Return the delays of the reference buffer, the PFD, the divider and the tap-to-AND path."""
    time = wave["time"]
    half = vdd / 2
    rising = lambda name, level=half: edges.crossings(time, wave[name], level, "rising")
    taps = np.concatenate([edges.crossings(time, wave["v(xp)"] - wave["v(xn)"], 0.0, "both"),
                           edges.crossings(time, wave["v(yp)"] - wave["v(yn)"], 0.0, "both")])
    clk1x = rising("v(clk1x)")
    feedback = rising("v(fb_clk)")
    if feedback.size == 0 or clk1x.size == 0:
        raise FitError("the divider gave no output edge")
    up = latest_before(rising("v(ref_in)"), rising("v(up_probe)"))
    dn = latest_before(rising("v(lag)"), rising("v(dn_probe)"))
    parts = {
        "reference_buffer": latest_before(rising("v(src_ref)"), rising("v(ref_in)")),
        "pfd": (up + dn) / 2,
        "divider": latest_before(clk1x, feedback),
        "and": latest_before(taps, clk1x),
    }
    for name, value in parts.items():
        if not 0 < value < 2e-9:
            raise FitError(f"{name} delay of {value * 1e12:.0f} ps is not a gate delay")
    return parts


def edge_delay(run_dir, vdd, nsel, vctrl):
    """Measure the delay that the reference and feedback edges add to the loop; return the
    total and its parts in seconds."""
    ngspice.run(delay_deck(vdd, nsel, vctrl), run_dir, name="fit_delay")
    parts = path_delays(edges.read_wrdata(run_dir / "delay.dat"), vdd)
    return sum(parts.values()), parts


# Pole from vctrl to the ring

POLE_FREQUENCIES = np.logspace(6, 10, 41)


def pole_deck(vdd, vctrl, frequencies=POLE_FREQUENCIES):
    """AC response of the ring's bias voltages to vctrl, the cells and buffers as loads."""
    lines = [
        "* vctrl to the ring's bias",
        ".include header.spice",
        ".include cells.spice",
        f"vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 dc {vctrl:.4f} ac 1",
        bias_lines(vdd),
        ".control",
        "ac dec 10 1e6 1e10",
        "let gain_vbn = mag(v(vbn))",
        "let gain_vbp = mag(v(vbp))",
    ]
    for index, frequency in enumerate(frequencies):
        lines.append(f"meas ac vbn{index} find gain_vbn at={frequency:.6e}")
        lines.append(f"meas ac vbp{index} find gain_vbp at={frequency:.6e}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_pole(frequency, magnitude):
    """Return the -3 dB frequency of a low-pass magnitude response, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise FitError("a pole fit needs at least three points, one a frequency")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise FitError("the response holds a zero or a value that is not finite")
    relative = magnitude / magnitude[0]
    below = np.flatnonzero(relative < 1 / math.sqrt(2))
    if below.size == 0:
        raise FitError(f"the response does not fall by 3 dB below {frequency[-1]:.3g} Hz")
    index = below[0]
    if index == 0:
        raise FitError("the response is already 3 dB down at the first frequency")
    log_f = np.log(frequency[index - 1: index + 1])
    log_m = np.log(relative[index - 1: index + 1])
    return float(np.exp(np.interp(math.log(1 / math.sqrt(2)), log_m[::-1], log_f[::-1])))


def vco_pole(run_dir, vdd, vctrl):
    """Return the -3 dB frequency of vbp from vctrl, in Hz.

    vctrl moves the tail current through vbn, and the replica moves vbp until the swing is
    restored; the delay of a symmetric-load cell follows its load, so the ring's frequency
    follows vbp. vbn itself shows no -3 dB point, as the control device's gate capacitance
    feeds vctrl straight through at high frequencies.
    """
    log = ngspice.run(pole_deck(vdd, vctrl), run_dir, name="fit_pole")
    values = ngspice.measures(log)
    names = [f"vbp{index}" for index in range(len(POLE_FREQUENCIES))]
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"pole: {len(missing)} points of vbp not measured")
    return fit_pole(POLE_FREQUENCIES, [values[name] for name in names])


# Total lag from a vctrl step

# The step lowers vctrl by STEP_SIZE around the lock voltage, as an up pulse does. The ring's
# bias takes about 55 ns from the supply ramp to settle, so the fit starts there and the step
# comes STEP_AT later; the record then runs on until the ring has held its new frequency for
# STEP_SETTLED past the longest lag.
STEP_SIZE = 0.04
STEP_FIT_FROM = 55e-9
STEP_AT = 65e-9
STEP_EDGE = 50e-12
STEP_LONGEST = 10e-9
STEP_SETTLED = 20e-9
STEP_STOP = STEP_AT + STEP_LONGEST + STEP_SETTLED + 2e-9
STEP_LEAST = 6
STEP_SMALLEST = 2e-3
STEP_DRIFT = 0.1
STEP_RESIDUAL = 0.005


def step_deck(vdd, band, vctrl, nsel, probes=(), size=STEP_SIZE, stop=STEP_STOP):
    """The ring deck of the ring runs, its vctrl source stepped down by size around vctrl.

    A negative size steps vctrl up. probes names further nodes whose voltages go into step.dat
    after the ring's outputs.
    """
    high, low = vctrl + size / 2, vctrl - size / 2
    deck = ringtime.ring_deck(vdd, band, high, nsel, stop)
    source = f"vctrl vctrl 0 {high}\n"
    if source not in deck:
        raise FitError("the ring deck has no vctrl source to step")
    step = (f"vctrl vctrl 0 pwl(0 {high:.4f} {STEP_AT:.4e} {high:.4f} "
            f"{STEP_AT + STEP_EDGE:.4e} {low:.4f})\n")
    body = "\n".join(line for line in deck.replace(source, step).splitlines() if line != ".end")
    vectors = " ".join(f"v({node})" for node in ("xvco.x_p", "xvco.x_n", *probes))
    return body + f"""
.save {vectors}
.control
run
set wr_singlescale
set wr_vecnames
wrdata step.dat {vectors}
.endc
.end
"""


def half_drift(times, where):
    """Frequency of the later half of a run of crossings less that of the earlier half, in Hz."""
    middle = times.size // 2
    early, late = times[:middle + 1], times[middle:]
    if early.size < 3 or late.size < 3:
        raise FitError(f"the step has too few crossings {where} to judge its settling")
    rate = lambda part: 0.5 * (part.size - 1) / (part[-1] - part[0])
    return rate(late) - rate(early)


def step_lines(crossings, step_at, fit_from, settled_from):
    """Fit the ring's phase by a line from fit_from to a step and by another from settled_from on.

    crossings are the times of successive zero crossings of the ring's differential output,
    half a cycle apart. Return the crossings from fit_from on, their phase in cycles, the masks
    of the two lines' crossings and each line as (frequency, phase at zero time).
    """
    times = np.asarray(crossings, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise FitError("the step's crossings hold a value that is not finite")

    # Judge the order from fit_from on, as the supply ramp can leave a doubled crossing
    times = times[times >= fit_from]
    if np.any(np.diff(times) <= 0):
        raise FitError("the step's crossings are out of order")
    phase = 0.5 * np.arange(times.size)
    early = times < step_at
    late = times > settled_from
    if np.count_nonzero(early) < STEP_LEAST or np.count_nonzero(late) < STEP_LEAST:
        raise FitError(f"the step needs {STEP_LEAST} crossings before it and once settled, "
                       f"found {np.count_nonzero(early)} and {np.count_nonzero(late)}")
    before = np.polyfit(times[early], phase[early], 1)
    after = np.polyfit(times[late], phase[late], 1)
    if abs(after[0] - before[0]) < STEP_SMALLEST * before[0]:
        raise FitError(f"the ring moved by {(after[0] - before[0]) / before[0]:.2%} at the step, too little to fit")
    return times, phase, early, late, before, after


def lines_lag(before, after, step_at):
    """Time from step_at to where the phase lines before and after a step meet."""
    return float((after[1] - before[1]) / (before[0] - after[0]) - step_at)


def fit_step(crossings, step_at, fit_from=0.0):
    """Fit one lag to the ring's response to a frequency step.

    The ring's phase is fitted by a line before the step and by another once it has settled,
    STEP_LONGEST after it (step_lines); the lines meet one lag after the step, which is the
    dead time plus 1/wp of any response that settles by then, wrong-way start included.
    Return (lag, frequency before, frequency step).
    """
    times, phase, early, late, (frequency, start), (settled, offset) = step_lines(
        crossings, step_at, fit_from, step_at + STEP_LONGEST)
    if times[-1] < step_at + STEP_LONGEST + STEP_SETTLED:
        raise FitError(f"the record ends {(times[-1] - step_at) * 1e9:.1f} ns after the step, short of "
                       f"{(STEP_LONGEST + STEP_SETTLED) * 1e9:.0f} ns")
    jump = settled - frequency
    lag = lines_lag((frequency, start), (settled, offset), step_at)
    if not 0.0 <= lag < STEP_LONGEST:
        raise FitError(f"the lag of {lag * 1e9:.2f} ns lies outside 0 to {STEP_LONGEST * 1e9:.0f} ns")

    # The ring must hold its frequency on either side
    for part, where in ((early, "before the step"), (late, "after the lag")):
        drift = half_drift(times[part], where)
        if abs(drift) > STEP_DRIFT * abs(jump):
            raise FitError(f"the ring drifts by {drift / 1e6:+.2f} MHz {where}, "
                           f"more than {STEP_DRIFT:.0%} of its step")
    residual = np.concatenate([phase[early] - (start + frequency * times[early]),
                               phase[late] - (offset + settled * times[late])])
    worst = float(np.max(np.abs(residual)))
    if worst > STEP_RESIDUAL:
        raise FitError(f"a line misses the ring's phase by {worst:.4f} cycles on one side of the step")
    return float(lag), float(frequency), float(jump)


def ring_step(run_dir, vdd, band, vctrl, nsel, log=None):
    """Step vctrl down around a control voltage; return the ring's total lag behind it (s) and
    the pole to carry with it, which is infinite, as the lag holds the whole response."""
    ngspice.run(step_deck(vdd, band, vctrl, nsel), run_dir, name=f"fit_step_b{band}")
    wave = edges.read_wrdata(Path(run_dir) / "step.dat")
    crossings = edges.crossings(wave["time"], wave["v(xvco.x_p)"] - wave["v(xvco.x_n)"], 0.0, "both")
    lag, frequency, jump = fit_step(crossings, STEP_AT + STEP_EDGE / 2, STEP_FIT_FROM)
    if jump <= 0:
        raise FitError(f"the ring slowed by {-jump / 1e6:.2f} MHz when vctrl fell")
    if log is not None:
        log(f"  vctrl step at band {band}, {vctrl:.3f} V: {frequency / 1e6:.2f} MHz, "
            f"{jump / 1e6:+.2f} MHz, lag {lag * 1e9:.2f} ns")
    return lag, math.inf


# Duty trim and detector

# Each code dwells 2.25 ring periods: 0.75 to settle, then three output cycles to read, of
# which the first two whole ones count
TRIM_SETTLE_PERIODS = 0.75
TRIM_READ_PERIODS = 1.5
# The first code starts 16 ns after the supplies ramp, because at slow the bias was still
# settling at 8 ns and code 0 read 1.2 % of duty high
TRIM_START = 16e-9
TRIM_STEP = 10e-12


def trim_deck(vdd, nsel, vctrl):
    """Buffers, doubler, driver with its load and the detector, and the divider, behind
    ring-like taps, the trim stepped from code 0 to 15 in one transient through kit buffers."""
    ndiv = nsel + 9
    period = 1 / (ndiv * REF_HZ)
    dwell = (TRIM_SETTLE_PERIODS + TRIM_READ_PERIODS) * period
    stop = TRIM_START + 16 * dwell
    low, high = vdd - TAP_LOW_BELOW_VDD, vdd + TAP_HIGH_ABOVE_VDD
    edge = 0.26 * period
    width = period / 2 - edge
    codes, net = plan.code_sources(vdd, 4, plan.TRIM_NOMINAL, nsel, 0)
    tap = lambda start, first, second: (
        f"pulse({first:.4f} {second:.4f} {start:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.4e})")

    # Change the code as each dwell starts
    bits = []
    for bit in range(4):
        points = []
        for code in range(16):
            at = TRIM_START + code * dwell
            level = vdd if (code >> bit) & 1 else 0.0
            points += [f"{max(at, 0.0):.5e} {level:.3f}", f"{at + dwell - 50e-12:.5e} {level:.3f}"]
        bits.append(f"vtrim{bit} src_trim{bit} 0 pwl({' '.join(points)})\n"
                    f"xbuf_trim{bit} trim{bit} src_trim{bit} vbench 0 sg13g2_buf_1")
    bit_lines = "\n".join(bits)
    return f"""* output duty at every trim code
.include header.spice
.include cells.spice
.include load.spice
.options method=trap
{plan.supplies(vdd)}
{codes}
{bit_lines}
* ring taps, X leading Y by a quarter period
vxp sxp 0 {tap(0, low, high)}
vxn sxn 0 {tap(0, high, low)}
vyp syp 0 {tap(period / 4, low, high)}
vyn syn 0 {tap(period / 4, high, low)}
rxp sxp xp {TAP_RESISTOR:g}
cxp xp 0 {TAP_CAPACITOR:g}
rxn sxn xn {TAP_RESISTOR:g}
cxn xn 0 {TAP_CAPACITOR:g}
ryp syp yp {TAP_RESISTOR:g}
cyp yp 0 {TAP_CAPACITOR:g}
ryn syn yn {TAP_RESISTOR:g}
cyn yn 0 {TAP_CAPACITOR:g}
vctrl vctrl 0 {vctrl:.4f}
xbias vctrl vbn vbp vbn_buffer vdd 0 vco_bias
xbufx xp xn trim0 trim1 trim2 trim3 vbn_buffer x xb vdd 0 vco_buffer
xbufy yp yn 0 0 0 vdd vbn_buffer y yb vdd 0 vco_buffer
xdoubler x xb y yb clk2x clk1x vdd 0 vco_doubler
xdrv clk2x clk_out vddo 0 drv
xload clk_out 0 bump_line_load
xdcd clk_out {net["comp_clk"]} comp_out vdd vddo 0 dcd
xdiv clk1x {plan.pins(net, "nsel0 nsel1")} fb_clk vdd 0 div
xwx x 0 cparasitic C=4f
xwxb xb 0 cparasitic C=4f
xwy y 0 cparasitic C=4f
xwyb yb 0 cparasitic C=4f
xwclk2x clk2x 0 cparasitic C=12f
xwclk1x clk1x 0 cparasitic C=6f
xwout clk_out 0 cparasitic C=15f
.tran {TRIM_STEP:.3e} {stop:.5e} 0 {TRIM_STEP:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(clk_out)
.endc
.end
"""


def duty_by_code(time, signal, level, high, starts, length):
    """Return the duty cycle in percent of each window [start, start + length), both as the
    crossings of level give it and as the mean of signal over high gives it.

    The mean is what the detector's RC filter sees. Only whole output cycles count, and an
    even number of them, so that the doubled clock's two kinds of cycle count alike; a window
    with fewer than two cycles raises.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    rise = edges.crossings(time, signal, level, "rising")
    fall = edges.crossings(time, signal, level, "falling")
    crossing, mean = [], []
    for start in starts:
        inside = rise[(rise >= start) & (rise < start + length)]
        count = (inside.size - 1) // 2 * 2
        if count < 2:
            raise FitError(f"window at {start * 1e9:.2f} ns holds fewer than two output cycles")
        cycles = []
        for begin, end in zip(inside[:count], inside[1:count + 1]):
            falls = fall[(fall > begin) & (fall < end)]
            if falls.size != 1:
                raise FitError(f"output cycle at {begin * 1e9:.2f} ns has {falls.size} falling edges")
            cycles.append((falls[0] - begin) / (end - begin))
        crossing.append(100 * float(np.mean(cycles)))

        # Average the signal over the same whole cycles
        begin, end = inside[0], inside[count]
        within = (time > begin) & (time < end)
        span = np.concatenate([[begin], time[within], [end]])
        values = np.concatenate([[np.interp(begin, time, signal)], signal[within], [np.interp(end, time, signal)]])
        mean.append(100 * float(np.trapezoid(values, span)) / (end - begin) / high)
    return crossing, mean


def trim_curve(run_dir, vdd, nsel, vctrl):
    """Return the output duty cycle in percent at every trim code, 0 to 15, from the crossings
    of mid-supply and from the mean of clk_out."""
    ngspice.run(trim_deck(vdd, nsel, vctrl), run_dir, name="fit_trim")
    wave = edges.read_wrdata(run_dir / "trim.dat")
    period = 1 / ((nsel + 9) * REF_HZ)
    dwell = (TRIM_SETTLE_PERIODS + TRIM_READ_PERIODS) * period
    starts = [TRIM_START + code * dwell + TRIM_SETTLE_PERIODS * period for code in range(16)]
    return duty_by_code(wave["time"], wave["v(clk_out)"], vdd / 2, vdd, starts, TRIM_READ_PERIODS * period)


def detector_deck(vdd):
    return f"""* duty detector reference
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vclock clk_out 0 0
vstrobe strobe 0 0
xdcd clk_out strobe comp_out vdd vddo 0 dcd
.control
op
let reference_ratio = v(xdcd.ref) / v(vddo)
print reference_ratio
.endc
.end
"""


def detector_reference(run_dir, vdd):
    """Return the detector's reference as a share of vddo, in percent: the mean duty of clk_out
    at which the filtered output meets it. The comparator's own offset is a mismatch figure."""
    log = ngspice.run(detector_deck(vdd), run_dir, name="fit_detector")
    values = ngspice.measures(log)
    if "reference_ratio" not in values:
        raise FitError("detector: the reference was not printed")
    return 100 * values["reference_ratio"]


def threshold_in_duty(crossing, mean, reference):
    """Output duty cycle (crossings) at which the mean of clk_out meets the detector's reference.

    crossing and mean are the two readings of the trim curve, which must rise together.
    """
    crossing = np.asarray(crossing, dtype=float)
    mean = np.asarray(mean, dtype=float)
    if crossing.size < 2 or crossing.size != mean.size:
        raise FitError("need the two readings of at least two trim codes")
    order = np.argsort(mean)
    if not np.all(np.diff(crossing[order]) > 0):
        raise FitError("the output duty does not rise with its mean across the trim codes")
    if not mean[order][0] <= reference <= mean[order][-1]:
        raise FitError(f"the detector's reference {reference:.2f} % lies outside the trim range")
    return float(np.interp(reference, mean[order], crossing[order]))


# Ring curves at the searched bands

# Every ring point is timed with the divider at 11: the modulus moves the ring by under 0.01 %
# (525.29 against 525.30 MHz at tt, band 1, 0.53 V, divide by 11 and by 9).
RING_NSEL = 2
SLOPE_SPAN = 0.04
EXTRAPOLATION = 0.05


def lock_point(points, target):
    """Return the control voltage at which a band's curve meets target, and the curve's slope
    magnitude there (Hz/V).

    points are (vctrl, frequency) pairs of one band. With three or more, the slope comes from the
    parabola through the three nearest the lock voltage; with two, from their chord.
    """
    points = sorted(points)
    if len(points) < 2:
        raise FitError("a lock point needs at least two points of the curve")
    volts = np.array([vctrl for vctrl, _ in points])
    hertz = np.array([frequency for _, frequency in points])
    if np.any(np.diff(hertz) >= 0):
        raise FitError("the ring's frequency does not fall as vctrl rises")

    # Lock voltage on the straight segments, or a short way past the end ones
    if hertz[-1] <= target <= hertz[0]:
        lock = float(np.interp(target, hertz[::-1], volts[::-1]))
    else:
        first, second = (0, 1) if target > hertz[0] else (-2, -1)
        slope = (hertz[second] - hertz[first]) / (volts[second] - volts[first])
        lock = float(volts[first] + (target - hertz[first]) / slope)
        if min(abs(lock - volts[0]), abs(lock - volts[-1])) > EXTRAPOLATION:
            raise FitError(f"{target / 1e6:.1f} MHz lies {EXTRAPOLATION} V or more beyond the measured curve")

    if len(points) == 2:
        return lock, float(abs((hertz[1] - hertz[0]) / (volts[1] - volts[0])))
    nearest = np.sort(np.argsort(np.abs(volts - lock))[:3])
    curve = np.polyfit(volts[nearest], hertz[nearest], 2)
    return lock, float(abs(np.polyval(np.polyder(curve), lock)))


@dataclass
class RingFit:
    curves: dict
    bands: dict
    locks: dict
    kvco: dict
    measured: dict


def ring_search(run_dir, vdd, hold, ratios, log=print):
    """Replay the band search at each divide ratio, then find each lock point and the slope there.

    The ring is timed at the hold voltage in every band that the searches can visit with their
    counts read one off, which the logic's search around the model may reach. The first
    chosen band is also timed at the window's end beyond its target, which gives the curve's
    relative slope; every chosen band is then timed once more, at the point that puts its
    predicted lock voltage midway from the hold voltage, where the chord's slope equals the
    curve's for a parabola. A band visited only at the hold voltage gets a second point on the
    relative slope of the nearest chosen band, so that its curve has a slope at all. Every level
    is timed in one paused run of the ring, in the order asked for, and a level asked for again
    is not timed again.
    """
    low, high = plan.control_window(vdd)
    measured = {}

    # Time every level in one paused run, in the order that the search asks for them
    with ringtime.RingSession(run_dir, vdd, RING_NSEL, name="ring_search") as session:

        def ring(band, vctrl, slowest=None):
            key = (band, round(float(vctrl), 4))
            if key not in measured:
                measured[key] = session.frequency(band, key[1], slowest=slowest)
                log(f"  ring band {band} at {key[1]:.3f} V: {measured[key] / 1e6:.2f} MHz")
            return measured[key]

        # End each band's run at the hold voltage by the nearest slower band already timed
        def at_hold(band):
            known = {b: frequency for (b, vctrl), frequency in measured.items() if vctrl == round(float(hold), 4)}
            return ring(band, hold, slowest=ringtime.slower_band(known, band))

        # Time every band that the logic's search can reach, since its counts are exact to ±1 only
        for ndiv in ratios:
            plan.reachable_bands(at_hold, ndiv)
        bands = {ndiv: plan.choose_band(at_hold, ndiv) for ndiv in ratios}
        log("  bands chosen: " + ", ".join(f"divide by {ndiv} band {band}" for ndiv, band in bands.items()))

        relative = None
        locks, kvco = {}, {}
        for ndiv in ratios:
            band = bands[ndiv]
            target = ndiv * REF_HZ
            at_hold = ring(band, hold)

            # Relative slope from the window's end beyond the target
            if relative is None:
                end = low if at_hold < target else high
                at_end = ring(band, end, slowest=at_hold if end == low else None)
                if not min(at_hold, at_end) <= target <= max(at_hold, at_end):
                    raise FitError(f"band {band} does not reach {target / 1e6:.1f} MHz inside the control window")
                relative = (at_end - at_hold) / (end - hold) / at_hold

            # Second point with the predicted lock voltage midway
            guess = hold + (target / at_hold - 1) / relative
            offset = 2 * (guess - hold)
            if abs(offset) < SLOPE_SPAN:
                offset = math.copysign(SLOPE_SPAN, offset)
            second = min(max(hold + offset, low), high)
            ring(band, second, slowest=at_hold if second < hold else None)

            points = [(vctrl, frequency) for (b, vctrl), frequency in measured.items() if b == band]
            locks[ndiv], kvco[ndiv] = lock_point(points, target)
            if not low <= locks[ndiv] <= high:
                raise FitError(f"band {band} meets {target / 1e6:.1f} MHz at {locks[ndiv]:.3f} V, "
                               "outside the control window")
            log(f"  divide by {ndiv}: band {band}, lock at {locks[ndiv]:.3f} V, "
                f"Kvco {kvco[ndiv] / 1e6:.1f} MHz/V")

        # Curves, with a borrowed slope for bands timed at the hold voltage alone
        curves = {}
        chosen = sorted(set(bands.values()))
        for band in sorted({b for b, _ in measured}):
            points = sorted((vctrl, frequency) for (b, vctrl), frequency in measured.items() if b == band)
            if len(points) == 1:
                nearest = min(chosen, key=lambda other: abs(other - band))
                near = sorted((v, f) for (b, v), f in measured.items() if b == nearest)
                share = (near[-1][1] - near[0][1]) / (near[-1][0] - near[0][0]) / ring(nearest, hold)
                points.append((hold + SLOPE_SPAN, points[0][1] * (1 + share * SLOPE_SPAN)))
            curves[band] = (np.array([v for v, _ in points]), np.array([f for _, f in points]))
        session.close()
    return RingFit(curves, bands, locks, kvco, dict(measured))
