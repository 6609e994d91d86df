# ============================================================================
# test_band_table.py    band tables for the search logic
# ============================================================================
import math

import numpy as np
import pytest

from conftest import uneven_time
from shuvik import band_table, tune
from test_bench_post import write_wave

# MHz below f(0.2 V) at each tuning point: a band spans 200 MHz
DROP_MHZ = (0.0, 40.0, 70.0, 200.0)


def tune_folder(folder, drop_mhz=DROP_MHZ, dead=None, step_mhz=120.0):
    """Every band at every tuning point, f(0.2 V) of band k at 4.5 GHz - step_mhz k."""
    folder.mkdir(parents=True, exist_ok=True)
    time = uneven_time(tune.WINDOW[1] + 1e-9, 4e-12, seed=9)
    for code in range(8):
        for index, vtune in enumerate(tune.VTUNE_POINTS):
            f_hz = 4.5e9 - step_mhz * 1e6 * code - drop_mhz[index] * 1e6
            amplitude = 0.0 if (code, index) == dead else 1.0
            phase = 2 * math.pi * f_hz * time
            write_wave(folder / tune.point_file(code, index), ["time", "tank", "vout", "idd", "vtune"],
                       [time, amplitude * np.sin(phase), 0.6 * amplitude * np.sin(phase - 0.4),
                        6e-3 + 0 * time, vtune + 0 * time])
    (folder / "run.log").write_text("Initial Transient Solution\n")


def test_rows_known_answer(tmp_path):
    tune_folder(tmp_path)
    rows = band_table.band_rows(band_table.measure_bands(str(tmp_path)))
    code, f_top, f_bottom = rows[2]
    assert code == 2
    assert f_top == pytest.approx(4.26e9, abs=0.3e6)
    assert f_bottom == pytest.approx(4.06e9, abs=0.3e6)


# A band's top less the faster band's bottom: 4.38 - 4.30 = 80 MHz in the first rows
@pytest.mark.parametrize("narrow", [1, 5])
def test_least_overlap_picks_the_narrowest_pair(narrow):
    rows = [(code, 4.5e9 - 120e6 * code, 4.3e9 - 120e6 * code) for code in range(8)]
    code, f_top, f_bottom = rows[narrow]
    rows[narrow] = (code, f_top, f_bottom + 50e6)
    assert band_table.least_overlap(rows) == pytest.approx(30e6)


def test_gap_reads_negative():
    rows = [(code, 4.5e9 - 250e6 * code, 4.3e9 - 250e6 * code) for code in range(8)]
    assert band_table.least_overlap(rows) == pytest.approx(-50e6)


def test_dead_point_fails(tmp_path):
    tune_folder(tmp_path, dead=(5, 3))
    with pytest.raises(band_table.MeasurementError):
        band_table.band_rows(band_table.measure_bands(str(tmp_path)))


def test_command_writes_every_corner(tmp_path, capsys):
    for corner in band_table.CORNERS:
        tune_folder(tmp_path / "runs" / corner)
    out = tmp_path / "tables"
    status = band_table.main(["band_table", str(tmp_path / "runs"), "--source", "a test",
                              "--out", str(out)])
    assert status == 0
    assert "overlap_ss_hot_mhz = 80" in capsys.readouterr().out
    lines = [line for line in (out / "ss_hot.tbl").read_text().splitlines()
             if not line.startswith("#")]
    assert len(lines) == 8
    fields = lines[1].split()
    assert fields[0] == "1" and abs(int(fields[1]) - 4380000) < 300 and abs(int(fields[2]) - 4180000) < 300


def test_named_corners_alone(tmp_path):
    for corner in ("ss_high_cold", "ff_low_hot"):
        tune_folder(tmp_path / "runs" / corner)
    out = tmp_path / "tables"
    status = band_table.main(["band_table", str(tmp_path / "runs"), "--source", "a test",
                              "--corners", "ss_high_cold", "ff_low_hot", "--out", str(out)])
    assert status == 0
    assert sorted(path.name for path in out.iterdir()) == ["ff_low_hot.tbl", "ss_high_cold.tbl"]


def test_missing_corner_fails(tmp_path):
    tune_folder(tmp_path / "runs" / "tt")
    status = band_table.main(["band_table", str(tmp_path / "runs"), "--source", "a test",
                              "--out", str(tmp_path / "tables")])
    assert status == 1
    assert not (tmp_path / "tables").exists()
