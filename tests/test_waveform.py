# ============================================================================
# test_waveform.py    crossings, frequency, amplitude and file reading
# ============================================================================
import math

import numpy as np
import pytest

from conftest import uneven_time
from shuvik.waveform import (MeasurementError, average, cycle_amplitudes, frequency,
                             read_wrdata, rising_crossings, steady, window)


# ---- frequency ----------------------------------------------------------------

def test_frequency_of_known_sine():
    time = uneven_time(10e-9, 4e-12)
    value = 0.4 * np.sin(2 * math.pi * 4.1e9 * time + 0.3)
    assert frequency(time, value) == pytest.approx(4.1e9, rel=1e-4)


def test_frequency_needs_twenty_cycles():
    time = uneven_time(4e-9, 4e-12)
    value = np.sin(2 * math.pi * 4e9 * time)
    with pytest.raises(MeasurementError):
        frequency(time, value)


def test_rising_edge_not_falling():
    time = uneven_time(2e-9, 2e-12)
    value = np.sin(2 * math.pi * 1e9 * time - math.pi / 2)
    crossings = rising_crossings(time, value)
    # -cos(wt) rises through zero at t = 0.25 ns and falls through it at 0.75 ns
    assert crossings[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert crossings[1] - crossings[0] == pytest.approx(1e-9, abs=2e-12)


# ---- amplitude ----------------------------------------------------------------

def test_cycle_amplitude_of_known_sine():
    time = uneven_time(5e-9, 3e-12)
    value = 0.35 * np.sin(2 * math.pi * 4e9 * time)
    _, _, amplitudes = cycle_amplitudes(time, value)
    assert np.all(np.abs(amplitudes - 0.35) < 0.35 * 0.01)


def test_steady_constant_ring():
    time = uneven_time(10e-9, 4e-12)
    _, _, amplitudes = cycle_amplitudes(time, 0.8 * np.sin(2 * math.pi * 4e9 * time))
    assert steady(amplitudes)


def test_decaying_ring_is_not_steady():
    # a 0.9 V ring decaying with 14 ns, as a band with loop gain 0.95 at ss
    time = uneven_time(10e-9, 4e-12)
    value = 0.9 * np.exp(-time / 14e-9) * np.sin(2 * math.pi * 3.6e9 * time)
    _, _, amplitudes = cycle_amplitudes(time, value)
    assert not steady(amplitudes)


def test_growing_ring_is_not_steady():
    time = uneven_time(10e-9, 4e-12)
    value = 0.5 * np.exp(time / 30e-9) * np.sin(2 * math.pi * 4e9 * time)
    _, _, amplitudes = cycle_amplitudes(time, value)
    assert not steady(amplitudes)


def test_average_by_trapezoid():
    time = uneven_time(1e-9, 1e-12)
    assert average(time, 2e-3 + 0 * time) == pytest.approx(2e-3)
    ramp = time / time[-1]
    assert average(time, ramp) == pytest.approx(0.5, rel=1e-9)


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        window(time, time, 5e-9, 11e-9)


# ---- reading ------------------------------------------------------------------

def test_read_good_file(cases):
    waves = read_wrdata(f"{cases}/wrdata_good.dat")
    assert list(waves) == ["time", "vout", "tank"]
    assert waves["vout"][1] == pytest.approx(0.25)


def test_repeated_time_keeps_the_later_sample(cases):
    waves = read_wrdata(f"{cases}/wrdata_repeated_time.dat")
    assert list(waves["time"]) == pytest.approx([0.0, 1e-12, 2e-12])
    assert waves["vout"][-1] == pytest.approx(0.125)
    assert waves["tank"][-1] == pytest.approx(0.2)


def test_missing_file_fails(cases):
    with pytest.raises(MeasurementError):
        read_wrdata(f"{cases}/no_such_file.dat")


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat",
                                  "wrdata_nan.dat", "wrdata_time_back.dat", "wrdata_empty.dat"])
def test_bad_file_fails(cases, name):
    with pytest.raises(MeasurementError):
        read_wrdata(f"{cases}/{name}")
