"""Ring timing at one band and control voltage, and the pump's hold point it starts from"""

from pathlib import Path

import numpy as np

from filar import edges, ngspice
from filar.plan import bit_steps, code_pins, code_sources, control_window, pins, supplies, TRIM_NOMINAL

# Ring timing after power-up
# The ring's bias settles within about 25 ns of the supply ramp, and the ring runs up to 6 %
# fast before that, so it is timed over at least 16 periods from 40 ns on.
RING_SETTLE = 40e-9
RING_PERIODS = 16
RING_STOP = 110e-9
RING_MARGIN = 1.1

# Levels of one run
# Each level is timed in two halves, which must agree within 0.05 %, so a start or a settle
# too short fails the run rather than moving its figure. From 40 ns the ring still drifts by
# about 0.1 % in 15 ns (band 3 at tt reads halves 0.063 % apart), so the first level starts
# at 55 ns. After a step of vctrl across the window the ring first runs up to 13 % the wrong
# way and settles in about 30 ns (band 0 at tt, 0.3 to 0.8 V).
RING_START = 55e-9
LEVEL_SETTLE = 40e-9
HALVES_TOLERANCE = 5e-4
CONTROL_EDGE = 50e-12

# Band switches within one run
# A switch that only turns bits on settles to 0.1 % within 10 ns at slow. One that turns a bit
# off waits for that bit's node to rise through its pull-up: 21 ns for bit 0, 29 ns for bit 1
# and 51 ns for bit 2's four units at slow, to within 0.05 % (tt is faster and fast faster still).
BAND_SETTLE = 12e-9
RELEASE_SETTLE = (22e-9, 30e-9, 60e-9)

# A level still settling is run again with a longer lead-in, at most twice
# The extracted ring at slow read band 0's halves 0.23 % apart from 55 ns.
SETTLE_EXTENSION = 40e-9
RERUNS = 2

# A paused run of the ring ends at the latest here
SESSION_STOP = 5e-6

# Windows of a paused run
# A paused run can time a level on from where it paused, so a window that holds too few periods
# costs one more pause and no more simulated time. A level after the first therefore starts with
# a window of the periods at the fastest ring timed so far in the run, and one too short is timed
# on to its periods and a half at its first period, with 2 % to spare.
SESSION_MARGIN = 1.02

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


def ring_deck(vdd, band, vctrl, nsel, stop, wave=None):
    """Ring with its buffers, doubler, the divider's input and driver, vctrl from the bench.

    band is a band, or a list of (time, band) that switches the band pins through kit buffers of
    their own. vctrl is a level, or a pwl text that steps it. With a wave file the deck writes
    clk1x there; without one it holds the transient alone, for a caller that adds its own output.
    """
    if isinstance(band, (list, tuple)):
        codes, net = code_sources(vdd, 0, TRIM_NOMINAL, nsel, 0)
        codes += "\n" + code_pins(vdd, "band", 3, band)
        net.update({pin: pin for pin in ("band0", "band1", "band2")})
    else:
        codes, net = code_sources(vdd, band, TRIM_NOMINAL, nsel, 0)
    source = vctrl if isinstance(vctrl, str) else f"{vctrl}"
    if wave is None:
        timing = f".tran 20p {stop} 0 20p"
    else:
        timing = f""".save v(clk1x)
.tran 20p {stop:.6e} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(clk1x)
.endc"""
    return f"""* ring frequency at one band and control voltage
.include header.spice
.include cells.spice
.include load.spice
.options method=trap
{supplies(vdd)}
{codes}
vctrl vctrl 0 {source}
xvco vctrl {pins(net, "band0 band1 band2 trim0 trim1 trim2 trim3")} clk2x clk1x vdd 0 vco
xdiv clk1x vdd 0 div_input
xdrv clk2x clk_out vddo 0 drv
xload clk_out 0 bump_line_load
xwclk2x clk2x 0 cparasitic C=12f
xwclk1x clk1x 0 cparasitic C=6f
{timing}
.end
"""


class NotSettled(ngspice.SimulationError):
    pass


def timed_level(rises, start, end, periods, where, tolerance=HALVES_TOLERANCE):
    """Time the ring over the rising edges between start and end, in two halves.

    Returns the frequency, or None with the first period when the window holds fewer than the
    given number of periods. The even number of whole periods in the window is split in two,
    and halves that differ by more than the tolerance show a ring still settling. A last edge
    more than three periods before the window's end means that the ring stopped.
    """
    rises = np.asarray(rises, dtype=float)
    rises = rises[(rises >= start) & (rises <= end)]
    if rises.size < 2:
        raise ngspice.SimulationError(
            f"ring {where}: the ring stopped, fewer than two edges from {start * 1e9:.1f} to "
            f"{end * 1e9:.1f} ns")
    first = rises[1] - rises[0]
    if end - rises[-1] > 3 * first:
        raise ngspice.SimulationError(
            f"ring {where}: the ring stopped, its last edge is at {rises[-1] * 1e9:.1f} ns "
            f"of {end * 1e9:.1f} ns")
    counted = 2 * ((rises.size - 1) // 2)
    if counted < periods:
        return None, first
    half = counted // 2
    early = half / (rises[half] - rises[0])
    late = half / (rises[counted] - rises[half])
    if abs(early - late) > tolerance * late:
        raise NotSettled(
            f"ring {where}: not settled, its two halves read {early / 1e6:.3f} and "
            f"{late / 1e6:.3f} MHz")
    return counted / (rises[counted] - rises[0]), first


def lead_ins(levels):
    """Return the wait before each (band, vctrl) level is timed.

    The first level waits RING_START after power-up and a level that steps vctrl LEVEL_SETTLE.
    A band switch waits BAND_SETTLE when it only turns bits on, and otherwise the RELEASE_SETTLE
    of the heaviest bit that it turns off.
    """
    waits = []
    for index, (band, vctrl) in enumerate(levels):
        if index == 0:
            waits.append(RING_START)
            continue
        last_band, last_vctrl = levels[index - 1]
        if vctrl != last_vctrl:
            waits.append(LEVEL_SETTLE)
        elif band != last_band:
            released = last_band & ~band
            waits.append(RELEASE_SETTLE[released.bit_length() - 1] if released else BAND_SETTLE)
        else:
            raise ValueError(f"level {index} repeats band {band} at {vctrl:.3f} V")
    return waits


def switch_wait(last, level):
    """Return the wait before a level timed after another in the same run.

    A step of vctrl waits LEVEL_SETTLE, a band switch its lead-in as lead_ins gives it, and a
    change of both the longer of the two. The same level again is timed on at once.
    """
    (last_band, last_vctrl), (band, vctrl) = last, level
    waits = [0.0]
    if vctrl != last_vctrl:
        waits.append(LEVEL_SETTLE)
    if band != last_band:
        waits.append(lead_ins([(last_band, vctrl), (band, vctrl)])[1])
    return max(waits)


def level_schedule(durations, waits, extra=None):
    """Return each level's step time and timing window, and the stop time.

    Each level is timed from its wait after its step, lengthened by its share of extra; a level's
    duration is its timing window.
    """
    if len(waits) != len(durations):
        raise ValueError("need one wait for each level")
    extra = extra or [0.0] * len(durations)
    steps, windows = [], []
    time = 0.0
    for duration, wait, more in zip(durations, waits, extra):
        steps.append(time)
        begin = time + wait + more
        windows.append((begin, begin + duration))
        time = begin + duration
    return steps, windows, time


def control_steps(levels, steps):
    """Return vctrl as a pwl that holds each level from its step time, with 50 ps edges."""
    points = [f"0 {levels[0]:.6f}"]
    for level, time in zip(levels[1:], steps[1:]):
        points.append(f"{time:.6e} {points[-1].split()[1]}")
        points.append(f"{time + CONTROL_EDGE:.6e} {level:.6f}")
    return f"pwl({' '.join(points)})"


def level_duration(bound, periods):
    """Return the timing window that a ring no slower than bound needs for the periods."""
    if bound is None:
        return RING_STOP - RING_SETTLE
    return (periods + 1) / (0.9 * bound)


def printed_values(log):
    """Return the node voltages that a .control print wrote to the log."""
    values = {}
    for line in log.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0].lower().startswith("v("):
            try:
                values[fields[0].lower()[2:-1]] = float(fields[1])
            except ValueError:
                raise ngspice.SimulationError(f"garbled operating point line: {line.strip()}") from None
    return values


def ring_levels(run_dir, vdd, levels, nsel, bounds=None, periods=RING_PERIODS, name="ring_levels"):
    """Time the ring at each (band, vctrl) level in one run from power-up, in the order given.

    The first level is timed from RING_START. Each later level starts with a 50 ps step of vctrl
    or a switch of the band code, and is timed from its wait (lead_ins), in two halves. bounds
    gives, for each level, a frequency that the ring is known not to fall below (or None), which
    ends that level where a ring 10 % slower than that would give its last timed edge.

    A level that fails is timed again in a new run that holds only the levels still without a
    figure, in their order. A level whose halves disagree waits SETTLE_EXTENSION longer there,
    at most RERUNS times, and a level too slow for its window is given as long as its first
    period shows it needs.
    """
    levels = [(band, vctrl) for band, vctrl in levels]
    bounds = [None] * len(levels) if bounds is None else list(bounds)
    if not levels or len(bounds) != len(levels):
        raise ValueError("need one bound for each level")
    lead_ins(levels)
    durations = [level_duration(bound, periods) for bound in bounds]
    extra = [0.0] * len(levels)
    frequencies = [None] * len(levels)
    pending = list(range(len(levels)))
    for attempt in range(RERUNS + 1):
        # Run the levels still without a figure
        run = [levels[index] for index in pending]
        waits = [wait + extra[index] for wait, index in zip(lead_ins(run), pending)]
        steps, windows, stop = level_schedule([durations[index] for index in pending], waits)
        vctrls = [vctrl for _, vctrl in run]
        source = control_steps(vctrls, steps) if len(set(vctrls)) > 1 else vctrls[0]
        bands = [band for band, _ in run]
        band_code = bands[0] if len(set(bands)) == 1 else list(zip(steps, bands))
        wave = f"{name}.dat"
        ngspice.run(ring_deck(vdd, band_code, source, nsel, stop, wave=wave), run_dir, name=name)
        data = edges.read_wrdata(Path(run_dir) / wave)
        rises = edges.crossings(data["time"], data["v(clk1x)"], vdd / 2)

        # Time each level, and mark those to run again
        again = []
        for index, (band, vctrl), (begin, end) in zip(pending, run, windows):
            try:
                frequency, first = timed_level(rises, begin, end, periods,
                                               f"at band {band}, vctrl {vctrl:.3f} V")
            except NotSettled:
                # Wait longer before a level that is still settling, a bounded number of times
                if attempt == RERUNS:
                    raise
                extra[index] += SETTLE_EXTENSION
                again.append(index)
                continue

            # Lengthen a level that was too slow for its window
            if frequency is None:
                durations[index] = (periods + 2) * first * RING_MARGIN
                again.append(index)
                continue
            frequencies[index] = frequency
        if not again:
            return frequencies
        print("ring: timed again: " + ", ".join(
            f"band {levels[index][0]} at {levels[index][1]:.3f} V" for index in again), flush=True)
        pending = again
    raise ngspice.SimulationError(f"ring {name}: too few periods in {stop * 1e9:.1f} ns")


class RingSession:
    """The ring in one transient from power-up, paused after each level, so that a search can
    choose its next level from the figures so far.

    Each level is timed as ring_levels times it: the first from RING_START, a later one after
    its lead-in (lead_ins) from a step of vctrl or a switch of the band code, over two halves.
    A level still settling is timed again SETTLE_EXTENSION later in the same run, at most
    RERUNS times. The first level's window comes from its bound, as in ring_levels; a later
    level's from the fastest ring timed so far, and a level too slow for its window is timed on
    from the pause for as long as its first period shows it needs. The band pins are driven
    through kit buffers, as in ring_deck.
    """

    GAP = 0.1e-9

    def __init__(self, run_dir, vdd, nsel, name="ring_session", periods=RING_PERIODS):
        self.run_dir, self.vdd, self.periods, self.name = Path(run_dir), vdd, periods, name
        self.levels, self.timed, self.windows, self.bands, self.controls = [], [], [], [], []
        self.session = None
        self.nsel = nsel
        self.now = 0.0

    def _start(self, band, vctrl):
        self.bands, self.controls = [(0.0, band)], [(0.0, vctrl)]
        deck = ring_deck(self.vdd, self.bands, f"pwl(0 {vctrl:.6f})", self.nsel, SESSION_STOP)
        deck = deck.replace(".tran ", ".save v(clk1x)\n.tran ", 1)
        self.session = ngspice.Session(deck, self.run_dir, self.name)

    def _switch(self, band, vctrl):
        if band != self.bands[-1][1]:
            self.bands.append((self.now, band))
            for bit in range(3):
                points = [(time, (code >> bit) & 1) for time, code in self.bands]
                self.session.set_pwl(f"vband{bit}", bit_steps(points, 0, self.vdd))
        if vctrl != self.controls[-1][1]:
            self.controls += [(self.now, self.controls[-1][1]), (self.now + CONTROL_EDGE, vctrl)]
            self.session.set_pwl("vctrl", self.controls)

    def _timed(self, begin, end, where):
        self.session.advance(end, f"{self.name}.dat", ["v(clk1x)"])
        data = edges.read_wrdata(self.run_dir / f"{self.name}.dat")
        self.now = float(data["time"][-1]) + self.GAP
        rises = edges.crossings(data["time"], data["v(clk1x)"], self.vdd / 2)
        return timed_level(rises, begin, end, self.periods, where)

    def frequency(self, band, vctrl, slowest=None):
        """Time the ring at band and vctrl from now on; slowest bounds the first level's ring
        from below."""
        level = (band, round(float(vctrl), 6))
        if self.session is None:
            self._start(*level)
            wait = RING_START
        else:
            wait = switch_wait(self.levels[-1], level)
            self._switch(*level)
        where = f"at band {band}, vctrl {level[1]:.3f} V"
        begin = self.now + wait
        if self.timed:
            duration = (self.periods + 1) / max(self.timed)
        else:
            duration = level_duration(slowest, self.periods)
        retimed = 0
        for _ in range(RERUNS + 3):
            try:
                frequency, first = self._timed(begin, begin + duration, where)
            except NotSettled:
                # Time a level still settling again later, a bounded number of times
                if retimed == RERUNS:
                    raise
                retimed += 1
                print(f"ring: {where} still settling, timed again {SETTLE_EXTENSION * 1e9:.0f} ns later",
                      flush=True)
                begin += SETTLE_EXTENSION
                continue
            if frequency is None:
                duration = (self.periods + 1.5) * first * SESSION_MARGIN
                continue
            self.levels.append(level)
            self.timed.append(frequency)
            self.windows.append((begin, begin + duration))
            return frequency
        raise ngspice.SimulationError(f"ring {self.name}: {where} was not timed")

    def close(self):
        """End ngspice, checking its last words."""
        if self.session is not None:
            self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if self.session is not None:
            self.session.kill()
        return False


def ring_curve(run_dir, vdd, band, levels, nsel, bounds=None, periods=RING_PERIODS, name=None):
    """Time the ring of one band at each vctrl level in one run from power-up, in the order given.

    vctrl steps from one level to the next, as ring_levels describes, with LEVEL_SETTLE before
    each later level.
    """
    levels = list(levels)
    name = name or f"ring_b{band}_" + "_".join(f"{level:.3f}" for level in levels)
    return ring_levels(run_dir, vdd, [(band, level) for level in levels], nsel, bounds=bounds,
                       periods=periods, name=name)


def ring_frequency(run_dir, vdd, band, vctrl, nsel, slowest=None, periods=RING_PERIODS):
    """Time the ring at one vctrl over at least the given number of periods.

    slowest, a frequency that the ring is known not to fall below, ends the run where a ring 10 %
    slower than that would give its last timed edge. A ring too slow to give those periods
    before the stop time is run again, for as long as its first period shows it needs.
    """
    return ring_curve(run_dir, vdd, band, [vctrl], nsel, bounds=[slowest], periods=periods,
                      name=f"ring_b{band}_{vctrl:.3f}")[0]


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
    values = printed_values(ngspice.run(deck, run_dir, name="hold"))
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


def lock_voltage(run_dir, vdd, band, nsel, target, known, tolerance=LOCK_TOLERANCE, ring=None):
    """Find vctrl at which the ring runs at the target, by a secant search on the curve.

    known is a (vctrl, frequency) point of this band already measured, at the hold voltage. The
    ring slows as vctrl rises, so the window's end on the target's side brackets the target with
    it, which also shows that the band reaches the target inside the window. Secant steps inside
    that bracket follow, each a run that ends early, as the ring is no slower than the bracket's
    slower end. tolerance is the share of the target within which the search stops. ring, a
    function of band, vctrl and slowest, times the ring in place of a run of its own a point.
    """
    if ring is None:
        ring = lambda band, vctrl, slowest=None: ring_frequency(run_dir, vdd, band, vctrl, nsel, slowest=slowest)
    low, high = control_window(vdd)
    start, at_start = known
    if abs(at_start - target) < tolerance * target:
        return start, [known]
    end = low if at_start < target else high
    at_end = ring(band, end, slowest=at_start if end == low else None)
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
        points.append((guess, ring(band, guess, slowest=slowest)))
        print(f"  band {band}: {points[-1][1] / 1e6:.2f} MHz at {guess:.4f} V", flush=True)
        if abs(points[-1][1] - target) < tolerance * target:
            break
    return points[-1][0], points
