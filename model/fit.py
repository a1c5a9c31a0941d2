import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import model_blocks, noise

from . import spice
from .spice import ROOT, SimulationError

BLOCKS_DECK = ROOT / "benches" / "model_fit.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
SETTLE_DECK = ROOT / "benches" / "settle.sp"
RATE_DECK = ROOT / "benches" / "rate.sp"
MEASURED = ROOT / "model" / "measured.toml"
TESTBENCH = ROOT / "model" / "tb" / "delay_tb.sv"
CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = ("fast", "lownoise")

COMPARED_MV = 1.0                 # the fit never uses this overdrive
KNEE_RANGE_MV = (0.01, 1.0e4)     # the upper end is the plain logarithm in practice
SETTLE_QUIET_NS = 75.0            # 15 cycles at 200 MHz from a code change to the vote
SETTLE_STEP_LSB = 16.0            # bit 4 landing on code 48
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FitError(ValueError):
    """The figures cannot be fitted or a recorded figure is missing."""


# DELAY LAWS

def imbalance(overdrive_mv, knee_mv):
    """Imbalance handed to the latch (mV of input); it saturates above the knee."""
    overdrive_mv = np.asarray(overdrive_mv, dtype=float)
    return overdrive_mv / (1.0 + overdrive_mv / knee_mv)


def fast_delay(overdrive_mv, delay_ns, tau_ns, knee_mv):
    """delay = DELAY - TAU * ln(u(|v|) / u(1 mV)), the law of comparator_model.sv in fast mode."""
    return delay_ns - tau_ns * np.log(imbalance(np.abs(overdrive_mv), knee_mv)
                                      / imbalance(COMPARED_MV, knee_mv))


def _points(overdrives_mv, delays_ns, least):
    overdrives = np.asarray(overdrives_mv, dtype=float)
    delays = np.asarray(delays_ns, dtype=float)
    if overdrives.shape != delays.shape or overdrives.ndim != 1:
        raise FitError("overdrives and delays must be equal lists")
    if not (np.all(np.isfinite(overdrives)) and np.all(np.isfinite(delays))):
        raise FitError("overdrives and delays must be finite")
    if np.any(overdrives <= 0) or np.any(delays <= 0):
        raise FitError("overdrives and delays must be positive")
    if np.unique(overdrives).size < least:
        raise FitError(f"the fit needs {least} distinct overdrives, not {np.unique(overdrives).size}")
    return overdrives, delays


def _line(x, delays):
    """Least squares of delay = a - b x; (a, b, sum of squared errors)."""
    matrix = np.column_stack([np.ones_like(x), -x])
    (intercept, slope), *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    error = delays - matrix @ np.array([intercept, slope])
    return float(intercept), float(slope), float(error @ error)


def fit_log(overdrives_mv, delays_ns):
    """delay = DELAY - TAU * ln(|v| / 1 mV) by least squares; (DELAY, TAU)."""
    overdrives, delays = _points(overdrives_mv, delays_ns, 2)
    delay, tau, _ = _line(np.log(overdrives / COMPARED_MV), delays)
    return delay, tau


def fit_knee(overdrives_mv, delays_ns):
    """The fast-mode law by least squares; (DELAY, TAU, KNEE).

    For a given knee the law is a straight line, so the knee is searched on a logarithmic grid
    that is refined twice about its best point.
    """
    overdrives, delays = _points(overdrives_mv, delays_ns, 3)

    def error(knee):
        x = np.log(imbalance(overdrives, knee) / imbalance(COMPARED_MV, knee))
        return _line(x, delays)

    low, high = (math.log(value) for value in KNEE_RANGE_MV)
    for _ in range(3):
        grid = np.linspace(low, high, 401)
        best = int(np.argmin([error(math.exp(point))[2] for point in grid]))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    knee = math.exp(grid[best])
    delay, tau, _ = error(knee)
    return delay, tau, knee


# RECORDED FIGURES

def settling_tau(error_lsb, quiet_ns=SETTLE_QUIET_NS, step_lsb=SETTLE_STEP_LSB):
    """Single time constant that leaves error_lsb of a step_lsb step after quiet_ns."""
    if not 0 < error_lsb < step_lsb:
        raise FitError(f"a settling error of {error_lsb} LSB does not fit a {step_lsb} LSB step")
    return quiet_ns / math.log(step_lsb / error_lsb)


def recorded(corner, path=MEASURED):
    """The typed-in figures of one corner: {quantity: {name: value}}."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"cannot read {path}: {error}") from error
    wanted = {"shift_mv": MODES, "body_kick_mv": ("fast",)}
    figures = {}
    for quantity, names in wanted.items():
        entry = table.get(quantity, {}).get(corner)
        if not isinstance(entry, dict):
            raise FitError(f"{path}: no {quantity} at {corner}")
        if not str(entry.get("run", "")).strip():
            raise FitError(f"{path}: {quantity} at {corner} names no run")
        values = {}
        for name in names:
            value = entry.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FitError(f"{path}: {quantity} at {corner} has no number {name}")
            values[name] = float(value)
        figures[quantity] = values
    return figures


def block_run_figures(header, netlist, folder):
    """Settling error and rate detector from their own benches at this corner."""
    settle = read_figures(spice.run(SETTLE_DECK, header, netlist, folder, "settle").read_text(
        errors="replace"), "benches/settle.sp")
    rate = read_figures(spice.run(RATE_DECK, header, netlist, folder, "rate").read_text(
        errors="replace"), "benches/rate.sp")
    try:
        return {"settle": {"error_lsb": settle["worst_err_lsb"]},
                "rate": {"delay_ns": rate["delay_ns"], "hold_ns": rate["hold_ns"]}}
    except KeyError as error:
        raise FitError(f"a block run printed no {error}") from error


# MODEL PARAMETERS

def compared_run(blocks):
    """The fast-mode run at the overdrive that the fit leaves out."""
    compared = [run for run in blocks["fast"] if abs(run.amplitude * 1e3 - COMPARED_MV) < 0.02]
    if len(compared) != 1:
        raise FitError(f"expected one fast-mode run at {COMPARED_MV} mV, found {len(compared)}")
    return compared[0]


def millivolts_and_ns(runs):
    return [run.amplitude * 1e3 for run in runs], [run.delay * 1e9 for run in runs]


def parameters(blocks, noise_mv, figures):
    """The model's parameters from the block figures, the noise and the recorded figures."""
    compared = compared_run(blocks)
    fitted = [run for run in blocks["fast"] if run is not compared]
    delay, tau, knee = fit_knee(*millivolts_and_ns(fitted))
    delay_lownoise, tau_lownoise = fit_log(*millivolts_and_ns(blocks["lownoise"]))
    gain = blocks["trim_gain"]

    # The recorded shift, operation less calibration at one edge in 16, holds the body kick. The
    # kick was recorded in fast mode only, so the low-noise shift keeps its part.
    kick_fast = gain * figures["body_kick_mv"]["fast"]
    return {
        "DELAY_FAST_NS": delay,
        "TAU_FAST_NS": tau,
        "KNEE_FAST_MV": knee,
        "DELAY_LOWNOISE_NS": delay_lownoise,
        "TAU_LOWNOISE_NS": tau_lownoise,
        "NOISE_FAST_MV": noise_mv["fast"],
        "NOISE_LOWNOISE_MV": noise_mv["lownoise"],
        "TAP_V": blocks["tap_v"],
        "TRIM_GAIN_FAST": gain,
        "TRIM_GAIN_LOWNOISE": gain,
        "TAU_TRIM_NS": settling_tau(figures["settle"]["error_lsb"]),
        "SHIFT_FAST_MV": figures["shift_mv"]["fast"] - kick_fast,
        "SHIFT_LOWNOISE_MV": figures["shift_mv"]["lownoise"],
        "KICK_FAST_MV": kick_fast,
        "KICK_LOWNOISE_MV": 0.0,
        "RATE_DELAY_NS": figures["rate"]["delay_ns"],
        "RATE_HOLD_NS": figures["rate"]["hold_ns"],
    }


def write_parameters(path, corner, values):
    with open(path, "w") as handle:
        json.dump({"corner": corner, "parameters": values}, handle, indent=2)
        handle.write("\n")


# MODEL IN ICARUS

def read_figures(text, source):
    """name = number lines of a tool's output; any other non-empty line is left alone."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"{source}: {line.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{source}: {line.strip()!r} is not finite")
        figures[match.group(1)] = value
    if not figures:
        raise FitError(f"{source} printed no figure")
    return figures


def model_delay(values, folder, overdrive_mv=COMPARED_MV):
    """Fast-mode delay of the model (ns) at overdrive_mv either side of its trip, without noise."""
    overrides = dict(values, NOISE_FAST_MV=0.0, NOISE_LOWNOISE_MV=0.0)
    sources = [ROOT / "rtl" / "cal_ctrl.sv", *sorted((ROOT / "model").glob("*.sv")), TESTBENCH]
    program = Path(folder) / "model_delay.vvp"
    command = ["iverilog", "-g2012", "-s", "delay_tb", "-s", "piatrim_model", "-o", str(program)]
    command += [f"-Ppiatrim_model.{name}={value!r}" for name, value in overrides.items()]
    build = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationError(f"iverilog failed: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(program), f"+overdrive_mv={overdrive_mv}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"vvp failed: {result.stderr.strip()}")
    figures = read_figures(result.stdout, "the model's delay bench")
    missing = {"positive_ns", "negative_ns", "missed", "errors"} - set(figures)
    if missing:
        raise SimulationError(f"the model's delay bench printed no {', '.join(sorted(missing))}")
    if figures["missed"] or figures["errors"]:
        raise SimulationError(f"the model missed {figures['missed']:.0f} decisions and counted "
                              f"{figures['errors']:.0f} errors at {overdrive_mv} mV")
    return 0.5 * (figures["positive_ns"] + figures["negative_ns"])


def residual(params_path):
    """Figures of model.residual, 1000 calibrations of each mode on the fitted model."""
    if importlib.util.find_spec("model.residual") is None:
        raise SimulationError("model.residual is missing, so the residual over 1000 calibrations "
                              "was not run")
    command = [sys.executable, "-m", "model.residual", "--params", str(params_path),
               "--calibrations", "1000", "--seed", "7",
               "--out", str(params_path.parent / "residuals.json")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"model.residual failed with exit status {result.returncode}")
    return read_figures(result.stdout, "model.residual")


# BENCH

def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_minutes():
    """CPU time of this process and of the simulators it ran, in minutes."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"model.fit: {error} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print("model.fit: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1
    try:
        figures = recorded(corner)

        # BLOCK RUNS
        spice.run(BLOCKS_DECK, header, netlist, folder, "blocks")
        spice.run(NOISE_DECK, header, netlist, folder, "noise")
        figures.update(block_run_figures(header, netlist, folder))
        blocks = model_blocks.figures(folder, vdd)
        noise_mv = {mode: noise.run_noise(folder / f"noise_{mode}.txt") * 1e3 for mode in MODES}

        # FIT
        values = parameters(blocks, noise_mv, figures)
        params_path = folder / "model_params.json"
        write_parameters(params_path, corner, values)

        # MODEL AGAINST TRANSISTORS
        model_ns = model_delay(values, folder)
    except (SimulationError, ValueError, OSError) as error:
        print(f"model.fit: {error}", file=sys.stderr)
        return 1

    compared = compared_run(blocks)
    transistor_ns = compared.delay * 1e9
    show("delay_error_pct", 100 * abs(model_ns - transistor_ns) / transistor_ns)
    show("model_1mv_ns", model_ns)
    for mode in MODES:
        for alternation in blocks[mode]:
            label = f"{alternation.amplitude * 1e3:.1f}".rstrip("0").rstrip(".").replace(".", "p")
            show(f"{mode}_{label}mv_ns", alternation.delay * 1e9)
    show("fast_1mv_positive_ns", compared.positive.mean() * 1e9)
    show("fast_1mv_negative_ns", compared.negative.mean() * 1e9)
    for name in ("trip_mv", "trip_trimmed_mv", "body_v"):
        show(name, blocks[name])
    show("trim_step_mv", blocks["trim_gain"] * blocks["tap_v"] / 64 * 1e3)
    for name, value in values.items():
        show(name.lower(), value)

    show("fit_cpu_min", cpu_minutes())

    try:
        for name, value in residual(params_path).items():
            show(name, value)
    except (FitError, SimulationError) as error:
        print(f"model.fit: {error}", file=sys.stderr)
        return 1
    show("cpu_min", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
