"""Phase-domain model of the loop"""

import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy import optimize

from filar import edges

REF_HZ = 50e6
TRIM_CODES = 16


@dataclass
class LoopFit:
    """Every parameter of the loop at one corner, each measured by a block bench.

    curves[band] holds the ring's frequency (Hz) against vctrl (V), vctrl rising; the ring slows
    as vctrl rises. up discharges vctrl, so a reference that leads speeds the ring up.
    vco_delay is the ring's whole lag behind vctrl, fitted from a vctrl step and carried as a
    pure delay. vco_pole_hz is a pole on the same path that only the hand-typed plan fits give.
    The block fits leave it infinite, as a step cannot tell a pole from a delay.
    """

    icp_up: float
    icp_dn: float
    resistor: float
    c1: float
    c2: float
    curves: dict
    hold_voltage: float
    window: tuple
    edge_delay: float = 0.0
    reset_pulse: float = 0.0
    vco_pole_hz: float = math.inf
    vco_delay: float = 0.0
    duty_by_code: list = field(default_factory=list)
    duty_threshold: float = 50.0
    ref_hz: float = REF_HZ

    @property
    def icp(self):
        return (self.icp_up + self.icp_dn) / 2

    @property
    def ref_period(self):
        return 1 / self.ref_hz

    def frequency(self, band, vctrl):
        """Ring frequency, extended past the measured points along the end slopes."""
        volts, hertz = self.curves[band]
        if vctrl < volts[0]:
            slope = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
            return hertz[0] + slope * (vctrl - volts[0])
        if vctrl > volts[-1]:
            slope = (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
            return max(hertz[-1] + slope * (vctrl - volts[-1]), 0.0)
        return float(np.interp(vctrl, volts, hertz))

    def kvco(self, band, vctrl, span=0.05):
        """Magnitude of the ring's gain at vctrl (Hz/V), over a span of the curve."""
        low, high = vctrl - span / 2, vctrl + span / 2
        return abs(self.frequency(band, high) - self.frequency(band, low)) / span

    def lock_voltage(self, band, target):
        """vctrl at which band runs at target; None when the window does not reach it."""
        low, high = self.window
        gap = lambda vctrl: self.frequency(band, vctrl) - target
        if gap(low) * gap(high) > 0:
            return None
        return optimize.brentq(gap, low, high, xtol=1e-6)


def save_fit(fit, path):
    """Write a fit as JSON, one curve a band."""
    values = asdict(fit)
    values["curves"] = {str(band): [list(map(float, volts)), list(map(float, hertz))]
                        for band, (volts, hertz) in fit.curves.items()}
    values["window"] = list(fit.window)
    with open(path, "w") as handle:
        json.dump(values, handle, indent=1)


def load_fit(path):
    """Read a fit written by save_fit or typed in the same form; raise on a missing field."""
    with open(path) as handle:
        values = json.load(handle)
    values["curves"] = {int(band): (np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float))
                        for band, (volts, hertz) in values["curves"].items()}
    values["window"] = tuple(values["window"])
    return LoopFit(**values)


# Frequency domain

def filter_impedance(s, fit):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))"""
    r, c1, c2 = fit.resistor, fit.c1, fit.c2
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f_hz, fit, kvco, ndiv):
    """L(s) = Icp Z(s) (Kvco/N) / s · exp(-s (Tref/2 + te + tr)) / (1 + s/wp)

    Kvco in Hz/V, so Icp/(2π) · 2π Kvco needs no 2π. The exponential is the PFD's sampling
    delay with the edge delay te of the reference and feedback paths and the ring's lag tr
    behind vctrl; wp is the plan fits' pole on that path.
    """
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    delay = np.exp(-s * (fit.ref_period / 2 + fit.edge_delay + fit.vco_delay))
    pole = 1 / (1 + s / (2 * math.pi * fit.vco_pole_hz))
    return fit.icp * filter_impedance(s, fit) * (kvco / ndiv) / s * delay * pole


def bandwidth_and_margin(fit, kvco, ndiv):
    """Return the unity-gain frequency of L (Hz) and the phase margin there (degrees)."""
    magnitude = lambda log_f: math.log(abs(open_loop(10 ** log_f, fit, kvco, ndiv)))
    log_f = optimize.brentq(magnitude, 3.0, math.log10(fit.ref_hz / 2), xtol=1e-9)
    crossing = 10 ** log_f
    margin = 180 + math.degrees(np.angle(open_loop(crossing, fit, kvco, ndiv)))
    return crossing, margin


def reference_spur_dbc(fit, kvco, charge):
    """Reference spur at the ring (dBc) from an unbalanced charge a reference period.

    The charge arrives as a short pulse each period, so the pump current's component at fref
    has amplitude 2 q fref. Through Z and the pole it moves the ring by a peak of
    Δf = Kvco |Z(j2π fref)| 2 q fref / |1 + j fref/fp|, and the sideband of that narrow-band
    FM is β/2 = Δf / (2 fref) below the carrier:

    spur = 20 log10(Kvco q |Z(j2π fref)| / |1 + j fref/fp|)
    """
    s = 2j * math.pi * fit.ref_hz
    pole = abs(1 / (1 + s / (2 * math.pi * fit.vco_pole_hz)))
    return 20 * math.log10(kvco * abs(charge) * abs(filter_impedance(s, fit)) * pole)


def noise_transfers(f_hz, fit, kvco, ndiv):
    """Return the transfers to the output phase of the ring (per divided-by-N unit).

    reference: input phase to ring phase, N L / (1 + L)
    pump: pump current (A) to ring phase (rad), (2π N / Icp) L / (1 + L)
    ring: ring's own phase to ring phase, 1 / (1 + L)
    """
    loop_gain = open_loop(f_hz, fit, kvco, ndiv)
    closed = loop_gain / (1 + loop_gain)
    return {
        "reference": ndiv * closed,
        "pump": 2 * math.pi * ndiv / fit.icp * closed,
        "ring": 1 / (1 + loop_gain),
    }


# Time domain

class TimeDomainLoop:
    """The loop stepped one reference period at a time.

    Inside a period the filter and the ring are integrated in substeps. Each edge sets its
    flip-flop of the tristate PFD at its own time, the feedback edge after the edge delay, and
    both clear reset_pulse after the later of the two edges. The ring follows vctrl one lag
    late, and through the pole of a plan fit. With vc_hold asserted the pump is open and
    both filter nodes sit at the hold voltage. Phase error is the feedback edge less the
    reference edge, positive when the feedback is late.

    start is the model's first instant and lead the time from it to the first reference edge,
    a whole period unless given. history, a function of time, gives vctrl before start, which
    the ring still answers through its lag; vctrl is held there unless given.
    """

    SUBSTEPS = 400

    def __init__(self, fit, band=0, ndiv=10, vctrl=None, vc1=None, phase_error=0.0, start=0.0, lead=None,
                 history=None):
        self.fit = fit
        self.band = band
        self.ndiv = ndiv
        self.vctrl = fit.hold_voltage if vctrl is None else vctrl
        self.vc1 = self.vctrl if vc1 is None else vc1
        self.time = start
        self.step = fit.ref_period / self.SUBSTEPS
        lead = fit.ref_period if lead is None else lead
        self.next_reference = start + lead
        self.up = self.dn = False
        self.up_since = self.dn_since = None
        self.reset_at = None
        if history is None:
            history = lambda at: self.vctrl

        # Fill the lag's delay line, one vctrl sample a substep up to start
        length = int(math.ceil(fit.vco_delay / self.step)) + 2
        self.delay_line = [float(history(start - self.step * back)) for back in range(length - 1, -1, -1)]

        # Run the pole over the history that the ring still answers
        self.vring = self._delayed()
        pole = 2 * math.pi * fit.vco_pole_hz
        if not math.isinf(pole):
            seen = start - fit.vco_delay
            at = seen - 5 / pole
            self.vring = float(history(at))
            while at < seen:
                at += self.step
                self.vring += (float(history(at)) - self.vring) * (1 - math.exp(-pole * self.step))

        # Count ring cycles since the last divider edge, so that the first feedback edge
        # reaches the PFD phase_error after the first reference edge
        period = 1 / self.frequency()
        self.cycles = ndiv - (lead + phase_error - fit.edge_delay) / period
        self.reference_edges = []
        self.feedback_edges = []

    def frequency(self):
        return self.fit.frequency(self.band, self.vring)

    def _delayed(self):
        """vctrl one lag ago, interpolated on the delay line."""
        back = self.fit.vco_delay / self.step
        whole = int(back)
        share = back - whole
        newer = self.delay_line[-1 - whole]
        older = self.delay_line[-2 - whole]
        return newer + (older - newer) * share

    def advance(self, band=None, ndiv=None, vc_hold=False, duration=None):
        """Run one reference period, or duration; return the feedback edges inside it, from its start."""
        if band is not None:
            self.band = band
        if ndiv is not None:
            self.ndiv = ndiv
        fit = self.fit
        start = self.time
        step = self.step
        substeps = self.SUBSTEPS if duration is None else max(int(round(duration / step)), 1)
        pole = 2 * math.pi * fit.vco_pole_hz
        feedback = []

        for index in range(substeps):
            begin = start + index * step
            end = begin + step

            # Ring phase and divider
            before = self.cycles
            self.cycles += self.frequency() * step
            if self.cycles >= self.ndiv:
                at = begin + step * (self.ndiv - before) / (self.cycles - before) + fit.edge_delay
                self.cycles -= self.ndiv
                feedback.append(at - start)
                self.feedback_edges.append(at)
                if not vc_hold:
                    self._set("dn", at)

            # Reference edge
            if self.next_reference <= end + 1e-6 * step:
                if not vc_hold:
                    self._set("up", self.next_reference)
                    self.reference_edges.append(self.next_reference)
                self.next_reference += fit.ref_period

            # Pump charge over the substep
            if vc_hold:
                self.vctrl = self.vc1 = fit.hold_voltage
                self.up = self.dn = False
                self.reset_at = None
            else:
                self._pump(begin, end)

            # Lag and pole from vctrl to the ring
            self.delay_line.append(self.vctrl)
            del self.delay_line[0]
            seen = self._delayed()
            if math.isinf(pole):
                self.vring = seen
            else:
                self.vring += (seen - self.vring) * (1 - math.exp(-pole * step))

        self.time = start + substeps * step
        return feedback

    def _set(self, which, at):
        """Set a flip-flop at an edge; once both are set, clear them reset_pulse after the later edge."""
        if getattr(self, which):
            return
        setattr(self, which, True)
        setattr(self, f"{which}_since", at)
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = max(self.up_since, self.dn_since) + self.fit.reset_pulse

    def _pump(self, begin, end):
        """Integrate the filter over [begin, end] with the pump's state, clearing it on reset."""
        fit = self.fit
        up_time = dn_time = 0.0
        if self.up:
            up_time = max(end - max(begin, self.up_since), 0.0)
        if self.dn:
            dn_time = max(end - max(begin, self.dn_since), 0.0)
        if self.reset_at is not None and self.reset_at <= end:
            cut = end - self.reset_at
            up_time = max(up_time - cut, 0.0)
            dn_time = max(dn_time - cut, 0.0)
            self.up = self.dn = False
            self.reset_at = None
        charge = fit.icp_dn * dn_time - fit.icp_up * up_time

        # Charge lands on C2, then C2 and C1 share it through R
        step = end - begin
        self.vctrl += charge / fit.c2
        tau = fit.resistor * fit.c1 * fit.c2 / (fit.c1 + fit.c2)
        mean = (fit.c1 * self.vc1 + fit.c2 * self.vctrl) / (fit.c1 + fit.c2)
        decay = math.exp(-step / tau)
        self.vctrl = mean + (self.vctrl - mean) * decay
        self.vc1 = mean - (mean - self.vc1) * decay

    def phase_errors(self):
        """Feedback edge less reference edge, each reference edge against its nearest feedback edge."""
        # Leave out a last reference edge whose feedback edge is still to come
        references = [edge for edge in self.reference_edges
                      if self.feedback_edges and edge <= self.feedback_edges[-1] + self.fit.ref_period / 2]
        return edges.phase_errors(references, self.feedback_edges)

    def run(self, periods, band=None, ndiv=None):
        for _ in range(periods):
            self.advance(band, ndiv)
        return self.phase_errors()

    def comp_out(self, trim):
        """Comparator decision at trim: 1 when the output duty is above the detector's threshold."""
        return int(self.fit.duty_by_code[trim] > self.fit.duty_threshold)
