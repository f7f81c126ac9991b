"""Start-up sequence of the logic around the time-domain model"""

import json
import sys
from pathlib import Path

from filar import model

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOPLEVEL = "filar_logic"

NDIV_BY_NSEL = {0: 9, 1: 10, 2: 11, 3: 10}
NSEL_BY_NDIV = {9: 0, 10: 1, 11: 2}

# Supply headroom above the control window's top
WINDOW_HEADROOM = 0.4


class SimulationError(RuntimeError):
    """The RTL could not be built or simulated, or a run ended without its result."""


class RailedLoop(model.TimeDomainLoop):
    """TimeDomainLoop with the filter held between the supply rails.

    The model's filter has no rails, so a ring that cannot reach its target would lock
    anywhere along its extended curve. The pump cannot take vctrl past ground or vdd, so
    both filter nodes are clamped there after every substep of the pump; a clamp once a
    period is not enough, since one period of pump current moves C2 by more than a volt.
    """

    def _pump(self, begin, end):
        super()._pump(begin, end)
        supply = self.fit.window[1] + WINDOW_HEADROOM
        self.vctrl = min(max(self.vctrl, 0.0), supply)
        self.vc1 = min(max(self.vc1, 0.0), supply)


def run_cocotb(test_module, work_dir, testcase=None, extra_env=None):
    """Build the RTL in Icarus and run a cocotb module of tb/; return (tests, failed)."""
    from cocotb_tools.runner import get_results, get_runner

    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in RTL if not path.is_file()]
    if not RTL or missing:
        raise SimulationError(f"missing RTL: {missing or ROOT / 'rtl'}")

    # Give the simulator's Python the project and the bench, since the runner passes sys.path
    for path in (str(ROOT / "tb"), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    build_dir = work_dir / "sim_build"
    results = work_dir / f"{test_module}.xml"
    if results.exists():
        results.unlink()
    try:
        runner.build(sources=RTL, hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=True,
                     build_args=["-g2012"], timescale=("1ns", "1ps"),
                     log_file=work_dir / "build.log")
        runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                    test_dir=ROOT / "tb", testcase=testcase, seed=1, results_xml=str(results),
                    extra_env=dict(extra_env or {}), log_file=work_dir / f"{test_module}.log")
    except (SystemExit, Exception) as error:
        raise SimulationError(f"cocotb run of {test_module} failed: {error}") from error
    if not results.is_file():
        raise SimulationError(f"cocotb wrote no results for {test_module} in {work_dir}")
    return get_results(results)


def lock_time_us(fit, ndiv, work_dir):
    """Time (us) from the release of rst_n to RUN, of the RTL around the model of fit at ratio ndiv.

    Raise SimulationError when the simulation fails, or RUN is not reached or is reached
    without lock (lock_fail).
    """
    if ndiv not in NSEL_BY_NDIV:
        raise ValueError(f"divide ratio {ndiv} is not one of 9, 10, 11")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    fit_path = work_dir / "lock_time_fit.json"
    result_path = work_dir / "lock_time.json"
    model.save_fit(fit, fit_path)
    if result_path.exists():
        result_path.unlink()

    environment = {"FILAR_FIT": str(fit_path), "FILAR_NDIV": str(ndiv),
                   "FILAR_RESULT": str(result_path)}
    tests, failed = run_cocotb("lock_time", work_dir, extra_env=environment)
    if tests != 1 or failed:
        raise SimulationError(f"lock time run failed at ratio {ndiv}: {failed} of {tests} tests failed")
    try:
        result = json.loads(result_path.read_text())
        micro, locked = float(result["lock_time_us"]), result["locked"]
    except (OSError, ValueError, KeyError) as error:
        raise SimulationError(f"lock time run left no result in {result_path}: {error}") from error
    if not locked:
        raise SimulationError(f"RUN reached at ratio {ndiv} after {micro:.2f} us without lock: {result}")
    return micro
