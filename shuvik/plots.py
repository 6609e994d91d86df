# ============================================================================
# plots.py    datasheet plots from signoff run folders
# ============================================================================
import argparse
import csv
import math
import os
import shlex
import sys

import matplotlib

matplotlib.use("Agg")

import numpy as np
from matplotlib.figure import Figure

from . import startup, transformer, tune
from .waveform import MeasurementError, column, cycle_amplitudes, read_wrdata

# ---- figure format ------------------------------------------------------------
WIDTH_IN  = 6.4
HEIGHT_IN = 4.2
DPI       = 100

TUNE_FILE    = "tuning_curves.png"
PN_FILE      = "phase_noise.png"
STARTUP_FILE = "startup.png"
XFMR_FILE    = "transformer.png"

# ---- inputs -------------------------------------------------------------------
BANDS = range(8)

PN_CSV      = "model_pn_curve.csv"
PN_COLUMNS  = ("band", "vtune_v", "offset_hz", "leeson_dbc", "vtune_dbc",
               "varactor_bias_dbc", "tail_dbc", "pn_dbc")
PN_TERMS    = (("leeson_dbc",        "Leeson",        "C2"),
               ("vtune_dbc",         "vtune",         "C4"),
               ("varactor_bias_dbc", "varactor bias", "C5"),
               ("tail_dbc",          "tail",          "C7"))
PN_BANDS    = (0, 7)
PN_SPEC_HZ  = 1.0e6
PN_SPEC_DBC = -102.0

START_FILE = "start.dat"
XFMR_PREFIX = "* written by shuvik.transformer with: python3 -m shuvik.transformer "


def need_folder(folder):
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no such run folder")


def new_figure():
    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, layout="tight")
    axes = figure.add_subplot()
    axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
    return figure, axes


def save(figure, out_dir, name):
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, name)
    figure.savefig(path, dpi=DPI)
    return path


# ---- tuning curves ------------------------------------------------------------

def tuning_frequencies(folder):
    """Frequency in Hz at each tuning point of every band, None where nothing oscillated."""
    need_folder(folder)
    curves = {}
    for code in BANDS:
        curves[code] = []
        for index, vtune in enumerate(tune.VTUNE_POINTS):
            path = os.path.join(folder, tune.point_file(code, index))
            waves = read_wrdata(path)
            try:
                point = tune.measure_point(waves, *tune.WINDOW, vtune)
            except MeasurementError as error:
                raise MeasurementError(f"{path}: {error}") from error
            curves[code].append(point["f_hz"])
    return curves


def plot_tuning(folder, out_dir):
    curves = tuning_frequencies(folder)
    figure, axes = new_figure()

    for code, frequencies in curves.items():
        for vtune, f_hz in zip(tune.VTUNE_POINTS, frequencies):
            if f_hz is None:
                print(f"warning: band {code} does not oscillate at vtune {vtune} V, "
                      "the point is left out of the plot", file=sys.stderr)
        ghz = [math.nan if f_hz is None else f_hz / 1e9 for f_hz in frequencies]
        axes.plot(tune.VTUNE_POINTS, ghz, marker="o", markersize=4, linewidth=1.2,
                  label=f"band {code}")

    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title("Tuning curves")
    axes.legend(fontsize="small", loc="center left", bbox_to_anchor=(1.01, 0.5))
    return save(figure, out_dir, TUNE_FILE)


# ---- phase noise --------------------------------------------------------------

def read_pn_curve(folder):
    """Rows of model_pn_curve.csv as dictionaries of floats."""
    need_folder(folder)
    path = os.path.join(folder, PN_CSV)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or tuple(word.strip() for word in lines[0]) != PN_COLUMNS:
        raise MeasurementError(f"{path}: header is not {','.join(PN_COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(PN_COLUMNS):
            raise MeasurementError(f"{path} line {number}: {len(line)} fields, "
                                   f"{len(PN_COLUMNS)} expected")
        try:
            row = dict(zip(PN_COLUMNS, (float(word) for word in line)))
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error
        # A term is -inf when its noise source is absent. Every other value must be finite.
        terms = [name for name, _, _ in PN_TERMS]
        if any(math.isnan(value) or value == math.inf for value in row.values()):
            raise MeasurementError(f"{path} line {number}: non-finite value")
        if not all(math.isfinite(row[name]) for name in PN_COLUMNS if name not in terms):
            raise MeasurementError(f"{path} line {number}: non-finite value")
        if row["offset_hz"] <= 0:
            raise MeasurementError(f"{path} line {number}: offset is not positive")
        if row["band"] != int(row["band"]):
            raise MeasurementError(f"{path} line {number}: band {row['band']} is not a code")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data")
    return rows


def worst_curves(rows):
    """For each plotted band, the curve of the tuning point with the highest noise at 1 MHz."""
    worst = {}
    for band in PN_BANDS:
        curves = {}
        for row in rows:
            if int(row["band"]) == band:
                curves.setdefault(row["vtune_v"], []).append(row)
        if not curves:
            raise MeasurementError(f"no rows for band {band}")

        at_spec = {}
        for vtune, curve in curves.items():
            hits = [row["pn_dbc"] for row in curve
                    if math.isclose(row["offset_hz"], PN_SPEC_HZ, rel_tol=1e-6)]
            if len(hits) != 1:
                raise MeasurementError(f"band {band} at vtune {vtune} V has "
                                       f"{len(hits)} rows at 1 MHz, one expected")
            at_spec[vtune] = hits[0]
        vtune = max(at_spec, key=at_spec.get)
        worst[band] = (vtune, sorted(curves[vtune], key=lambda row: row["offset_hz"]))
    return worst


def finite_or_nan(values):
    return np.array([value if math.isfinite(value) else math.nan for value in values])


def plot_phase_noise(folder, out_dir):
    rows = read_pn_curve(folder)
    try:
        worst = worst_curves(rows)
    except MeasurementError as error:
        raise MeasurementError(f"{os.path.join(folder, PN_CSV)}: {error}") from error
    figure, axes = new_figure()

    colors = {PN_BANDS[0]: "C0", PN_BANDS[-1]: "C1"}
    for band, (vtune, curve) in worst.items():
        offsets = [row["offset_hz"] for row in curve]
        axes.plot(offsets, [row["pn_dbc"] for row in curve], color=colors[band],
                  linewidth=1.6, label=f"band {band}, vtune {vtune:g} V")

    # terms of the first band only
    band = PN_BANDS[0]
    vtune, curve = worst[band]
    offsets = [row["offset_hz"] for row in curve]
    for name, label, color in PN_TERMS:
        axes.plot(offsets, finite_or_nan(row[name] for row in curve), color=color,
                  linestyle="--", linewidth=1.0, label=f"band {band}, {label}")

    axes.plot([PN_SPEC_HZ], [PN_SPEC_DBC], linestyle="none", marker="v", markersize=8,
              color="black", label=f"limit, {PN_SPEC_DBC:g} dBc/Hz at 1 MHz")

    axes.set_xscale("log")
    axes.set_xlim(1e4, 1e7)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.set_title("Phase noise, worst tuning point of bands 0 and 7")
    axes.legend(fontsize="small", loc="upper right")
    return save(figure, out_dir, PN_FILE)


# ---- start-up -----------------------------------------------------------------

def plot_startup(folder, out_dir):
    need_folder(folder)
    path = os.path.join(folder, START_FILE)
    waves = read_wrdata(path)
    try:
        time = column(waves, "time")
        tank = column(waves, "tank")
        _, mids, amplitudes = cycle_amplitudes(time, tank)
        t_start, final, _ = startup.start_time(time, tank, t_enable=0.0)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error

    figure, axes = new_figure()
    # Hundreds of cycles fill the plot. Drawn without antialiasing the carrier keeps
    # the file a third of the size.
    axes.plot(time * 1e9, tank, color="#9ecae1", linewidth=0.5, antialiased=False,
              label="tank, differential")
    axes.plot(mids * 1e9, amplitudes, color="C1", linewidth=1.4, label="per-cycle amplitude")
    axes.plot(mids * 1e9, -amplitudes, color="C1", linewidth=1.4)
    axes.axhline(0.9 * final, color="C3", linestyle="--", linewidth=1.0,
                 label=f"90% of final, {0.9 * final * 1e3:.0f} mV")
    axes.axvline(t_start * 1e9, color="C2", linestyle=":", linewidth=1.2,
                 label=f"settled, {t_start * 1e9:.1f} ns")

    axes.set_xlim(0, time[-1] * 1e9)
    axes.set_ylim(-1.6 * amplitudes.max(), 1.6 * amplitudes.max())
    axes.set_xlabel("Time from enable (ns)")
    axes.set_ylabel("Tank voltage (V)")
    axes.set_title("Start-up")
    axes.legend(fontsize="small", loc="upper center", ncol=2)
    return save(figure, out_dir, STARTUP_FILE)


# ---- transformer geometry -------------------------------------------------------

def transformer_geometry(path):
    """The geometry named on the first line of a subcircuit that shuvik.transformer wrote."""
    try:
        with open(path) as handle:
            first = handle.readline().rstrip("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not first.startswith(XFMR_PREFIX):
        raise MeasurementError(f"{path}: not written by shuvik.transformer")
    arguments = transformer.parse(shlex.split(first[len(XFMR_PREFIX):]))
    try:
        return transformer.geometry_and_stack(arguments)[0]
    except transformer.TransformerError as error:
        raise MeasurementError(f"{path}: {error}") from error


def plot_transformer(path, out_dir):
    geometry = transformer_geometry(path)
    figure, axes = new_figure()
    styles = {"p": ("C0", 0.0, "primary"), "s": ("C3", 0.35, "secondary")}
    for winding, (colour, shift, label) in styles.items():
        segments = [segment for segment in geometry.segments() if segment.winding == winding]
        layer = segments[0].layer.name
        for number, segment in enumerate(segments):
            xs = [segment.start[0] + shift * segment.width, segment.end[0] + shift * segment.width]
            ys = [segment.start[1] + shift * segment.width, segment.end[1] + shift * segment.width]
            axes.plot(xs, ys, color=colour, linewidth=1.6, solid_capstyle="butt",
                      linestyle="-" if segment.half.endswith("1") else "--",
                      label=f"{label} on {layer}" if number == 0 else None)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"Transformer, {geometry.style}, {geometry.primary_turns}:"
                   f"{geometry.secondary_turns} turns, {geometry.outer:g} um, "
                   f"{geometry.width:g} um traces")
    axes.legend(fontsize="small", loc="center")
    return save(figure, out_dir, XFMR_FILE)


# ---- command line -------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m shuvik.plots",
                                     description="datasheet plots from signoff run folders")
    parser.add_argument("--tune", help="tune run folder with a file for each band and tuning point")
    parser.add_argument("--model", help=f"model run folder with {PN_CSV}")
    parser.add_argument("--startup", help=f"startup run folder with {START_FILE}")
    parser.add_argument("--transformer", help="subcircuit written by shuvik.transformer")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse(argv[1:])
    jobs = [(arguments.tune, plot_tuning), (arguments.model, plot_phase_noise),
            (arguments.startup, plot_startup), (arguments.transformer, plot_transformer)]
    jobs = [(folder, plot) for folder, plot in jobs if folder is not None]
    if not jobs:
        print("error: no run folder given (--tune, --model or --startup)", file=sys.stderr)
        return 2

    failed = False
    for folder, plot in jobs:
        try:
            path = plot(folder, arguments.out)
        except MeasurementError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"wrote {path} ({os.path.getsize(path) / 1e3:.0f} kB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
