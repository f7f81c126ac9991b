"""Frequency plan, control window and the deck fragments that every bench shares"""

REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
TRIM_NOMINAL = 8

# Band search windows, in reference periods
SEARCH_WINDOW = 32
FINAL_WINDOW = 64

# Control window
WINDOW_LOW = 0.3
WINDOW_HEADROOM = 0.4

POWER_RAMP = 1e-9
CODE_EDGE = 50e-12


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def control_window(vdd):
    return WINDOW_LOW, vdd - WINDOW_HEADROOM


def code_sources(vdd, band, trim, nsel, vc_hold, release=None):
    """Return the bench lines that drive the code pins through kit buffers, and each pin's net.

    The static codes share two kit buffers, one tied high and one tied low: a static pin draws
    no current, so sharing moves no level, and the deck carries nine buffers fewer to evaluate
    at every step. With a release time, vc_hold has a buffer of its own and is driven high until
    then whatever its code.
    """
    pins = {}
    for index, bit in enumerate(bits(band, 3)):
        pins[f"band{index}"] = bit
    for index, bit in enumerate(bits(trim, 4)):
        pins[f"trim{index}"] = bit
    for index, bit in enumerate(bits(nsel, 2)):
        pins[f"nsel{index}"] = bit
    pins["vc_hold"] = vc_hold
    pins["comp_clk"] = 0

    lines = [
        "* codes through kit buffers, the static ones through one tied high and one tied low",
        f"vcode_high src_code_high 0 {vdd}",
        "xbuf_code_high code_high src_code_high vbench 0 sg13g2_buf_1",
        "vcode_low src_code_low 0 0",
        "xbuf_code_low code_low src_code_low vbench 0 sg13g2_buf_1",
    ]
    nets = {}
    for pin, bit in pins.items():
        if pin == "vc_hold" and release is not None:
            level = f"pwl(0 {vdd} {release:.6e} {vdd} {release + 50e-12:.6e} 0)"
            lines.append(f"v{pin} src_{pin} 0 {level}")
            lines.append(f"xbuf_{pin} {pin} src_{pin} vbench 0 sg13g2_buf_1")
            nets[pin] = pin
        else:
            nets[pin] = "code_high" if bit else "code_low"
    return "\n".join(lines), nets


def pins(nets, names):
    """Return the nets that drive the named code pins, in order."""
    return " ".join(nets[name] for name in names.split())


def bit_steps(points, low, high):
    """Return the (time, volts) corners of a logic level that follows (time, bit) changes with
    50 ps edges."""
    level = high if points[0][1] else low
    corners = [(0.0, level)]
    for time, bit in points[1:]:
        new = high if bit else low
        if new != level:
            corners += [(time, level), (time + CODE_EDGE, new)]
            level = new
    return corners


def pwl(points, low, high):
    """Return a PWL source of logic levels from (time, bit) changes with 50 ps edges."""
    corners = bit_steps(points, low, high)
    return "pwl(" + " ".join([f"0 {corners[0][1]}"] + [f"{time:.6e} {level}" for time, level in corners[1:]]) + ")"


def code_pins(vdd, name, width, schedule):
    """Return kit buffers on the pins name0, name1 ..., driven from PWL sources that follow (time, code)."""
    lines = [f"* {name} code through kit buffers"]
    for bit in range(width):
        points = [(time, (code >> bit) & 1) for time, code in schedule]
        lines.append(f"v{name}{bit} src_{name}{bit} 0 {pwl(points, 0, vdd)}")
        lines.append(f"xbuf_{name}{bit} {name}{bit} src_{name}{bit} vbench 0 sg13g2_buf_1")
    return "\n".join(lines)


def supplies(vdd, ramp=True, vddo=None):
    """Return the supplies, the IP's own pins apart from the bench cells.

    The IP's supplies ramp up from zero, because the divider's dynamic nodes have no operating
    point that ngspice can find with the supply up; the ring starts by itself on the ramp.
    vddo, the driver's supply, equals vdd unless given.
    """
    def level(value):
        return f"pwl(0 0 {POWER_RAMP:.3e} {value})" if ramp else f"{value}"

    return "\n".join([
        "* supplies: the IP's own pins apart from the bench cells",
        f"vdd vdd 0 {level(vdd)}",
        f"vddo vddo 0 {level(vdd if vddo is None else vddo)}",
        f"vbench vbench 0 {vdd}",
    ])


def choose_band(frequency_at_hold, ndiv):
    """Replay the band search on the ring's frequency at the hold voltage, a function of band.

    The binary search keeps a bit while the ring is too fast, then the last band still too
    fast and the next slower band are counted over the long window, and the nearer is kept.
    It asks for the bands that the search visits, at most five of the eight.
    """
    def count(band, window):
        return frequency_at_hold(band) / ndiv * window * REF_PERIOD

    band = 0
    for bit in (4, 2, 1):
        if count(band | bit, SEARCH_WINDOW) > SEARCH_WINDOW:
            band |= bit
    if count(band, SEARCH_WINDOW) <= SEARCH_WINDOW:
        return band
    if band == 7:
        return band
    errors = [abs(count(candidate, FINAL_WINDOW) - FINAL_WINDOW) for candidate in (band, band + 1)]
    return band if errors[0] <= errors[1] else band + 1


def reachable_bands(frequency_at_hold, ndiv, slack=1):
    """Return every band that the search can visit when each of its counts reads up to slack off.

    The logic's count of fb_clk is exact to ±1, so a band whose count lies within slack of the
    search window can send the search down either branch. Every band of either branch is asked
    for, the last band of a branch and the next slower one included.
    """
    def count(band):
        return frequency_at_hold(band) / ndiv * SEARCH_WINDOW * REF_PERIOD

    visited = set()

    def descend(band, bits):
        if not bits:
            visited.add(band)
            if band < 7 and count(band) > SEARCH_WINDOW - slack:
                visited.add(band + 1)
                frequency_at_hold(band + 1)
            return
        trial = band | bits[0]
        visited.add(trial)
        counted = count(trial)
        if counted > SEARCH_WINDOW - slack:
            descend(trial, bits[1:])
        if counted <= SEARCH_WINDOW + slack:
            descend(band, bits[1:])

    descend(0, (4, 2, 1))
    return visited
