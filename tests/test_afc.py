# ============================================================================
# test_afc.py    afc bench post: band, frequencies and margin
# ============================================================================
import math

import numpy as np
import pytest

from conftest import uneven_time
from shuvik import afc, bench_post

T_SAVE, T_TOP, T_STOP = 1505e-9, 1530e-9, 1560e-9
LOG = """Initial Transient Solution
afc_target_mhz = 4.000000e+03
afc_t_top_ns = 1.530000e+03
afc_t_stop_ns = 1.560000e+03
"""


def write_wave(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def afc_folder(folder, f_top=4.15e9, f_bottom=3.90e9, code=3, done=True, band_step=None,
               log=LOG, vtune_top=0.2, times=(T_SAVE, T_TOP, T_STOP)):
    """A saved tail of the afc run: vcal at 0.2 V, then 1.0 V, each with its own frequency."""
    T_SAVE, T_TOP, T_STOP = times
    time = T_SAVE + uneven_time(T_STOP - T_SAVE, 3e-12, seed=11)
    time = np.append(time[time < T_STOP - 1e-13], T_STOP)
    f_hz = np.where(time < T_TOP, f_top, f_bottom)
    phase = 2 * math.pi * np.cumsum(np.append(0.0, f_hz[1:] * np.diff(time)))
    vtune = np.where(time < T_TOP, vtune_top, 1.0)
    vdd = np.full_like(time, 1.2)
    bits = [np.full_like(time, 1.2 * ((code >> shift) & 1)) for shift in (0, 1, 2)]
    if band_step is not None:
        bits[0] = np.where(time < band_step, 0.0, 1.2)
    level = 1.2 if done else 0.0
    write_wave(folder / "afc.dat", ["time", "vout", "vtune", "vdd", "b0", "b1", "b2", "busy",
                                    "done", "error"],
               [time, 0.6 * np.sin(phase), vtune, vdd, *bits, 0 * time,
                np.full_like(time, level), 0 * time])
    (folder / "run.log").write_text(log)


def test_run_ending_at_the_decks_stop(tmp_path, monkeypatch, capsys):
    # The long deck's times: 8400 * 1e-9 lies one unit above the run's last point, 8.4e-06
    log = LOG.replace("1.530000e+03", "8.370000e+03").replace("1.560000e+03", "8.400000e+03")
    afc_folder(tmp_path, log=log, times=(8345e-9, 8370e-9, 8.4e-06))
    status, values = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["afc_margin_mhz"] == pytest.approx(100, abs=1)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = bench_post.main(["post", "afc"])
    return status, figures(capsys.readouterr().out) if status == 0 else {}


def test_known_answer(tmp_path, monkeypatch, capsys):
    afc_folder(tmp_path)
    status, values = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["afc_band"] == 3 and values["afc_done"] == 1 and values["afc_range_error"] == 0
    assert values["afc_f_vt020_ghz"] == pytest.approx(4.15, abs=1e-3)
    assert values["afc_f_vt100_ghz"] == pytest.approx(3.90, abs=1e-3)
    assert values["afc_margin_mhz"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("f_top, f_bottom", [(4.05e9, 3.93e9), (4.07e9, 3.95e9)])
def test_margin_is_the_lesser_reach_either_side(tmp_path, monkeypatch, capsys, f_top, f_bottom):
    afc_folder(tmp_path, f_top=f_top, f_bottom=f_bottom)
    _, values = run_post(tmp_path, monkeypatch, capsys)
    assert values["afc_margin_mhz"] == pytest.approx(50, abs=1)


def test_target_outside_the_band_is_negative(tmp_path, monkeypatch, capsys):
    afc_folder(tmp_path, f_top=4.25e9, f_bottom=4.03e9)
    _, values = run_post(tmp_path, monkeypatch, capsys)
    assert values["afc_margin_mhz"] == pytest.approx(-30, abs=1)


def test_band_code_bits_in_order(tmp_path, monkeypatch, capsys):
    afc_folder(tmp_path, code=6)
    _, values = run_post(tmp_path, monkeypatch, capsys)
    assert values["afc_band"] == 6


def test_search_not_done_fails_the_margin(tmp_path, monkeypatch, capsys):
    afc_folder(tmp_path, done=False)
    status, values = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["afc_done"] == 0 and values["afc_margin_mhz"] == -4000


def test_band_moving_after_done_fails(tmp_path, monkeypatch, capsys):
    afc_folder(tmp_path, band_step=1540e-9)
    assert run_post(tmp_path, monkeypatch, capsys)[0] == 1


def test_vtune_off_its_level_fails(tmp_path, monkeypatch, capsys):
    afc_folder(tmp_path, vtune_top=0.3)
    assert run_post(tmp_path, monkeypatch, capsys)[0] == 1


def test_missing_setting_fails(tmp_path, monkeypatch, capsys):
    afc_folder(tmp_path, log=LOG.replace("afc_t_top_ns = 1.530000e+03\n", ""))
    assert run_post(tmp_path, monkeypatch, capsys)[0] == 1


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    afc_folder(tmp_path)
    (tmp_path / "afc.dat").unlink()
    assert run_post(tmp_path, monkeypatch, capsys)[0] == 1


def test_logged_value_takes_the_last():
    assert afc.logged_value("x = 1\nx = 2.5e+00\n", "x") == 2.5
    with pytest.raises(afc.MeasurementError):
        afc.logged_value("x = nan?\n", "x")
