# ============================================================================
# test_band_table.py    band tables for the search logic
# ============================================================================
import math

import numpy as np
import pytest

from conftest import uneven_time
from shuvik import band_table, tune
from test_bench_post import write_wave

# MHz below f(0.2 V) at each tuning point: reach 90 MHz up and 110 down from vcal
DROP_MHZ = (0.0, 40.0, 70.0, 90.0, 200.0)


def tune_folder(folder, drop_mhz=DROP_MHZ, dead=None):
    """Every band at every tuning point, f(0.2 V) of band k at 4.5 GHz - 120 MHz k."""
    folder.mkdir(parents=True, exist_ok=True)
    time = uneven_time(tune.WINDOW[1] + 1e-9, 4e-12, seed=9)
    for code in range(8):
        for index, vtune in enumerate(tune.VTUNE_POINTS):
            f_hz = 4.5e9 - 120e6 * code - drop_mhz[index] * 1e6
            amplitude = 0.0 if (code, index) == dead else 1.0
            phase = 2 * math.pi * f_hz * time
            write_wave(folder / tune.point_file(code, index), ["time", "tank", "vout", "idd", "vtune"],
                       [time, amplitude * np.sin(phase), 0.6 * amplitude * np.sin(phase - 0.4),
                        6e-3 + 0 * time, vtune + 0 * time])
    (folder / "run.log").write_text("Initial Transient Solution\n")


def test_rows_known_answer(tmp_path):
    tune_folder(tmp_path)
    rows = band_table.band_rows(band_table.measure_bands(str(tmp_path)), tune.VCAL)
    code, f_top, f_cal, f_bottom = rows[2]
    assert code == 2
    assert f_top == pytest.approx(4.26e9, abs=0.3e6)
    assert f_cal == pytest.approx(4.17e9, abs=0.3e6)
    assert f_bottom == pytest.approx(4.06e9, abs=0.3e6)
    assert band_table.reach_ratio(rows[2]) == pytest.approx(110 / 90, rel=0.01)


@pytest.mark.parametrize("row, expected", [((0, 4.30e9, 4.22e9, 4.10e9), 1.5),
                                           ((0, 4.30e9, 4.18e9, 4.10e9), 1.5)])
def test_reach_ratio_either_side(row, expected):
    assert band_table.reach_ratio(row) == pytest.approx(expected)


def test_vcal_outside_the_band_is_unbounded():
    assert band_table.reach_ratio((0, 4.30e9, 4.32e9, 4.10e9)) == float("inf")


def test_dead_point_fails(tmp_path):
    tune_folder(tmp_path, dead=(5, 3))
    with pytest.raises(band_table.MeasurementError):
        band_table.band_rows(band_table.measure_bands(str(tmp_path)), tune.VCAL)


def test_command_writes_every_corner(tmp_path, capsys):
    for corner in band_table.CORNERS:
        tune_folder(tmp_path / "runs" / corner)
    out = tmp_path / "tables"
    status = band_table.main(["band_table", str(tmp_path / "runs"), "--vcal", "0.72",
                              "--source", "a test", "--out", str(out)])
    assert status == 0
    assert "reach_ratio = 1.22" in capsys.readouterr().out
    lines = [line for line in (out / "ss_hot.tbl").read_text().splitlines()
             if not line.startswith("#")]
    assert len(lines) == 8
    assert lines[0].split()[0] == "0" and abs(int(lines[0].split()[2]) - 4410000) < 300


def test_unbalanced_tables_fail(tmp_path):
    for corner in band_table.CORNERS:
        tune_folder(tmp_path / "runs" / corner, drop_mhz=(0.0, 40.0, 70.0, 150.0, 200.0))
    status = band_table.main(["band_table", str(tmp_path / "runs"), "--vcal", "0.72",
                              "--source", "a test", "--out", str(tmp_path / "tables")])
    assert status == 1


def test_missing_corner_fails(tmp_path):
    tune_folder(tmp_path / "runs" / "tt")
    status = band_table.main(["band_table", str(tmp_path / "runs"), "--vcal", "0.72",
                              "--source", "a test", "--out", str(tmp_path / "tables")])
    assert status == 1
    assert not (tmp_path / "tables").exists()
