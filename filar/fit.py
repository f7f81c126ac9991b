"""Block fits for the loop model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from filar import edges, loop, ngspice

REF_HZ = loop.REF_HZ
REF_PERIOD = loop.REF_PERIOD

# Pump pattern: slots of ref and fb edges, the last one a whole reference period in phase
# The pump leaks a few tens of nA between pulses, so the net charge is taken over a whole
# reference period and not over the pulse alone.
PUMP_SLOTS = (("phase", 10e-9), ("up", 10e-9), ("dn", 10e-9), ("phase", 10e-9), ("phase", REF_PERIOD))
PUMP_LEAD = 4e-9
PUMP_FIRST_EDGE = 2e-9
PUMP_STEP = 10e-12
PUMP_READ = (1.5e-9, 3.5e-9)

# Filter impedance from 10 kHz to 1 GHz
FILTER_FREQUENCIES = np.logspace(4, 9, 26)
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
    """Five levels across the control window, with any extra control voltages."""
    low, high = loop.control_window(vdd)
    return sorted(set(np.round(np.linspace(low, high, 5), 4)) | {round(level, 4) for level in extra})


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
        "ac dec 10 1e4 1e9",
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
    worst = float(np.max(np.abs(residual(result.x))))
    if not worst <= 0.05:
        raise FitError(f"Z(s) fits the filter impedance only within {worst:.1%}")
    return tuple(float(value) for value in np.exp(result.x))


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


def loop_filter(run_dir, vdd, vctrl):
    """Measure the filter with its vctrl load and return R, C1 and C2."""
    log = ngspice.run(filter_deck(vdd, vctrl), run_dir, name="fit_filter")
    impedance = read_impedance(ngspice.measures(log), FILTER_FREQUENCIES)
    return fit_filter(FILTER_FREQUENCIES, impedance)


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
    codes, net = loop.code_sources(vdd, 4, loop.TRIM_NOMINAL, nsel, 0)
    tap = lambda start, first, second: (
        f"pulse({first:.4f} {second:.4f} {start:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.4e})")
    return f"""* edge delays of the reference and feedback paths
.include header.spice
.include cells.spice
.include load.spice
.options method=trap
{loop.supplies(vdd)}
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
xbufx xp xn {loop.pins(net, "trim0 trim1 trim2 trim3")} vbn_buffer x xb vdd 0 vco_buffer
xbufy yp yn 0 0 0 vdd vbn_buffer y yb vdd 0 vco_buffer
xdoubler x xb y yb clk2x clk1x vdd 0 vco_doubler
xdrv clk2x clk_out vddo 0 drv
xload clk_out 0 bump_line_load
xdiv clk1x {loop.pins(net, "nsel0 nsel1")} fb_clk vdd 0 div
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
