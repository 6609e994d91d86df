# ============================================================================
# waveform.py    zero crossings, frequency and per-cycle amplitude
# ============================================================================
import numpy as np


class MeasurementError(Exception):
    pass


# ---- reading ngspice output ---------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    names = lines[0]
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from error
    if any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{path}: a row does not match the {len(names)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time goes back")
    # A last step far below the printed digits repeats a time stamp; the later sample stands.
    keep = np.append(step > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"{path}: no data")
    data = data[keep]
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasurementError(f"missing signal {name}")
    return waves[name]


def window(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(
            f"window {start:.3e} to {stop:.3e} s outside the run ({time[0]:.3e} to {time[-1]:.3e} s)")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


# ---- crossings and cycles -----------------------------------------------------

def rising_crossings(time, value, level=0.0):
    """Interpolated times at which value rises through level."""
    shifted = value - level
    below = shifted[:-1] < 0
    above = shifted[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, min_cycles=20):
    """Mean frequency over the whole cycles between the first and last rising crossing."""
    crossings = rising_crossings(time, value)
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise MeasurementError(f"{cycles} cycles in the window, {min_cycles} needed")
    return cycles / (crossings[-1] - crossings[0])


def cycle_amplitudes(time, value):
    """Half the peak-to-peak value of each cycle between rising crossings, with its mid time."""
    crossings = rising_crossings(time, value)
    if len(crossings) < 2:
        raise MeasurementError("fewer than two rising crossings")
    edges = np.searchsorted(time, crossings)
    mids, amplitudes = [], []
    for first, last, start, stop in zip(edges[:-1], edges[1:], crossings[:-1], crossings[1:]):
        segment = value[first:last]
        if len(segment) < 2:
            raise MeasurementError("a cycle holds fewer than two time points")
        mids.append(0.5 * (start + stop))
        amplitudes.append(0.5 * (segment.max() - segment.min()))
    return np.array(crossings), np.array(mids), np.array(amplitudes)


def steady(amplitudes, tolerance=0.02):
    """True when the mean amplitudes of the two halves of a window agree within tolerance."""
    half = len(amplitudes) // 2
    if half < 2:
        raise MeasurementError("too few cycles to compare the halves of the window")
    first = float(np.mean(amplitudes[:half]))
    second = float(np.mean(amplitudes[half:2 * half]))
    if second <= 0:
        return False
    return abs(first - second) / second <= tolerance


def average(time, value):
    """Time average by the trapezoid rule, for non-uniform time steps."""
    if len(time) < 2:
        raise MeasurementError("too few points to average")
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))
