# ============================================================================
# bench_post.py    post scripts of the tune, startup and push benches
# ============================================================================
import os
import sys

import numpy as np

from . import afc, startup, tune
from .waveform import MeasurementError, column, frequency, read_wrdata, window

BANDS = range(8)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasurementError("SIGNOFF_DIR is not set to a folder")
    return folder


def check_log(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if startup.transient_fallback(text):
        raise MeasurementError("the DC operating point fell back to a transient one")
    return text


def emit(name, value):
    print(f"{name} = {value:.6g}")


# ---- tune ---------------------------------------------------------------------

def peak_voltages(point):
    """Peak pair, band switch and varactor voltages of one window, where the signals were saved."""
    peaks = {}
    if all(name in point for name in tune.PAIR_NODES):
        peaks["vgs_peak_v"] = max(point["gp"].max(), point["gn"].max())
        peaks["vds_peak_v"] = max(point["dp"].max(), point["dn"].max())
        peaks["vgd_peak_v"] = max(np.abs(point["gp"] - point["dp"]).max(),
                                  np.abs(point["gn"] - point["dn"]).max())
        peaks["drain_min_v"] = min(point["dp"].min(), point["dn"].min())
        peaks["gate_pp_v"] = max(np.ptp(point["gp"]), np.ptp(point["gn"]))
        peaks["pair_peak_v"] = tune.pair_peak_v(point)
    if all(name in point for name in tune.SWITCH_NODES):
        peaks["switch_dg_peak_v"] = tune.switch_drain_gate_peak_v(point)
    if all(name in point for name in ("vgp", "vgn", "vdd", "vtune")):
        gate_low = np.minimum(point["vgp"], point["vgn"])
        peaks["var_gate_well_peak_v"] = float(np.max(point["vdd"] - gate_low))
        peaks["var_gate_channel_peak_v"] = float(np.max(point["vtune"] - gate_low))
    if "tap" in point:
        peaks["tap_v"] = float(np.mean(point["tap"]))
    return peaks


def measure_bands(folder):
    """Every band's tuning points from the band files of a tune run."""
    bands = {}
    for code in BANDS:
        bands[code] = []
        for index, vtune in enumerate(tune.VTUNE_POINTS):
            waves = read_wrdata(os.path.join(folder, tune.point_file(code, index)))
            bands[code].append(tune.measure_point(waves, *tune.WINDOW, vtune))
    return bands


def post_tune():
    folder = run_folder()
    check_log(folder)
    bands = measure_bands(folder)

    for code in BANDS:
        for point, vtune in zip(bands[code], tune.VTUNE_POINTS):
            label = f"band{code}_vt{int(round(vtune * 100)):03d}"
            if point["f_hz"] is not None:
                emit(f"{label}_f_ghz", point["f_hz"] / 1e9)
            emit(f"{label}_tank_mv", point["tank_v"] * 1e3)
            emit(f"{label}_vout_mv", point["vout_v"] * 1e3)
            for name, value in peak_voltages(point).items():
                emit(f"{label}_{name}", value)
        emit(f"band{code}_ok", int(tune.band_ok(bands[code])))
        emit(f"band{code}_idd_ma", np.mean([p["idd_a"] for p in bands[code]]) * 1e3)

    figures = tune.tune_figures(bands)
    figures.update(tune.stress_figures(bands))
    for name in ("bands_ok", "f_low_ghz", "f_high_ghz", "overlap_min_mhz", "kvco_ratio",
                 "vout_min_mv", "idd_ma", "pair_vpeak_v", "gate_swing_ratio"):
        if name in figures:
            emit(name, figures[name])
        else:
            print(f"{name} not measured: a band has a point without oscillation", file=sys.stderr)


# ---- band ends ----------------------------------------------------------------

def measure_ends(folder, codes):
    """Each band's points at vtune 0.2 and 1.0 V from the band files of a run."""
    bands = {}
    for code in codes:
        bands[code] = []
        for index in tune.END_POINTS:
            waves = read_wrdata(os.path.join(folder, tune.point_file(code, index)))
            bands[code].append(tune.measure_point(waves, *tune.WINDOW, tune.VTUNE_POINTS[index]))
    return bands


def emit_ends(bands):
    good = 0
    for code, points in bands.items():
        ok = tune.ends_ok(points)
        emit(f"band{code}_ok", int(ok))
        good += int(ok)
    emit("bands_ok", good)


def post_osc_ends():
    folder = run_folder()
    check_log(folder)
    emit_ends(measure_ends(folder, tune.END_BANDS))


def post_overlap():
    folder = run_folder()
    check_log(folder)
    bands = measure_ends(folder, BANDS)
    for code, points in bands.items():
        for point, index in zip(points, tune.END_POINTS):
            if point["f_hz"] is not None:
                label = f"band{code}_vt{int(round(tune.VTUNE_POINTS[index] * 100)):03d}"
                emit(f"{label}_f_ghz", point["f_hz"] / 1e9)
    emit_ends(bands)
    overlap = tune.overlap_min_mhz(bands)
    if overlap is None:
        print("overlap_min_mhz not measured: a band end without oscillation", file=sys.stderr)
    else:
        emit("overlap_min_mhz", overlap)


# ---- startup ------------------------------------------------------------------

def post_startup():
    folder = run_folder()
    check_log(folder)

    calibration = read_wrdata(os.path.join(folder, "seed.dat"))
    seed_time = column(calibration, "time")
    peak = startup.first_peak(seed_time, column(calibration, "tank"), after=0.0)
    emit("seed_peak_mv", peak * 1e3)
    if not startup.seed_calibrated(peak):
        raise MeasurementError(f"seed peak {peak * 1e3:.3f} mV, 1.0 mV within 5% needed")

    waves = read_wrdata(os.path.join(folder, "start.dat"))
    time = column(waves, "time")
    t_start_ns, real = startup.start_figure(time, column(waves, "tank"), t_enable=0.0)
    if not real:
        print("no oscillation above the floor in the frequency window: run length printed",
              file=sys.stderr)
    emit("t_start_ns", t_start_ns)


# ---- push ---------------------------------------------------------------------

PUSH_WINDOW = (10e-9, 16e-9)
PUSH_STEP_V = 0.05


def post_push():
    folder = run_folder()
    check_log(folder)
    result = {}
    for side in ("low", "high"):
        waves = read_wrdata(os.path.join(folder, f"push_{side}.dat"))
        time, vout = window(column(waves, "time"), column(waves, "vout"), *PUSH_WINDOW)
        result[side] = frequency(time, vout)
        emit(f"f_vdd_{side}_ghz", result[side] / 1e9)
    emit("pushing_mhz_per_v", abs(result["high"] - result["low"]) / PUSH_STEP_V / 1e6)


# ---- band-select search ---------------------------------------------------------

def post_afc():
    folder = run_folder()
    text = check_log(folder)
    settings = afc.deck_settings(text)
    waves = read_wrdata(os.path.join(folder, "afc.dat"))
    figures = afc.search_figures(waves, settings)
    if not figures["afc_done"]:
        print("done never rose before the tuning steps: margin printed as minus the target",
              file=sys.stderr)
    for name, value in figures.items():
        emit(name, value)


def main(argv):
    posts = {"tune": post_tune, "osc_ends": post_osc_ends, "overlap": post_overlap,
             "startup": post_startup, "push": post_push, "afc": post_afc}
    if len(argv) != 2 or argv[1] not in posts:
        print(f"usage: python3 -m shuvik.bench_post {{{','.join(posts)}}}", file=sys.stderr)
        return 2
    try:
        posts[argv[1]]()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
