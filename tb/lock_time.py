"""Lock time from reset to RUN around one fit"""

import json
import os

import cocotb

from filar import model
from filar.sequence import NSEL_BY_NDIV
from harness import CTRL, PERIOD_PS, Loop, ctrl_word

RUN_LIMIT = 2500


@cocotb.test()
async def lock_time(dut):
    fit = model.load_fit(os.environ["FILAR_FIT"])
    ndiv = int(os.environ["FILAR_NDIV"])
    loop = Loop(dut, fit)
    await loop.start()
    await loop.reset()
    if ndiv != 10:
        await loop.write(CTRL, ctrl_word(nsel=NSEL_BY_NDIV[ndiv]))
    status = await loop.until_state("RUN", RUN_LIMIT)
    assert status is not None, f"RUN not reached within {RUN_LIMIT} cycles: {loop.status}"
    micro = (status.cycle - loop.release_cycle) * PERIOD_PS * 1e-6
    dut._log.info(f"RUN after {micro:.2f} us: {status}")
    with open(os.environ["FILAR_RESULT"], "w") as handle:
        json.dump({"lock_time_us": micro, "band": status.band, "trim": status.trim,
                   "locked": status.locked, "lock_fail": status.lock_fail,
                   "band_fail": status.band_fail, "trim_fail": status.trim_fail}, handle)
