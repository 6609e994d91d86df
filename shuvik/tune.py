# ============================================================================
# tune.py    tuning-range figures over bands and tuning points
# ============================================================================
import numpy as np

from .waveform import (MeasurementError, average, column, cycle_amplitudes, frequency, steady,
                       window)

# ---- band schedule ------------------------------------------------------------
# Times in seconds. Every tuning point is its own run, kicked near its final
# amplitude at 0.1 ns. From 7 ns each frequency reads within 0.02% of its reading
# 1 ns later at every corner, and the window holds 18 cycles at F_MIN_HZ. The
# decks stop at the window's end and write from 0.1 ns before its start.
VTUNE_POINTS = (0.2, 0.55, 0.65, 1.0)
WINDOW = (7e-9, 13e-9)
MIN_CYCLES = 16
F_MIN_HZ = 3.0e9
F_MAX_HZ = 5.0e9
TANK_FLOOR_V = 0.3
VOUT_MIN_V = 0.4
VTUNE_TOLERANCE_V = 0.005


def point_file(code, index):
    """Waveform file of band code at tuning point index."""
    return f"band{code}_{index}.dat"


# ---- one tuning point ---------------------------------------------------------

def measure_point(waves, start, stop, vtune=None):
    """Frequency, amplitudes, current and device voltages in one window."""
    time = column(waves, "time")
    result = {"start": start, "stop": stop}

    if vtune is not None:
        t_level, level = window(time, column(waves, "vtune"), start, stop)
        if abs(average(t_level, level) - vtune) > VTUNE_TOLERANCE_V:
            raise MeasurementError(f"vtune in the window is not {vtune} V")
        result["vtune_ripple_v"] = 0.5 * float(level.max() - level.min())

    t_tank, tank = window(time, column(waves, "tank"), start, stop)
    try:
        _, _, tank_amplitudes = cycle_amplitudes(t_tank, tank)
        result["tank_v"] = float(np.mean(tank_amplitudes))
        result["steady"] = steady(tank_amplitudes)
    except MeasurementError:
        result["tank_v"] = 0.5 * float(tank.max() - tank.min())
        result["steady"] = False

    t_out, vout = window(time, column(waves, "vout"), start, stop)
    try:
        result["f_hz"] = frequency(t_out, vout, MIN_CYCLES)
        _, _, out_amplitudes = cycle_amplitudes(t_out, vout)
        result["vout_v"] = float(np.min(out_amplitudes))
    except MeasurementError:
        result["f_hz"] = None
        result["vout_v"] = 0.5 * float(vout.max() - vout.min())

    t_idd, idd = window(time, column(waves, "idd"), start, stop)
    result["idd_a"] = average(t_idd, idd)

    for name in ("tap", "dp", "dn", "gp", "gn", "vgp", "vgn", "vdd", "vtune") + SWITCH_NODES:
        if name in waves:
            result[name] = window(time, waves[name], start, stop)[1]
    return result


# ---- device voltages ----------------------------------------------------------
# Sources and bulks of the pair sit on vss, the bench ground, so Vgb equals Vgs.
PAIR_NODES = ("dp", "dn", "gp", "gn")
SWITCH_NODES = ("sp1", "sn1", "sw0")


def pair_peak_v(point):
    """Largest |Vgs|, |Vgd|, |Vgb| and |Vds| of either pair device in one window."""
    missing = [name for name in PAIR_NODES if name not in point]
    if missing:
        raise MeasurementError(f"pair nodes {', '.join(missing)} not saved")
    peaks = []
    for drain, gate in ((point["dp"], point["gp"]), (point["dn"], point["gn"])):
        peaks += [np.abs(gate).max(), np.abs(gate - drain).max(), np.abs(drain).max()]
    return float(max(peaks))


def gate_swing_ratio(point):
    """Least gate peak-to-peak swing of the two pair devices over the mean supply."""
    missing = [name for name in ("gp", "gn", "vdd") if name not in point]
    if missing:
        raise MeasurementError(f"nodes {', '.join(missing)} not saved")
    swing = min(np.ptp(point["gp"]), np.ptp(point["gn"]))
    return float(swing / np.mean(point["vdd"]))


def switch_drain_gate_peak_v(point):
    """Largest drain-to-gate voltage of the unit 1 band switch."""
    missing = [name for name in SWITCH_NODES if name not in point]
    if missing:
        raise MeasurementError(f"switch nodes {', '.join(missing)} not saved")
    peaks = [np.abs(point[side] - point["sw0"]).max() for side in ("sp1", "sn1")]
    return float(max(peaks))


def oscillating(point):
    """A point counts when it holds a real oscillation: amplitude floor and a measured frequency."""
    return point["f_hz"] is not None and point["tank_v"] >= TANK_FLOOR_V


def point_ok(point):
    """Grown and steady, in the frequency window, output above 400 mV."""
    return (oscillating(point) and point["steady"] and F_MIN_HZ <= point["f_hz"] <= F_MAX_HZ
            and point["vout_v"] >= VOUT_MIN_V)


def falling(points):
    """Frequency falls at each step of vtune."""
    frequencies = [point["f_hz"] for point in points]
    return all(lower < higher for higher, lower in zip(frequencies[:-1], frequencies[1:]))


def good_and_falling(points, expected):
    if len(points) != expected:
        raise MeasurementError(f"{len(points)} tuning points, {expected} expected")
    return all(point_ok(point) for point in points) and falling(points)


def band_ok(points):
    """Every point grown and steady, in the frequency window, falling with vtune, output above 400 mV."""
    return good_and_falling(points, len(VTUNE_POINTS))


# ---- end bands at the tuning ends ---------------------------------------------
END_BANDS = (0, 7)
END_POINTS = (0, len(VTUNE_POINTS) - 1)


def ends_ok(points):
    """A band's two tuning ends, vtune 0.2 V first, both good and falling."""
    return good_and_falling(points, len(END_POINTS))


# ---- figures over bands -------------------------------------------------------

def kvco_hz_per_v(points):
    """abs(f(0.65 V) - f(0.55 V)) / 0.1 V."""
    low = VTUNE_POINTS.index(0.55)
    high = VTUNE_POINTS.index(0.65)
    return abs(points[high]["f_hz"] - points[low]["f_hz"]) / (VTUNE_POINTS[high] - VTUNE_POINTS[low])


def overlap_hz(higher_band, lower_band):
    """max(f) of code k+1 minus min(f) of code k: negative for a gap."""
    return max(p["f_hz"] for p in lower_band) - min(p["f_hz"] for p in higher_band)


def overlap_min_mhz(bands):
    """Least overlap of adjacent codes 0 to 7, None when a point has no oscillation."""
    codes = sorted(bands)
    if codes != list(range(8)):
        raise MeasurementError(f"bands {codes}, codes 0 to 7 expected")
    if not all(oscillating(p) for code in codes for p in bands[code]):
        return None
    return min(overlap_hz(bands[code], bands[code + 1]) for code in codes[:-1]) / 1e6


def tune_figures(bands):
    """The locked tune figures from {code: [point at each vtune]} for codes 0 to 7.

    A figure that needs a point without a measured oscillation is left out, so
    that its row fails as missing rather than passing on fewer bands.
    """
    codes = sorted(bands)
    if codes != list(range(8)):
        raise MeasurementError(f"bands {codes}, codes 0 to 7 expected")
    figures = {"bands_ok": sum(1 for code in codes if band_ok(bands[code]))}

    measured = {code: all(oscillating(p) for p in bands[code]) for code in codes}
    frequencies = [p["f_hz"] for code in codes if measured[code] for p in bands[code]]
    if frequencies:
        figures["f_low_ghz"] = min(frequencies) / 1e9
        figures["f_high_ghz"] = max(frequencies) / 1e9
    if all(measured.values()):
        figures["overlap_min_mhz"] = overlap_min_mhz(bands)
        slopes = [kvco_hz_per_v(bands[code]) for code in codes]
        if min(slopes) > 0:
            figures["kvco_ratio"] = max(slopes) / min(slopes)
    figures["vout_min_mv"] = min(p["vout_v"] for code in codes for p in bands[code]) * 1e3
    figures["idd_ma"] = max(np.mean([p["idd_a"] for p in bands[code]]) for code in codes) * 1e3
    return figures


def stress_figures(bands):
    """pair_vpeak_v (largest) and gate_swing_ratio (least) over every band and tuning point."""
    points = [p for code in sorted(bands) for p in bands[code]]
    if not points:
        raise MeasurementError("no tuning points")
    return {"pair_vpeak_v": max(pair_peak_v(p) for p in points),
            "gate_swing_ratio": min(gate_swing_ratio(p) for p in points)}
