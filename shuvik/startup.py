# ============================================================================
# startup.py    start-up time and start-up run checks
# ============================================================================
import numpy as np

from .waveform import MeasurementError, cycle_amplitudes, frequency, steady

FINAL_FLOOR_V = 0.3
F_MIN_HZ = 3.0e9
F_MAX_HZ = 5.0e9
FINAL_SPAN_S = 5e-9
SEED_V = 1.0e-3
SEED_TOLERANCE = 0.05

FALLBACK_MARKER = "transient op started"


def transient_fallback(log_text):
    """True when ngspice gave up on the DC operating point and ran a transient one."""
    return FALLBACK_MARKER in log_text.lower()


def first_peak(time, value, after):
    """Largest magnitude of the first half cycle after a time, from the first local extreme."""
    keep = time >= after
    signal = value[keep]
    if len(signal) < 3:
        raise MeasurementError("no samples after the seed")
    magnitude = np.abs(signal)
    slope = np.diff(magnitude)
    turns = np.nonzero((slope[:-1] > 0) & (slope[1:] <= 0))[0]
    if len(turns) == 0:
        raise MeasurementError("no peak after the seed")
    return float(magnitude[turns[0] + 1])


def seed_calibrated(peak_v):
    return abs(peak_v - SEED_V) <= SEED_TOLERANCE * SEED_V


def start_time(time, tank, t_enable):
    """Time from enable after which the per-cycle amplitude stays at or above 90% of final.

    Returns (t_start, final amplitude, final frequency). Final means the mean over
    the last 5 ns, which must be steady. t_start is the start of the first cycle of
    the last unbroken run of cycles at or above 90%.
    """
    crossings, mids, amplitudes = cycle_amplitudes(time, tank)
    tail = mids >= time[-1] - FINAL_SPAN_S
    if np.count_nonzero(tail) < 4:
        raise MeasurementError("too few cycles in the last 5 ns to give a final amplitude")

    # A run that ends while the amplitude still grows would read a low final and an early t_start
    if not steady(amplitudes[tail]):
        raise MeasurementError("the amplitude is still moving in the last 5 ns")
    final = float(np.mean(amplitudes[tail]))
    last = time >= time[-1] - FINAL_SPAN_S
    final_frequency = frequency(time[last], tank[last], min_cycles=4)
    below = np.nonzero(amplitudes < 0.9 * final)[0]
    if len(below) == 0:
        settled_at = crossings[0]
    elif below[-1] + 1 >= len(amplitudes):
        raise MeasurementError("the last cycle is below 90% of the final amplitude")
    else:
        settled_at = crossings[below[-1] + 1]
    return settled_at - t_enable, final, final_frequency


def start_figure(time, tank, t_enable):
    """t_start in ns, or the run length when the run ends without a real oscillation."""
    run_length_ns = (time[-1] - t_enable) * 1e9
    try:
        t_start, final, final_frequency = start_time(time, tank, t_enable)
    except MeasurementError:
        return run_length_ns, False
    if final < FINAL_FLOOR_V or not F_MIN_HZ <= final_frequency <= F_MAX_HZ:
        return run_length_ns, False
    return t_start * 1e9, True
