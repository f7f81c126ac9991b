"""Closed loop of the sequencer RTL around the time-domain model"""

import heapq

from cocotb.triggers import ReadOnly, Timer

from filar.sequence import NDIV_BY_NSEL, RailedLoop

PERIOD_PS = 20000
COMPARATOR_DELAY_PS = 1000
STATES = {0: "BIAS", 1: "BAND", 2: "LOCK", 3: "TRIM", 4: "RUN"}

CTRL, BAND, TRIM, STATUS = 0, 1, 2, 3
LOST_LOCK_BIT = 0x02


def ctrl_word(enable=1, auto_relock=0, nsel=1, band_override=0, trim_override=0):
    return enable | auto_relock << 1 | nsel << 2 | band_override << 4 | trim_override << 5


class Status:
    """Outputs and STATUS fields read after one reference edge."""

    def __init__(self, cycle, values, previous=None):
        self.cycle = cycle
        self.__dict__.update(values)
        word = values["read_data"]
        if values["address"] != STATUS:
            word = previous.read_data if previous else 0
            self.read_data = word
        self.locked = word & 1
        self.lost_lock = word >> 1 & 1
        self.lock_fail = word >> 2 & 1
        self.band_fail = word >> 3 & 1
        self.trim_fail = word >> 4 & 1
        self.state = STATES.get(word >> 5, f"state {word >> 5}")

    def __repr__(self):
        flags = [name for name in ("locked", "lost_lock", "lock_fail", "band_fail", "trim_fail")
                 if getattr(self, name)]
        return (f"cycle {self.cycle}: {self.state}, band {self.band}, trim {self.trim}, "
                f"nsel {self.nsel}, vc_hold {self.vc_hold}, flags {flags or 'none'}")


class Loop:
    """Drive ref_in, fb_clk and comp_out of the RTL from one TimeDomainLoop.

    Each reference edge the outputs are read, the model runs one reference period with them,
    and its feedback edges are driven within that period. comp_out takes the model's decision
    at the strobed trim code a nanosecond after comp_clk rises. The STATUS register is read
    every cycle, so the bus rests on its address between writes.
    """

    def __init__(self, dut, fit):
        self.dut = dut
        self.fit = fit
        self.model = RailedLoop(fit, band=4, ndiv=10)
        self.cycle = 0
        self.now = 0
        self.events = []
        self.order = 0
        self.writes = []
        self.status = None
        self.history = []
        self.stuck_hz = None
        self.last_feedback_ps = None
        self.unknown = []

    async def start(self):
        dut = self.dut
        dut.ref_in.value = 0
        dut.rst_n.value = 0
        dut.fb_clk.value = 0
        dut.comp_out.value = 0
        dut.address.value = STATUS
        dut.write_data.value = 0
        dut.write_enable.value = 0
        await Timer(PERIOD_PS // 2, unit="ps")
        self.now = PERIOD_PS // 2

    def _schedule(self, time_ps, name, value):
        self.order += 1
        heapq.heappush(self.events, (time_ps, self.order, name, value))

    async def _wait_until(self, time_ps):
        if time_ps > self.now:
            await Timer(time_ps - self.now, unit="ps")
            self.now = time_ps

    async def _apply_until(self, end_ps):
        while self.events and self.events[0][0] < end_ps:
            time_ps, _, name, value = heapq.heappop(self.events)
            await self._wait_until(time_ps)
            if name == "write":
                self._bus(value)
            else:
                getattr(self.dut, name).value = value
        await self._wait_until(end_ps)

    def _bus(self, write):
        if write is None:
            self.dut.write_enable.value = 0
            self.dut.address.value = STATUS
            return
        address, data = write
        self.dut.address.value = address
        self.dut.write_data.value = data
        self.dut.write_enable.value = 1

    def _read(self):
        values = {}
        for name in ("band", "trim", "nsel", "vc_hold", "comp_clk", "read_data", "address"):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown.append((self.cycle, name, str(value)))
                values[name] = 0
            else:
                values[name] = int(value)
        return Status(self.cycle, values, self.status)

    def _feedback(self, start_ps, status):
        """Feedback edges (ps) of this period, from the model or from a stuck ring."""
        ndiv = NDIV_BY_NSEL[status.nsel]
        offsets = self.model.advance(band=status.band, ndiv=ndiv, vc_hold=bool(status.vc_hold))
        if self.stuck_hz is None:
            edges = [start_ps + round(offset * 1e12) for offset in offsets]
        else:
            period_ps = 1e12 / self.stuck_hz
            edges = []
            next_ps = self.last_feedback_ps + period_ps
            while next_ps < start_ps + PERIOD_PS:
                edges.append(round(next_ps))
                next_ps += period_ps
        return edges

    async def cycle_once(self):
        """Run one reference cycle from its rising edge."""
        start_ps = self.now
        self.dut.ref_in.value = 1
        await ReadOnly()
        status = self._read()
        self.status = status
        self.history.append(status)

        # Schedule the feedback edges, each high for a quarter of the divided ring's period
        edges = self._feedback(start_ps, status)
        width = round(0.25 * PERIOD_PS * NDIV_BY_NSEL[status.nsel] / max(
            self.model.frequency() * self.fit.ref_period, 1.0))
        for edge in edges:
            if self.last_feedback_ps is not None and edge <= self.last_feedback_ps:
                continue
            self._schedule(max(edge, start_ps + 1), "fb_clk", 1)
            self._schedule(max(edge, start_ps + 1) + min(width, 5000), "fb_clk", 0)
            self.last_feedback_ps = edge

        # Answer a strobe with the model's decision at the strobed code
        if status.comp_clk:
            self._schedule(start_ps + COMPARATOR_DELAY_PS, "comp_out",
                           self.model.comp_out(status.trim))

        # Drive the falling edge and at most one bus write a cycle
        self._schedule(start_ps + PERIOD_PS // 2, "ref_in", 0)
        if self.writes:
            self._schedule(start_ps + PERIOD_PS // 2 + 1, "write", self.writes.pop(0))
        else:
            self._schedule(start_ps + PERIOD_PS // 2 + 1, "write", None)

        await Timer(1, unit="ps")
        self.now = start_ps + 1
        await self._apply_until(start_ps + PERIOD_PS)
        self.cycle += 1
        return status

    async def run(self, cycles, until=None):
        """Run up to cycles reference cycles; return the first status that meets until."""
        for _ in range(cycles):
            status = await self.cycle_once()
            if until is not None and until(status):
                return status
        return None

    async def write(self, address, data):
        self.writes.append((address, data))
        await self.run(2)

    async def reset(self, cycles=3):
        """Assert rst_n between reference edges, release it after some cycles, and wait
        the two edges that the release takes through its synchroniser."""
        self._schedule(self.now + PERIOD_PS // 4, "rst_n", 0)
        await self.run(cycles)
        self._schedule(self.now + PERIOD_PS // 4, "rst_n", 1)
        self.release_cycle = self.cycle
        await self.run(3)

    async def until_state(self, state, limit):
        return await self.run(limit, lambda status: status.state == state)
