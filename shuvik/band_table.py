# ============================================================================
# band_table.py    band tables of each corner for the search logic
# ============================================================================
import argparse
import os
import sys

from . import tune
from .bench_post import measure_bands
from .waveform import MeasurementError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


# ---- one corner -----------------------------------------------------------------

def band_rows(bands):
    """(code, f at 0.2 V, f at 1.0 V) in Hz for codes 0 to 7."""
    if sorted(bands) != list(range(8)):
        raise MeasurementError(f"bands {sorted(bands)}, codes 0 to 7 expected")
    indices = [tune.VTUNE_POINTS.index(vtune) for vtune in (0.2, 1.0)]
    rows = []
    for code in range(8):
        points = [bands[code][index] for index in indices]
        if not all(tune.oscillating(point) for point in points):
            raise MeasurementError(f"band {code} has a point without oscillation")
        rows.append((code, *(point["f_hz"] for point in points)))
    return rows


def least_overlap(rows):
    """Least overlap of adjacent bands: a band's top less the faster band's bottom."""
    return min(slower[1] - faster[2] for faster, slower in zip(rows, rows[1:]))


def table_text(corner, rows, source):
    lines = [f"# {corner}.tbl    band table of corner {corner}",
             f"# Written by python3 -m shuvik.band_table from {source};",
             "# do not edit by hand. Extracted core, transistors; kHz at vtune 0.2 and 1.0 V.",
             f"# least overlap of adjacent bands {least_overlap(rows) / 1e6:.1f} MHz",
             "# band f_vt020_khz f_vt100_khz"]
    for code, *frequencies in rows:
        lines.append(f"{code} " + " ".join(f"{round(f / 1e3):d}" for f in frequencies))
    return "\n".join(lines) + "\n"


# ---- command -------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m shuvik.band_table")
    parser.add_argument("runs", help="folder holding one tune run folder a corner (spec/tune)")
    parser.add_argument("--source", required=True, help="the run named in each table's header")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        help="corners to tabulate, one tune run folder each")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])

    try:
        tables = {}
        for corner in args.corners:
            rows = band_rows(measure_bands(os.path.join(args.runs, corner)))
            tables[corner] = (rows, table_text(corner, rows, args.source))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for corner, (rows, text) in tables.items():
        with open(os.path.join(args.out, f"{corner}.tbl"), "w") as handle:
            handle.write(text)
        print(f"overlap_{corner}_mhz = {least_overlap(rows) / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
