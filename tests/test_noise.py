import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from measure import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
BOLTZMANN = 1.380649e-23


def case(name):
    return os.path.join(CASES, name)


def test_white_noise_over_window_and_reset():
    # 1 pA/rtHz through 0.1 mS is 10 nV/rtHz, which averaged over 1 ns is 10n / sqrt(2 ns).
    # With gm T / C = 1 the reset term is the differential kT/C itself.
    expected_window = 1e-8 / np.sqrt(2e-9)
    expected_reset = np.sqrt(2 * BOLTZMANN * 300 / 1e-13)
    expected = np.hypot(expected_window, expected_reset)
    assert noise.run_noise(case("noise_white.txt")) == pytest.approx(expected, rel=0.02)


def test_white_noise_alone():
    scalars, frequency, density = noise.read_run(case("noise_white.txt"))
    variance = noise.window_variance(frequency, density, scalars["window_s"])
    assert np.sqrt(variance) == pytest.approx(1e-12 / np.sqrt(2e-9), rel=0.02)


def test_drain_noise_is_referred_through_gm():
    scalars, frequency, density = noise.read_run(case("noise_white.txt"))
    low = noise.input_noise(frequency, density, 1e-9, 1e-18, 1e-4, 300)
    high = noise.input_noise(frequency, density, 1e-9, 1e-18, 2e-4, 300)
    assert low == pytest.approx(1e-8 / np.sqrt(2e-9), rel=0.02)
    assert low / high == pytest.approx(2.0, rel=1e-3)


def test_longer_window_averages_more():
    scalars, frequency, density = noise.read_run(case("noise_white.txt"))
    short = noise.window_variance(frequency, density, 1e-9)
    long = noise.window_variance(frequency, density, 4e-9)
    assert short / long == pytest.approx(4.0, rel=0.02)


def test_rc_filtered_noise_gives_kt_over_c():
    # A 1 MOhm, 1 pF low-pass seen for 1 ns is a sample of kT/C.
    scalars, frequency, density = noise.read_run(case("noise_rc.txt"))
    variance = noise.window_variance(frequency, density, scalars["window_s"])
    assert variance == pytest.approx(BOLTZMANN * 300 / 1e-12, rel=0.02)


def test_reset_noise_falls_with_gain():
    frequency = np.array([1e3, 1e12])
    density = np.zeros(2)
    low = noise.input_noise(frequency, density, 1e-9, 1e-13, 1e-4, 300)
    high = noise.input_noise(frequency, density, 1e-9, 1e-13, 2e-4, 300)
    assert low / high == pytest.approx(2.0, rel=1e-6)


def test_missing_file_fails():
    with pytest.raises(OSError):
        noise.run_noise(case("noise_absent.txt"))


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        noise.run_noise(case("noise_garbled.txt"))


def test_missing_window_fails():
    with pytest.raises(ValueError):
        noise.run_noise(case("noise_no_window.txt"))
