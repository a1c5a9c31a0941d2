import argparse
import json
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
TOPLEVEL = "piatrim_model"
PROBE = "model_probe"
SOURCES = [
    ROOT / "rtl" / "cal_ctrl.sv",
    *sorted((ROOT / "model").glob("*.sv")),
    ROOT / "model" / "probe" / "model_probe.sv",
]
SETTINGS_VARIABLE = "PIATRIM_RESIDUAL"

MODES = ("fast", "lownoise")
PERIOD_PS = {"fast": 5000, "lownoise": 40000}
READY_BOUND_CYCLES = {"fast": 7191, "lownoise": 3607}  # pin table, from the event
PRETRIM_SIGMA_MV = {"fast": 6.7, "lownoise": 7.9}  # extracted core at tt, 20 samples
TRIM_RANGE_MV = 30.0


# PARAMETERS
def model_parameters():
    text = (ROOT / "model" / "piatrim_model.sv").read_text()
    return set(re.findall(r"\bparameter\s+real\s+(\w+)", text))


def read_parameter_file(path):
    with open(path) as file:
        content = json.load(file)
    parameters = content.get("parameters")
    if not isinstance(parameters, dict):
        raise ValueError(f"{path}: no 'parameters' object")
    return parameters


def parameter_options(parameters):
    known = model_parameters()
    unknown = sorted(set(parameters) - known)
    if unknown:
        raise ValueError("not a real parameter of piatrim_model: " + ", ".join(unknown))
    options = {}
    for name, value in parameters.items():
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} = {value} is not a finite number")
        options[name] = repr(number)
    return options


def pretrim_offsets(mode, count, seed):
    generator = np.random.default_rng([seed, MODES.index(mode)])
    offsets = generator.normal(0.0, PRETRIM_SIGMA_MV[mode], count)
    return np.clip(offsets, -TRIM_RANGE_MV, TRIM_RANGE_MV)


def percentile_999(residuals):
    return float(np.percentile(np.abs(residuals), 99.9))


# BENCH HELPERS
class ClockPin:
    def __init__(self, signal):
        self.signal = signal
        self.clock = None
        self.period_ps = 0

    async def run(self, period_ps):
        # The rate changes at a falling edge, so every phase keeps its 50 % duty
        if self.clock is not None:
            if period_ps == self.period_ps:
                return
            await FallingEdge(self.signal)
            self.clock.stop()
        self.clock = Clock(self.signal, period_ps, "ps", impl="gpi")
        self.clock.start(start_high=False)
        self.period_ps = period_ps


async def read_residual(probe):
    probe.sample.value = 0 if int(probe.sample.value) else 1
    await ReadOnly()
    value = float(probe.residual_mv.value)
    await Timer(1, "ps")
    return value


async def wait_ready(dut, period_ps, cycles):
    timeout = Timer(period_ps * cycles, "ps")
    fired = await First(RisingEdge(dut.ready), timeout)
    return fired is not timeout


async def pulse_cal(dut, period_ps):
    dut.cal.value = 1
    await Timer(3 * period_ps, "ps")
    dut.cal.value = 0


async def calibration_runs(dut, mode, offsets, clock):
    """Calibrations one after another, the first started by the release of RST_N and the rest by CAL."""
    probe = cocotb.tops[PROBE]
    period = PERIOD_PS[mode]
    dut.rst_n.value = 0
    await clock.run(period)
    dut.mode.value = 1 if mode == "lownoise" else 0

    residuals = []
    for index, offset in enumerate(offsets):
        await Timer(4 * period + 1, "ps")
        dut.comparator.offset_mv.value = float(offset)
        await Timer(1, "ps")
        if index > 0:
            cocotb.start_soon(pulse_cal(dut, period))
        else:
            dut.rst_n.value = 1

        if not await wait_ready(dut, period, READY_BOUND_CYCLES[mode] + 1):
            raise TimeoutError(f"{mode}: calibration {index} (offset {offset:.3f} mV) did not end "
                               f"within {READY_BOUND_CYCLES[mode]} cycles")
        residuals.append(await read_residual(probe))
    return residuals


# RESIDUAL TEST
@cocotb.test()
async def residual_record(dut):
    settings = json.loads(os.environ[SETTINGS_VARIABLE])
    dut.cal.value = 0
    dut.vin_mv.value = 0.0
    clock = ClockPin(dut.clk)

    record = {}
    for mode in MODES:
        offsets = pretrim_offsets(mode, settings["calibrations"], settings["seed"])
        record[mode] = await calibration_runs(dut, mode, offsets, clock)
    record["model_errors"] = int(dut.comparator.errors.value)

    with open(settings["output"], "w") as file:
        json.dump(record, file)
    assert record["model_errors"] == 0, f"{record['model_errors']} model errors"


# RUNNER
def simulate(parameters=None, calibrations=1000, seed=7, work=None):
    """Both modes' calibrations in one Icarus run; returns the residuals in mV by mode."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    options = parameter_options(parameters or {})
    if work is None:
        (ROOT / "build" / "model").mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix="residual_", dir=ROOT / "build" / "model"))
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    output = work / "residuals.json"
    output.unlink(missing_ok=True)

    runner = get_runner("icarus")
    settings = {"calibrations": calibrations, "seed": seed, "output": str(output)}
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, parameters=options,
                     build_args=["-s", PROBE], build_dir=work, always=True,
                     log_file=work / "build.log")
        results = runner.test(test_module="model.residual", hdl_toplevel=TOPLEVEL,
                              testcase="residual_record", seed=seed,
                              plusargs=[f"+model_seed={seed}"],
                              extra_env={SETTINGS_VARIABLE: json.dumps(settings)},
                              build_dir=work, log_file=work / "sim.log")
    except (SystemExit, RuntimeError) as error:
        raise RuntimeError(f"simulation failed ({error}), see {work}") from None

    tests, failed = get_results(results)
    if tests != 1 or failed != 0 or not output.exists():
        raise RuntimeError(f"residual test failed, see {work / 'sim.log'}")
    record = json.loads(output.read_text())
    for mode in MODES:
        if len(record[mode]) != calibrations:
            raise RuntimeError(f"{mode}: {len(record[mode])} of {calibrations} calibrations")
    return {mode: np.array(record[mode]) for mode in MODES}, work


def figures(residuals):
    values = {}
    for mode in MODES:
        values[f"residual_p999_{mode}_mv"] = percentile_999(residuals[mode])
    for mode in MODES:
        values[f"residual_max_{mode}_mv"] = float(np.max(np.abs(residuals[mode])))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.residual")
    parser.add_argument("--params", help="model parameter file (JSON)")
    parser.add_argument("--calibrations", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--keep", action="store_true", help="keep the simulation folder")
    parser.add_argument("--out", help="file for the residual of every calibration (JSON, mV)")
    arguments = parser.parse_args(argv)

    try:
        parameters = read_parameter_file(arguments.params) if arguments.params else {}
        if arguments.calibrations < 1:
            raise ValueError("--calibrations must be at least 1")
        residuals, work = simulate(parameters, arguments.calibrations, arguments.seed)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model.residual: {error}", file=sys.stderr)
        return 1

    if arguments.out:
        Path(arguments.out).write_text(json.dumps({mode: residuals[mode].tolist() for mode in MODES}))
    for name, value in figures(residuals).items():
        print(f"{name} = {value:.4f}")
    if not arguments.keep:
        shutil.rmtree(work, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
