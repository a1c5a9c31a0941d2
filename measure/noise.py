"""Input-referred noise of a clocked integrating stage, from a .noise spectrum."""

import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
SCALARS = ("window_s", "cap_f", "gm_s", "temp_k")
MODES = (("fast", "fast_mv"), ("lownoise", "lownoise_mv"))


def read_run(path):
    """Read the scalars and the differential drain-current spectrum (A/rtHz) written by the noise deck."""
    scalars = {}
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if "=" in text:
                name, _, value = text.partition("=")
                try:
                    scalars[name.strip()] = float(value)
                except ValueError:
                    raise ValueError(f"{path}:{number}: bad value {value.strip()!r}") from None
                continue
            fields = text.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {text!r}") from None
            if len(values) != 2:
                raise ValueError(f"{path}:{number}: expected frequency and density")
            rows.append(values)
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: no spectrum")
    table = np.array(rows)
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError(f"{path}: density must be finite and not negative")
    for name in SCALARS:
        if not np.isfinite(scalars[name]) or scalars[name] <= 0:
            raise ValueError(f"{path}: {name} must be positive")
    return scalars, frequency, density


def window_variance(frequency, density, window):
    """Variance of the average over one window of noise with a one-sided density (unit/rtHz).

    The weight is sinc^2(pi f T). The grid is logarithmic below 0.1/T, where the spectrum
    changes fastest, and linear up to 10/T. Above 10/T the weight oscillates faster than the
    spectrum changes, so its mean 1/(2 (pi f T)^2) is used there.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    low, high = frequency[0], frequency[-1]
    smooth = min(max(0.1 / window, low), high)
    knee = min(max(10.0 / window, low), high)

    def interpolate(points):
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(power, 1e-300))))

    total = 0.0
    for near in (np.geomspace(low, smooth, 4001), np.linspace(smooth, knee, 20001)):
        weight = np.sinc(near * window) ** 2
        total += np.trapezoid(interpolate(near) * weight, near)
    if high > knee:
        far = np.geomspace(knee, high, 2001)
        weight = 1.0 / (2.0 * (np.pi * far * window) ** 2)
        total += np.trapezoid(interpolate(far) * weight, far)
    return total


def input_noise(frequency, density, window, cap, gm, temp_k):
    """Input-referred rms noise of one decision, in volts.

    The drain-current noise is averaged over the integration window and referred to the input
    through the low-frequency transconductance gm. The reset noise kT/C frozen on each of DIP
    and DIN is referred through the integration gain gm T / C.
    """
    gain = gm * window / cap
    reset = 2.0 * BOLTZMANN * temp_k / cap / gain**2
    return float(np.sqrt(window_variance(frequency, density, window) / gm**2 + reset))


def run_noise(path):
    scalars, frequency, density = read_run(path)
    return input_noise(frequency, density, scalars["window_s"], scalars["cap_f"], scalars["gm_s"], scalars["temp_k"])


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    for mode, figure in MODES:
        rms = run_noise(os.path.join(folder, f"noise_{mode}.txt"))
        print(f"{figure} = {rms * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
