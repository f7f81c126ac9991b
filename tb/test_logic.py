"""Logic bench: the sequencer's cases around the time-domain model"""

import copy
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from filar import model
from filar.sequence import NSEL_BY_NDIV
from harness import BAND, CTRL, LOST_LOCK_BIT, PERIOD_PS, STATUS, TRIM, Loop, ctrl_word

FITS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "fits"
RUN_LIMIT = 1500
LOCK_FAIL_LIMIT = 32 + 5 * 4 + 3 * 32 + 2 * 64 + 8 * 64 + 16
SETTLED_CYCLES = 64
PHASE_LIMIT = 0.5e-9


def load(corner):
    return model.load_fit(FITS / f"{corner}.json")


def scaled(fit, factor):
    """The same fit with every band's frequency scaled by factor."""
    changed = copy.deepcopy(fit)
    changed.curves = {band: (volts, hertz * factor) for band, (volts, hertz) in fit.curves.items()}
    return changed


def with_duty(fit, duty):
    changed = copy.deepcopy(fit)
    changed.duty_by_code = list(duty)
    return changed


def crossing_between(fit, low_code):
    """The fit's trim table shifted so that the threshold lies midway between low_code and the next."""
    table = fit.duty_by_code
    if low_code >= len(table) - 1:
        shift = fit.duty_threshold - (table[-1] + (table[-1] - table[-2]) / 2)
    else:
        shift = fit.duty_threshold - (table[low_code] + table[low_code + 1]) / 2
    return with_duty(fit, [duty + shift for duty in table])


def expected_bands(fit, ndiv):
    """Bands whose 64-cycle count at the hold voltage lies within one count of the nearest to 64."""
    target = ndiv * fit.ref_hz
    distance = {band: abs(fit.frequency(band, fit.hold_voltage) / target * 64 - 64) for band in fit.curves}
    best = min(distance.values())
    return {band for band, value in distance.items() if value <= best + 1.0}


def expected_trim(fit):
    """Code and trim_fail of a search that keeps a bit while the duty reads below threshold."""
    code = 0
    for bit in (8, 4, 2, 1):
        if fit.duty_by_code[code | bit] <= fit.duty_threshold:
            code |= bit
    failed = code == 15 or (code == 0 and fit.duty_by_code[0] > fit.duty_threshold)
    return code, failed


async def bring_up(dut, fit, ndiv=10, **ctrl):
    """Reset, set the ratio and modes, and run to RUN; return the loop and the RUN status."""
    loop = Loop(dut, fit)
    await loop.start()
    await loop.reset()
    if ndiv != 10 or ctrl:
        await loop.write(CTRL, ctrl_word(nsel=NSEL_BY_NDIV[ndiv], **ctrl))
    status = await loop.until_state("RUN", RUN_LIMIT)
    assert status is not None, f"RUN not reached within {RUN_LIMIT} cycles: {loop.status}"
    micro = (status.cycle - loop.release_cycle) * PERIOD_PS * 1e-6
    dut._log.info(f"RUN after {micro:.2f} us: {status}")
    return loop, status


async def check_locked(dut, loop, fit, ndiv, lost_lock=0):
    """Check the band, the trim, the flags and the settled phase error after RUN."""
    status = loop.status
    bands = expected_bands(fit, ndiv)
    code, trim_failed = expected_trim(fit)
    assert status.band in bands, f"band {status.band}, expected one of {sorted(bands)}"
    assert status.trim == code, f"trim {status.trim}, expected {code}"
    assert status.trim_fail == trim_failed, f"trim_fail {status.trim_fail}, expected {int(trim_failed)}"
    assert status.locked and not status.lock_fail and not status.band_fail, f"flags: {status}"

    await loop.run(SETTLED_CYCLES)
    status = loop.status
    assert status.state == "RUN" and status.locked and status.lost_lock == lost_lock, f"lock not held: {status}"
    errors = loop.model.phase_errors()[-20:]
    worst = max(abs(error) for error in errors)
    dut._log.info(f"largest phase error over the last 20 cycles: {worst * 1e12:.1f} ps")
    assert worst < PHASE_LIMIT, f"phase error {worst * 1e12:.0f} ps after lock"
    assert not loop.unknown, f"unknown outputs: {loop.unknown[:3]}"


async def lock_case(dut, corner, ndiv):
    fit = load(corner)
    loop, _ = await bring_up(dut, fit, ndiv)
    await check_locked(dut, loop, fit, ndiv)


@cocotb.test()
async def lock_tt_ratio_9(dut):
    await lock_case(dut, "tt", 9)


@cocotb.test()
async def lock_tt_ratio_10(dut):
    await lock_case(dut, "tt", 10)


@cocotb.test()
async def lock_tt_ratio_11(dut):
    await lock_case(dut, "tt", 11)


@cocotb.test()
async def lock_slow_ratio_11(dut):
    await lock_case(dut, "slow", 11)


@cocotb.test()
async def lock_fast_ratio_9(dut):
    await lock_case(dut, "fast", 9)


@cocotb.test()
async def band_edge(dut):
    """Band 3 at the hold voltage 1 % slow of 500 MHz, band 2 about 9 % fast: band 3 is kept."""
    base = load("tt")
    fit = scaled(base, 0.99 * 500e6 / base.frequency(3, base.hold_voltage))
    loop, status = await bring_up(dut, fit, 10)
    assert status.band == 3, f"band {status.band}, expected 3 (the last band too fast is 2)"
    await check_locked(dut, loop, fit, 10)


@cocotb.test()
async def trim_final_code_0(dut):
    fit = crossing_between(load("tt"), 0)
    loop, _ = await bring_up(dut, fit, 10)
    await check_locked(dut, loop, fit, 10)


@cocotb.test()
async def trim_final_code_14(dut):
    fit = crossing_between(load("tt"), 14)
    loop, _ = await bring_up(dut, fit, 10)
    await check_locked(dut, loop, fit, 10)


@cocotb.test()
async def trim_final_code_15(dut):
    """Every code reads below threshold: the search ends at 15 and sets trim_fail."""
    fit = crossing_between(load("tt"), 15)
    loop, status = await bring_up(dut, fit, 10)
    assert status.trim == 15 and status.trim_fail, f"expected trim 15 with trim_fail: {status}"
    await check_locked(dut, loop, fit, 10)


@cocotb.test()
async def trim_cannot_converge(dut):
    """Comparator reads 1 at every code: the extra strobe at code 0 sets trim_fail."""
    fit = with_duty(load("tt"), [60.0] * 16)
    loop, status = await bring_up(dut, fit, 10)
    assert status.trim == 0 and status.trim_fail, f"expected trim 0 with trim_fail: {status}"
    await check_locked(dut, loop, fit, 10)


@cocotb.test()
async def comparator_stuck_low(dut):
    """Comparator reads 0 at every code: the search ends at 15 and sets trim_fail."""
    fit = with_duty(load("tt"), [40.0] * 16)
    loop, status = await bring_up(dut, fit, 10)
    assert status.trim == 15 and status.trim_fail, f"expected trim 15 with trim_fail: {status}"
    await check_locked(dut, loop, fit, 10)


@cocotb.test()
async def slow_slip_sets_lost_lock(dut):
    """The ring stuck 1 % fast in RUN slips a count every 100 cycles and must set lost_lock."""
    fit = load("tt")
    loop, _ = await bring_up(dut, fit, 10)
    await loop.run(SETTLED_CYCLES)
    assert loop.status.locked and not loop.status.lost_lock, f"lock not held before the slip: {loop.status}"

    loop.stuck_hz = 1.01 * fit.ref_hz
    start = loop.cycle
    status = await loop.run(400, lambda status: status.lost_lock)
    assert status is not None, f"lost_lock not set within 400 cycles of a 1 % slip: {loop.status}"
    dut._log.info(f"lost_lock after {status.cycle - start} cycles of the slip")
    assert not status.locked and status.state == "RUN", f"after lost_lock: {status}"
    await loop.run(4)
    assert loop.status.lost_lock and loop.status.state == "RUN", f"lost_lock not sticky: {loop.status}"


async def no_band_case(dut, fit, ndiv, end_band):
    loop = Loop(dut, fit)
    await loop.start()
    await loop.reset()
    await loop.write(CTRL, ctrl_word(nsel=NSEL_BY_NDIV[ndiv]))
    status = await loop.until_state("RUN", LOCK_FAIL_LIMIT)
    assert status is not None, f"RUN not reached within {LOCK_FAIL_LIMIT} cycles: {loop.status}"
    dut._log.info(f"RUN after {status.cycle - loop.release_cycle} cycles: {status}")
    assert status.band == end_band, f"band {status.band}, expected {end_band}"
    assert status.lock_fail and status.band_fail and not status.locked, f"flags: {status}"
    await loop.run(16)
    assert loop.status.state == "RUN" and loop.status.lock_fail, f"RUN not held: {loop.status}"


@cocotb.test()
async def ring_too_slow(dut):
    """Every band 40 % slow: even band 0 at ground misses 550 MHz."""
    await no_band_case(dut, scaled(load("tt"), 0.6), 11, 0)


@cocotb.test()
async def ring_too_fast(dut):
    """Every band 2.5 times fast: even band 7 at the supply passes 450 MHz."""
    await no_band_case(dut, scaled(load("tt"), 2.5), 9, 7)


@cocotb.test()
async def nsel_write_in_run(dut):
    fit = load("tt")
    loop, _ = await bring_up(dut, fit, 10)
    await loop.write(CTRL, ctrl_word(nsel=NSEL_BY_NDIV[11]))
    await loop.run(2)
    assert loop.status.state == "BIAS" and loop.status.vc_hold, f"no restart after the write: {loop.status}"
    assert loop.status.nsel == 2, f"nsel {loop.status.nsel}"
    status = await loop.until_state("RUN", RUN_LIMIT)
    assert status is not None, f"RUN not reached again: {loop.status}"
    await check_locked(dut, loop, fit, 11)


@cocotb.test()
async def enable_clear_in_run(dut):
    fit = load("tt")
    loop, _ = await bring_up(dut, fit, 10)
    await loop.write(CTRL, ctrl_word(enable=0))
    await loop.run(2)
    assert loop.status.state == "BIAS", f"no restart after enable was cleared: {loop.status}"
    await loop.run(100)
    status = loop.status
    assert status.state == "BIAS" and status.vc_hold, f"not held in BIAS: {status}"
    assert status.band == 4 and status.trim == 8 and not status.locked, f"outputs while disabled: {status}"

    await loop.write(CTRL, ctrl_word(enable=1))
    status = await loop.until_state("RUN", RUN_LIMIT)
    assert status is not None, f"RUN not reached after enable: {loop.status}"
    await check_locked(dut, loop, fit, 10)


@cocotb.test()
async def auto_relock(dut):
    """A slip in RUN with auto_relock restarts at BAND and locks again; lost_lock stays set."""
    fit = load("tt")
    loop, _ = await bring_up(dut, fit, 10, auto_relock=1)
    await loop.run(SETTLED_CYCLES)
    loop.stuck_hz = 1.01 * fit.ref_hz
    status = await loop.run(400, lambda status: status.state != "RUN")
    assert status is not None, f"no relock within 400 cycles of the slip: {loop.status}"
    assert status.state == "BAND" and status.lost_lock and status.vc_hold, f"relock: {status}"
    loop.stuck_hz = None

    status = await loop.until_state("RUN", RUN_LIMIT)
    assert status is not None, f"RUN not reached after the relock: {loop.status}"
    assert status.lost_lock, f"lost_lock not sticky through the relock: {status}"
    await check_locked(dut, loop, fit, 10, lost_lock=1)

    await loop.write(STATUS, LOST_LOCK_BIT)
    await loop.run(2)
    assert not loop.status.lost_lock and loop.status.locked, f"lost_lock not cleared: {loop.status}"


@cocotb.test()
async def reset_in_every_state(dut):
    """Reset taken in each state returns every output to its reset value."""
    fit = load("tt")
    loop = Loop(dut, fit)
    await loop.start()
    await loop.reset()
    for state in ("BIAS", "BAND", "LOCK", "TRIM", "RUN"):
        status = await loop.until_state(state, RUN_LIMIT)
        assert status is not None, f"{state} not reached: {loop.status}"
        await loop.run(5)
        await loop.reset()
        status = loop.status
        dut._log.info(f"reset in {state}: {status}")
        assert (status.state, status.band, status.trim, status.nsel, status.vc_hold, status.comp_clk,
                status.read_data) == ("BIAS", 4, 8, 1, 1, 0, 0), f"after reset in {state}: {status}"
    status = await loop.until_state("RUN", RUN_LIMIT)
    assert status is not None, f"RUN not reached after the last reset: {loop.status}"
    await check_locked(dut, loop, fit, 10)


@cocotb.test()
async def nsel_write_in_every_state(dut):
    """A write that changes nsel restarts from BIAS in each state."""
    fit = load("tt")
    loop = Loop(dut, fit)
    await loop.start()
    await loop.reset()
    ratio = 10
    for state in ("BIAS", "BAND", "LOCK", "TRIM", "RUN"):
        status = await loop.until_state(state, RUN_LIMIT)
        assert status is not None, f"{state} not reached: {loop.status}"
        await loop.run(5)
        ratio = 11 if ratio == 10 else 10
        await loop.write(CTRL, ctrl_word(nsel=NSEL_BY_NDIV[ratio]))
        await loop.run(2)
        status = loop.status
        dut._log.info(f"nsel written in {state}: {status}")
        assert (status.state, status.band, status.trim, status.vc_hold, status.nsel) == (
            "BIAS", 4, 8, 1, NSEL_BY_NDIV[ratio]), f"after the write in {state}: {status}"
    status = await loop.until_state("RUN", RUN_LIMIT)
    assert status is not None, f"RUN not reached after the last write: {loop.status}"
    await check_locked(dut, loop, fit, ratio)


@cocotb.test()
async def overrides(dut):
    """Forced band and trim skip both searches and read back."""
    fit = load("tt")
    loop = Loop(dut, fit)
    await loop.start()
    await loop.reset()
    await loop.write(BAND, 1)
    await loop.write(TRIM, 5)
    await loop.write(CTRL, ctrl_word(band_override=1, trim_override=1))
    assert loop.status.band == 1 and loop.status.trim == 5, f"forced codes not driven: {loop.status}"
    status = await loop.run(RUN_LIMIT, lambda status: status.state in ("BAND", "TRIM", "RUN"))
    assert status is not None and status.state == "RUN", f"a search ran with overrides: {loop.status}"
    assert status.locked and status.band == 1 and status.trim == 5, f"at RUN: {status}"

    for address, expected in ((BAND, 1), (TRIM, 5), (CTRL, ctrl_word(band_override=1, trim_override=1))):
        loop.dut.address.value = address
        await Timer(1, unit="ps")
        value = int(loop.dut.read_data.value)
        assert value == expected, f"register {address} reads {value}, expected {expected}"
    loop.dut.address.value = STATUS
