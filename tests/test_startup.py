# ============================================================================
# test_startup.py    start-up time, seed calibration and fallback detection
# ============================================================================
import math

import numpy as np
import pytest

from conftest import uneven_time
from shuvik import startup


def growing(stop, f_hz, final_v, rate, t_half):
    """Logistic envelope: final/(1 + exp(-(t - t_half) rate))."""
    time = uneven_time(stop, 3e-12)
    envelope = final_v / (1 + np.exp(-(time - t_half) * rate))
    return time, envelope * np.sin(2 * math.pi * f_hz * time)


def test_known_ninety_percent_point():
    rate = 1.0e9
    time, tank = growing(40e-9, 4e9, 0.8, rate, 10e-9)
    expected = 10e-9 + math.log(9) / rate
    t_start, final, final_frequency = startup.start_time(time, tank, 0.0)
    assert final == pytest.approx(0.8, rel=0.01)
    assert final_frequency == pytest.approx(4e9, rel=1e-3)
    assert abs(t_start - expected) < 1 / 4e9


def test_enable_time_is_subtracted():
    time, tank = growing(40e-9, 4e9, 0.8, 1.0e9, 10e-9)
    later, _ = startup.start_figure(time, tank, 2e-9)
    earlier, _ = startup.start_figure(time, tank, 0.0)
    assert earlier - later == pytest.approx(2.0, abs=1e-9)


def test_decaying_seed_prints_run_length():
    time = uneven_time(30e-9, 3e-12)
    tank = 1e-3 * np.exp(-time / 2e-9) * np.sin(2 * math.pi * 4e9 * time)
    figure, real = startup.start_figure(time, tank, 0.0)
    assert not real
    assert figure == pytest.approx(time[-1] * 1e9)


def test_run_ending_while_growing_prints_run_length():
    # The 90% point of the true 0.8 V final lies at 24.4 ns, and the run ends at 30 ns
    # with the envelope still 4% short of it, which would read an early t_start.
    time, tank = growing(30e-9, 4e9, 0.8, 0.5e9, 20e-9)
    figure, real = startup.start_figure(time, tank, 0.0)
    assert not real
    assert figure == pytest.approx(time[-1] * 1e9)


def test_short_run_settled_keeps_its_figure():
    rate = 1.0e9
    time, tank = growing(30e-9, 4e9, 0.8, rate, 10e-9)
    figure, real = startup.start_figure(time, tank, 0.0)
    assert real
    assert abs(figure - (10.0 + math.log(9))) < 0.25


def test_frequency_outside_window_prints_run_length():
    time, tank = growing(40e-9, 5.5e9, 0.8, 1.0e9, 10e-9)
    figure, real = startup.start_figure(time, tank, 0.0)
    assert not real and figure == pytest.approx(time[-1] * 1e9)


def test_small_final_amplitude_prints_run_length():
    time, tank = growing(40e-9, 4e9, 0.2, 1.0e9, 10e-9)
    _, real = startup.start_figure(time, tank, 0.0)
    assert not real


def test_seed_first_peak():
    time = uneven_time(3e-9, 1e-12)
    ring = 1.0e-3 * np.exp(-time / 1e-9) * np.sin(2 * math.pi * 4e9 * time)
    peak = startup.first_peak(time, ring, 0.0)
    expected = 1.0e-3 * math.exp(-(1 / 16e9) / 1e-9)
    assert peak == pytest.approx(expected, rel=0.01)
    assert startup.seed_calibrated(1.04e-3)
    assert not startup.seed_calibrated(1.06e-3)
    assert not startup.seed_calibrated(0.5e-3)


def test_fallback_in_log(cases):
    with open(f"{cases}/op_fallback.log") as handle:
        assert startup.transient_fallback(handle.read())
    with open(f"{cases}/op_clean.log") as handle:
        assert not startup.transient_fallback(handle.read())
