# ============================================================================
# summary.py    per-band table of a tune run, in Markdown
# ============================================================================
import sys

import numpy as np

from . import tune
from .bench_post import measure_bands
from .waveform import MeasurementError


def band_rows(folder):
    rows = []
    for code, points in sorted(measure_bands(folder).items()):
        if not all(tune.oscillating(point) for point in points):
            rows.append(f"| {code} | no oscillation at every point | | | | |")
            continue
        frequencies = [point["f_hz"] / 1e9 for point in points]
        tank = min(point["tank_v"] for point in points) * 1e3
        vout = min(point["vout_v"] for point in points) * 1e3
        idd = np.mean([point["idd_a"] for point in points]) * 1e3
        kvco = tune.kvco_hz_per_v(points) / 1e6
        rows.append(f"| {code} | {min(frequencies):.3f} to {max(frequencies):.3f} | {kvco:.0f} "
                    f"| {tank:.0f} | {vout:.0f} | {idd:.2f} |")
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m shuvik.summary RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = band_rows(argv[1])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Band | Frequency (GHz) | Kvco at 0.6 V (MHz/V) | Tank, least (mV pk diff) "
          "| Output, least (mV pk diff) | Supply (mA) |")
    print("|---|---|---|---|---|---|")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
