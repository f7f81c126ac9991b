"""Random jitter estimate of the loop"""

import argparse
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from filar import edges, model, ngspice, plan, ringtime

BOLTZMANN = 1.380649e-23
BAND = (10e3, 25e6)

# Offsets of every spectrum, and of the .noise sweeps
OFFSET_START = 1e3
OFFSET_STOP = 1e8
POINTS_PER_DECADE = 10

RING_NODES = ("x_p", "x_n", "s2_p", "s2_n", "y_p", "y_n", "s4_p", "s4_n")
KICKED_NODE = "x_p"

# Charge kicks of the impulse sensitivity run
# 0.5 fC is about 2 % of a ring node's swing charge (61 fF and 0.37 V at slow). Kicks of 1 fC
# give the same ISF within 0.3 % there, and 0.5 fC still moves an edge by a few picoseconds.
KICKS = 24
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 1e-12
PERIODS_PER_KICK = 5
SETTLE_PERIODS = 2.0
FIT_EDGES = 3
STEPS_PER_CYCLE = 200

BIAS_POINTS = 16

# Edges of the bench's reference source
REF_EDGE = 50e-12


class NoiseError(RuntimeError):
    pass


@dataclass
class JitterEstimate:
    """Result of jitter_estimate; every spectrum is a single-sided phase density at the ring (rad²/Hz)."""

    jitter: float
    shares: dict
    offsets: np.ndarray
    closed_loop: dict
    free_running: dict
    band: tuple = BAND
    ring_hz: float = 0.0
    figures: dict = field(default_factory=dict)


# Spectra

def offset_grid(start=OFFSET_START, stop=OFFSET_STOP, per_decade=POINTS_PER_DECADE):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def ssb_dbc(phase_density):
    """Single-sideband phase noise L(f) in dBc/Hz from a single-sided phase density in rad²/Hz."""
    return 10 * np.log10(np.asarray(phase_density) / 2)


def integrate(offsets, density, band=BAND, points=4000):
    """Integrate a density over band, interpolating it in log-log between its points."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if offsets.ndim != 1 or offsets.shape != density.shape or offsets.size < 2:
        raise NoiseError("offsets and density must be one-dimensional, of equal length, with two points")
    if np.any(np.diff(offsets) <= 0):
        raise NoiseError("offsets must rise")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise NoiseError("density must be finite and not negative")
    low, high = band
    if low < offsets[0] * (1 - 1e-9) or high > offsets[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the spectrum's "
                         f"{offsets[0]:g} to {offsets[-1]:g} Hz")
    grid = np.geomspace(low, high, points)
    floor = np.finfo(float).tiny
    logs = np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(density, floor)))
    return float(np.trapezoid(np.exp(logs), grid))


def jitter_seconds(offsets, phase_density, carrier_hz, band=BAND):
    """rms time jitter of a carrier from its phase density, integrated over band."""
    return math.sqrt(integrate(offsets, phase_density, band)) / (2 * math.pi * carrier_hz)


# Impulse sensitivity

def kick_response(edge_times, kick_times, charges, settle=SETTLE_PERIODS, fit_edges=FIT_EDGES):
    """Return each kick's phase in the cycle (rad) and the ring's phase shift per charge (rad/C).

    edge_times are the rising zero crossings of the kicked stage's differential output, and a
    kick's phase counts from the edge before it. The edges before each kick and those after it,
    past settle periods, are fitted with lines of edge time against edge count. The phase shift
    is the step between the two lines at the kick, positive when the edges come earlier.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if kick_times.size == 0 or kick_times.shape != charges.shape:
        raise NoiseError("need one charge for each kick, and at least one kick")
    if np.any(charges == 0):
        raise NoiseError("a kick carries no charge")
    if edge_times.size < 2 * fit_edges:
        raise NoiseError(f"only {edge_times.size} ring edges")
    period = float(np.median(np.diff(edge_times)))
    count = np.arange(edge_times.size)
    phases, sensitivities = [], []
    for index, (kick, charge) in enumerate(zip(kick_times, charges)):
        earlier = kick_times[index - 1] + settle * period if index else -math.inf
        later = kick_times[index + 1] if index + 1 < kick_times.size else math.inf
        before = count[(edge_times > earlier) & (edge_times < kick)][-fit_edges:]
        after = count[(edge_times > kick + settle * period) & (edge_times < later)][:fit_edges]
        if before.size < 2 or after.size < 2:
            raise NoiseError(f"kick {index} at {kick * 1e9:.3f} ns has too few settled edges around it")
        line_before = np.polyfit(count[before], edge_times[before], 1)
        line_after = np.polyfit(count[after], edge_times[after], 1)

        # Compare both lines at the kick's place in the edge count
        last = before[-1]
        local = line_before[0]
        fraction = (kick - edge_times[last]) / local
        at = last + fraction
        shift = np.polyval(line_after, at) - np.polyval(line_before, at)
        phases.append(2 * math.pi * fraction % (2 * math.pi))
        sensitivities.append(-2 * math.pi * shift / local / charge)
    return np.asarray(phases), np.asarray(sensitivities)


def periodic(phases, values):
    """Return a function of phase (rad) that interpolates values around the cycle."""
    phases = np.asarray(phases, dtype=float) % (2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.shape != values.shape:
        raise NoiseError("need at least three samples of the cycle, one value each")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return lambda at: np.interp(np.asarray(at, dtype=float) % (2 * math.pi), phases, values,
                                period=2 * math.pi)


def isf_figures(function, swing_charge, points=720):
    """Return Γ_rms and Γ_dc of an ISF given as sensitivity (rad/C), normalised by the swing charge."""
    grid = np.linspace(0, 2 * math.pi, points, endpoint=False)
    gamma = function(grid) * swing_charge
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# Ring phase noise from the weighted .noise runs

def ring_phase_density(offsets, weighted_white, weighted_flicker):
    """Free-running ring phase density (rad²/Hz) from the ISF-weighted noise at each bias point.

    weighted_white[k] is the white density of the ISF-weighted sum of the ring nodes' currents at
    bias point k, in (rad/s)²/Hz at each offset, and weighted_flicker[k][device] is one device's
    flicker density in the same sum. The white part is cyclostationary noise weighted by Γ², so its mean
    over the cycle drives the phase as a random walk. The flicker part is slow, so only the mean
    over the cycle of each device's weighted amplitude reaches the phase (Γ_dc). .noise gives no
    sign, so the magnitude of each amplitude is averaged, which can only overstate the term.
    """
    offsets = np.asarray(offsets, dtype=float)
    white = np.asarray(weighted_white, dtype=float)
    if white.ndim != 2 or white.shape[1] != offsets.size or white.shape[0] < 2:
        raise NoiseError("need the white density of at least two bias points at every offset")
    if len(weighted_flicker) != white.shape[0]:
        raise NoiseError("need the flicker densities of every bias point")
    devices = sorted(set().union(*[set(point) for point in weighted_flicker]))
    amplitude = np.zeros((len(devices), offsets.size))
    for point in weighted_flicker:
        for row, device in enumerate(devices):
            if device in point:
                amplitude[row] += np.sqrt(np.asarray(point[device], dtype=float))
    amplitude /= white.shape[0]
    omega2 = (2 * math.pi * offsets) ** 2
    return white.mean(axis=0) / omega2, (amplitude ** 2).sum(axis=0) / omega2


# Loop

def resistor_current_density(offsets, fit, kelvin):
    """Filter resistor's thermal noise as a current at the pump output (A²/Hz).

    Its voltage 4kTR drives the loop C1, R, C2; at vctrl that is the pump's current
    times Z(s) when the current is 4kTR |s C1 / (1 + s R C1)|².
    """
    s = 2j * math.pi * np.asarray(offsets, dtype=float)
    admittance = s * fit.c1 / (1 + s * fit.resistor * fit.c1)
    return 4 * BOLTZMANN * kelvin * fit.resistor * np.abs(admittance) ** 2


def gated_current_density(white, flicker, duty):
    """Pump current density when both switches conduct for a duty share of each period.

    Gating passes duty times a white density and duty squared times a flicker density,
    whose power lies below the reference rate.
    """
    if not 0 < duty < 1:
        raise NoiseError(f"pump duty {duty!r} must lie between 0 and 1")
    return duty * np.asarray(white) + duty ** 2 * np.asarray(flicker)


def reference_phase_density(edge_jitter, ref_hz):
    """White phase density (rad²/Hz) of a reference whose edges move independently by edge_jitter rms."""
    return (2 * math.pi * ref_hz) ** 2 * edge_jitter ** 2 * 2 / ref_hz


def closed_loop(offsets, fit, kvco, ndiv, ring_white, ring_flicker, pump, resistor, reference):
    """Shape each source by its transfer to the ring's phase; return rad²/Hz at the ring by source."""
    transfers = model.noise_transfers(offsets, fit, kvco, ndiv)
    ring = np.abs(transfers["ring"]) ** 2
    current = np.abs(transfers["pump"]) ** 2
    return {
        "ring thermal": ring * ring_white,
        "ring flicker": ring * ring_flicker,
        "pump": current * pump,
        "filter resistor": current * resistor,
        "reference": np.abs(transfers["reference"]) ** 2 * reference,
    }


# Simulation

def corner_kelvin(run_dir):
    """Temperature of the run folder's corner, from its header's .temp or temp option, else $SIGNOFF_TEMP."""
    header = Path(run_dir) / "header.spice"
    if not header.is_file():
        raise NoiseError(f"{header} is missing")
    text = header.read_text()
    match = (re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.I | re.M)
             or re.search(r"^\s*\.options?\b.*\btemp\s*=\s*([-+0-9.eE]+)", text, re.I | re.M))
    if match:
        return float(match.group(1)) + 273.15
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    raise NoiseError(f"{header} sets no temperature and $SIGNOFF_TEMP is unset")


def read_raw(path):
    """Read an ASCII rawfile of real vectors; return the names and a points-by-vectors array."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such rawfile")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII rawfile") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * points or points == 0:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    return names, np.asarray(numbers).reshape(points, count)


def split_contributions(names, data):
    """Return the frequency, the total output density, and each device's white and flicker density.

    ngspice names a device's own total onoise_PATH.MODEL and its sources onoise_PATH.MODEL_SOURCE.
    Sources named flicker or 1overf are flicker noise, and all others are white.
    """
    try:
        frequency = data[:, names.index("frequency")]
        total = data[:, names.index("onoise_spectrum")]
    except ValueError:
        raise NoiseError("noise rawfile lacks frequency or onoise_spectrum") from None
    contributors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    parents = {name for name in contributors
               if any(other.startswith(name + "_") for other in contributors)}
    white, flicker = {}, {}
    for column, name in enumerate(names):
        if name not in contributors or name in parents:
            continue
        parent = max((p for p in parents if name.startswith(p + "_")), key=len, default=name)
        device = parent[len("onoise_"):]
        kind = flicker if re.search(r"flicker|1overf", name[len(parent):]) else white
        kind[device] = kind.get(device, 0) + data[:, column]
    return frequency, total, white, flicker


def isf_deck(vdd, band, vctrl, nsel, kicks, stop, step):
    """Ring deck of the loop bench with charge kicks into one ring node, saving every ring node."""
    deck = ringtime.ring_deck(vdd, band, vctrl, nsel, stop)
    points = ["0 0"]
    for time, charge in kicks:
        level = charge / (KICK_WIDTH - KICK_EDGE)
        start = time - KICK_WIDTH / 2
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {level:.6e}",
                   f"{start + KICK_WIDTH - KICK_EDGE:.6e} {level:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    saved = " ".join(f"v(xvco.{node})" for node in RING_NODES)
    lines = [line for line in deck.splitlines() if not line.startswith((".tran", ".end"))]
    lines += [
        "* charge kicks into one ring node, a bench stimulus",
        f"ikick 0 xvco.{KICKED_NODE} pwl({' '.join(points)})",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata isf.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kick_plan(period, start):
    """Return the kick times and charges: phases spread over the cycle, signs alternating."""
    kicks = []
    for index in range(KICKS):
        time = start + (index * PERIODS_PER_KICK + index / KICKS) * period
        kicks.append((time, KICK_CHARGE if index % 2 == 0 else -KICK_CHARGE))
    return kicks


def measure_isf(run_dir, vdd, band, vctrl, nsel, ring_hz):
    """Run the kicked ring; return the ISF function (rad/C), its samples, and the waveform."""
    period = 1 / ring_hz
    first = ringtime.RING_SETTLE + 4 * period
    kicks = kick_plan(period, first)
    stop = kicks[-1][0] + (PERIODS_PER_KICK + 1) * period
    step = period / STEPS_PER_CYCLE
    print(f"noise: {KICKS} kicks of {KICK_CHARGE * 1e15:.2f} fC into {KICKED_NODE}, "
          f"{stop * 1e9:.0f} ns of ring", flush=True)
    ngspice.run(isf_deck(vdd, band, vctrl, nsel, kicks, stop, step), run_dir, name="isf")
    wave = edges.read_wrdata(Path(run_dir) / "isf.dat")
    time = wave["time"]
    differential = wave["v(xvco.x_p)"] - wave["v(xvco.x_n)"]
    rising = edges.crossings(time, differential, 0.0, "rising")
    rising = rising[rising > ringtime.RING_SETTLE]
    times = np.array([kick[0] for kick in kicks])
    charges = np.array([kick[1] for kick in kicks])
    phases, sensitivity = kick_response(rising, times, charges)
    return periodic(phases, sensitivity), phases, sensitivity, wave, rising, times[0]


def bias_points(wave, rising, first_kick):
    """Return the ring nodes' voltages at BIAS_POINTS phases of the last whole cycle before the kicks,
    each node's delay behind the kicked node (rad), and each node's swing (V)."""
    time = wave["time"]
    cycle = rising[rising < first_kick]
    if cycle.size < 3:
        raise NoiseError("fewer than two whole ring cycles before the first kick")
    begin, end = cycle[-2], cycle[-1]
    period = end - begin
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    at = begin + phases / (2 * math.pi) * period
    window = (time >= cycle[0]) & (time <= end)
    voltages, delays, swings = {}, {}, {}
    reference = None
    for node in RING_NODES:
        signal = wave[f"v(xvco.{node})"]
        voltages[node] = np.interp(at, time, signal)
        level = 0.5 * (signal[window].max() + signal[window].min())
        swings[node] = signal[window].max() - signal[window].min()
        crossing = edges.crossings(time[window], signal[window], level, "rising")
        if crossing.size == 0:
            raise NoiseError(f"ring node {node} does not cross its mid level before the kicks")
        if reference is None:
            reference = crossing[0]
        delays[node] = 2 * math.pi * ((crossing[0] - reference) / period % 1.0)
    return phases, voltages, delays, swings


def frozen_ring_deck(vdd, band, vctrl, held, weights):
    """The vco at one bias point of its cycle: ring nodes held, output the ISF-weighted node current.

    The divider has no operating point that ngspice can find, so the doubler's outputs carry only
    their wire loads here. The ring's nodes do not see that load.
    """
    codes, net = plan.code_sources(vdd, band, plan.TRIM_NOMINAL, 0, 0)
    lines = [
        "* vco frozen at one point of its cycle",
        ".include header.spice",
        ".include cells.spice",
        "* ngspice's KLU solver breaks .noise, so the noise decks use the sparse solver",
        ".options sparse",
        plan.supplies(vdd, ramp=False),
        codes,
        f"vctrl vctrl 0 dc {vctrl:.6f} ac 1",
        f"xvco vctrl {plan.pins(net, 'band0 band1 band2 trim0 trim1 trim2 trim3')} clk2x clk1x vdd 0 vco",
        "xwclk2x clk2x 0 cparasitic C=12f",
        "xwclk1x clk1x 0 cparasitic C=6f",
        "* ring nodes held by the bench",
    ]
    terms = []
    for index, node in enumerate(RING_NODES):
        lines.append(f"vhold{index} xvco.{node} 0 {held[node]:.6f}")
        terms.append(f"{weights[node]:.6e}*i(vhold{index})")
    lines += [
        f"bisf isf 0 v={' + '.join(terms)}",
        ".control",
        "set sqrnoise",
        "op",
        f"noise v(isf) vctrl dec {POINTS_PER_DECADE} {OFFSET_START:g} {OFFSET_STOP:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write frozen.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_noise(run_dir, vdd, band, vctrl, isf, phases, voltages, delays, offsets):
    """Run .noise at every bias point; return the weighted white densities, flicker by device,
    and each device's white density summed over the bias points."""
    white, flicker, by_device = [], [], {}
    raw = Path(run_dir) / "frozen.raw"
    for index, phase in enumerate(phases):
        held = {node: voltages[node][index] for node in RING_NODES}
        weights = {node: float(isf(phase - delays[node])) for node in RING_NODES}
        raw.unlink(missing_ok=True)
        ngspice.run(frozen_ring_deck(vdd, band, vctrl, held, weights), run_dir, name=f"frozen{index:02d}")
        frequency, total, device_white, devices = split_contributions(*read_raw(raw))
        flicker_total = sum(devices.values()) if devices else np.zeros_like(total)
        white.append(log_interp(offsets, frequency, np.maximum(total - flicker_total, 0)))
        flicker.append({name: log_interp(offsets, frequency, value) for name, value in devices.items()})
        for name, value in device_white.items():
            by_device[name] = by_device.get(name, 0) + log_interp(offsets, frequency, value)
    return np.asarray(white), flicker, by_device


def steady_flicker_share(offsets, flicker, at=1e6, floor=0.2):
    """Share of the flicker bound from devices whose weighted amplitude never falls below floor of
    its peak over the cycle. Such an amplitude cannot change sign, so the bound is exact for them,
    and the share is how much of the bound is certain."""
    index = int(np.argmin(np.abs(np.log(offsets / at))))
    certain = bound = 0.0
    for name in set().union(*[set(point) for point in flicker]):
        amplitude = np.sqrt([point[name][index] if name in point else 0.0 for point in flicker])
        part = amplitude.mean() ** 2
        bound += part
        if amplitude.min() > floor * amplitude.max():
            certain += part
    if bound == 0:
        raise NoiseError("no flicker noise in the ring's .noise runs")
    return certain / bound


def largest_devices(offsets, by_device, flicker, at=1e6, count=6):
    """Return the devices that add most to the free-running ring at one offset, with their shares.

    Each device's white part is its mean over the bias points and its flicker part the bound of
    ring_phase_density, both as densities of the weighted sum.
    """
    points = len(flicker)
    index = int(np.argmin(np.abs(np.log(offsets / at))))
    parts = {name: value[index] / points for name, value in by_device.items()}
    for name in set().union(*[set(point) for point in flicker]):
        amplitude = sum(math.sqrt(point[name][index]) for point in flicker if name in point) / points
        parts[name] = parts.get(name, 0) + amplitude ** 2
    total = sum(parts.values())
    ranked = sorted(parts.items(), key=lambda item: -item[1])[:count]
    return [(name, value / total) for name, value in ranked]


def log_interp(offsets, frequency, density):
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, floor))))


def pump_deck(vdd, vctrl):
    """The pump with up and dn both asserted and vctrl held at the lock voltage."""
    return f"""* pump noise with both switches on
.include header.spice
.include cells.spice
* ngspice's KLU solver breaks .noise, so the noise decks use the sparse solver
.options sparse
{plan.supplies(vdd, ramp=False)}
vhigh src_high 0 {vdd}
xbuf_up up src_high vbench 0 sg13g2_buf_1
xbuf_dn dn src_high vbench 0 sg13g2_buf_1
vlow src_low 0 0
xbuf_hold vc_hold src_low vbench 0 sg13g2_buf_1
vhold vctrl 0 dc {vctrl:.6f} ac 1
xcp up dn vc_hold vctrl vdd 0 cp
bout out 0 v=i(vhold)
.control
set sqrnoise
op
print i(vhold)
noise v(out) vhold dec {POINTS_PER_DECADE} {OFFSET_START:g} {OFFSET_STOP:g} 1
setplot noise1
set filetype=ascii
write pump.raw all
.endc
.end
"""


def pump_noise(run_dir, vdd, vctrl, offsets):
    """Return the pump's white and flicker output current densities (A²/Hz) with both switches on."""
    raw = Path(run_dir) / "pump.raw"
    raw.unlink(missing_ok=True)
    ngspice.run(pump_deck(vdd, vctrl), run_dir, name="pump_noise")
    frequency, total, _, devices = split_contributions(*read_raw(raw))
    flicker = sum(devices.values()) if devices else np.zeros_like(total)
    return (log_interp(offsets, frequency, np.maximum(total - flicker, 0)),
            log_interp(offsets, frequency, flicker))


def reference_deck(vdd, ref_hz):
    """The reference's kit buffer into the PFD, held at its trip point for .noise."""
    return f"""* reference buffer noise at its trip point
.include header.spice
.include cells.spice
* ngspice's KLU solver breaks .noise, so the noise decks use the sparse solver
.options sparse
vbench vbench 0 {vdd}
vdd vdd 0 {vdd}
vref src_ref 0 dc 0 ac 1
xbuf_ref ref_in src_ref vbench 0 sg13g2_buf_1
vlow src_low 0 0
xbuf_fb fb_in src_low vbench 0 sg13g2_buf_1
xpfd ref_in fb_in up dn vdd 0 pfd
xcup up 0 cparasitic C=3f
xcdn dn 0 cparasitic C=3f
.control
set sqrnoise
dc vref 0 {vdd} 1m
meas dc trip when v(ref_in)={vdd / 2} rise=1
alter vref dc = $&trip
op
noise v(ref_in) vref dec {POINTS_PER_DECADE} {OFFSET_START:g} {1 / REF_EDGE:g} 1
setplot noise1
set filetype=ascii
write reference.raw all
.endc
.end
"""


def reference_noise(run_dir, vdd, ref_hz, offsets):
    """Phase density of the reference at the PFD (rad²/Hz), from its kit buffer, and the white edge jitter (s).

    The buffer's noise is referred to its input at the trip point and divided by the slope of the
    bench's 50 ps input edge. Flicker noise moves the edges slowly and keeps its spectrum. White
    noise is collected over the edge, up to 1/(2·50 ps), and is taken afresh at each edge, so it
    folds below half the reference rate.
    """
    raw = Path(run_dir) / "reference.raw"
    raw.unlink(missing_ok=True)
    log = ngspice.run(reference_deck(vdd, ref_hz), run_dir, name="reference_noise")
    if "trip" not in ngspice.measures(log):
        raise NoiseError("reference run: the buffer's trip point was not found")
    names, data = read_raw(raw)
    frequency, total, _, devices = split_contributions(names, data)
    gain = total / np.maximum(data[:, names.index("inoise_spectrum")], np.finfo(float).tiny)
    flicker = (sum(devices.values()) if devices else np.zeros_like(total)) / gain
    white = np.maximum(total / gain - flicker, 0)
    slope = vdd / REF_EDGE
    inside = frequency <= 1 / (2 * REF_EDGE)
    edge_variance = float(np.trapezoid(white[inside], frequency[inside])) / slope ** 2
    slow = log_interp(offsets, frequency, flicker) / slope ** 2
    density = (2 * math.pi * ref_hz) ** 2 * slow + reference_phase_density(math.sqrt(edge_variance), ref_hz)
    return density, math.sqrt(edge_variance)


# Estimate

def jitter_estimate(run_dir, vdd, fit, band, vctrl, ndiv, plot=None, title=""):
    """Estimate the random jitter at the output, integrated over BAND, from simulated sensitivities.

    ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
    estimate: the ring's impulse sensitivity comes from charge kicks in one transient, its device
    noise from .noise at BIAS_POINTS frozen points of its cycle, and the pump, the filter resistor
    and the reference buffer from .noise and 4kTR; each is shaped by the loop of the fit.

    run_dir   a run folder that ngspice.prepare has filled for the corner (header.spice with the
              corner's .temp, cells.spice with the vco, cp, pfd, div, drv and the load)
    vdd       the corner's supply (V)
    fit       model.LoopFit of the corner; icp_up, icp_dn, resistor, c1, c2, curves[band],
              reset_pulse (must be above zero), edge_delay, vco_delay, vco_pole_hz and ref_hz are used
    band      the band in which the loop locks
    vctrl     the lock voltage in that band (V); the ring runs at ndiv·ref_hz there
    ndiv      the divide ratio (9, 10 or 11)
    plot      a path for the phase noise plot by source, or None
    title     text that the plot's title starts with, for example the corner

    Returns a JitterEstimate: jitter (s rms at the output, which equals the ring's), shares
    (each source's part of the jitter variance, summing to 1), the offsets (Hz), the closed-loop
    and free-running phase densities at the ring by source (rad²/Hz), and figures (the ISF's
    Γ_rms and Γ_dc, the free-running ring at 1 MHz, the CPU time of the runs and more).
    Raises NoiseError or ngspice.SimulationError when a run or an input fails.
    """
    run_dir = Path(run_dir)
    if fit.reset_pulse <= 0:
        raise NoiseError("the fit has no reset pulse, so the pump's noise cannot be gated")
    if band not in fit.curves:
        raise NoiseError(f"the fit has no curve for band {band}")
    if ndiv not in (9, 10, 11):
        raise NoiseError(f"divide ratio {ndiv} is not 9, 10 or 11")
    kelvin = corner_kelvin(run_dir)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ring_hz = ndiv * fit.ref_hz
    offsets = offset_grid()
    figures = {}

    # Impulse sensitivity from the kicks
    isf, kick_phases, sensitivity, wave, rising, first_kick = measure_isf(
        run_dir, vdd, band, vctrl, ndiv - 9, fit.frequency(band, vctrl))
    measured_hz = 1 / float(np.median(np.diff(rising[rising < first_kick])))
    phases, voltages, delays, swings = bias_points(wave, rising, first_kick)
    node_charge = node_capacitance(wave, first_kick)
    swing_charge = node_charge * swings[KICKED_NODE]
    gamma_rms, gamma_dc = isf_figures(isf, swing_charge)
    figures.update(ring_mhz=measured_hz / 1e6, node_ff=node_charge * 1e15,
                   swing_v=swings[KICKED_NODE], gamma_rms=gamma_rms, gamma_dc=gamma_dc,
                   kick_share=KICK_CHARGE / swing_charge)
    print(f"noise: ring at {measured_hz / 1e6:.1f} MHz, node {node_charge * 1e15:.1f} fF, swing "
          f"{swings[KICKED_NODE]:.3f} V, Gamma_rms {gamma_rms:.3f}, Gamma_dc {gamma_dc:+.3f}", flush=True)
    if abs(measured_hz / ring_hz - 1) > 0.01:
        raise NoiseError(f"the ring runs at {measured_hz / 1e6:.1f} MHz at {vctrl:.3f} V, not at "
                         f"{ring_hz / 1e6:.1f} MHz: vctrl is not the lock voltage")

    # Ring noise at the frozen bias points
    print(f"noise: .noise at {BIAS_POINTS} bias points of the ring's cycle", flush=True)
    weighted_white, weighted_flicker, by_device = ring_noise(run_dir, vdd, band, vctrl, isf, phases,
                                                             voltages, delays, offsets)
    ring_white, ring_flicker = ring_phase_density(offsets, weighted_white, weighted_flicker)
    at_1mhz = lambda density: float(ssb_dbc(log_interp([1e6], offsets, density))[0])
    figures["ring_dbc_1mhz"] = at_1mhz(ring_white + ring_flicker)
    print(f"noise: free-running ring {figures['ring_dbc_1mhz']:.1f} dBc/Hz at 1 MHz "
          f"(thermal {at_1mhz(ring_white):.1f}, flicker bound {at_1mhz(ring_flicker):.1f})", flush=True)
    figures["flicker_certain"] = steady_flicker_share(offsets, weighted_flicker)
    print(f"noise: {figures['flicker_certain'] * 100:.0f} % of the flicker bound at 1 MHz comes from devices "
          f"whose weighted amplitude keeps its sign over the cycle", flush=True)
    figures["ring_devices_1mhz"] = largest_devices(offsets, by_device, weighted_flicker)
    for name, share in figures["ring_devices_1mhz"]:
        print(f"noise:   {name}: {share * 100:.1f} % of the ring's noise at 1 MHz", flush=True)

    # Pump, filter resistor and reference
    duty = fit.reset_pulse / fit.ref_period
    pump_white, pump_flicker = pump_noise(run_dir, vdd, vctrl, offsets)
    pump = gated_current_density(pump_white, pump_flicker, duty)
    resistor = resistor_current_density(offsets, fit, kelvin)
    reference, edge_jitter = reference_noise(run_dir, vdd, fit.ref_hz, offsets)
    figures.update(pump_duty=duty, reference_edge_fs=edge_jitter * 1e15, kelvin=kelvin)
    print(f"noise: pump on for {duty * 100:.1f} % of each period, reference edges "
          f"{edge_jitter * 1e15:.1f} fs rms, resistor at {kelvin - 273.15:.0f} C", flush=True)

    # Shape by the loop and integrate
    kvco = fit.kvco(band, vctrl)
    shaped = closed_loop(offsets, fit, kvco, ndiv, ring_white, ring_flicker, pump, resistor, reference)
    variances = {name: integrate(offsets, density) for name, density in shaped.items()}
    total = sum(variances.values())
    jitter = math.sqrt(total) / (2 * math.pi * ring_hz)
    shares = {name: value / total for name, value in variances.items()}
    figures["source_ps"] = {name: math.sqrt(value) / (2 * math.pi * ring_hz) * 1e12
                            for name, value in variances.items()}
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before
    figures["kvco_mhz_per_v"] = kvco / 1e6
    result = JitterEstimate(jitter=jitter, shares=shares, offsets=offsets, closed_loop=shaped,
                            free_running={"ring thermal": ring_white, "ring flicker": ring_flicker},
                            ring_hz=ring_hz, figures=figures)
    if plot:
        plot_phase_noise(plot, result, title)
    return result


def node_capacitance(wave, first_kick):
    """Capacitance of the kicked node (F), from its voltage step across the first kick.

    The step is read against the node's slope just before the kick, so the ring's own motion
    during the short kick drops out.
    """
    time = wave["time"]
    signal = wave[f"v(xvco.{KICKED_NODE})"]
    start = first_kick - KICK_WIDTH / 2
    end = first_kick + KICK_WIDTH / 2
    before = (time >= start - 3 * KICK_WIDTH) & (time <= start)
    if np.count_nonzero(before) < 2:
        raise NoiseError("too few points before the first kick to read the node's slope")
    slope, offset = np.polyfit(time[before], signal[before], 1)
    step = np.interp(end, time, signal) - (slope * end + offset)
    if step == 0:
        raise NoiseError("the first kick did not move its node")
    return abs(KICK_CHARGE / step)


def plot_phase_noise(path, result, title=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = result.offsets
    inside = offsets >= result.band[0] / 10
    # Output phase is twice the ring's, 6 dB above it
    to_output = 10 * math.log10(4)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    total = sum(result.closed_loop.values())
    for name, density in result.closed_loop.items():
        axes.semilogx(offsets[inside], ssb_dbc(density[inside]) + to_output, linewidth=1, label=name)
    axes.semilogx(offsets[inside], ssb_dbc(total[inside]) + to_output, color="black", linewidth=1.6,
                  label="total")
    free = sum(result.free_running.values())
    axes.semilogx(offsets[inside], ssb_dbc(free[inside]) + to_output, color="grey", linestyle="--",
                  linewidth=1, label="ring, free-running")
    for edge in result.band:
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_ylim(-180, 0)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"{title} estimate from ISF and .noise: {result.jitter * 1e12:.2f} ps rms, "
                   f"{result.band[0] / 1e3:.0f} kHz to {result.band[1] / 1e6:.0f} MHz".strip(), fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def choose_lock_point(fit, ndiv):
    """Return the band whose lock voltage for ndiv lies nearest the hold voltage, and that voltage."""
    target = ndiv * fit.ref_hz
    points = [(band, fit.lock_voltage(band, target)) for band in sorted(fit.curves)]
    points = [(band, volts) for band, volts in points if volts is not None]
    if not points:
        raise NoiseError(f"no band of the fit reaches {target / 1e6:.0f} MHz inside the window")
    return min(points, key=lambda point: abs(point[1] - fit.hold_voltage))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="corner of the run, for example slow")
    parser.add_argument("--fit", type=Path, required=True, help="loop fit of that corner (JSON, model.save_fit)")
    parser.add_argument("--band", type=int, help="band to lock in (default: the fit's, nearest the hold voltage)")
    parser.add_argument("--vctrl", type=float, help="lock voltage (default: the fit's in that band)")
    parser.add_argument("--plot", type=Path, help="write the phase noise plot here")
    args = parser.parse_args(argv)

    try:
        corner = ngspice.corners.corner(args.corner)
        fit = model.load_fit(args.fit)
        vdd = corner["vdd"]
        ndiv = int(corner["params"]["ndiv"])
        band, vctrl = choose_lock_point(fit, ndiv)
        band = band if args.band is None else args.band
        if args.vctrl is not None:
            vctrl = args.vctrl
        elif args.band is not None:
            vctrl = fit.lock_voltage(band, ndiv * fit.ref_hz)
            if vctrl is None:
                raise NoiseError(f"band {band} of the fit does not reach the target inside the window")
        run_dir = ngspice.ROOT / "build" / "run" / f"noise-{args.corner}"
        ngspice.prepare(run_dir, corner=args.corner)
        print(f"noise: {args.corner}, band {band}, vctrl {vctrl:.3f} V, divide by {ndiv}, fit {args.fit}",
              flush=True)
        result = jitter_estimate(run_dir, vdd, fit, band, vctrl, ndiv, plot=args.plot, title=args.corner)
    except (KeyError, OSError, ValueError, NoiseError, ngspice.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, share in result.shares.items():
        print(f"noise: {name}: {share * 100:.2f} % of the variance, "
              f"{result.figures['source_ps'][name]:.2f} ps alone", flush=True)
    print(f"noise: ngspice CPU time {result.figures['cpu_s']:.0f} s on one thread", flush=True)
    print("noise: random jitter is an estimate from the ISF and .noise, not from a noisy transient")
    print(f"jitter_ps = {result.jitter * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
