"""Duty bench over mismatch"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from filar import edges, ngspice, plan, ringtime
from filar.plan import bit_steps, code_pins, pwl

BITS = 4
CODES = 1 << BITS
START_CODE = 8
EDGE = 50e-12

# Trim steps
# Each code holds for 7.5 ns and its duty is taken from the last 5 ns: at tt the output's
# duty settles within 0.02 % in the second cycle after a leg switches. A 6 ns hold timed over
# 3.5 ns moved the average duty of a code by up to 0.065 % between two runs of fast sample 6,
# enough to change its code, so the hold stays.
CODE_HOLD = 7.5e-9
CODE_SETTLE = 2.5e-9
FINAL_CYCLES = 24

# Detector threshold
# The bracket, in average duty, holds the threshold (50.4 % by design) with 3 sigma of the
# reference divider's and the comparator's mismatch on either side. A short calibration run
# at 50 % finds how far the clock buffer moves the average from the set duty, and sets the
# bracket. That shift changes with the set duty (by 0.26 % between 50 % and 53 % at slow
# sample 2), and a filter preset that far off was still settling at a 200 ns strobe (its
# slow mode is about 90 ns at slow). So a second short run reads the shift at the bracket's
# middle, and each run presets the filters from the shift read at the nearest set duty so
# far. The filters then hold within 0.002 % of duty from 20 to 200 ns, and the strobe
# comes 80 ns after the start.
THRESHOLD_BRACKET = (49.6, 51.2)
THRESHOLD_STEPS = 5
STROBE = 80e-9
DECISION = STROBE + 12e-9
AVERAGE_SPAN = 20e-9
CALIBRATION_STOP = 30e-9
REFERENCE_RATIO = 98.06 / (96.5 + 98.06)

# Ring staircases
# Each level is timed over the whole periods of the rest of its hold after its settle, 11 ns
# for a band and 10 ns for a control level, at least two periods of a ring at 200 MHz. A step
# of vctrl takes about 10 ns through the bias's amplifier (halves 0.07 to 0.15 % apart 7 ns
# after a 0.04 V step, under 0.03 % after 10 ns). The ring is still moving 3 ns after a band
# switch, and band holds of 11 ns in place of 14 ns moved band 4 at slow by 1.5 %, so the
# band replay keeps its 14 ns holds.
BAND_HOLD = 14e-9
BAND_SETTLE = 3e-9
CONTROL_HOLD = 20e-9
CONTROL_SETTLE = 10e-9
CONTROL_LEVELS = 6

# Bracket levels
# The bracket spans 0.04 V either side of the lock voltage expected from the chosen band's
# frequency at the hold voltage, which came 4 to 24 mV from the lock voltage (tt samples 1
# and 2, slow sample 2). The ring is timed once at the bracket's middle, and vctrl steps to
# the voltage that this frequency and a relative gain of 0.6 a volt give. Near the lock point
# the ring's frequency falls by 0.52 to 0.66 of itself a volt (slow sample 2, tt sample 1),
# so that step lands within about 0.15 % of the target. There the trim steps should read
# within about 0.01 % of duty of those at the lock voltage, since 1.2 % off moved them by up
# to 0.09 % (slow sample 2). The output's frequency over the trim steps then corrects vctrl
# once more for the run at the chosen code when it lies over 0.05 % off. When the first step
# lies outside the bracket, the six levels across the control window follow in the same run.
# Each level's two halves must agree within 0.2 %, not the ring bench's 0.05 %: a half
# holds only two periods, and on a settled ring the halves read up to 0.073 % apart (fast
# sample 3), and moved by 0.04 % when only the run's pause points changed. The check catches
# a level timed just after a band switch (0.43 %), not a vctrl step timed 3 ns early (0.07
# to 0.15 %).
RELATIVE_GAIN = 0.6
BRACKET_STEP = 0.04
HALVES_TOLERANCE = 2e-3

# The first control level of the closed search's staircase is timed from 55 ns, as in the
# ring bench. In the chain run it is timed from 45 ns: from 39 ns the ring in the chain held
# within 0.01 % (slow sample 2, band 2), and band 0 at tt moved by 0.06 % from 39 to 44 ns
# and by up to 0.03 % after that (tt sample 1), as the band bank's off switch nodes rise
# through their pull-ups. A level whose halves disagree is timed again over the next 10 ns,
# at most twice.
CONTROL_START = ringtime.RING_START - CONTROL_SETTLE
LEVEL_START = 35e-9
RETIMES = 2

# Paused runs
# The band run pauses after each band from band 4, the search's first, until the bands timed
# decide the search. A band switch takes over 30 ns to settle after the bands (the ring 6 %
# fast 20 ns after band 1 followed band 4 at slow), so the chosen band gets a run of its own
# from power-up. That run pauses after the control levels and after the trim steps, and each
# phase's changes come 0.1 ns after a pause, beyond the largest time step. vctrl steps by
# about 0.04 V to the lock voltage, and the code by several legs for the last phase.
FIRST_DECISION = 4
LOCK_SETTLE = 10e-9
FINAL_SETTLE = 2.5e-9
SWITCH_GAP = 0.1e-9

# Closed search timing, in reference cycles
SETTLE_CYCLES = 16
READ_CYCLES = 2


class DutyError(ValueError):
    pass


class Unbracketed(DutyError):
    pass


# Measurements

def window(time, signal, start, stop):
    """Return the samples from start to stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    keep = (time >= start) & (time <= stop)
    return time[keep], signal[keep]


def average_level(time, signal, start, stop):
    """Return the mean of signal from start to stop, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise DutyError(f"average from {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def segment_duty(time, signal, supply, start, stop, origin=None):
    """Return the mean duty of the even and odd cycles and the average duty, in percent.

    The cycles are the whole ones from start to stop, cut to an even count so that both kinds
    weigh alike. Cycles are counted from origin, a rising edge of the record, or else from
    the window's first. The average duty is the mean level over those cycles as a share of
    the supply, which is what the detector's RC filter sees.
    """
    level = supply / 2
    part_time, part_signal = window(time, signal, start, stop)
    rises = edges.crossings(part_time, part_signal, level, "rising")
    count = (rises.size - 1) // 2 * 2
    if count < 2:
        raise DutyError(f"fewer than two whole cycles from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    even, odd = edges.duty_cycles(part_time, part_signal, level)
    even, odd = even[: count // 2], odd[: count // 2]

    # Count the cycles from origin
    if origin is not None:
        record = edges.crossings(time, signal, level, "rising")
        skipped = np.count_nonzero((record > origin - 1e-13) & (record < rises[0] - 1e-13))
        if skipped % 2:
            even, odd = odd, even
    average = 100.0 * average_level(time, signal, rises[0], rises[count]) / supply
    return float(np.mean(even)), float(np.mean(odd)), average


def output_figures(time, signal, supply, start):
    """Return the worst even and odd duty in percent, the largest period step and the frequency.

    The worst duty of a kind is the cycle farthest from 50 %, and the period step is the
    largest difference of adjacent periods, rising edge to rising edge or falling to falling,
    both from start on. The two taps' errors show in different edges, so both are taken. The
    frequency comes from an even number of periods.
    """
    part_time, part_signal = window(time, signal, start, np.inf)
    level = supply / 2
    even, odd = edges.duty_cycles(part_time, part_signal, level)
    if even.size == 0 or odd.size == 0:
        raise DutyError("need at least one even and one odd cycle")
    rises = edges.crossings(part_time, part_signal, level, "rising")
    falls = edges.crossings(part_time, part_signal, level, "falling")
    step = max(edges.largest_magnitude(edges.period_steps(rises)),
               edges.largest_magnitude(edges.period_steps(falls)))

    # Time whole pairs of periods, since the taps' errors alternate the periods
    count = (rises.size - 1) // 2 * 2
    frequency = count / (rises[count] - rises[0])
    return edges.farthest(even, 50.0), edges.farthest(odd, 50.0), step, frequency


def search(average_by_code, threshold):
    """Replay the successive-approximation trim search on the average duty of each code.

    From the top bit down, the bit is tried and kept when comp_out reads 0, that is when the
    average duty lies below the detector's threshold. Returns the final code and the codes tried.
    """
    if len(average_by_code) != CODES:
        raise DutyError(f"need the duty of all {CODES} codes, found {len(average_by_code)}")
    code = 0
    tried = []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        tried.append(trial)
        if average_by_code[trial] < threshold:
            code = trial
    return code, tried


def trim_figures(duty_by_code, code):
    """Return the largest step between adjacent codes and the duty range left above and below code."""
    duty = np.asarray(duty_by_code, dtype=float)
    if duty.size != CODES:
        raise DutyError(f"need the duty of all {CODES} codes, found {duty.size}")
    steps = np.diff(duty)
    return float(np.max(np.abs(steps))), float(duty[-1] - duty[code]), float(duty[code] - duty[0])


def nearest_shift(shifts, duty):
    """Return the shift of the average, in percent, read at the set duty nearest to duty."""
    if not shifts:
        raise DutyError("no calibration of the clock buffer's shift")
    return shifts[min(shifts, key=lambda known: abs(known - duty))]


def bisect_threshold(decide, low, high, steps):
    """Find the average duty at which comp_out turns to 1 by bisecting the clock's set duty.

    decide(duty) runs the detector at a set duty (a fraction) and returns the average duty
    it saw and comp_out. The threshold is the mean of the last average read 0 and the last
    read 1.
    """
    below = above = None
    for _ in range(steps):
        middle = (low + high) / 2
        average, decision = decide(middle)
        print(f"  set duty {100 * middle:.3f} %: average {average:.3f} %, comp_out {decision}", flush=True)
        if decision:
            high, above = middle, average
        else:
            low, below = middle, average
    if below is None or above is None:
        raise DutyError("comp_out never changed: the threshold lies outside the bracket")
    return (below + above) / 2


# Decks

def strobe_pwl(vdd, times, width=10e-9):
    points = [(0.0, 0)]
    for time in times:
        points += [(time, 1), (time + width, 0)]
    return pwl(points, 0, vdd)


def trim_sources(vdd, schedule):
    return code_pins(vdd, "trim", BITS, schedule)


def control_source(levels):
    """Return vctrl from the bench, a staircase of (time, volts) with 50 ps steps."""
    text = [f"0 {levels[0][1]:.4f}"]
    for time, volts in levels[1:]:
        text.append(f"{time:.6e} {text[-1].split()[-1]} {time + EDGE:.6e} {volts:.4f}")
    return "vctrl vctrl 0 pwl(" + " ".join(text) + ")"


def chain_deck(vdd, vddo, nsel, stop, sources, strobes=(), presets="", batch=True):
    """Ring, divider, driver and detector, with the band, trim and vctrl sources given.

    The kit draws each device's mismatch in netlist order, so the IP's blocks come first and
    draw alike in every run of a sample. The detector follows them, so its draw here is not the
    one of the threshold deck, where it stands alone. Its offset is taken from that deck, and
    in the chain it only loads clk_out. Without batch the deck has no control block, for a run
    that the bench leads through its phases.
    """
    step = 1 / (2 * (nsel + 9) * plan.REF_HZ) / 50
    control = """.control
run
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(clk_out) v(clk1x) v(comp_out) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
""" if batch else ""
    return f"""* duty chain: ring, divider, driver and detector
.include header.spice
.include cells.spice
.include load.spice
.options method=trap
{plan.supplies(vdd, vddo=vddo)}
xvco vctrl band0 band1 band2 trim0 trim1 trim2 trim3 clk2x clk1x vdd 0 vco
xdiv clk1x vdd 0 div_input
xdrv clk2x clk_out vddo 0 drv
xdcd clk_out comp_clk comp_out vdd vddo 0 dcd
{code_pins(vdd, "nsel", 2, [(0.0, nsel)])}
{sources}
* strobe from the logic
vstrobe src_strobe 0 {strobe_pwl(vdd, strobes)}
xbuf_strobe comp_clk src_strobe vbench 0 sg13g2_buf_1
* loads: bump and line, the comparator's input, wires
xload clk_out 0 bump_line_load
xcomp comp_sync comp_out vbench 0 sg13g2_buf_1
xwclk2x clk2x 0 cparasitic C=12f
xwclk1x clk1x 0 cparasitic C=6f
xwout clk_out 0 cparasitic C=15f
{presets}
.save v(clk_out) v(clk1x) v(comp_out) v(trim0) v(trim1) v(trim2) v(trim3)
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
{control}.end
"""


def threshold_deck(vdd, vddo, frequency, duty, preset, stop):
    period = 1 / frequency
    step = period / 50
    high = duty * period - EDGE
    return f"""* detector threshold in duty
.include header.spice
.include cells.spice
.include load.spice
.options method=trap
{plan.supplies(vdd, ramp=False, vddo=vddo)}
xdcd clk_out comp_clk comp_out vdd vddo 0 dcd
* clock at a set duty through a kit buffer on vddo
vclock src_clock 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {high:.6e} {period:.6e})
xclock clk_out src_clock vddo 0 sg13g2_buf_16
xload clk_out 0 bump_line_load
xwout clk_out 0 cparasitic C=15f
* strobe from the logic
vstrobe src_strobe 0 {strobe_pwl(vdd, [STROBE])}
xbuf_strobe comp_clk src_strobe vbench 0 sg13g2_buf_1
xcomp comp_sync comp_out vbench 0 sg13g2_buf_1
.ic v(xdcd.avg_mid)={preset * vddo:.5f} v(xdcd.avg)={preset * vddo:.5f}
.save v(clk_out) v(comp_out)
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(clk_out) v(comp_out)
.endc
.end
"""


def closed_logic(vdd, start, ref_period):
    """Return the trim search in XSPICE logic and its timing: trial, strobe and decision times.

    Each bit is a flip-flop set at its trial and clocked at its decision with the inverse of
    comp_out, so it is kept when comp_out reads 0. The flip-flops drive the trim pins through
    bridges with 50 ps edges and kit buffers. Every XSPICE delay is set to 1 ps, because the
    default of 1 ns would shift the decisions.
    """
    hold = (SETTLE_CYCLES + READ_CYCLES) * ref_period
    trials = [start + index * (hold + 1e-9) for index in range(BITS)]
    strobes = [time + SETTLE_CYCLES * ref_period for time in trials]
    decisions = [time + hold for time in trials]
    digital = "rise_delay=1e-12 fall_delay=1e-12"
    lines = [
        "* trim search in XSPICE logic, from code 8",
        f".model comp_adc adc_bridge(in_low={0.3 * vdd:.3f} in_high={0.7 * vdd:.3f} {digital})",
        f".model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "input_load=1e-15 t_rise=50e-12 t_fall=50e-12)",
        f".model logic_inv d_inverter({digital} input_load=1e-15)",
        f".model bit_low d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 {digital})",
        f".model bit_high d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1 {digital})",
        "acomp [comp_sync] [comp_digital] comp_adc",
        "akeep comp_digital keep logic_inv",
    ]
    for index, bit in enumerate(reversed(range(BITS))):
        decide = pwl([(0.0, 0), (decisions[index], 1), (decisions[index] + 5e-9, 0)], 0, vdd)
        lines.append(f"vdecide{bit} src_decide{bit} 0 {decide}")
        if index == 0:
            model, set_net = "bit_high", "null"
        else:
            trial = pwl([(0.0, 0), (decisions[index - 1] + 1e-9 - 5e-12, 1),
                         (decisions[index - 1] + 4e-9, 0)], 0, vdd)
            lines.append(f"vtrial{bit} src_trial{bit} 0 {trial}")
            model, set_net = "bit_low", f"trial{bit}"
        lines += [
            f"adecide{bit} [src_decide{bit}{' src_trial' + str(bit) if index else ''}] "
            f"[decide{bit}{' trial' + str(bit) if index else ''}] comp_adc",
            f"abit{bit} keep decide{bit} {set_net} null bit{bit} null {model}",
            f"adac{bit} [bit{bit}] [src_trim{bit}] logic_dac",
            f"xbuf_trim{bit} trim{bit} src_trim{bit} vbench 0 sg13g2_buf_1",
        ]
    return "\n".join(lines), trials, strobes, decisions


# Runs

def fixed_sources(vdd, band, vctrl):
    return "\n".join([code_pins(vdd, "band", 3, [(0.0, band)]), control_source([(0.0, vctrl)])])


def run_chain(run_dir, name, vdd, vddo, nsel, stop, sources, strobes=(), presets=""):
    ngspice.run(chain_deck(vdd, vddo, nsel, stop, sources, strobes, presets), run_dir, name=name)
    return edges.read_wrdata(Path(run_dir) / "chain.dat")


def level_frequencies(time, signal, level, windows):
    """Return the frequency of signal in each (start, stop) window, from its first and last rising edges."""
    result = []
    for start, stop in windows:
        rises = edges.crossings(*window(time, signal, start, stop), level, "rising")
        if rises.size < 2:
            raise DutyError(f"fewer than two rising edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns: "
                            "the ring stopped or runs too slowly for the level")
        result.append((rises.size - 1) / (rises[-1] - rises[0]))
    return result


def level_halves(time, signal, level, windows):
    """Return how far apart, as a share, the two halves of each window's whole periods time the signal."""
    result = []
    for start, stop in windows:
        rises = edges.crossings(*window(time, signal, start, stop), level, "rising")
        counted = 2 * ((rises.size - 1) // 2)
        if counted < 2:
            raise DutyError(f"fewer than two whole periods from {start * 1e9:.1f} to {stop * 1e9:.1f} ns "
                            "to time in halves")
        half = counted // 2
        early = half / (rises[half] - rises[0])
        late = half / (rises[counted] - rises[half])
        result.append(abs(early - late) / late)
    return result


def level_times(begin, count, hold, settle, from_start=False):
    """Return the switch time and the timing window of each of count levels held in turn from begin.

    From the start of a run, the first level switches at zero and also holds until begin.
    """
    switches = [begin + index * hold for index in range(count)]
    windows = [(time + settle, time + hold) for time in switches]
    if from_start:
        switches[0] = 0.0
    return switches, windows


def staircase(run_dir, name, vdd, vddo, nsel, levels, hold, settle, begin=ringtime.RING_SETTLE):
    """Run the chain through (band, vctrl) levels in one transient; return the ring's frequency at each.

    Each level lasts hold and is timed after settle. The first level also holds while the bias
    settles after power-up.
    """
    switches, windows = level_times(begin, len(levels), hold, settle, from_start=True)
    stop = windows[-1][1]
    sources = "\n".join([
        code_pins(vdd, "band", 3, [(time, band) for time, (band, _) in zip(switches, levels)]),
        control_source([(time, vctrl) for time, (_, vctrl) in zip(switches, levels)]),
        trim_sources(vdd, [(0.0, START_CODE)]),
    ])
    wave = run_chain(run_dir, name, vdd, vddo, nsel, stop, sources)
    return level_frequencies(wave["time"], wave["v(clk1x)"], vdd / 2, windows)


def crossing_voltage(controls, frequencies, target):
    """Return the control voltage at which the ring runs at target, on a monotone cubic through the levels.

    The ring slows as vctrl rises; a curve that does not, or does not reach the target inside
    the levels, fails.
    """
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size < 2 or controls.size != frequencies.size or np.any(np.diff(controls) <= 0):
        raise DutyError("the control levels must rise, one frequency each")
    if np.any(np.diff(frequencies) >= 0):
        raise DutyError("the ring does not slow at every step of vctrl: "
                        + ", ".join(f"{value / 1e6:.1f}" for value in frequencies) + " MHz")
    if not frequencies[-1] <= target <= frequencies[0]:
        raise Unbracketed(f"the ring runs {frequencies[-1] / 1e6:.1f} to {frequencies[0] / 1e6:.1f} MHz "
                          f"from {controls[0]:.3f} to {controls[-1]:.3f} V and misses {target / 1e6:.1f} MHz")
    curve = interpolate.PchipInterpolator(controls, frequencies)
    segment = np.searchsorted(-frequencies, -target)
    segment = min(max(segment, 1), controls.size - 1)
    return float(optimize.brentq(lambda volts: curve(volts) - target,
                                 controls[segment - 1], controls[segment]))


def lock_estimate(control, frequency, target):
    """Return the control voltage expected to put the ring at target, from its frequency at
    control and the relative gain."""
    if not (frequency > 0 and target > 0):
        raise DutyError(f"no lock voltage from a ring at {frequency / 1e6:.1f} MHz")
    return control + (frequency / target - 1) / RELATIVE_GAIN


def bracket_levels(vdd, hold, at_hold, target):
    """Return control levels around the lock voltage expected from the band's frequency at the hold voltage."""
    low, high = plan.control_window(vdd)
    expected = hold + (at_hold / target - 1) / RELATIVE_GAIN
    centre = min(max(expected, low + BRACKET_STEP), high - BRACKET_STEP)
    return [centre - BRACKET_STEP, centre + BRACKET_STEP]


def wide_levels(vdd):
    return list(np.linspace(*plan.control_window(vdd), CONTROL_LEVELS))


def code_table(time, clock, vddo, begin):
    """Return each code's even, odd and average duty, the frequency and the first rising edge,
    with the codes stepped from begin."""
    # Label every code's cycles from one edge, so that even cycles come from the same tap edges
    rises = edges.crossings(time, clock, vddo / 2, "rising")
    rises = rises[(rises > begin) & (rises <= begin + CODES * CODE_HOLD)]
    if rises.size < 2:
        raise DutyError("trim steps: the output never ran while the trim stepped")
    table = []
    for code in range(CODES):
        start = begin + code * CODE_HOLD
        table.append(segment_duty(time, clock, vddo, start + CODE_SETTLE, start + CODE_HOLD,
                                  origin=rises[0]))
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    return table, frequency, rises[0]


def cycle_start(time, signal, supply, origin, after):
    """Return a time just before the first rising edge after after that lies an even number of
    rising edges from origin, so that cycles counted from there keep origin's labels."""
    rises = edges.crossings(time, signal, supply / 2, "rising")
    later = np.flatnonzero(rises > after)
    if later.size == 0:
        raise DutyError(f"no rising edge after {after * 1e9:.2f} ns")
    first = later[0] + np.count_nonzero((rises >= origin - 1e-13) & (rises < rises[later[0]] - 1e-13)) % 2
    if first >= rises.size or first == 0:
        raise DutyError(f"no rising edge after {after * 1e9:.2f} ns to count from")
    return rises[first - 1] + 0.75 * (rises[first] - rises[first - 1])


def detector_threshold(run_dir, vdd, vddo, frequency):
    """Return the detector's threshold in average duty, with the sample's own detector."""
    def average_duty(stop):
        wave = edges.read_wrdata(Path(run_dir) / "threshold.dat")
        time, clock = wave["time"], wave["v(clk_out)"]
        rises = edges.crossings(*window(time, clock, stop - AVERAGE_SPAN, stop), vddo / 2, "rising")
        if rises.size < 3:
            raise DutyError("threshold run: too few clock cycles before the strobe")
        return 100.0 * average_level(time, clock, rises[0], rises[-1]) / vddo, wave

    # Calibrate the clock buffer's shift of the average at 50 % and at the bracket's middle
    def calibrate(duty):
        name = f"threshold_calibration_{1e3 * duty:.3f}".replace(".", "p")
        ngspice.run(threshold_deck(vdd, vddo, frequency, duty, duty, CALIBRATION_STOP), run_dir, name=name)
        return average_duty(CALIBRATION_STOP)[0] - 100 * duty

    shifts = {0.5: calibrate(0.5)}
    low, high = ((bound - shifts[0.5]) / 100 for bound in THRESHOLD_BRACKET)
    middle = (low + high) / 2
    shifts[middle] = calibrate(middle)
    print("duty: clock buffer moves the average by " + ", ".join(
        f"{shift:+.3f} % at {100 * duty:.3f} %" for duty, shift in shifts.items()), flush=True)

    def decide(duty):
        preset = duty + nearest_shift(shifts, duty) / 100
        name = f"threshold_{1e3 * duty:.3f}".replace(".", "p")
        ngspice.run(threshold_deck(vdd, vddo, frequency, duty, preset, DECISION), run_dir, name=name)
        average, wave = average_duty(STROBE)
        shifts[duty] = average - 100 * duty
        return average, int(wave["v(comp_out)"][-1] > vdd / 2)

    return bisect_threshold(decide, low, high, THRESHOLD_STEPS)


class Chain:
    """The chain in one transient that pauses between phases, with the band, vctrl and the trim
    from PWL sources.

    Each phase appends to the sources' schedules from a time just after the pause, so the
    record keeps one time axis. A change that was due at the pause itself, such as the next
    band of a staircase cut short, gives way to the new ones.
    """

    VECTORS = ("v(clk_out)", "v(clk1x)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)")

    def __init__(self, run_dir, vdd, vddo, nsel, bands, control, code, stop, name="chain"):
        self.run_dir, self.vdd = Path(run_dir), vdd
        self.bands, self.controls, self.codes = list(bands), [(0.0, control)], [(0.0, code)]
        self.until = None
        sources = "\n".join([code_pins(vdd, "band", 3, self.bands), control_source(self.controls),
                             trim_sources(vdd, self.codes)])
        deck = chain_deck(vdd, vddo, nsel, stop, sources, batch=False)
        self.session = ngspice.Session(deck, run_dir, name)

    def advance(self, until):
        """Run on to until and return the record so far; the next change may come from now."""
        self.session.advance(until, "chain.dat", self.VECTORS)
        wave = edges.read_wrdata(self.run_dir / "chain.dat")
        self.until, self.now = until, wave["time"][-1] + SWITCH_GAP
        return wave

    def finish(self, until):
        """Run on to until, end ngspice and return the whole record."""
        wave = self.advance(until)
        self.session.close()
        return wave

    def set_control(self, levels):
        """Append (time, volts) levels to vctrl's staircase, each with a 50 ps step."""
        for time, volts in levels:
            self.controls += [(time, self.controls[-1][1]), (time + EDGE, volts)]
        self.session.set_pwl("vctrl", self.controls)

    def set_pins(self, name, bits, schedule, changes):
        """Put (time, code) changes in a code's schedule in place of those due from the last
        pause on, and give each pin's source its bit."""
        if self.until is not None:
            schedule[:] = [entry for entry in schedule if entry[0] < self.until]
        schedule += list(changes)
        for bit in range(bits):
            points = [(time, (code >> bit) & 1) for time, code in schedule]
            self.session.set_pwl(f"v{name}{bit}", bit_steps(points, 0, self.vdd))

    def set_band(self, changes):
        self.set_pins("band", 3, self.bands, changes)

    def set_code(self, changes):
        self.set_pins("trim", BITS, self.codes, changes)

    def close(self):
        """Stop ngspice if it still runs, as after an error."""
        self.session.kill()


def control_levels(chain, levels, band, from_start=False):
    """Hold the levels in turn and return the ring's frequency at each and how many windows
    were timed again.

    Each level is timed over the last 10 ns of its hold in two halves. A level whose halves
    disagree is held for another 10 ns and timed again there, at most RETIMES times, and then fails.
    """
    frequencies, spreads, retimed = [], [], 0
    for index, volts in enumerate(levels):
        if from_start and index == 0:
            start = LEVEL_START
        else:
            start = chain.now
            chain.set_control([(start, volts)])
        span = (start + CONTROL_SETTLE, start + CONTROL_HOLD)
        for attempt in range(RETIMES + 1):
            wave = chain.advance(span[1])
            spread = level_halves(wave["time"], wave["v(clk1x)"], chain.vdd / 2, [span])[0]
            if spread <= HALVES_TOLERANCE:
                break
            if attempt == RETIMES:
                raise DutyError(f"the level at {volts:.3f} V timed from {span[0] * 1e9:.1f} to "
                                f"{span[1] * 1e9:.1f} ns is not settled: its halves lie {100 * spread:.3f} % apart")
            print(f"duty: the level at {volts:.3f} V is still settling from {span[0] * 1e9:.1f} ns "
                  f"(halves {100 * spread:.3f} % apart), timed again over the next 10 ns", flush=True)
            retimed += 1
            span = (span[1], span[1] + CONTROL_HOLD - CONTROL_SETTLE)
        frequencies += level_frequencies(wave["time"], wave["v(clk1x)"], chain.vdd / 2, [span])
        spreads.append(spread)
    print(f"duty: band {band}, " + ", ".join(
        f"{value / 1e6:.2f} MHz at {volts:.3f} V (halves {100 * spread:.3f} % apart)"
        for volts, value, spread in zip(levels, frequencies, spreads)), flush=True)
    return frequencies, retimed


class Untimed(LookupError):
    pass


def band_search(at_hold, ndiv):
    """Replay the band search on the bands timed so far, from band 0 up; return None while it
    asks for one not yet timed."""
    def frequency(band):
        if band >= len(at_hold):
            raise Untimed(band)
        return at_hold[band]

    try:
        return plan.choose_band(frequency, ndiv)
    except Untimed:
        return None


def print_bands(hold, at_hold):
    print(f"duty: hold voltage {hold:.3f} V; " + ", ".join(
        f"band {b} {value / 1e6:.1f}" for b, value in enumerate(at_hold)) + " MHz", flush=True)


def band_run(run_dir, vdd, vddo, ndiv, hold):
    """Replay the band search on the ring at the hold voltage in each band in turn; return the
    band and the frequencies of the bands timed.

    The bands are held from band 0 up, and from band 4, the search's first, the run pauses
    after each until the bands timed so far decide the search.
    """
    switches, windows = level_times(ringtime.RING_SETTLE, 8, BAND_HOLD, BAND_SETTLE, from_start=True)
    chain = Chain(run_dir, vdd, vddo, ndiv - 9, list(zip(switches, range(8))), hold, START_CODE,
                  windows[-1][1] + 1e-9, name="bands")
    try:
        for last in range(FIRST_DECISION, 8):
            wave = chain.advance(windows[last][1])
            at_hold = level_frequencies(wave["time"], wave["v(clk1x)"], vdd / 2, windows[:last + 1])
            band = band_search(at_hold, ndiv)
            if band is not None:
                break
        chain.session.close()
    finally:
        chain.close()
    print_bands(hold, at_hold)
    return band, at_hold


def locked_trim(run_dir, vdd, vddo, ndiv, threshold, band, lock=None, guess=None):
    """Find the lock voltage unless given, step the trim and run at the chosen code, all in one
    transient in the band.

    Without a lock voltage the run times one level at the middle of the bracket and steps
    vctrl to the voltage that it and the relative gain give, or times the wide staircase when
    that voltage lies outside the bracket. The output's frequency while the trim steps then
    corrects vctrl for the run at the chosen code. With a lock voltage the run starts there.
    Returns the lock voltage, whether the wide staircase ran with how many control windows
    were timed again, the code table with its frequency, the search's code and codes tried,
    and the output figures at that code.
    """
    target = ndiv * plan.REF_HZ
    output = 2 * target
    stop = (LEVEL_START + (CONTROL_LEVELS + 2) * (CONTROL_HOLD + RETIMES * CONTROL_SETTLE) + LOCK_SETTLE
            + CODES * CODE_HOLD + LOCK_SETTLE + (FINAL_CYCLES + 3) / output + 1e-9)
    wide, retimed = False, 0
    centre = sum(guess) / 2 if lock is None else lock
    chain = Chain(run_dir, vdd, vddo, ndiv - 9, [(0.0, band)], centre,
                  START_CODE if lock is None else 0, stop)
    try:
        if lock is None:
            # Time the bracket's middle, then the wide staircase if the lock lies outside the bracket
            curve, retimed = control_levels(chain, [centre], band, from_start=True)
            lock = lock_estimate(centre, curve[0], target)
            if not guess[0] <= lock <= guess[1]:
                print(f"duty: lock voltage {lock:.3f} V expected outside the bracket; wide staircase follows",
                      flush=True)
                wide = True
                levels = wide_levels(vdd)
                curve, again = control_levels(chain, levels, band)
                retimed += again
                lock = crossing_voltage(levels, curve, target)
            print(f"duty: band {band}, lock voltage {lock:.3f} V for {target / 1e6:.0f} MHz", flush=True)

            # Step vctrl to the lock voltage and let the ring settle
            chain.set_control([(chain.now, lock)])
            begin, first = chain.now + LOCK_SETTLE, [(chain.now, 0)]
        else:
            begin, first = ringtime.RING_SETTLE, []

        # Step the trim through its codes
        chain.set_code(first + [(begin + code * CODE_HOLD, code) for code in range(1, CODES)])
        wave = chain.advance(begin + CODES * CODE_HOLD)
        table, running, origin = code_table(wave["time"], wave["v(clk_out)"], vddo, begin)
        code, tried = search([average for _, _, average in table], threshold)

        # Correct vctrl from the output while the trim stepped
        settled = chain.now + FINAL_SETTLE
        if abs(running / output - 1) > ringtime.LOCK_TOLERANCE:
            lock = lock_estimate(lock, running / 2, target)
            print(f"duty: lock voltage corrected to {lock:.3f} V", flush=True)
            chain.set_control([(chain.now, lock)])
            settled = chain.now + LOCK_SETTLE

        # Run at the chosen code, its cycles labelled as the steps' are
        chain.set_code([(chain.now, code)])
        wave = chain.finish(settled + (FINAL_CYCLES + 3) / output)
        start = cycle_start(wave["time"], wave["v(clk_out)"], vddo, origin, settled)
        figures = output_figures(wave["time"], wave["v(clk_out)"], vddo, start)
    finally:
        chain.close()
    return lock, (wide, retimed), table, running, code, tried, figures


def closed_run(run_dir, vdd, vddo, band, vctrl, nsel):
    """Run the trim search with the detector in the loop in one transient.

    Returns the code that the flip-flops hold at the end, comp_out at each decision and the
    output figures over the last cycles.
    """
    frequency = 2 * (nsel + 9) * plan.REF_HZ
    logic, trials, strobes, decisions = closed_logic(vdd, ringtime.RING_SETTLE, plan.REF_PERIOD)
    measure_from = decisions[-1] + CODE_SETTLE
    stop = measure_from + (FINAL_CYCLES + 2) / frequency

    # Start the filters near their final levels, as the sequencer's earlier states would leave them
    presets = (f".ic v(xdcd.avg_mid)={vddo / 2:.4f} v(xdcd.avg)={vddo / 2:.4f} "
               f"v(xdcd.ref_mid)={REFERENCE_RATIO * vddo:.4f} v(xdcd.ref)={REFERENCE_RATIO * vddo:.4f}")
    sources = "\n".join([fixed_sources(vdd, band, vctrl), logic])
    wave = run_chain(run_dir, "closed", vdd, vddo, nsel, stop, sources, strobes, presets)
    time = wave["time"]
    decided = [int(np.interp(at - 1e-9, time, wave["v(comp_out)"]) > vdd / 2) for at in decisions]
    code = sum(int(wave[f"v(trim{bit})"][-1] > vdd / 2) << bit for bit in range(BITS))
    return code, decided, output_figures(time, wave["v(clk_out)"], vddo, measure_from)


def control_run(run_dir, vdd, vddo, band, ndiv, guess):
    """Find the lock voltage of the band from a staircase of the bracket levels, or else of the wide levels."""
    nsel = ndiv - 9
    target = ndiv * plan.REF_HZ
    for name, levels in (("control", guess), ("control_wide", wide_levels(vdd))):
        curve = staircase(run_dir, name, vdd, vddo, nsel, [(band, volts) for volts in levels],
                          CONTROL_HOLD, CONTROL_SETTLE, CONTROL_START)
        print(f"duty: band {band}, " + ", ".join(
            f"{value / 1e6:.2f} MHz at {volts:.3f} V" for volts, value in zip(levels, curve)), flush=True)
        try:
            return crossing_voltage(levels, curve, target), name != "control"
        except Unbracketed as error:
            if name != "control":
                raise
            print(f"duty: bracket levels: {error}; wide staircase follows", flush=True)


def trimmed(run_dir, vdd, vddo, ndiv, band, lock=None, guess=None):
    """Measure the threshold, then find the lock voltage unless given, step the trim, replay
    the search and run at the chosen code in one transient.

    Returns the lock voltage, whether the wide staircase ran with how many control windows were
    timed again, and the figures of one supply case, each a list of values.
    """
    target = 2 * ndiv * plan.REF_HZ

    # Measure the detector's threshold
    threshold = detector_threshold(run_dir, vdd, vddo, target)
    print(f"duty: detector threshold {threshold:.3f} % of vddo", flush=True)

    # Lock, step the trim and run at the chosen code
    lock, control, table, running, code, tried, figures = locked_trim(
        run_dir, vdd, vddo, ndiv, threshold, band, lock, guess)
    print(f"duty: output {running / 1e6:.1f} MHz while the trim steps, "
          f"{100 * (running / target - 1):+.2f} % from the target", flush=True)
    print("duty: code, even and odd cycles' duty, average duty (%)", flush=True)
    for index, (even, odd, average) in enumerate(table):
        print(f"  {index:2d}  {even:7.3f}  {odd:7.3f}  {average:7.3f}", flush=True)
    print(f"duty: search tried codes {' '.join(map(str, tried))}, ended at code {code}", flush=True)
    if code in (0, CODES - 1):
        print(f"duty: search ended at code {code}, the end of the trim range", flush=True)
    mean = [(even + odd) / 2 for even, odd, _ in table]
    largest_step, room_up, room_down = trim_figures(mean, code)
    even, odd, step, frequency = figures
    print(f"duty: output {frequency / 1e6:.1f} MHz at code {code}", flush=True)
    return lock, control, {
        "trim_code": [code], "threshold_pct": [threshold], "trim_step_max_pct": [largest_step],
        "trim_room_up_pct": [room_up], "trim_room_down_pct": [room_down],
        "output_mhz": [frequency / 1e6], "duty_pct": [even, odd], "period_step_ps": [step * 1e12],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="plain run at this corner, outside signoff")
    parser.add_argument("--vddo-scale", default="1",
                        help="driver supply as a multiple of vdd, or several with commas (plain runs); "
                             "the ring runs on vdd alone, so one band search serves them all")
    parser.add_argument("--closed", action="store_true",
                        help="run the trim search with the detector in the loop, in one transient")
    args = parser.parse_args(argv)
    try:
        scales = [float(value) for value in args.vddo_scale.split(",")]
    except ValueError:
        parser.error(f"--vddo-scale takes numbers with commas, not {args.vddo_scale!r}")

    if scales != [1.0] and not args.corner:
        print("error: --vddo-scale is for plain runs", file=sys.stderr)
        return 2
    suffix = ("-closed" if args.closed else "") + (
        "-vddo" + "-".join(f"{scale:g}" for scale in scales) if scales != [1.0] else "")
    try:
        run_dir, vdd, ndiv, corner = ngspice.bench_run("duty", args.corner, suffix)
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"duty: corner {corner}, mismatch seed {os.environ.get('SIGNOFF_SEED', 'none')}", flush=True)
    print(f"duty: vdd {vdd:.3f} V, divide by {ndiv}", flush=True)

    figures = {}
    try:
        hold = ringtime.hold_voltage(run_dir, vdd)
        band, at_hold = band_run(run_dir, vdd, vdd * scales[0], ndiv, hold)
        guess = bracket_levels(vdd, hold, at_hold[band], ndiv * plan.REF_HZ)

        if args.closed:
            vctrl, wide = control_run(run_dir, vdd, vdd * scales[0], band, ndiv, guess)
            retimed = 0
            print(f"duty: band {band}, lock voltage {vctrl:.3f} V", flush=True)
            code, decided, (even, odd, step, frequency) = closed_run(
                run_dir, vdd, vdd * scales[0], band, vctrl, ndiv - 9)
            print("duty: closed search, comp_out at each decision from the top bit: "
                  + " ".join(str(value) for value in decided), flush=True)
            print(f"duty: closed search ended at code {code}, output {frequency / 1e6:.1f} MHz", flush=True)
            figures[""] = {"trim_code": [code], "duty_pct": [even, odd], "period_step_ps": [step * 1e12]}
        else:
            vctrl = wide = None
            for scale in scales:
                print(f"duty: vddo {vdd * scale:.3f} V ({scale:g} x vdd)", flush=True)
                name = "" if len(scales) == 1 else "_vddo_" + f"{scale:g}".replace(".", "p")
                vctrl, control, figures[name] = trimmed(run_dir, vdd, vdd * scale, ndiv, band, vctrl, guess)
                wide, retimed = control if wide is None else (wide, retimed)
    except (ngspice.SimulationError, edges.WaveformError, DutyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"duty: ngspice CPU time {cpu:.0f} s on one thread", flush=True)
    for suffix, case in figures.items():
        for name, values in case.items():
            for value in values:
                print(f"{name}{suffix} = {value:.6g}")
    print(f"control_wide = {int(wide)}")
    print(f"control_retimed = {retimed}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
